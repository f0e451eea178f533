"""Adds to reports/release.md the largest change of every Liberty figure against the libraries of an earlier commit."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import report_sections

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "release.md"
HEADING = "## Change against the last release"
GROUP = re.compile(r"^\s*(\w+)\s*\(([^)]*)\)\s*\{\s*$")
ATTRIBUTE = re.compile(r"^\s*(\w+)\s*:\s*([-+0-9.eE]+)\s*;\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# A figure below this share of its table's largest is judged against that share, so that a delay near zero
# does not read as a large change.
FLOOR = 0.01


def figures(text):
    """{(group path, attribute, index): value} of every number in a Liberty library's groups."""
    found, path, lines = {}, [], text.splitlines()
    # Groups of one name and argument under one parent, such as a pin's timing groups, are told apart by their order.
    seen = [{}]
    k = 0
    while k < len(lines):
        line = lines[k]
        match = GROUP.match(line)
        if match:
            name = f"{match[1]}({match[2].strip()})"
            count = seen[-1].get(name, 0) + 1
            seen[-1][name] = count
            path.append(name if count == 1 else f"{name}#{count}")
            seen.append({})
        elif line.strip() == "}":
            if not path:
                raise ValueError(f"line {k + 1} closes a group that was never opened")
            path.pop()
            seen.pop()
        elif (attribute := ATTRIBUTE.match(line)):
            found[("/".join(path), attribute[1], 0)] = float(attribute[2])
        elif (table := re.match(r"^\s*(values|index_\d)\s*\(", line)):
            body = [line]
            while not body[-1].rstrip().endswith(");"):
                k += 1
                if k == len(lines):
                    raise ValueError("a values table never closes")
                body.append(lines[k])
            numbers = [float(value) for value in NUMBER.findall(" ".join(body).split("(", 1)[1])]
            for index, value in enumerate(numbers):
                found[("/".join(path), table[1], index)] = value
        k += 1
    if path:
        raise ValueError(f"the group {path[-1]} never closes")
    return found


def by_index(found):
    """Keys each entry of a table and of its indexes by its index values rather than its position, so that where
    one library's index holds more points, only the entries at points that both hold are compared."""
    tables = {}
    for (path, name, position), value in found.items():
        tables.setdefault(path, {}).setdefault(name, []).append((position, value))
    keyed = {}
    for path, names in tables.items():
        first, second = ([value for _, value in names.get(name, [])] for name in ("index_1", "index_2"))
        shape = len(first) * (len(second) or 1)
        if "values" in names and first and len(names["values"]) != shape:
            raise ValueError(f"{path}: {len(names['values'])} values do not fit an index of {len(first)} by {len(second) or 1}")
        for name, entries in names.items():
            for position, value in entries:
                if name in ("index_1", "index_2"):
                    key = (value,)
                elif name == "values" and first:
                    row, column = divmod(position, len(second) or 1)
                    key = (first[row], second[column]) if second else (first[row],)
                else:
                    key = position
                keyed[(path, name, key)] = value
    return keyed


def place(where):
    if where is None:
        return "none"
    if isinstance(where[2], tuple):
        return f"{where[0]} {where[1]} at {', '.join(f'{value:g}' for value in where[2])}"
    return f"{where[0]} {where[1]}[{where[2]}]"


def changes(old, new):
    """(largest relative change, its key, figures compared, keys in one library only)."""
    before, after = by_index(figures(old)), by_index(figures(new))
    largest = {}
    for (path, name, _), value in before.items():
        largest[(path, name)] = max(largest.get((path, name), 0.0), abs(value))
    worst, where, count = 0.0, None, 0
    # Take the keys in a fixed order, so that of equal changes the same one is named on every run, and none where nothing changed.
    for key in sorted(before.keys() & after.keys(), key=repr):
        scale = max(abs(before[key]), FLOOR * largest[key[:2]])
        change = abs(after[key] - before[key]) / scale if scale else (0.0 if after[key] == before[key] else float("inf"))
        count += 1
        if change > worst:
            worst, where = change, key
    return worst, where, count, sorted(before.keys() ^ after.keys())


def committed(revision, path):
    """The file's text at the revision, or None where the revision does not hold it."""
    done = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout if done.returncode == 0 else None


def section(revision, rows):
    lines = [HEADING, "",
             f"Written by tools/release_changes.py. Every number of each library's groups against the library that "
             f"commit {revision} holds, the last release's, judged against itself, or against {FLOOR:.0%} of the largest "
             "number of its table where it is smaller. A table entry is matched by its index values, so an index point "
             "that only one library holds counts in one library only. The headers are not compared. A pin's timing groups are numbered "
             "in the library's order, so on a pad pin timing() is the c2p arc, #2 the enable arc and #3 the disable arc.", "",
             "| Library | Figures compared | Largest change | Where | In one library only |", "|---|---:|---:|---|---:|"]
    for name, found in rows.items():
        if found is None:
            lines.append(f"| {name} | 0 | | a new library | |")
            continue
        worst, where, count, only = found
        lines.append(f"| {name} | {count} | {100 * worst:.3f}% | {place(where)} | {len(only)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--since", required=True, help="the commit that holds the last release's libraries")
    args = parser.parse_args(argv)
    rows = {}
    for path in sorted((ROOT / "lib").glob("sg13g2_io_pads_*.lib")):
        before = committed(args.since, str(path.relative_to(ROOT)))
        rows[path.name] = changes(before, path.read_text()) if before is not None else None
    if not rows:
        print("release_changes: no library under lib/", file=sys.stderr)
        return 1
    report_sections.write_section(REPORT, HEADING, section(args.since, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
