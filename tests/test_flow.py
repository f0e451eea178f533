"""The stage driver on a small specification: run folders keyed by their inputs, and bad requests refused before any run."""

import copy
import dataclasses
import os
import stat
import shutil
from pathlib import Path

import pytest

from icpadlimits import CharacterisationError, cli, config, flow
from icpadlimits.spice import kit, runs
from icpadlimits.wire import limits

CELL = "sg13g2_IOPadOut30mA"
# The kit ships no sg13g2_io table at sf, so the accuracy report compares nothing on the small index.
SF = kit.corner("sf")


def small_specification():
    """Two slews and two loads, and a rate index of four loads up to a 2 pF ceiling, where nothing binds this cell."""
    spec = copy.deepcopy(limits.specification())
    spec.update(load_ceiling_pf=2.0, rate_index_first_pf=1.0)
    spec["timing_index"][CELL] = {"slews_ns": [0.1, 1.26], "loads_pf": [1.0, 2.0]}
    return spec


@pytest.fixture
def small(monkeypatch):
    spec = small_specification()
    monkeypatch.setattr(limits, "specification", lambda: spec)


@pytest.fixture
def counted(monkeypatch, tmp_path):
    """ngspice behind a wrapper that notes each run in a file, since runs happen in other processes."""
    notes, wrapper = tmp_path / "ngspice_runs.txt", tmp_path / "ngspice"
    wrapper.write_text(f"#!/bin/sh\necho run >> {notes}\nexec {shutil.which('ngspice')} \"$@\"\n")
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(runs, "ngspice", lambda: str(wrapper))
    return lambda: len(notes.read_text().split()) if notes.exists() else 0


def library(build, corner=SF):
    return (build / flow.library_path(corner)).read_text()


def corner_files(build, name):
    """(mtime, bytes) of every run file and output of one corner under a build."""
    return {path: (path.stat().st_mtime_ns, path.read_bytes()) for path in build.rglob("*")
            if path.is_file() and (name in path.parts or path.stem.endswith(f"_{name}") or path.name == f"{name}.json")}


@pytest.mark.slow
def test_reused_interrupted_changed_and_other_corner_build_folders(small, counted, tmp_path):
    build, clean = tmp_path / "build", tmp_path / "clean"
    fs = kit.corner("fs")
    flow.run(build, [CELL], [SF, fs])
    whole, first = library(build), counted()
    assert first > 0

    # Nothing changed: no ngspice run
    flow.run(build, [CELL], [SF, fs])
    assert counted() == first

    # A run killed while it wrote its raw file leaves no record, and only it runs again
    chunk = build / "runs" / CELL / "sf" / "toggle_01"
    (chunk / runs.RECORD).unlink()
    raw = chunk / "run.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    flow.run(build, [CELL], [SF])
    assert counted() == first + 1
    assert library(build) == whole

    # A hotter sf into the same folder equals a clean build of it, and leaves fs as it was
    kept = corner_files(build, "fs")
    assert any(path.suffix == ".raw" for path in kept) and any(path.name.endswith("_fs.lib") for path in kept)
    hot = dataclasses.replace(SF, temp=85.0)
    flow.run(build, [CELL], [hot])
    flow.run(clean, [CELL], [hot])
    assert library(build, hot) == library(clean, hot)
    assert "temperature : 85;" in library(build, hot) and library(build, hot) != whole
    assert kept == {path: (path.stat().st_mtime_ns, path.read_bytes()) for path in kept}
    accuracy = (build / "reports" / "accuracy.md").read_text()
    assert "## fs" in accuracy and "## sf" in accuracy


def test_measure_reads_only_the_chunks_of_the_present_inputs(small, tmp_path):
    from icpadlimits.characterise import toggle
    chunk = toggle.chunk_jobs(tmp_path, CELL, SF, [0])[0]
    os.makedirs(chunk.folder)
    with pytest.raises(CharacterisationError, match="no complete toggle runs"):
        toggle.measured_loads(tmp_path, CELL, SF)


@pytest.mark.parametrize("argv, message", [
    (["--cells", CELL, CELL], f"cell {CELL} is given twice"),
    (["--cells", "nokit"], "no cell 'nokit'"),
    (["--corners", "tt", "tt"], "corner tt is given twice"),
    (["--corners", "nokit"], "no corner 'nokit'"),
    (["--stages", "nokit"], "no stage 'nokit'"),
    (["--stages", "write", "write"], "stage write is given twice"),
    (["--jobs", "0"], "--jobs must be 1 or more"),
    (["--cells", CELL, "--cells", "sg13g2_IOPadOut16mA"], "--cells is given 2 times"),
    (["--corners", "tt", "--corners", "ss"], "--corners is given 2 times"),
    (["--stages", "netlist", "--stages", "write"], "--stages is given 2 times"),
])
def test_bad_requests_are_refused_before_any_run(tmp_path, capsys, argv, message):
    build = tmp_path / "build"
    assert cli.main(["run", "--build", str(build), *argv]) == 1
    error = capsys.readouterr().err
    assert error.startswith("icpadlimits: ") and message in error and error.count("\n") == 1
    assert not build.exists()


def configuration(folder, cells, corners):
    path = folder / "sample.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name}"\n' for name in corners) + f"[library]\ncells = {cells!r}\n".replace("'", '"'))
    return str(path)


@pytest.mark.parametrize("cells, corners, message", [
    ([CELL, CELL], ["tt"], f"cell {CELL} is given twice"),
    (["nokit"], ["tt"], "no cell 'nokit'"),
    ([CELL], ["nokit"], "no corner 'nokit'"),
    ([CELL], [], "no [[corner]] with a name"),
])
def test_bad_configurations_are_refused_before_any_run(tmp_path, capsys, cells, corners, message):
    build = tmp_path / "build"
    assert cli.main(["run", "--build", str(build), "--configs", configuration(tmp_path, cells, corners)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("icpadlimits: ") and message in error and error.count("\n") == 1
    assert not build.exists()


def test_two_configurations_that_share_a_cell_and_corner_are_refused(tmp_path, capsys):
    first = configuration(tmp_path, [CELL, "sg13g2_IOPadOut4mA"], ["tt", "sf"])
    second = tmp_path / "second.toml"
    second.write_text(Path(configuration(tmp_path, [CELL], ["sf"])).read_text())
    assert cli.main(["run", "--build", str(tmp_path / "build"), "--configs", first, str(second)]) == 1
    assert f"asked more than once: {CELL} at sf" in capsys.readouterr().err


def test_configurations_and_cells_together_are_refused(tmp_path, capsys):
    assert cli.main(["run", "--build", str(tmp_path / "build"), "--cells", CELL, "--configs",
                     configuration(tmp_path, [CELL], ["tt"])]) == 1
    assert "not both" in capsys.readouterr().err


def test_the_sample_configurations_ask_for_distinct_cells_and_corners():
    pairs = [pair for name in ("icpads", "icpads_corners")
             for pair in config.signoff_pairs(Path(__file__).resolve().parents[1] / "signoff" / f"{name}.toml",
                                                 kit.IO_CELLS, list(kit.corners()))]
    assert len(pairs) == len(set(pairs))
    assert {corner for _, corner in pairs} == set(kit.corners())


def test_write_on_an_empty_build_is_refused(tmp_path, capsys):
    assert cli.main(["run", "--build", str(tmp_path), "--stages", "write"]) == 1
    error = capsys.readouterr().err
    assert "run the netlist stage again" in error and error.count("\n") == 1


@pytest.mark.parametrize("text, message", [
    ("[tt]\nprocess = \"tt\"\nvdd = 1.2\n", "corner tt: no key iovdd"),
    ("[tt\nprocess = \"tt\"\n", "corners.toml"),
    ("[tt]\nprocess = \"tt\"\nvdd = \"1.2V\"\niovdd = 3.3\ntemp = 25\nres = \"typ\"\ncap = \"typ\"\n", "vdd = '1.2V' is not a number"),
])
def test_garbled_corner_table_is_refused(tmp_path, text, message):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(CharacterisationError, match=message) as caught:
        kit.corners(path)
    assert "\n" not in str(caught.value)


def earlier_outputs(build):
    for relative in ("lib/sg13g2_io_pads_tt.lib", "reports/limits_tt.md"):
        (build / relative).parent.mkdir(parents=True, exist_ok=True)
        (build / relative).write_text("earlier\n")


@pytest.mark.parametrize("root", ["", "nokit"])
def test_a_run_without_the_kit_removes_nothing(tmp_path, capsys, monkeypatch, root):
    build = tmp_path / "build"
    earlier_outputs(build)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / root) if root else "")
    assert cli.main(["run", "--build", str(build), "--cells", CELL]) == 1
    error = capsys.readouterr().err
    assert error.startswith("icpadlimits: ") and error.count("\n") == 1 and ("PDK_ROOT" in error or "is missing" in error)
    assert (build / "lib" / "sg13g2_io_pads_tt.lib").read_text() == "earlier\n"
    assert (build / "reports" / "limits_tt.md").read_text() == "earlier\n"


def test_a_build_folder_that_is_a_file_is_refused(tmp_path, capsys):
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    assert cli.main(["run", "--build", str(build), "--cells", CELL]) == 1
    error = capsys.readouterr().err
    assert error == f"icpadlimits: the build folder {build} is a file\n"
