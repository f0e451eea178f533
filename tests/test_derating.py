"""Current limits above their rating temperature: Black's equation, and a corner where no parameters derate them."""

import math

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit
from icpadlimits.wire import limits, segments, wires
from icpadlimits.views import liberty, reports

# Test parameters only: the project holds no activation energy or current exponent of SG13G2's metals.
ACTIVATION_EV, EXPONENT = 0.7, 2.0
HOT = kit.corner("ss")
STRAP = segments.Segment("sg13g2_IOPadOut16mA", "strap", "pull_up", "Metal2", 0.6, 10.0, 0.0, 0.0, 1, "a", "b")
BUS = segments.Segment("sg13g2_IOPadOut16mA", "bus", "output", "TopMetal2", 20.0, 10.0, 0.0, 0.0, 1, "c", "pad")


def test_black_factor_worked_out_at_125_c():
    # 1/398.15 K - 1/378.15 K = -1.32837e-4 per K, Ea / (n k) = 4061.58 K, exp(-0.539537) = 0.58300
    assert wires.black_factor(125, 105, ACTIVATION_EV, EXPONENT) == pytest.approx(0.58300, rel=1e-4)


def test_black_factor_is_one_at_the_rating_and_grows_below_it():
    assert wires.black_factor(105, 105, ACTIVATION_EV, EXPONENT) == 1.0
    assert wires.black_factor(85, 105, ACTIVATION_EV, EXPONENT) > 1.0


@pytest.mark.parametrize("temp, expected", [(-40, 1.0), (25, 1.0), (105, 1.0), (105.001, None), (125, None)])
def test_limits_without_parameters_hold_to_105_c_only(temp, expected):
    assert wires.em_derating(temp, parameters=None) == expected


def test_limits_with_parameters_are_derated_above_105_c():
    assert wires.em_derating(25, (ACTIVATION_EV, EXPONENT, "test")) == 1.0
    assert wires.em_derating(125, (ACTIVATION_EV, EXPONENT, "test")) == pytest.approx(0.58300, rel=1e-4)


def test_the_layer_file_gives_no_parameters():
    assert wires.derating() is None
    assert wires.em_derating(HOT.temp) is None


@pytest.mark.parametrize("table, message", [
    ("activation_energy_ev = 0.7\ncurrent_exponent = 2\n", "must hold exactly"),
    ("activation_energy_ev = -0.7\ncurrent_exponent = 2\nsource = \"a paper\"\n", "positive numbers"),
    ("activation_energy_ev = 0.7\ncurrent_exponent = 0\nsource = \"a paper\"\n", "positive numbers"),
    ("activation_energy_ev = 0.7\ncurrent_exponent = 2\nsource = \" \"\n", "published source"),
])
def test_garbled_parameters_fail(tmp_path, table, message):
    path = tmp_path / "layers.toml"
    path.write_text(wires.default_path().read_text() + "\n[derating]\n" + table)
    with pytest.raises(CharacterisationError, match=message):
        wires.derating(path)


def test_parameters_from_a_file(tmp_path):
    path = tmp_path / "layers.toml"
    path.write_text(wires.default_path().read_text()
                    + '\n[derating]\nactivation_energy_ev = 0.7\ncurrent_exponent = 2\nsource = "a paper"\n')
    assert wires.derating(path) == (0.7, 2.0, "a paper")


def test_a_hot_corner_keeps_the_joule_bound_and_drops_the_average_limit():
    assert limits.current_types(HOT.temp) == {"rms": "joule"}
    assert limits.current_types(kit.corner("ff").temp) == limits.CURRENT_TYPES
    assert limits.segment_bound(STRAP, HOT.temp) == ("electromigration", None)
    kind, limit = limits.segment_bound(BUS, HOT.temp)
    assert kind == "joule" and limit == pytest.approx(wires.joule_limit_ma("TopMetal2", 20.0, 125) * 1e-3)


def test_a_hot_corner_judges_runs_by_the_joule_bound_and_settling():
    joule = limits.segment_bound(BUS, HOT.temp)[1]
    run = {"segments": {"strap": {"average": 1.0, "rms": 0.0}, "bus": {"average": 0.0, "rms": 0.5 * joule}},
           "pad_settle_rise": 1e-9, "pad_settle_fall": 2e-9}
    assert set(limits.uses(run, [STRAP, BUS], HOT)) == {"bus"}
    assert limits.run_use(run, [STRAP, BUS], HOT, 1e8) == pytest.approx(0.5)
    assert limits.meets_rated(run, [STRAP, BUS], HOT, 1e8)[0]


def test_agreement_wants_exactly_the_tables_of_the_corner():
    tables = {"average": ([1.0, 2.0], [0.4, 0.3]), "rms": ([1.0, 2.0], [0.5, 0.4])}
    assert limits.agreement(tables, 1.5, 0.1) == []
    assert limits.agreement({"rms": tables["rms"]}, 1.5, 0.1, limits.current_types(HOT.temp)) == []
    assert limits.agreement(tables, 1.5, 0.1, limits.current_types(HOT.temp)) == [
        "a average table at a corner where its limits do not hold"]
    assert limits.agreement({"rms": tables["rms"]}, 1.5, 0.1) == ["no average table"]


def test_a_hot_library_writes_the_rms_table_alone_and_says_why():
    cell = {"name": "sg13g2_IOPadOut16mA", "three_state": False, "inout": False,
            "inputs": {"c2p": {"capacitance": 0.04, "rise": 0.04, "fall": 0.04, "max_transition": 2.5}},
            "pad_capacitance": None, "timing": {}, "max_capacitance_pf": 1.5, "max_transition_ns": 1.0,
            "em_loads_pf": [1.0, 2.0], "em_tables": {"rms": [0.5, 0.4]}, "em_current_types": ["rms"],
            "rated_toggle_rate_per_ns": 0.1}
    text = liberty.library(HOT, [cell])
    assert "current_type : rms;" in text and "current_type : average;" not in text
    assert "no published" in text and "125 C" in text
    assert "no published" not in liberty.library(kit.corner("ff"), [dict(cell, em_tables={"average": [0.4, 0.3], "rms": [0.5, 0.4]},
                                                                          em_current_types=["average", "rms"])])


def test_reports_say_the_average_limits_are_not_rated():
    assert "not rated at this corner" in reports.derating_sentence(HOT)
    assert "rated at 105 C" in reports.derating_sentence(kit.corner("tt"))
    row = reports.segment_row("cell", HOT, 1e-12, 1e8, STRAP, {"average": 1e-3, "rms": 2e-3, "peak": 3e-3, "reverse_share": 0.0},
                              "electromigration", None)
    assert row["limit_ma"] == "not rated" and row["use"] == ""
    assert math.isclose(row["average_ma"], 1.0)


def test_a_hot_limit_report_marks_the_average_column_not_rated():
    cell = "sg13g2_IOPadOut16mA"
    names = [segment.name for segment in segments.cell_segments(cell)]
    point = {"load": 5e-12, "segments": {name: {"average": 1e-4, "rms": 1e-4, "peak": 1e-3, "reverse_share": 0.0} for name in names},
             "pad_settle_rise": 1e-9, "pad_settle_fall": 1e-9}
    result = {"table": [{"load": 5e-12, "settle_toggle_rate": 3e8}],
              "tables": {"rms": [{"toggle_rate": 2e8, "binding": names[0], "source": "bound"}]},
              "rated_toggle_rate": 1e8, "max_capacitance": 5e-12, "max_capacitance_reason": "test",
              "max_transition": 1e-9, "design_point": point}
    text = "\n".join(reports.limit_report(cell, HOT, result))
    assert "| 5 | not rated | n/a | n/a | 200 |" in text and "| 200 | " + names[0] + " |" in text
    assert "not rated at this corner" in "\n".join(reports.limit_header(HOT))
