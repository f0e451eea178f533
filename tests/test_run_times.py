"""The sum of ngspice CPU time by cell, corner and kind of run."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import run_times  # noqa: E402

from icpadlimits.spice import runs  # noqa: E402


@pytest.mark.parametrize("name, kind", [
    ("arc_enable", "arc tables"), ("arc_c2p_pad_extension", "arc tables"), ("toggle_03", "toggle runs"),
    ("at_max_capacitance", "toggle runs"), ("direct_02", "max_capacitance search"),
    ("direct_design_point", "max_capacitance search"), ("direct_average_04_1", "table entries"),
    ("direct_rms_00_0", "table entries"), ("drive", "pins and drive"), ("pad_capacitance", "pins and drive"),
])
def test_kinds_by_folder_name(name, kind):
    assert run_times.kind(name) == kind


def folder(build, cell, corner, name, seconds=None):
    path = build / "runs" / cell / corner / name
    path.mkdir(parents=True)
    (path / runs.RECORD).write_text("{}")
    if seconds is not None:
        (path / runs.USAGE).write_text(json.dumps({"cpu_seconds": seconds}))


def test_sums_by_cell_corner_and_kind(tmp_path, capsys):
    folder(tmp_path, "A", "tt", "arc_enable", 10.0)
    folder(tmp_path, "A", "tt", "arc_c2p_pad", 5.5)
    folder(tmp_path, "A", "ss", "toggle_00", 2.0)
    folder(tmp_path, "B", "tt", "direct_01", 1.0)
    found, missing = run_times.collect(tmp_path)
    assert not missing
    assert found[("A", "tt")]["arc tables"] == 15.5 and found[("A", "ss")]["toggle runs"] == 2.0
    assert found[("B", "tt")]["max_capacitance search"] == 1.0
    assert run_times.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("| A | tt |") and lines[-1].endswith("| 18 |")


def test_a_run_without_a_usage_record_fails(tmp_path, capsys):
    folder(tmp_path, "A", "tt", "arc_enable", 10.0)
    folder(tmp_path, "A", "tt", "toggle_00")
    assert run_times.main([str(tmp_path)]) == 1
    assert "1 run folders hold no usage record" in capsys.readouterr().err


def test_an_empty_build_fails(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
