import math

import numpy as np
import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit
from icpadlimits.wire import currents, limits, segments
from icpadlimits.views import liberty, reports

CELL = "sg13g2_IOPadOut16mA"
PICO = 1e-12
NANO = 1e-9

# Limits of the two wires below, typed from wires.em_limit_ma("Metal2", 0.6) and
# wires.joule_limit_ma("TopMetal2", 20.0, 25) so that a change in either shows here.
METAL2_EM_MA = 1.168
TOPMETAL2_JOULE_MA = 114.36282472


def segment(name, branch, layer="Metal2", width_um=0.6, count=2):
    return segments.Segment(CELL, name, branch, layer, width_um, 10.0, 0.0, 0.0, count, "Xclamp.Xclamp_g0:pad", "pad")


EM_LIMIT = 2 * METAL2_EM_MA * 1e-3
JOULE_LIMIT = TOPMETAL2_JOULE_MA * 1e-3
STRAP = segment("strap", "pull_up")
SINK = segment("sink", "pull_down")
BUS = segment("bus", "output", "TopMetal2", 20.0, 1)


def edges(rise_charge, fall_charge, rise_square=1e-13, fall_square=3e-13):
    return {"rise": {"charge": rise_charge, "square": rise_square}, "fall": {"charge": fall_charge, "square": fall_square}}


def row(load, settle_rise, settle_fall, full_rise=None, full_fall=None, **figures):
    return {"load": load, "pad_settle_rise": settle_rise, "pad_settle_fall": settle_fall,
            "pad_full_rise": full_rise or 2 * settle_rise, "pad_full_fall": full_fall or 2 * settle_fall, "segments": figures}


# The toggle-rate index

def test_rate_index_of_the_specification():
    spec = limits.specification()
    loads = limits.rate_index(spec["rate_index_first_pf"], spec["rate_index_ratio"], spec["load_ceiling_pf"])
    assert loads[0] == spec["rate_index_first_pf"] and loads[-1] == spec["load_ceiling_pf"]
    ratios = np.array(loads[1:]) / np.array(loads[:-1])
    assert np.all(ratios > 1) and np.all(ratios <= 1.4 * (1 + 1e-12))


def test_ceiling_closes_the_index():
    assert limits.rate_index(1.0, 1.4, 3.0) == pytest.approx([1.0, 1.4, 1.96, 2.744, 3.0], rel=1e-12)
    assert limits.rate_index(1.0, 1.4, 3.0)[-1] == 3.0


def test_rate_index_does_not_repeat_a_ceiling_reached_by_rounding():
    assert limits.rate_index(1.0, 1.4, 1.96) == pytest.approx([1.0, 1.4, 1.96], rel=1e-12)
    assert len(limits.rate_index(1.0, 1.4, 1.96 * (1 + 1e-5))) == 4


def test_rate_index_outside_the_ceiling_fails():
    with pytest.raises(CharacterisationError):
        limits.rate_index(60.0, 1.4, 50.0)


@pytest.mark.parametrize("ratio", [1.4 + 1e-9, 1.0, 0.9])
def test_rate_index_ratio_outside_its_bound_fails(ratio):
    with pytest.raises(CharacterisationError, match="outside"):
        limits.rate_index(1.0, ratio, 50.0)


# Linear lookup as a Liberty reader does it

LOADS = [1.0, 2.0, 4.0, 8.0]
RATES = [10.0, 7.0, 5.5, 2.25]


@pytest.mark.parametrize("load, expected", [(1.5, 8.5), (3.0, 6.25), (6.0, 3.875), (8.0, 2.25), (1.0, 10.0)])
def test_interpolate_off_the_grid_and_in_the_last_interval(load, expected):
    assert limits.interpolate(LOADS, RATES, load) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("load", [0.999, 8.001])
def test_interpolate_outside_the_grid_fails(load):
    with pytest.raises(CharacterisationError, match="outside the table"):
        limits.interpolate(LOADS, RATES, load)


@pytest.mark.parametrize("loads", [[1.0, 2.0, 2.0, 8.0], [1.0, 4.0, 2.0, 8.0]])
def test_interpolate_on_loads_that_do_not_rise_fails(loads):
    with pytest.raises(CharacterisationError, match="rise strictly"):
        limits.interpolate(loads, RATES, 1.5)


# One segment's limit

def test_em_segment_limit_from_typed_figures():
    found = limits.segment_limit(STRAP, edges(4 * PICO, -1 * PICO), 25)
    limit = 2 * METAL2_EM_MA * 1e-3
    assert found.kind == "electromigration"
    assert found.limit == pytest.approx(limit, rel=1e-9)
    assert found.toggle_rate == pytest.approx(2 * limit / (3 * PICO), rel=1e-9)
    assert found.toggle_rate == pytest.approx(1.557333e9, rel=1e-6)
    swapped = limits.segment_limit(STRAP, edges(-1 * PICO, 4 * PICO), 25)
    assert swapped.toggle_rate == pytest.approx(found.toggle_rate, rel=1e-12)


def test_joule_segment_limit_from_typed_figures():
    found = limits.segment_limit(BUS, edges(3 * PICO, -3 * PICO, 1e-13, 3e-13), 25)
    limit = TOPMETAL2_JOULE_MA * 1e-3
    assert found.kind == "joule"
    assert found.limit == pytest.approx(limit, rel=1e-9)
    assert found.toggle_rate == pytest.approx(2 * limit ** 2 / 4e-13, rel=1e-9)
    assert found.toggle_rate == pytest.approx(6.539e10, rel=1e-4)


def test_frequency_formulas_at_the_limit_rate():
    """At toggle rate r a square wave has frequency r/2, so I_avg = (r/2)(Q_rise + Q_fall)."""
    em = limits.segment_limit(STRAP, edges(4 * PICO, -1 * PICO), 25)
    assert em.toggle_rate / 2 * (4 * PICO - 1 * PICO) == pytest.approx(em.limit, rel=1e-12)
    joule = limits.segment_limit(BUS, edges(3 * PICO, -3 * PICO, 1e-13, 3e-13), 25)
    assert math.sqrt(joule.toggle_rate / 2 * 4e-13) == pytest.approx(joule.limit, rel=1e-12)
    figures = edges(4 * PICO, -1 * PICO, 1e-13, 3e-13)
    figures["rise"]["peak"], figures["fall"]["peak"], figures["reverse_share"] = 2e-3, 1e-3, 0.01
    row = reports.segment_row("cell", kit.corner("tt"), 1e-12, em.toggle_rate, STRAP, reports.scaled_currents(figures, em.toggle_rate),
                           em.kind, em.limit)
    assert row["peak_ma"] == pytest.approx(2.0)
    assert row["average_ma"] == pytest.approx(em.limit * 1e3, rel=5e-3) and row["use"] == pytest.approx(1, rel=5e-3)
    assert row["rms_ma"] == pytest.approx(math.sqrt(em.toggle_rate / 2 * 4e-13) * 1e3, rel=5e-3)


def test_period_average_of_a_waveform_at_the_limit_rate():
    """A sampled waveform with one pulse an edge, run at the limit rate, averages exactly the limit."""
    period = 20 * NANO
    time = np.linspace(0.0, period, 2001)
    current = (np.interp(time, [1 * NANO, 2 * NANO, 3 * NANO], [0, 4e-3, 0], left=0, right=0)
               + np.interp(time, [11 * NANO, 12 * NANO, 13 * NANO], [0, -1e-3, 0], left=0, right=0))
    half = period / 2
    figures = edges(currents.integral(time, current, 0, half), currents.integral(time, current, half, period),
                    currents.integral(time, current ** 2, 0, half), currents.integral(time, current ** 2, half, period))
    rate = 2 / period
    strap_at_rate = limits.segment_limit(STRAP, figures, 25)
    assert currents.average(time, current, 0, period) == pytest.approx(
        strap_at_rate.limit * rate / strap_at_rate.toggle_rate, rel=1e-9)
    bus_at_rate = limits.segment_limit(BUS, figures, 25)
    assert currents.rms(time, current, 0, period) == pytest.approx(
        bus_at_rate.limit * math.sqrt(rate / bus_at_rate.toggle_rate), rel=1e-9)


# One load of the table

@pytest.mark.parametrize("order", [(STRAP, SINK, BUS), (BUS, SINK, STRAP)])
@pytest.mark.parametrize("strap_charge, sink_charge", [(3 * PICO, 4 * PICO), (4 * PICO, 3 * PICO)])
def test_load_limit_takes_the_least_rate(order, strap_charge, sink_charge):
    entry = limits.load_limit(row(5 * PICO, 0.1 * NANO, 0.2 * NANO, strap=edges(strap_charge, 0.0),
                                  sink=edges(0.0, -sink_charge), bus=edges(1e-12, -1e-12)), order, 25)
    least = "strap" if strap_charge > sink_charge else "sink"
    assert entry["binding"] == least and entry["binding_kind"] == "electromigration"
    assert entry["toggle_rate"] == pytest.approx(2 * 2 * METAL2_EM_MA * 1e-3 / (4 * PICO), rel=1e-9)
    assert entry["toggle_rate"] == min(item["toggle_rate"] for item in entry["segments"].values())
    assert entry["average"] == {"toggle_rate": entry["toggle_rate"], "binding": least}
    assert entry["rms"]["binding"] == "bus"
    assert entry["rms"]["toggle_rate"] == pytest.approx(2 * (TOPMETAL2_JOULE_MA * 1e-3) ** 2 / 4e-13, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1e-13, 3e-13), (3e-13, 1e-13)])
def test_rms_entry_takes_the_least_joule_rate_in_either_order(first, second):
    wide, narrow = BUS, segment("narrow", "output", "TopMetal2", 10.0, 1)
    entry = limits.load_limit(row(5 * PICO, 0.1 * NANO, 0.2 * NANO, strap=edges(3 * PICO, 0.0),
                                  bus=edges(1e-12, -1e-12, first, first), narrow=edges(1e-12, -1e-12, second, second)),
                              (STRAP, wide, narrow), 25)
    rates = {name: item["toggle_rate"] for name, item in entry["segments"].items() if item["kind"] == "joule"}
    assert entry["rms"]["binding"] == min(rates, key=rates.get)
    assert entry["rms"]["toggle_rate"] == min(rates.values())


def test_load_limit_without_a_bidirectional_segment_fails():
    with pytest.raises(CharacterisationError, match="rms table has no entry"):
        limits.load_limit(row(5 * PICO, 0.1 * NANO, 0.2 * NANO, strap=edges(3 * PICO, 0.0)), (STRAP,), 25)


# Where a table entry comes from

def entry_at(rate, full_swing, settle_rate):
    return {"average": {"toggle_rate": rate, "binding": "strap"}, "full_swing_time": full_swing,
            "settle_toggle_rate": settle_rate}


@pytest.mark.parametrize("full_swing, settle_rate, source", [
    (10 * NANO * (1 - 1e-6), 2e8, "settled edges"),
    (10 * NANO * (1 + 1e-6), 1e8 * (1 + 1e-6), "direct runs"),
    (10 * NANO * (1 + 1e-6), 1e8, "direct runs"),
    (10 * NANO * (1 + 1e-6), 1e8 * (1 - 1e-6), "bound"),
])
def test_entry_source_at_each_limit(full_swing, settle_rate, source):
    assert limits.entry_source(entry_at(1e8, full_swing, settle_rate), "average") == source


# Secant search of a table entry from direct runs

def saturating(scale, knee):
    """A use that grows with rate and bends over, as a driver that settles less at higher rates."""
    return lambda rate: scale * rate / (1 + rate / knee)


@pytest.mark.parametrize("scale, knee", [(1e-8, 5e8), (0.9e-8, 2e9), (1.2e-8, 1e9)])
def test_secant_closes_just_below_one(scale, knee):
    use = saturating(scale, knee)
    rate, points = limits.secant_rate(use, 0.8e8, 5e8, 0.01, 8)
    assert 0.99 <= use(rate) <= 1 and points[-1] == (rate, use(rate)) and len(points) <= 5
    assert 0.99 / (scale - 0.99 / knee) <= rate <= 1 / (scale - 1 / knee)


def test_secant_from_a_first_rate_above_the_limit_steps_down():
    use = saturating(1e-8, 5e8)
    rate, points = limits.secant_rate(use, 1.5e8, 5e8, 0.01, 8)
    assert points[0][1] > 1 and 0.99 <= use(rate) <= 1


def test_secant_that_meets_the_limit_at_its_ceiling_gives_none():
    use = saturating(1e-8, 5e8)
    rate, points = limits.secant_rate(use, 0.5e8, 1e8 * 0.98, 0.01, 8)
    assert rate is None and points[-1][0] == pytest.approx(0.98e8) and points[-1][1] < 0.99


def test_secant_that_does_not_close_fails():
    with pytest.raises(CharacterisationError, match="did not close to 1.0% in 2 runs"):
        limits.secant_rate(saturating(1e-8, 5e8), 0.5e8, 5e8, 0.01, 2)


@pytest.mark.parametrize("first", [0.0, -1e8, 6e8])
def test_secant_that_starts_outside_its_range_fails(first):
    with pytest.raises(CharacterisationError, match="must start"):
        limits.secant_rate(saturating(1e-8, 5e8), first, 5e8, 0.01, 8)


# The tables agree with max_capacitance

AGREEMENT_LOADS = [10.0, 14.0, 19.6]


def crossing_at(load):
    """A table falling linearly through the rated rate 0.05 at load."""
    return [0.05 + 0.004 * (load - point) for point in AGREEMENT_LOADS]


@pytest.mark.parametrize("crossing, agrees", [(15.0 * 0.99, False), (15.0 * 1.01, True)])
def test_agreement_at_max_capacitance(crossing, agrees):
    tables = {"average": (AGREEMENT_LOADS, crossing_at(crossing)), "rms": (AGREEMENT_LOADS, [0.2, 0.15, 0.1])}
    failures = limits.agreement(tables, 15.0, 0.05)
    assert (not failures) is agrees
    swapped = {"average": tables["rms"], "rms": tables["average"]}
    assert (not limits.agreement(swapped, 15.0, 0.05)) is agrees


@pytest.mark.parametrize("tables, message", [
    ({"average": (AGREEMENT_LOADS, [0.2, 0.15, 0.1])}, "no rms table"),
    ({"average": (AGREEMENT_LOADS, [0.2, 0.15, 0.1]), "rms": (AGREEMENT_LOADS, [0.2, -0.15, 0.1])}, "one positive rate"),
    ({"average": (AGREEMENT_LOADS, [0.2, 0.15, 0.1]), "rms": (AGREEMENT_LOADS, [0.2, 0.15])}, "one positive rate"),
    ({"average": (AGREEMENT_LOADS, [0.2, 0.15, 0.1]), "rms": (AGREEMENT_LOADS, [0.2, 0.15, 0.1]),
      "peak": (AGREEMENT_LOADS, [0.2, 0.15, 0.1])}, "unknown current type"),
    ({"average": ([10.0, 12.0, 14.0], [0.2, 0.15, 0.1]), "rms": (AGREEMENT_LOADS, [0.2, 0.15, 0.1])}, "outside the table"),
])
def test_agreement_of_a_garbled_table_fails(tables, message):
    failures = limits.agreement(tables, 15.0, 0.05)
    assert any(message in failure for failure in failures), failures


# Use of each limit in a direct run

@pytest.mark.parametrize("strap_average, sink_average", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_table_use_takes_the_most_used_segment_in_either_order(strap_average, sink_average):
    run = {"segments": {"strap": {"average": strap_average, "rms": 0.0}, "sink": {"average": -sink_average, "rms": 0.0},
                        "bus": {"average": 0.0, "rms": 5e-3}}}
    use, binding = limits.table_use(run, [STRAP, SINK, BUS], kit.corner("tt"), "average")
    assert binding == ("strap" if strap_average > sink_average else "sink")
    assert use == pytest.approx(2e-3 / EM_LIMIT, rel=1e-9)
    use, binding = limits.table_use(run, [STRAP, SINK, BUS], kit.corner("tt"), "rms")
    assert binding == "bus" and use == pytest.approx(5e-3 / JOULE_LIMIT, rel=1e-9)


@pytest.mark.parametrize("rise, fall", [(2 * NANO, 3 * NANO), (3 * NANO, 2 * NANO)])
def test_load_limit_names_settling_when_it_binds(rise, fall):
    entry = limits.load_limit(row(5 * PICO, rise, fall, strap=edges(3 * PICO, 0.0), bus=edges(1e-12, -1e-12)),
                              (STRAP, BUS), 25)
    assert entry["binding"] == "settling" and entry["binding_kind"] == "settling"
    assert entry["settle_time"] == 3 * NANO
    assert entry["toggle_rate"] == pytest.approx(1 / (3 * NANO), rel=1e-12)


def test_table_sorts_loads_and_fails_on_a_missing_segment():
    figures = {"loads": [row(5 * PICO, 1 * NANO, 1 * NANO, strap=edges(3 * PICO, 0.0), bus=edges(1e-12, -1e-12)),
                         row(1 * PICO, 1 * NANO, 1 * NANO, strap=edges(1 * PICO, 0.0), bus=edges(1e-12, -1e-12))]}
    corner = kit.corner("tt")
    assert [entry["load"] for entry in limits.table(figures, [STRAP, BUS], corner)] == [1 * PICO, 5 * PICO]
    for index in (0, 1):
        figures["loads"][index]["segments"]["sink"] = edges(0.0, -1 * PICO)
        with pytest.raises(CharacterisationError, match="lack sink"):
            limits.table(figures, [STRAP, SINK, BUS], corner)
        del figures["loads"][index]["segments"]["sink"]
    with pytest.raises(CharacterisationError, match="lack every load"):
        limits.table({"loads": []}, [STRAP, BUS], corner)


# A direct run at the rated toggle rate

def steady(strap_average, bus_rms, settle_rise=5 * NANO, settle_fall=6 * NANO):
    return {"segments": {"strap": {"average": strap_average, "rms": 0.0}, "bus": {"average": 0.0, "rms": bus_rms}},
            "pad_settle_rise": settle_rise, "pad_settle_fall": settle_fall}


RATED = 1e8


@pytest.mark.parametrize("strap_average, bus_rms, meets", [
    (EM_LIMIT * (1 - 1e-6), JOULE_LIMIT * (1 - 1e-6), True),
    (EM_LIMIT * (1 + 1e-6), JOULE_LIMIT * (1 - 1e-6), False),
    (-EM_LIMIT * (1 + 1e-6), JOULE_LIMIT * (1 - 1e-6), False),
    (EM_LIMIT * (1 - 1e-6), JOULE_LIMIT * (1 + 1e-6), False),
])
def test_meets_rated_at_each_limit(strap_average, bus_rms, meets):
    verdict, failures = limits.meets_rated(steady(strap_average, bus_rms), [STRAP, BUS], kit.corner("tt"), RATED)
    assert verdict is meets and len(failures) == (0 if meets else 1)


@pytest.mark.parametrize("settle_rise, settle_fall", [(None, 5 * NANO), (5 * NANO, None), (10.001 * NANO, 5 * NANO),
                                                       (5 * NANO, 10.001 * NANO)])
def test_meets_rated_fails_when_the_pad_does_not_settle(settle_rise, settle_fall):
    run = steady(EM_LIMIT / 2, JOULE_LIMIT / 2, settle_rise, settle_fall)
    verdict, failures = limits.meets_rated(run, [STRAP, BUS], kit.corner("tt"), RATED)
    assert not verdict and len(failures) == 1 and "does not settle" in failures[0]
    assert limits.meets_rated(steady(EM_LIMIT / 2, JOULE_LIMIT / 2, 9.999 * NANO, 9.999 * NANO),
                              [STRAP, BUS], kit.corner("tt"), RATED)[0]


@pytest.mark.parametrize("strap_average, bus_rms, settle_rise, settle_fall, expected", [
    (EM_LIMIT * 0.5, JOULE_LIMIT * 0.25, 3 * NANO, 2 * NANO, 0.5),
    (EM_LIMIT * 0.25, JOULE_LIMIT * 0.5, 3 * NANO, 2 * NANO, 0.5),
    (EM_LIMIT * 0.25, JOULE_LIMIT * 0.25, 7 * NANO, 2 * NANO, 0.7),
    (EM_LIMIT * 0.25, JOULE_LIMIT * 0.25, 2 * NANO, 7 * NANO, 0.7),
    (EM_LIMIT * 0.25, JOULE_LIMIT * 0.25, None, 2 * NANO, math.inf),
])
def test_run_use_takes_the_largest_of_limits_and_settling(strap_average, bus_rms, settle_rise, settle_fall, expected):
    run = steady(strap_average, bus_rms, settle_rise, settle_fall)
    assert limits.run_use(run, [STRAP, BUS], kit.corner("tt"), RATED) == pytest.approx(expected, rel=1e-9)


def test_run_use_and_meets_rated_agree_just_past_each_limit():
    for factor in (1 - 1e-6, 1 + 1e-6):
        for run in (steady(EM_LIMIT * factor, 0.0, 1 * NANO, 1 * NANO), steady(0.0, JOULE_LIMIT * factor, 1 * NANO, 1 * NANO),
                    steady(0.0, 0.0, 10 * NANO * factor, 1 * NANO)):
            use = limits.run_use(run, [STRAP, BUS], kit.corner("tt"), RATED)
            assert (use <= 1) is limits.meets_rated(run, [STRAP, BUS], kit.corner("tt"), RATED)[0]


# Secant steps for max_capacitance

def counted(use):
    seen = []

    def use_at(load):
        seen.append(load)
        return use(load)
    return use_at, seen


def test_secant_load_closes_a_straight_use_in_two_runs():
    use_at, seen = counted(lambda load: load / 3.0)
    low, use, high, count = limits.secant_load(use_at, 2.0, 4.2, 0.02, 16)
    assert low == pytest.approx(2.985, rel=1e-9) and high == pytest.approx(2.985 * 1.02, rel=1e-9)
    assert count == len(seen) == 4


def test_secant_load_closes_the_load_where_use_is_far_from_proportional():
    # Out4mA at ff in the release build: use 0.9804 at 10.541 pF and 1.1583 at 14.758 pF, so a use
    # within 2% of 1 still lay 4.4% below the limit, and a run 5% above max_capacitance passed.
    slope = (1.158345789 - 0.980416500) / (14.758 - 10.541)
    limit = 10.541 + (1 - 0.980416500) / slope
    use_at, seen = counted(lambda load: 0.980416500 + slope * (load - 10.541))
    low, use, high, count = limits.secant_load(use_at, 10.541, 14.758, 0.02, 16)
    assert low <= limit < high <= low * 1.02 * (1 + 1e-9)
    assert 1.05 * limits.round_down(low, 0.02) > limit
    assert count == len(seen) == 4


def test_secant_load_closes_on_a_bent_use():
    use_at, seen = counted(lambda load: (load / 3.0) ** 3)
    low, use, high, count = limits.secant_load(use_at, 1.0, 10.0, 0.02, 16)
    assert use <= 1 and low <= 3.0 < high <= low * 1.02 * (1 + 1e-9)
    assert count == len(seen) <= 10


def test_secant_load_bisects_where_the_pad_does_not_settle():
    use_at, seen = counted(lambda load: math.inf if load > 3.0 else load / 3.2)
    low, use, high, count = limits.secant_load(use_at, 1.0, 10.0, 0.02, 16)
    assert seen[2] == pytest.approx(math.sqrt(10.0) * (1 - 0.005))
    assert low <= 3.0 < high and high / low - 1 <= 0.02 + 1e-9


@pytest.mark.parametrize("low, high", [(3.5, 10.0), (1.0, 2.9)])
def test_secant_load_needs_a_bracket(low, high):
    with pytest.raises(CharacterisationError, match="needs a passing low and a failing high"):
        limits.secant_load(lambda load: load / 3.0, low, high, 0.02, 16)


def test_secant_load_fails_when_steps_run_out():
    with pytest.raises(CharacterisationError, match="did not close to 2.0% in 1 steps"):
        limits.secant_load(lambda load: (load / 3.0) ** 8, 1.0, 10.0, 0.02, 1)


def test_secant_load_passes_a_bracket_already_within_its_tolerance():
    use_at, seen = counted(lambda load: load / 3.0)
    assert limits.secant_load(use_at, 2.99, 3.04, 0.02, 16)[3] == 2 == len(seen)


# Timing tables written up to max_capacitance

def timing_of(loads):
    return {"cell": "sg13g2_IOPadOut16mA", "slews": [2e-11, 2.5e-9], "loads": loads,
            **{name: [[k + 0.1 * j for j in range(len(loads))] for k in range(2)]
               for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}


def test_timing_keeps_the_first_load_at_or_above_max_capacitance():
    loads = [1e-12, 3e-12, 7e-12, 9e-12, 12e-12, 15e-12, 22.5e-12, 33.75e-12, 50e-12]
    written = liberty.written_timing(timing_of(loads), 29.03e-12)
    assert written["loads"] == pytest.approx([1, 3, 7, 9, 12, 15, 22.5, 33.75])
    assert len(written["cell_rise"][1]) == 8 and written["cell_rise"][1][7] == pytest.approx(1.7e9)


def test_timing_keeps_the_kit_index_below_max_capacitance():
    loads = [1e-12, 3e-12, 7e-12, 9e-12, 12e-12, 15e-12, 22.5e-12]
    assert len(liberty.written_timing(timing_of(loads), 5e-12)["loads"]) == 6


def test_timing_that_ends_below_max_capacitance_fails():
    with pytest.raises(CharacterisationError, match="below max_capacitance"):
        liberty.written_timing(timing_of([1e-12, 3e-12, 7e-12, 9e-12, 12e-12, 15e-12]), 16e-12)


# Bilinear lookup in a two-index table

def bilinear(x, y):
    return 0.3 + 1.7 * x - 0.9 * y + 2.3 * x * y


X_INDEX, Y_INDEX = [0.02, 0.1, 0.33, 2.5], [1.0, 3.0, 7.0, 15.0]
TABLE = [[bilinear(x, y) for y in Y_INDEX] for x in X_INDEX]


@pytest.mark.parametrize("x, y", [(0.05, 2.0), (1.2, 1.0), (0.1, 11.0), (2.0, 13.5), (2.5, 15.0), (0.02, 1.0)])
def test_table_lookup_off_the_grid_in_both_axes_and_the_last_interval(x, y):
    assert limits.interpolate_table(X_INDEX, Y_INDEX, TABLE, x, y) == pytest.approx(bilinear(x, y), abs=1e-9)


def test_table_corners_all_differ():
    corners = [TABLE[0][0], TABLE[0][-1], TABLE[-1][0], TABLE[-1][-1]]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("x, y", [(0.01, 2.0), (0.5, 16.0)])
def test_table_lookup_outside_fails(x, y):
    with pytest.raises(CharacterisationError, match="outside"):
        limits.interpolate_table(X_INDEX, Y_INDEX, TABLE, x, y)


def test_table_that_does_not_fit_its_index_fails():
    with pytest.raises(CharacterisationError, match="does not fit"):
        limits.interpolate_table(X_INDEX, Y_INDEX[:-1], TABLE, 0.05, 2.0)
