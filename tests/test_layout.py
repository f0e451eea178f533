"""The package's folders stand in order: a module imports only from its own folder and those before it."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "icpadlimits"
FOLDERS = ("spice", "wire", "characterise", "views", "benches")
TOP = ("flow", "cli")


def rank(module):
    """0 for the package root and config, then each folder in order, and the stage driver and command line last."""
    parts = module.split(".")[1:]
    if not parts or parts[0] in ("config", "__init__"):
        return 0
    if parts[0] in TOP:
        return len(FOLDERS) + 1
    return FOLDERS.index(parts[0]) + 1


def module_name(path, package):
    parts = list(path.relative_to(package.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, package):
    """The package modules that a module imports, by dotted name."""
    name = module_name(path, package)
    here = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if not isinstance(node, ast.ImportFrom):
            continue
        if node.level:
            base = here[:len(here) - node.level + 1] + (node.module.split(".") if node.module else [])
        elif node.module and node.module.split(".")[0] == package.name:
            base = node.module.split(".")
        else:
            continue
        for alias in node.names:
            candidate = base + [alias.name]
            target = Path(package.parent, *candidate)
            found.add(".".join(candidate) if target.with_suffix(".py").is_file() or target.is_dir() else ".".join(base))
    return found


def graph(package):
    return {module_name(path, package): imported(path, package) for path in sorted(package.rglob("*.py"))}


def violations(package):
    """Imports against the folders' order, imports of a folder by config, and circles."""
    edges = graph(package)
    found = []
    for source, targets in edges.items():
        for target in sorted(targets):
            if source == f"{package.name}.config" and rank(target) == 0 and target != f"{package.name}.config":
                continue
            if source == f"{package.name}.config" and target != package.name:
                found.append(f"{source} imports {target}: config imports no folder")
            elif rank(target) > rank(source) and source != package.name:
                found.append(f"{source} imports {target}, which stands after it")
    # Circles
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if target == package.name or target not in edges:
                continue
            if state.get(target) == "open":
                found.append("circle: " + " -> ".join(trail[trail.index(target):] + [target]))
            elif target not in state:
                visit(target, trail + [target])
        state[node] = "done"

    for node in edges:
        if node not in state:
            visit(node, [node])
    return found


def test_the_package_imports_in_order_and_in_no_circle():
    assert violations(PACKAGE) == []
    assert {path.name for path in PACKAGE.iterdir() if path.is_dir() and (path / "__init__.py").is_file()} == set(FOLDERS)


def fake(tmp_path, files):
    package = tmp_path / "icpadlimits"
    for folder in ("",) + FOLDERS:
        (package / folder).mkdir(parents=True, exist_ok=True)
        (package / folder / "__init__.py").write_text("")
    for name, text in files.items():
        (package / name).write_text(text)
    return package


@pytest.mark.parametrize("files", [
    {"wire/limits.py": "from ..spice import kit\n", "spice/kit.py": "from .. import config\n", "config.py": "from . import X\n"},
    {"benches/paths.py": "from ..views import spef\nfrom . import mapping\n", "views/spef.py": "", "benches/mapping.py": ""},
    {"flow.py": "from .benches import paths\nfrom .spice import kit\n", "benches/paths.py": "", "spice/kit.py": ""},
])
def test_imports_from_the_same_or_an_earlier_folder_pass(tmp_path, files):
    assert violations(fake(tmp_path, files)) == []


@pytest.mark.parametrize("files, seen", [
    ({"spice/netlist.py": "from ..wire import wires\n", "wire/wires.py": ""}, "icpadlimits.wire.wires, which stands after it"),
    ({"views/liberty.py": "from ..benches import reference\n", "benches/reference.py": ""}, "stands after it"),
    ({"characterise/toggle.py": "from icpadlimits.views import plots\n", "views/plots.py": ""}, "stands after it"),
    ({"spice/kit.py": "from .. import flow\n", "flow.py": ""}, "icpadlimits.flow, which stands after it"),
    ({"config.py": "from .spice import kit\n", "spice/kit.py": ""}, "config imports no folder"),
    ({"wire/a.py": "from . import b\n", "wire/b.py": "from . import a\n"}, "circle: "),
])
def test_an_import_against_the_order_or_a_circle_fails(tmp_path, files, seen):
    found = violations(fake(tmp_path, files))
    assert any(seen in line for line in found), found
