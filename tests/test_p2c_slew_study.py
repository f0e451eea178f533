"""The pad-to-p2c slew study's interpolation errors against figures worked out from the table's shape."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import p2c_slew_study  # noqa: E402

SLEWS = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]
LOADS = [0.1, 0.15, 0.2, 0.3, 0.4]
INDEX_LOADS = [0.1, 0.2, 0.4]


def table(function):
    return [[function(slew, load) for load in LOADS] for slew in SLEWS]


def quadratic(slew, load):
    """1 ps times the slew squared, plus 2 ps per pF: each corner of the table differs, and only the slew bends."""
    return 0.001 * slew ** 2 + 0.002 * load


def test_the_study_runs_every_step_and_every_point_of_both_indexes():
    slews = p2c_slew_study.study_slews((0.12, 0.3, 0.37, 3.5))
    assert slews[0] == 0.12 and slews[-1] == 3.5 and len(slews) == len(set(slews))
    assert {0.14, 0.3, 0.37, 3.48, 0.24, 0.48, 0.6, 1.2, 2.4} <= set(slews)
    assert p2c_slew_study.study_loads([0.024, 0.048, 0.24]) == [0.024, 0.036, 0.048, 0.144, 0.24]


def test_a_table_with_no_bend_interpolates_without_error():
    errors = p2c_slew_study.interpolation_errors(SLEWS, LOADS, {"cell_rise": table(lambda s, l: 0.05 + 0.01 * s + 0.3 * l)},
                                                 [0.0, 1.0, 4.0], INDEX_LOADS)
    assert errors["cell_rise"][0] == pytest.approx(0, abs=1e-9)


def test_a_bend_in_slew_misses_most_at_the_middle_of_the_widest_interval():
    # Over the interval 1 to 3 ns, the chord of 1 ps times the slew squared lies 1 ps above at 2 ns, half the 2 ps floor.
    errors = p2c_slew_study.interpolation_errors(SLEWS, LOADS, {"cell_rise": table(quadratic)}, [0.0, 1.0, 3.0, 4.0], INDEX_LOADS)
    use, slew, _, run, value = errors["cell_rise"]
    assert use == pytest.approx(0.5, rel=1e-9) and slew == 2.0
    assert value - run == pytest.approx(0.001, rel=1e-9)


def test_the_worst_table_is_taken_in_either_order():
    steep = table(lambda s, l: 3 * quadratic(s, l))
    for values in ({"cell_rise": table(quadratic), "cell_fall": steep}, {"cell_fall": steep, "cell_rise": table(quadratic)}):
        errors = p2c_slew_study.interpolation_errors(SLEWS, LOADS, values, [0.0, 1.0, 3.0, 4.0], INDEX_LOADS)
        name, use, *_ = p2c_slew_study.worst_of(errors)
        assert name == "cell_fall" and use == pytest.approx(1.5, rel=1e-9)


def test_an_index_point_that_the_study_did_not_run_fails():
    with pytest.raises(ValueError):
        p2c_slew_study.interpolation_errors(SLEWS, LOADS, {"cell_rise": table(quadratic)}, [0.0, 1.25, 4.0], INDEX_LOADS)


def test_a_build_without_the_plain_netlist_is_refused(tmp_path, capsys):
    assert p2c_slew_study.main(["--build", str(tmp_path), "--out", str(tmp_path / "report.md")]) == 1
    assert "is missing" in capsys.readouterr().err and not (tmp_path / "report.md").exists()
