"""The max_transition figure against the transition tables, and the playback points."""

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit
from icpadlimits.views import liberty
from icpadlimits.benches import playback

CELL = "sg13g2_IOPadOut16mA"
SLEWS, LOADS = [0.02, 0.1, 2.5], [1, 15, 33.75]


def entry(max_transition):
    tables = {"related": "c2p", "pin": "pad", "type": "combinational", "sense": "positive_unate", "slews": SLEWS, "loads": LOADS}
    for name, offset in (("cell_rise", 1.0), ("cell_fall", 0.9), ("rise_transition", 0.3), ("fall_transition", 0.2)):
        tables[name] = [[offset + 0.1 * slew + 0.2 * load for load in LOADS] for slew in SLEWS]
    return {"name": CELL, "three_state": False, "inout": False, "timing": {"c2p_pad": tables},
            "inputs": {"c2p": {"capacitance": 0.04, "rise": 0.04, "fall": 0.04, "max_transition": 2.5}}, "pad_capacitance": None,
            "max_capacitance_pf": 20.0, "max_transition_ns": max_transition, "em_loads_pf": [1, 28],
            "em_tables": {"average": [0.3, 0.2], "rms": [0.6, 0.4]}, "em_current_types": ["average", "rms"], "rated_toggle_rate_per_ns": 0.1}


def write(tmp_path, max_transition):
    path = tmp_path / "lib" / "sg13g2_io_pads_tt.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(kit.corner("tt"), [entry(max_transition)]))


def figure(lines):
    return float(lines[-1].split("=")[1])


def expected():
    # The larger of the two transition tables, rise here, at slew 0.08 ns and 20 pF; both are linear, so exact.
    return 0.3 + 0.1 * 0.08 + 0.2 * 20.0


def test_written_max_transition_equal_to_the_tables(tmp_path):
    write(tmp_path, expected())
    assert figure(playback.transition_lines(tmp_path, CELL, kit.corner("tt"))) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("factor, error", [(2.0, 100.0), (0.5, 50.0), (1.051, 5.1)])
def test_a_wrong_max_transition_shows(tmp_path, factor, error):
    write(tmp_path, factor * expected())
    assert figure(playback.transition_lines(tmp_path, CELL, kit.corner("tt"))) == pytest.approx(error, rel=1e-3)


def test_a_missing_cell_fails(tmp_path):
    write(tmp_path, expected())
    with pytest.raises(CharacterisationError, match="no cell"):
        playback.transition_lines(tmp_path, "sg13g2_IOPadOut4mA", kit.corner("tt"))


def three_state_entry(max_transition):
    """A TriOut pad whose enable and disable tables come first and differ from its c2p tables."""
    cell = entry(max_transition)
    c2p = cell["timing"]["c2p_pad"]
    enable = {**c2p, "related": "c2p_en", "type": "three_state_enable"}
    disable = {**c2p, "related": "c2p_en", "type": "three_state_disable", "sense": "negative_unate"}
    for tables, factor in ((enable, 3.0), (disable, 0.25)):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables[name] = [[factor * value for value in line] for line in c2p[name]]
    capacitance = {"capacitance": 0.2, "rise": 0.2, "fall": 0.2}
    return {**cell, "name": "sg13g2_IOPadTriOut16mA", "three_state": True, "pad_capacitance": capacitance,
            "inputs": {**cell["inputs"], "c2p_en": {**cell["inputs"]["c2p"]}},
            "timing": {"enable": enable, "disable": disable, "c2p_pad": c2p}}


@pytest.mark.parametrize("factor, error", [(1.0, 0.0), (3.0, 200.0)])
def test_three_state_max_transition_is_looked_up_in_the_c2p_tables(tmp_path, factor, error):
    path = tmp_path / "lib" / "sg13g2_io_pads_tt.lib"
    path.parent.mkdir(parents=True)
    path.write_text(liberty.library(kit.corner("tt"), [three_state_entry(factor * expected())]))
    assert figure(playback.transition_lines(tmp_path, "sg13g2_IOPadTriOut16mA", kit.corner("tt"))) == pytest.approx(error, abs=1e-3)


def table_entry(load, average, rms, settle, average_source="direct runs", rms_source="settled edges"):
    return ({"load": load, "settle_toggle_rate": settle},
            {"load": load, "toggle_rate": average, "source": average_source},
            {"load": load, "toggle_rate": rms, "source": rms_source})


def result_of(*entries):
    return {"table": [table for table, _, _ in entries], "tables": {"average": [item for _, item, _ in entries],
                                                                     "rms": [item for _, _, item in entries]}}


def test_playback_points_sit_at_interval_midpoints():
    result = result_of(table_entry(1e-12, 4e8, 9e8, 5e8), table_entry(1.96e-12, 2e8, 6e8, 3e8))
    (load, rates, settle), = playback.playback_points(result)
    assert load == pytest.approx(1.4e-12)
    assert rates["average"] == (pytest.approx(4e8 - 2e8 * 0.4 / 0.96), True)
    assert rates["rms"] == (pytest.approx(9e8 - 3e8 * 0.4 / 0.96), True)
    assert settle == pytest.approx(5e8 - 2e8 * 0.4 / 0.96)


@pytest.mark.parametrize("sources", [("bound", "direct runs"), ("direct runs", "bound")])
def test_playback_judges_a_bound_at_most_at_the_settling_rate(sources):
    result = result_of(table_entry(1e-12, 4e8, 9e8, 5e8, rms_source=sources[0]),
                       table_entry(1.96e-12, 2e8, 6e8, 3e8, rms_source=sources[1]))
    (load, rates, settle), = playback.playback_points(result)
    assert rates["rms"] == (pytest.approx(settle), False) and rates["average"][1]
