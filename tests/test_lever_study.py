"""The run-cost lever study: kinds of run, the comparison of two builds, and its report section."""

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import lever_study  # noqa: E402
import report_sections  # noqa: E402


@pytest.mark.parametrize("name, kind", [
    ("arc_enable", "enable tables"), ("arc_disable_extension", "disable tables"), ("arc_pad_p2c", "c2p and pad-to-p2c tables"),
    ("arc_c2p_pad_extension", "c2p and pad-to-p2c tables"), ("toggle_02", "toggle runs"), ("at_max_capacitance", "toggle runs"),
    ("direct_design_point", "direct runs"), ("direct_rms_03_1", "direct runs"), ("capacitance_c2p_en", "capacitance runs"),
    ("pad_capacitance_ac", "capacitance runs"), ("drive", "drive runs"),
])
def test_kinds_by_folder_name(name, kind):
    assert lever_study.run_kind(name) == kind


def test_an_unknown_run_folder_fails():
    with pytest.raises(ValueError, match="sideways"):
        lever_study.run_kind("sideways")


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_change_of_each_kind_wins_in_either_order(order):
    baseline = [("delays", "a", 1.0, 1.0), ("delays", "b", 2.0, 2.0), ("uses", "c", 0.5, 0.5)][::order]
    current = [("delays", "a", 1.004, 1.004), ("delays", "b", 2.016, 2.016), ("uses", "c", 0.5, 0.5)][::order]
    changes, only = lever_study.compare(baseline, current)
    assert changes["delays"][0] == 2 and changes["delays"][1] == pytest.approx(0.008) and changes["delays"][2] == "b"
    assert changes["uses"] == (1, 0.0, "c") and changes["charges"] == (0, 0.0, "") and only == []


def test_a_charge_is_judged_against_its_scale_and_names_in_one_build_are_listed():
    changes, only = lever_study.compare([("charges", "q", 1e-15, 1e-12), ("uses", "x", 1.0, 1.0)],
                                        [("charges", "q", 2e-15, 2e-12), ("uses", "y", 1.0, 1.0)])
    assert changes["charges"][1] == pytest.approx(1e-3)
    assert only == ["x", "y"]


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        lever_study.compare([("delays", "a", 1.0, 1.0)], [("delays", "a", math.nan, 1.0)])


def test_a_missing_or_garbled_build_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        list(lever_study.figure_rows(tmp_path, "sg13g2_IOPadOut4mA", "tt"))
    for kind in ("figures", "limits"):
        (tmp_path / kind / "sg13g2_IOPadOut4mA").mkdir(parents=True)
        (tmp_path / kind / "sg13g2_IOPadOut4mA" / "tt.json").write_text(json.dumps({"cell": "sg13g2_IOPadOut4mA"}))
    with pytest.raises(KeyError):
        list(lever_study.figure_rows(tmp_path, "sg13g2_IOPadOut4mA", "tt"))


def test_cpu_time_counts_complete_runs_by_kind(tmp_path):
    for name, seconds, complete in (("arc_enable", 3.0, True), ("arc_enable_extension", 1.5, True), ("drive", 9.0, False)):
        folder = tmp_path / "runs" / "cell" / "tt" / name
        folder.mkdir(parents=True)
        (folder / "usage.json").write_text(json.dumps({"cpu_seconds": seconds}))
        if complete:
            (folder / "inputs.json").write_text("{}")
    totals = lever_study.cpu_by_kind(tmp_path)
    assert totals["enable tables"] == 4.5 and totals["drive runs"] == 0


def test_the_section_replaces_its_own_part_of_the_report(tmp_path):
    report = tmp_path / "runtime.md"
    report.write_text(f"# Runtime\n\n## Before\n\ntext\n\n{lever_study.HEADING}\n\nold\n\n## After\n\nkept\n")
    report_sections.write_section(report, lever_study.HEADING, [lever_study.HEADING, "", "new"])
    assert report.read_text() == f"# Runtime\n\n## Before\n\ntext\n\n{lever_study.HEADING}\n\nnew\n\n## After\n\nkept\n"
    report_sections.write_section(report, lever_study.HEADING, [lever_study.HEADING, "", "newer"])
    assert "newer" in report.read_text() and "\nnew\n" not in report.read_text()


def test_a_name_that_stands_twice_fails():
    with pytest.raises(ValueError, match="stands twice"):
        lever_study.compare([("delays", "a", 1.0, 1.0), ("delays", "a", 2.0, 2.0)], [("delays", "a", 1.0, 1.0)])


def test_the_figures_of_each_cell_and_corner_keep_their_own_names(tmp_path):
    for cell, use in (("sg13g2_IOPadOut4mA", 0.5), ("sg13g2_IOPadOut16mA", 0.7)):
        for kind, text in (("figures", {"timing": {}, "capacitance": {}, "pad_capacitance": None, "loads": []}),
                           ("limits", {"direct_runs": [{"load": 1e-12, "use": use}], "max_capacitance": 1e-12,
                                       "max_transition": 1e-9})):
            (tmp_path / kind / cell).mkdir(parents=True, exist_ok=True)
            (tmp_path / kind / cell / "tt.json").write_text(json.dumps(text))
    rows = lever_study.sample_rows(tmp_path, ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"), ("tt",))
    uses = {name: value for kind, name, value, _ in rows if kind == "uses"}
    assert uses == {"sg13g2_IOPadOut4mA tt direct run at 1 pF": 0.5, "sg13g2_IOPadOut16mA tt direct run at 1 pF": 0.7}
