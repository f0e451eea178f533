"""What a build records of the inputs that made its runs, figures and limits, and what it refuses."""

import dataclasses
import json
import shutil

import pytest

from icpadlimits import CharacterisationError, cli, flow
from icpadlimits.characterise import figures, max_capacitance, pins, toggle
from icpadlimits.spice import kit, netlist, runs
from icpadlimits.wire import wired

CELL = "sg13g2_IOPadOut4mA"
TT = kit.corner("tt")
TINY = "* a divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\nwrite run.raw v(b)\n.endc\n.end\n"


# Run folders

def test_a_moved_build_reruns_nothing(tmp_path):
    build = tmp_path / "build"
    netlist.write_plain(build)
    pins.simulate_capacitance(build, CELL, TT)
    moved = tmp_path / "moved"
    shutil.move(build, moved)
    folder = pins.folder(moved, CELL, TT, "capacitance")
    assert runs.current(folder, pins.capacitance_deck(moved, CELL, TT, "c2p"))
    assert pins.measure_capacitance(moved, CELL, TT)["rise"] > 0


def test_a_build_path_with_a_space_records_the_file_it_names(tmp_path):
    (tmp_path / "x").write_text("* the wrong file\n")
    build = tmp_path / "x y"
    path = netlist.write_plain(build)
    deck = f'* a deck\n.include "{path}"\n'
    included = runs.inputs(deck, tmp_path)["included"]
    assert list(included) == [str(path)] and included[str(path)] == runs.file_digest(path)


def test_a_changed_netlist_under_a_path_with_a_space_reruns(tmp_path):
    folder, netlist_path = tmp_path / "x y" / "run", tmp_path / "x y" / "part.sp"
    (tmp_path / "x").write_text("* the wrong file\n")
    netlist_path.parent.mkdir()
    netlist_path.write_text("R3 b 0 1meg\n")
    deck = TINY.replace("* a divider\n", f'* a divider\n.include "{netlist_path}"\n')
    runs.run(deck, folder)
    assert runs.current(folder, deck)
    netlist_path.write_text("R3 b 0 2meg\n")
    assert not runs.current(folder, deck)


@pytest.mark.parametrize("name, cut", [("run.log", 1), ("run.raw", 8)])
def test_a_cut_output_makes_the_folder_run_again(tmp_path, name, cut):
    folder = tmp_path / "run"
    runs.run(TINY, folder)
    whole = (folder / name).stat().st_size
    (folder / name).write_bytes((folder / name).read_bytes()[:-cut])
    assert not runs.current(folder, TINY)
    runs.run(TINY, folder)
    assert (folder / name).stat().st_size == whole and runs.current(folder, TINY)


def test_a_cut_raw_file_fails_its_check(tmp_path):
    folder = tmp_path / "run"
    runs.run(TINY, folder)
    (folder / "run.raw").write_bytes((folder / "run.raw").read_bytes()[:-8])
    with pytest.raises(CharacterisationError, match="is short"):
        runs.raw.check(folder / "run.raw")


def test_a_record_of_the_old_form_is_not_current(tmp_path):
    folder = tmp_path / "run"
    runs.run(TINY, folder)
    record = json.loads((folder / runs.RECORD).read_text())
    (folder / runs.RECORD).write_text(json.dumps(record["inputs"]))
    assert not runs.current(folder, TINY)


# Figures and limits

def recorded_sources(build, cell, corner):
    """Marks every run that the measure stage reads as finished, without ngspice, and returns what it collected."""
    with runs.reading() as used:
        for job in toggle.chunk_jobs(build, cell, corner, [0]):
            text, halves = toggle.deck(job)
            finish(job.folder, text, toggle.job_files(job, halves))
        for folder, deck, files in figures.sources(build, cell, corner, 0.0):
            finish(folder, deck, files)
    return used


def finish(folder, deck, files=None):
    runs.Path(folder).mkdir(parents=True, exist_ok=True)
    runs.Path(folder, "run.log").write_text("* a log\n")
    for name, text in (files or {}).items():
        runs.Path(folder, name).write_text(text)
    for name in dict.fromkeys(runs.WRITE.findall(deck)):
        runs.Path(folder, name).write_bytes(b"Title: x\nPlotname: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
                                            b"Variables:\n\t0\ttime\ttime\nBinary:\n" + bytes(8))
    runs.write_record(folder, deck, files)


@pytest.fixture
def build(tmp_path):
    """A build with the netlists, finished runs and a figures and limits file of Out4mA at tt."""
    wired.write_netlists(tmp_path, [TT])
    used = recorded_sources(tmp_path, CELL, TT)
    found = {"cell": CELL, "corner": "tt", "pad_capacitance": None,
             "made_from": figures.made_from(tmp_path, TT, used)}
    runs.write(figures.path(tmp_path, CELL, TT), json.dumps(found))
    result = {"cell": CELL, "made_from": figures.made_from(tmp_path, TT, {}, figures=figures.file_digest(tmp_path, CELL, TT))}
    runs.write(max_capacitance.path(tmp_path, CELL, TT), json.dumps(result))
    return tmp_path


def test_figures_and_limits_of_the_present_inputs_are_read(build):
    assert figures.read(build, CELL, TT)["cell"] == CELL
    assert max_capacitance.read(build, CELL, TT)["cell"] == CELL


def test_figures_made_at_another_temperature_are_refused(build):
    with pytest.raises(CharacterisationError, match="made with temp = 25.0 where the corner table now gives 85.0"):
        figures.read(build, CELL, dataclasses.replace(TT, temp=85.0))


def test_figures_from_runs_of_other_inputs_are_refused(build, monkeypatch):
    slow = kit.model_lines(kit.corner("ss"))
    monkeypatch.setattr(kit, "model_lines", lambda corner: slow)
    with pytest.raises(CharacterisationError, match="runs of other inputs"):
        figures.read(build, CELL, TT)


def test_figures_of_an_earlier_run_are_refused(build):
    folder = pins.folder(build, CELL, TT, "drive")
    (folder / "run.log").write_text("* another log\n")
    runs.write_record(folder, pins.drive_deck(build, CELL, TT))
    with pytest.raises(CharacterisationError, match="earlier run in .*drive"):
        figures.read(build, CELL, TT)


def test_a_second_read_builds_no_deck_and_still_sees_a_rerun(build, monkeypatch):
    figures.read(build, CELL, TT)
    monkeypatch.setattr(figures, "sources", lambda *arguments: pytest.fail("the decks were built again"))
    assert figures.read(build, CELL, TT)["cell"] == CELL
    folder = pins.folder(build, CELL, TT, "drive")
    (folder / "run.log").write_text("* another log\n")
    runs.write_record(folder, pins.drive_deck(build, CELL, TT))
    with pytest.raises(CharacterisationError, match="earlier run in .*drive"):
        figures.read(build, CELL, TT)


def test_figures_that_miss_a_newer_toggle_run_are_refused(build):
    job = toggle.chunk_jobs(build, CELL, TT, [1])[0]
    text, halves = toggle.deck(job)
    finish(job.folder, text, toggle.job_files(job, halves))
    with pytest.raises(CharacterisationError, match="other runs than the build now holds"):
        figures.read(build, CELL, TT)


def test_figures_of_another_specification_are_refused(build, monkeypatch):
    digests = figures.data_digests()
    monkeypatch.setattr(figures, "data_digests", lambda: {**digests, "specification.toml": "0"})
    with pytest.raises(CharacterisationError, match="another specification.toml"):
        figures.read(build, CELL, TT)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:len(text) // 2], "is not whole"),
    (lambda text: json.dumps({key: value for key, value in json.loads(text).items() if key != "made_from"}),
     "carry no record"),
])
def test_damaged_figures_and_limits_are_refused(build, damage, message):
    for path, read in ((max_capacitance.path(build, CELL, TT), max_capacitance.read),
                       (figures.path(build, CELL, TT), figures.read)):
        path.write_text(damage(path.read_text()))
        with pytest.raises(CharacterisationError, match=message):
            read(build, CELL, TT)


def test_limits_of_other_figures_are_refused(build):
    path = figures.path(build, CELL, TT)
    path.write_text(json.dumps({**json.loads(path.read_text()), "ramp": 1e-10}))
    assert figures.read(build, CELL, TT)["ramp"] == 1e-10
    with pytest.raises(CharacterisationError, match="other figures than the build now holds"):
        max_capacitance.read(build, CELL, TT)


def test_netlists_of_other_wire_tables_are_refused(build, monkeypatch):
    flow.wired.check_netlists(build, [TT])
    monkeypatch.setattr(wired, "wired_text", lambda plain, corner: plain + "* another wire table\n")
    with pytest.raises(CharacterisationError, match="run the netlist stage again"):
        flow.wired.check_netlists(build, [TT])


@pytest.mark.parametrize("change, refusal", [({"temp": 85.0}, "run the netlist stage again"),
                                            ({"vdd": 1.3}, "made with vdd = 1.2 where the corner table now gives 1.3")])
def test_write_alone_after_a_corner_change_is_refused_in_one_line(build, monkeypatch, capsys, change, refusal):
    table = dict(kit.corners())
    table["tt"] = dataclasses.replace(table["tt"], **change)
    monkeypatch.setattr(kit, "corners", lambda path=None: table)
    assert cli.main(["run", "--build", str(build), "--cells", CELL, "--corners", "tt", "--stages", "write"]) == 1
    *_, last = capsys.readouterr().err.splitlines()
    assert last.startswith("icpadlimits: ") and refusal in last


# The library of a corner

def test_a_run_of_one_cell_keeps_the_other_current_cells(tmp_path, monkeypatch, capsys):
    others = {"sg13g2_IOPadOut16mA": None, "sg13g2_IOPadOut30mA": "made from an earlier run"}
    for cell in (CELL, *others):
        runs.write(figures.path(tmp_path, cell, TT), "{}")

    def read(build, cell, corner):
        if others.get(cell):
            raise CharacterisationError(others[cell])
        return {}

    monkeypatch.setattr(figures, "read", read)
    monkeypatch.setattr(max_capacitance, "read", read)
    monkeypatch.setattr(runs, "PROGRESS", True)
    pairs = flow.library_pairs(tmp_path, [("sg13g2_IOPadTriOut4mA", TT), (CELL, TT)])
    assert pairs == [(CELL, TT), ("sg13g2_IOPadOut16mA", TT), ("sg13g2_IOPadTriOut4mA", TT)]
    error = capsys.readouterr().err
    assert "leaves out sg13g2_IOPadOut30mA: made from an earlier run" in error
    assert "also holds sg13g2_IOPadOut16mA from earlier runs" in error
