"""Yosys maps a pad ring of a library's own cells with the kit's stdcells of the nearest corner, and OpenSTA
links and times it, through icpadlimits.benches.mapping."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit
from icpadlimits.benches import mapping
from library_copies import committed, keep_cells

ROOT = Path(__file__).resolve().parents[1]
# The kit's stdcell Liberty of each corner; sf and fs have none, so they take tt's, of the same supply
# and temperature.
STDCELLS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C", "sf": "typ_1p20V_25C",
            "fs": "typ_1p20V_25C", "tt_1p5": "typ_1p50V_25C", "ss_1p35": "slow_1p35V_125C", "ff_1p65": "fast_1p65V_m40C"}
INSTANCE = re.compile(r"^\s*(sg13g2_IOPad\w+)\s+(\w+)\s*\(", re.M)


def stdcells(corner):
    return kit.stdcell_liberty(kit.nearest_stdcell_table(kit.corner(corner)))


def build_of(corner, tmp_path, cells=kit.IO_CELLS, change=lambda text: text):
    build = tmp_path / "build"
    keep_cells(corner, cells, build / "lib" / f"sg13g2_io_pads_{corner}.lib", change)
    return build


# Corner table

@pytest.mark.parametrize("corner", sorted(STDCELLS))
def test_the_corner_table_names_the_nearest_stdcell_library(corner):
    assert kit.nearest_stdcell_table(kit.corner(corner)) == STDCELLS[corner]
    assert kit.corner(corner).stdcell_table == (None if corner in ("sf", "fs") else STDCELLS[corner])


def test_every_corner_names_a_stdcell_library():
    assert set(STDCELLS) == set(kit.corners())


# Committed libraries

def kept_cells(corner):
    """The pads of the committed library of a corner: every pad but those left out there."""
    return [cell for cell in kit.IO_CELLS if (cell, corner) not in kit.left_out()]


@pytest.fixture(scope="module", params=sorted(STDCELLS))
def mapped(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"map_{request.param}")
    return folder, mapping.map_library(committed(request.param), stdcells(request.param), folder), request.param


def test_every_committed_library_holds_the_pads_that_are_not_left_out(mapped):
    assert mapping.library_cells(committed(mapped[2])) == kept_cells(mapped[2])


def test_every_committed_library_maps_cleanly(mapped):
    assert mapped[1] == []


def test_yosys_keeps_the_pads(mapped):
    text = (mapped[0] / "ring_mapped.v").read_text()
    assert sorted(INSTANCE.findall(text)) == sorted((cell, mapping.instance_name(cell)) for cell in kept_cells(mapped[2]))
    assert re.search(r"^\s*sg13g2_dfrbpq_1\s", text, re.M)


def test_opensta_links_and_times_through_the_pads(mapped):
    output = (mapped[0] / "sta.log").read_text()
    assert re.search(r"\^ out4ma/pad \(sg13g2_IOPadOut4mA\)", output), output
    assert re.search(r"inout30ma/p2c \(sg13g2_IOPadInOut30mA\)", output), output
    assert output.count("slack (MET)") == len(kept_cells(mapped[2])) + 3, output


# Rings of one cell

@pytest.mark.parametrize("corner, cell", [("ss", "sg13g2_IOPadInOut4mA"), ("tt", "sg13g2_IOPadOut4mA")])
def test_a_ring_of_one_cell_maps_and_passes(tmp_path, corner, cell):
    library = keep_cells(corner, [cell], tmp_path / f"sg13g2_io_pads_{corner}.lib")
    assert mapping.library_cells(library) == [cell]
    assert mapping.map_library(library, stdcells(corner), tmp_path / "run") == []
    assert INSTANCE.findall((tmp_path / "run" / "ring_mapped.v").read_text()) == [(cell, mapping.instance_name(cell))]


@pytest.mark.parametrize("cells", [kit.IO_CELLS, ["sg13g2_IOPadInOut4mA"], ["sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut30mA"]],
                         ids=["all", "inout4ma", "out4ma_triout30ma"])
def test_the_ring_holds_exactly_the_library_cells(cells):
    text = mapping.ring_verilog(list(cells))
    assert [cell for cell, _ in INSTANCE.findall(text)] == list(cells)
    pads = re.findall(r"^\s*(output|inout) wire (\w+)", text, re.M)
    assert [port for _, port in pads] == [f"{mapping.instance_name(cell)}_pad" for cell in cells]
    assert all((direction == "inout") == ("InOut" in cell) for (direction, _), cell in zip(pads, cells))


# Checks that cannot run

def test_a_missing_library_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "icpadlimits.benches.mapping", "--corner", "tt", "--folder", str(tmp_path / "run"),
                           "--build", str(tmp_path / "build")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.count("\n") == 1 and "no Liberty file" in done.stderr


@pytest.mark.parametrize("cells, change, message", [
    ([], lambda text: text, "holds no pad cell"),
    (["sg13g2_IOPadOut4mA"], lambda text: text.replace("cell (sg13g2_IOPadOut4mA)", "cell (sg13g2_Filler200)"), "is not an output"),
], ids=["empty", "foreign"])
def test_a_library_without_pad_cells_fails(tmp_path, capsys, cells, change, message):
    build = build_of("tt", tmp_path, cells, change)
    assert mapping.main(["--corner", "tt", "--folder", str(tmp_path / "run"), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error


def test_a_wrong_corner_fails(tmp_path, capsys):
    assert mapping.main(["--corner", "nokit", "--folder", str(tmp_path / "run"), "--build", str(tmp_path)]) == 1
    assert "no corner 'nokit'" in capsys.readouterr().err


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    library = keep_cells("tt", ["sg13g2_IOPadOut4mA"], tmp_path / "sg13g2_io_pads_tt.lib")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterisationError, match="yosys is not on PATH"):
        mapping.map_library(library, stdcells("tt"), tmp_path / "run")


def test_a_tool_that_exits_non_zero_fails(tmp_path):
    library = keep_cells("tt", ["sg13g2_IOPadOut4mA"], tmp_path / "sg13g2_io_pads_tt.lib",
                         lambda text: text.replace("max_transition : 2.5;", "max_transition : ;", 1))
    with pytest.raises(CharacterisationError, match="exits with code"):
        mapping.map_library(library, stdcells("tt"), tmp_path / "run")


def test_the_command_wants_a_corner_and_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mapping.main(["--build", "build"]) == 2
    assert "run under signoff" in capsys.readouterr().err


# Problems

@pytest.mark.parametrize("text", ["clean line\nWarning: a planted one\n", "ERROR: a planted one\nclean line\n"],
                         ids=["warning_last", "error_first"])
def test_the_scanner_finds_a_warning_or_an_error_before_or_after_clean_lines(text):
    assert mapping.scan("sta", text) == [f"sta: {line}" for line in text.splitlines() if "planted" in line]
    assert mapping.scan("sta", "clean line\nslack (MET)\n") == []


def test_an_opensta_warning_fails_the_check(tmp_path, capsys):
    build = build_of("ss", tmp_path, ["sg13g2_IOPadInOut4mA"],
                     lambda text: text.replace("timing_type : three_state_enable;", "timing_type : three_state_planted;"))
    assert mapping.main(["--corner", "ss", "--folder", str(tmp_path / "run"), "--build", str(build)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "mapping_passes = 0"
    assert lines[:-1] and all(line.startswith("* sta: Warning") and "three_state_planted" in line for line in lines[:-1])


# Command

def test_the_command_runs_outside_signoff(tmp_path):
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "sg13g2_io_pads_tt.lib").write_text(committed("tt").read_text())
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "icpadlimits.benches.mapping", "--corner", "tt", "--folder", str(tmp_path / "run"),
                           "--build", str(build)], capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode == 0 and done.stderr == "", done.stderr
    assert done.stdout == "mapping_passes = 1\n"
    assert {"ring.v", "ring_mapped.v", "yosys.log", "sta.log"} <= {path.name for path in (tmp_path / "run").iterdir()}


def test_the_command_takes_its_corner_and_folder_from_signoff(tmp_path, monkeypatch, capsys):
    build = build_of("ss", tmp_path, ["sg13g2_IOPadInOut4mA"])
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert mapping.main(["--build", str(build)]) == 0
    assert capsys.readouterr().out == "mapping_passes = 1\n"
    assert (tmp_path / "run" / "ring_mapped.v").is_file()


def test_one_run_maps_the_library_of_each_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    build = build_of("ss", tmp_path, ["sg13g2_IOPadInOut4mA"])
    keep_cells("ff", ["sg13g2_IOPadInOut4mA"], build / "lib" / "sg13g2_io_pads_ff.lib",
               lambda text: text.replace("timing_type : three_state_enable;", "timing_type : three_state_planted;"))
    assert mapping.main(["--corners", "ss", "ff", "--folder", str(tmp_path / "run"), "--build", str(build)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "mapping_passes = 0"
    assert lines[:-1] and all(line.startswith("* ff: sta: Warning") for line in lines[:-1])
    assert (tmp_path / "run" / "ss" / "ring_mapped.v").is_file() and (tmp_path / "run" / "ff" / "ring_mapped.v").is_file()


def test_under_signoff_the_run_maps_only_its_corner(tmp_path, monkeypatch, capsys):
    build = build_of("ss", tmp_path, ["sg13g2_IOPadInOut4mA"])
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert mapping.main(["--corners", "ss", "ff", "--folder", str(tmp_path / "run"), "--build", str(build)]) == 0
    assert capsys.readouterr().out == "mapping_passes = 1\n"
    assert (tmp_path / "run" / "ring_mapped.v").is_file() and not (tmp_path / "run" / "ff").exists()

