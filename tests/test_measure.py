"""Arc measurements on made-up waveforms: delays, transitions and the disable current."""

import numpy as np
import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, waveforms
from icpadlimits.characterise import measure
from icpadlimits.benches import untimed

TIME = np.linspace(0, 20e-9, 20001)


def ramp(start, duration, low, high):
    return low + (high - low) * np.clip((TIME - start) / duration, 0, 1)


def test_delay_and_transition_of_straight_edges():
    source = ramp(2e-9, 0.5e-9, 0, 1.2)
    out = ramp(3e-9, 2e-9, 0, 3.3)
    delay, transition = measure.edge_figures(TIME, source, out, 1.2, 3.3, 1e-9, True)
    assert delay == pytest.approx(4e-9 - 2.25e-9, abs=1e-12)
    assert transition == pytest.approx(1.6e-9, abs=1e-12)


def test_an_output_that_crosses_early_gives_a_negative_delay():
    source = ramp(2e-9, 4e-9, 0, 3.3)
    out = ramp(2.5e-9, 0.2e-9, 0, 1.2)
    delay, _ = measure.edge_figures(TIME, source, out, 3.3, 1.2, 1e-9, True)
    assert delay == pytest.approx(2.6e-9 - 4e-9, abs=1e-12)


def test_an_output_that_moved_before_the_window_fails():
    source = ramp(5e-9, 1e-9, 0, 1.2)
    out = ramp(1e-9, 1e-9, 0, 3.3)
    with pytest.raises(CharacterisationError):
        measure.edge_figures(TIME, source, out, 1.2, 3.3, 4e-9, True)


def test_disable_current_falls_to_a_tenth():
    enable = ramp(2e-9, 0.2e-9, 1.2, 0)
    current = -2e-3 * np.where(TIME < 3e-9, 1.0, np.exp(-(TIME - 3e-9) / 0.5e-9))
    delay, transition = measure.disable_figures(TIME, enable, current, 1.2, 1e-9)
    assert delay == pytest.approx(3e-9 + 0.5e-9 * np.log(10) - 2.1e-9, rel=1e-4)
    assert transition == pytest.approx(0.5e-9 * (np.log(10) - np.log(1 / 0.9)), rel=1e-4)


def test_disable_without_a_held_current_fails():
    with pytest.raises(CharacterisationError, match="no current"):
        measure.disable_figures(TIME, ramp(2e-9, 0.2e-9, 1.2, 0), np.zeros_like(TIME), 1.2, 1e-9)


@pytest.mark.parametrize("arc", ["c2p_pad", "enable", "disable", "pad_p2c"])
def test_each_point_runs_its_events_in_order(arc):
    cell = "sg13g2_IOPadInOut16mA"
    job = measure.ArcTable(cell, kit.corner("tt"), (0.02e-9, 2.5e-9), (1e-12, 10e-12), "netlist.sp", "folder", arc=arc, shift=0.17e-12)
    for slew, load in measure.points(job):
        stop, at = measure.timeline(job, kit.corner("tt"), slew, load)
        times = sorted(at.values())
        assert times == list(at.values()) and times[-1] < stop
        if arc == "enable":
            assert at["first"] > at["release"] and stop - at["first"] > measure.input_time(kit.corner("tt"), slew)
        elif arc == "pad_p2c":
            assert at["second"] - at["first"] > measure.ramp_time(slew)
        else:
            assert at["second"] - at["first"] > measure.input_time(kit.corner("tt"), slew)


def pwl_pairs(line):
    values = [float(value) for value in line.split("= [", 1)[1].rstrip(" ]").split()]
    return list(zip(values[0::2], values[1::2]))


def expected_edge(corner, edge, slew, start):
    times, shares = waveforms.scaled(corner.name, edge, slew)
    levels = [share * corner.vdd if edge == "rise" else (1 - share) * corner.vdd for share in shares]
    return [(start + time, level) for time, level in zip(times, levels)]


@pytest.mark.parametrize("corner_name, slew", [("tt", 0.1e-9), ("ss", 2.5e-9), ("ff_1p65", 0.02e-9)])
def test_the_c2p_source_is_the_committed_waveform_scaled_to_the_slew(corner_name, slew):
    corner = kit.corner(corner_name)
    job = measure.ArcTable("sg13g2_IOPadOut16mA", corner, (slew,), (2e-12,), "netlist.sp", "folder")
    stop, at = measure.timeline(job, corner, slew, 2e-12)
    line = next(line for line in measure.steps(job, corner, slew, 2e-12) if line.startswith("alter @vc2p[pwl]"))
    found = pwl_pairs(line)
    rise, fall = expected_edge(corner, "rise", slew, at["first"]), expected_edge(corner, "fall", slew, at["second"])
    assert found[0] == (0, 0) and found[-1] == pytest.approx((stop, 0))
    assert len(found) == 2 + len(rise) + len(fall)
    for (time, level), (want_time, want_level) in zip(found[1:-1], rise + fall):
        assert time == pytest.approx(want_time, rel=1e-8, abs=1e-18) and level == pytest.approx(want_level, abs=1e-8)
    # 10% to 90% of each edge
    for edge in (rise, fall):
        times, levels = zip(*edge)
        shares = [level / corner.vdd for level in levels]
        if shares[0] > shares[-1]:
            shares = [1 - share for share in shares]
        assert np.interp(0.9, shares, times) - np.interp(0.1, shares, times) == pytest.approx(slew, rel=1e-6)


@pytest.mark.parametrize("arc, edges", [("enable", ["rise"]), ("disable", ["fall", "rise", "fall"])])
def test_the_enable_source_is_the_committed_waveform(arc, edges):
    corner = kit.corner("ss")
    job = measure.ArcTable("sg13g2_IOPadTriOut16mA", corner, (0.33e-9,), (2e-12,), "netlist.sp", "folder", arc=arc)
    stop, at = measure.timeline(job, corner, 0.33e-9, 2e-12)
    line = next(line for line in measure.steps(job, corner, 0.33e-9, 2e-12) if line.startswith("alter @vc2p_en[pwl]"))
    starts = [at["first"]] if arc == "enable" else [at["first"], at["enable"], at["second"]]
    expected = [point for edge, start in zip(edges, starts) for point in expected_edge(corner, edge, 0.33e-9, start)]
    found = pwl_pairs(line)[1:-1]
    assert len(found) == len(expected)
    for (time, level), (want_time, want_level) in zip(found, expected):
        assert time == pytest.approx(want_time, rel=1e-8) and level == pytest.approx(want_level, abs=1e-8)


def test_the_pad_edge_of_the_input_arc_stays_a_ramp():
    corner = kit.corner("tt")
    job = measure.ArcTable("sg13g2_IOPadInOut4mA", corner, (0.12e-9,), (0.024e-12,), "netlist.sp", "folder", arc="pad_p2c")
    line = next(line for line in measure.steps(job, corner, 0.12e-9, 0.024e-12) if line.startswith("alter @vpad[pwl]"))
    assert len(pwl_pairs(line)) == 6


def test_the_enable_table_runs_each_edge_from_its_own_operating_point():
    job = measure.ArcTable("sg13g2_IOPadTriOut4mA", kit.corner("tt"), (0.1e-9,), (2e-12,), "netlist.sp", "folder", arc="enable")
    lines = measure.steps(job, kit.corner("tt"), 0.1e-9, 2e-12)
    assert sum(line.startswith("tran ") for line in lines) == 2
    first, second = "\n".join(lines).split("write run.raw")[:2]
    assert "@vc2p[pwl] = [ 0 0 " in first and "@vhold_to[pwl] = [ 0 3.3 " in first
    assert "@vc2p[pwl] = [ 0 1.2 " in second and "@vhold_to[pwl] = [ 0 0 " in second


def disable_table(rows):
    return {"cell": "sg13g2_IOPadTriOut4mA", "arc": "disable", "slews": [1e-10, 1e-9], "loads": [1e-12, 2e-12],
            **{name: [list(row) for row in rows] for name in measure.TABLES}}


def test_the_disable_table_serves_every_load():
    widened = measure.load_independent(disable_table([(1e-9, 1e-9), (2e-9, 2e-9)]), [3e-12, 5e-12, 7e-12])
    assert widened["loads"] == [3e-12, 5e-12, 7e-12]
    assert widened["cell_rise"] == [[1e-9] * 3, [2e-9] * 3]


def test_a_disable_table_that_varies_with_load_or_another_arc_fails():
    with pytest.raises(CharacterisationError, match="varies with load"):
        measure.load_independent(disable_table([(1e-9, 1e-9), (2e-9, 2.1e-9)]), [3e-12])
    with pytest.raises(CharacterisationError, match="depends on its load"):
        measure.load_independent(dict(disable_table([(1e-9, 1e-9)]), arc="enable"), [3e-12])


def test_an_unknown_arc_fails():
    job = measure.ArcTable("sg13g2_IOPadOut16mA", kit.corner("tt"), (1e-10,), (1e-12,), "netlist.sp", "folder", arc="sideways")
    with pytest.raises(CharacterisationError, match="no arc"):
        measure.deck(job)


def test_untimed_points_lie_between_the_grid_in_both_axes_and_the_last_interval():
    slews, loads = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5], [1, 2, 3, 4, 7, 10]
    chosen = untimed.table_points(slews, loads)
    assert (1.88, 8.5) in [(round(s, 6), round(l, 6)) for s, l in chosen]
    assert all(s not in slews and l not in loads for s, l in chosen[:-1]) and chosen[-1] == (0.1, 1)
    assert {round(s, 6) for s, _ in chosen} >= {0.06, 1.88} and {round(l, 6) for _, l in chosen} >= {1.5, 8.5}


def test_the_slew_sweep_takes_the_middle_of_every_slew_interval_at_the_first_and_last_load_interval():
    slews, loads = [0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5], [0.024, 0.048, 0.096, 0.144, 0.192, 0.24]
    chosen = {(round(s, 6), round(l, 6)) for s, l in untimed.slew_points(slews, loads)}
    assert chosen == {(s, l) for s in (0.18, 0.36, 0.54, 0.9, 1.8, 2.95) for l in (0.036, 0.216)}


def test_the_slew_sweep_of_a_two_point_load_index_takes_its_one_interval_once():
    assert untimed.slew_points([1, 2, 4], [0.1, 0.3]) == [(1.5, 0.2), (3.0, 0.2)]


def test_a_point_just_past_the_bound_uses_more_than_all_of_it_on_either_side_of_the_floor():
    assert untimed.use(105.25e-12, 100e-12) == pytest.approx(1.05, rel=1e-9, abs=0)
    assert untimed.use(94.75e-12, 100e-12) == pytest.approx(1.05, rel=1e-9, abs=0)
    assert untimed.use(-12.1e-12, -10e-12) == pytest.approx(1.05, rel=1e-9, abs=0)
    assert untimed.use(-7.9e-12, -10e-12) == pytest.approx(1.05, rel=1e-9, abs=0)
    assert untimed.use(104.9e-12, 100e-12) < 1 < untimed.use(105.1e-12, 100e-12)


def test_each_figure_takes_its_own_worst_point_in_either_order():
    found = [(["untimed_worst_use"], 0.4), (["untimed_worst_use", "pad_p2c_slews_worst_use"], 0.7),
             (["pad_p2c_slews_worst_use"], 1.3)]
    for order in (found, found[::-1]):
        assert untimed.worst_uses(order) == {"untimed_worst_use": 0.7, "pad_p2c_slews_worst_use": 1.3}


def test_no_point_gives_no_figure():
    with pytest.raises(CharacterisationError):
        untimed.worst_uses([])


def test_only_the_pad_to_p2c_arc_takes_the_slew_sweep():
    slews, loads = [0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5], [0.024, 0.048, 0.096, 0.144, 0.192, 0.24]
    assert set(untimed.figure_points("pad_p2c", slews, loads)) == {"untimed_worst_use", "pad_p2c_slews_worst_use"}
    for arc in ("c2p_pad", "enable", "disable"):
        assert set(untimed.figure_points(arc, slews, loads)) == {"untimed_worst_use"}
