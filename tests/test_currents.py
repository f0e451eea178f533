import math

import numpy as np
import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, raw, runs
from icpadlimits.wire import currents, segments, wired
from icpadlimits.characterise import toggle

CELL = "sg13g2_IOPadOut16mA"
NANO = 1e-9
MILLI = 1e-3


def pulse_train(peak, duty, period, periods, step):
    """A rectangular pulse train sampled every step, each edge sampled twice so that it is vertical."""
    high = duty * period
    time, values = [], []
    for k in range(periods):
        start = k * period
        inside = np.linspace(start, start + high, round(high / step) + 1)
        outside = np.linspace(start + high, start + period, round((period - high) / step) + 1)
        time += [*inside, *outside]
        values += [peak] * len(inside) + [0.0] * len(outside)
    return np.array(time), np.array(values)


def triangles(time, *shapes):
    """Sum of triangles (start, top, stop, height) sampled on time; vertices lie on samples."""
    values = np.zeros_like(time)
    for start, top, stop, height in shapes:
        values += np.interp(time, [start, top, stop], [0.0, height, 0.0], left=0.0, right=0.0)
    return values


GRID = np.linspace(0.0, 20 * NANO, 2001)
RISE, FALL = (0.0, 10 * NANO), (10 * NANO, 20 * NANO)
INPUT_RISE, INPUT_FALL = 0.05 * NANO, 10.05 * NANO
FORWARD = (1 * NANO, 2 * NANO, 3 * NANO, 2 * MILLI)


def figures(name, branch, sense, current):
    return currents.segment_figures(name, branch, sense, GRID, current, RISE, FALL, INPUT_RISE, INPUT_FALL)


def reverse_blip(share):
    """A triangle in the fall window whose charge is share times the 2 pC of FORWARD."""
    return (12 * NANO, 13 * NANO, 14 * NANO, -share * 2 * MILLI)


# Average and RMS

def test_pulse_train_average_and_rms():
    peak, duty, period, periods = 2 * MILLI, 0.25, 10 * NANO, 6
    time, values = pulse_train(peak, duty, period, periods, 0.01 * NANO)
    start, stop = time[0], time[-1]
    assert stop == pytest.approx(periods * period, rel=1e-12)
    assert currents.average(time, values, start, stop) == pytest.approx(peak * duty, rel=1e-6)
    assert currents.rms(time, values, start, stop) == pytest.approx(peak * math.sqrt(duty), rel=1e-6)
    last = (periods - 1) * period, stop
    assert currents.average(time, values, *last) == pytest.approx(0.5 * MILLI, rel=1e-6)
    assert currents.rms(time, values, *last) == pytest.approx(1.0 * MILLI, rel=1e-6)


def test_integral_interpolates_at_window_ends():
    time, values = np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 1.0, 4.0, 9.0])
    expected = (0.5 + 1.0) / 2 * 0.5 + (1.0 + 4.0) / 2 + (4.0 + 5.25) / 2 * 0.25
    assert currents.integral(time, values, 0.5, 2.25) == pytest.approx(expected, rel=1e-12)
    assert currents.average(time, values, 0.5, 2.25) == pytest.approx(expected / 1.75, rel=1e-12)


@pytest.mark.parametrize("window", [(-0.1, 2.0), (1.0, 3.1), (2.0, 2.0), (2.0, 1.0)])
def test_integral_outside_the_run_fails(window):
    with pytest.raises(CharacterisationError, match="outside the run"):
        currents.integral([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 4.0, 9.0], *window)


# Crossings and settling

def test_crossing_interpolates_both_senses():
    time, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 4.0, 2.0, 0.0]
    assert currents.crossing(time, values, 2.0, 0.0, True) == pytest.approx(1 + 1 / 3, rel=1e-12)
    assert currents.crossing(time, values, 3.0, 0.0, False) == pytest.approx(2.5, rel=1e-12)
    assert currents.crossing(time, values, 0.5, 0.0, False) == pytest.approx(3.75, rel=1e-12)
    with pytest.raises(CharacterisationError, match="no rising crossing"):
        currents.crossing(time, values, 2.0, 2.0, True)
    with pytest.raises(CharacterisationError, match="no falling crossing"):
        currents.crossing(time, values, 5.0, 0.0, False)


def test_settle_time_at_its_threshold():
    time = np.arange(11.0)
    values = np.array([5.0, -4.0, 3.0, 2.0, 1.0, -0.5, -0.2, 0.1, 0.0, 0.0, 0.0])
    assert currents.settle_time(time, values, 1.0, 10.0, 0.1999) == 5.0
    assert currents.settle_time(time, values, 1.0, 10.0, 0.2001) == 4.0
    assert currents.settle_time(time, values, 1.0, 10.0, 6.0) == 0.0
    with pytest.raises(CharacterisationError, match="has not settled"):
        currents.settle_time(time, values, 0.0, 6.0, 0.1999)


# Per-edge figures and the segment map

def test_pull_up_segment_figures():
    current = triangles(GRID, FORWARD, reverse_blip(0.05))
    found = figures("strap", "pull_up", 1, current)
    assert found.rise.charge == pytest.approx(2e-12, rel=1e-9)
    assert found.fall.charge == pytest.approx(-0.1e-12, rel=1e-9)
    assert found.rise.square == pytest.approx((2 * MILLI) ** 2 * 2 * NANO / 3, rel=1e-4)
    assert found.rise.peak == pytest.approx(2 * MILLI)
    assert found.fall.peak == pytest.approx(0.1 * MILLI)
    assert found.rise.settle == pytest.approx(2.99 * NANO - INPUT_RISE, abs=0.011 * NANO)
    assert found.fall.settle == pytest.approx(13.8 * NANO - INPUT_FALL, abs=0.011 * NANO)
    assert found.reverse_share == pytest.approx(0.05, rel=1e-9)
    assert found.net_charge == pytest.approx(1.9e-12, rel=1e-9)


def test_pull_up_segment_with_backward_rising_charge_fails():
    current = triangles(GRID, FORWARD)
    with pytest.raises(CharacterisationError, match="no forward charge while the pad rises"):
        figures("strap", "pull_up", -1, current)
    with pytest.raises(CharacterisationError, match="no forward charge while the pad falls"):
        figures("strap", "pull_down", 1, current)


def test_reverse_share_at_ten_percent():
    assert figures("strap", "pull_up", 1, triangles(GRID, FORWARD, reverse_blip(0.0999))).reverse_share < 0.1
    with pytest.raises(CharacterisationError, match=r"10\.0% of its charge against its direction"):
        figures("strap", "pull_up", 1, triangles(GRID, FORWARD, reverse_blip(0.1001)))


def test_output_segment_must_reverse():
    back = (11 * NANO, 12 * NANO, 13 * NANO, -1.5 * MILLI)
    assert figures("bus", "output", 1, triangles(GRID, FORWARD, back)).fall.charge == pytest.approx(-1.5e-12)
    with pytest.raises(CharacterisationError, match="output segment bus does not carry charge"):
        figures("bus", "output", 1, triangles(GRID, FORWARD, (11 * NANO, 12 * NANO, 13 * NANO, 1.5 * MILLI)))
    with pytest.raises(CharacterisationError, match="output segment bus does not carry charge"):
        figures("bus", "output", -1, triangles(GRID, FORWARD, back))


@pytest.mark.parametrize("rise_height, fall_height", [(3.0, -2.0), (2.0, -3.0)])
def test_peak_is_the_larger_edge_in_either_order(rise_height, fall_height):
    current = triangles(GRID, (1 * NANO, 2 * NANO, 3 * NANO, rise_height * MILLI),
                        (11 * NANO, 12 * NANO, 13 * NANO, fall_height * MILLI))
    found = figures("bus", "output", 1, current)
    assert found.rise.peak == pytest.approx(abs(rise_height) * MILLI)
    assert found.fall.peak == pytest.approx(abs(fall_height) * MILLI)
    assert found.peak == pytest.approx(3 * MILLI)


@pytest.mark.parametrize("late", ["rise", "fall"])
def test_settle_is_measured_on_each_edge(late):
    short, long = (1 * NANO, 2 * NANO, 3 * NANO), (1 * NANO, 2 * NANO, 7 * NANO)
    rise, fall = (long, short) if late == "rise" else (short, long)
    current = triangles(GRID, (*rise, 2 * MILLI), (*(t + 10 * NANO for t in fall), -2 * MILLI))
    found = figures("bus", "output", 1, current)
    settles = {"rise": found.rise.settle, "fall": found.fall.settle}
    other = "fall" if late == "rise" else "rise"
    assert settles[late] == pytest.approx(6.95 * NANO - 0.05 * NANO, abs=0.03 * NANO)
    assert settles[other] == pytest.approx(2.99 * NANO - 0.05 * NANO, abs=0.011 * NANO)


def test_segment_without_current_or_branch_fails():
    with pytest.raises(CharacterisationError, match="carries no current"):
        figures("strap", "pull_up", 1, np.zeros_like(GRID))
    with pytest.raises(CharacterisationError, match="unknown branch"):
        figures("strap", "pull_sideways", 1, triangles(GRID, FORWARD))


# Against ngspice's own measurement

MEASURED = ("p_s0_r0_iovdd_m1", "n_c1_pad_m1", "pad_bar_m2")  # Segments inside three different sensor runs.


def test_toggle_against_ngspice_meas(tmp_path, capsys):
    wired.write_netlists(tmp_path, [kit.corner("tt")])
    job = toggle.ToggleRun(CELL, kit.corner("tt"), (5e-12,), str(wired.wired_path(tmp_path, kit.corner("tt"))), str(tmp_path / "run"),
                           segments.segment_keys(segments.cell_segments(CELL)), periods=2)
    text, (half,) = toggle.deck(job)
    sensors = wired.sensor_of(job.segments)
    start, stop = toggle.DELAY + 2 * half, toggle.DELAY + 4 * half
    measures = [f"meas tran {kind}_{index} {kind} i(v.xdut.{sensors[name]}) from={start:.12g} to={stop:.12g}"
                for index, name in enumerate(MEASURED) for kind in ("avg", "rms")]
    assert text.count(".endc") == 1
    result = runs.run(text.replace(".endc", "\n".join(measures) + "\n.endc"), job.folder)
    plot = raw.read(result.raw)[0]
    for index, name in enumerate(MEASURED):
        current = plot[f"i(v.xdut.{sensors[name]})"]
        ours = currents.average(plot.time, current, start, stop), currents.rms(plot.time, current, start, stop)
        theirs = result.figures[f"avg_{index}"], result.figures[f"rms_{index}"]
        with capsys.disabled():
            print(f"\n{name}: average {ours[0] * 1e3:.6g} mA (ngspice {theirs[0] * 1e3:.6g}), "
                  f"RMS {ours[1] * 1e3:.6g} mA (ngspice {theirs[1] * 1e3:.6g})")
        assert ours[0] == pytest.approx(theirs[0], rel=0.005)
        assert ours[1] == pytest.approx(theirs[1], rel=0.005)
    assert result.figures["rms_0"] > abs(result.figures["avg_0"]) > 0


def test_crossing_between_the_sample_before_start_and_the_one_after():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert currents.crossing(time, values, 0.5, 1.4, True) == pytest.approx(1.5)
    with pytest.raises(CharacterisationError, match="no rising crossing"):
        currents.crossing(time, values, 0.5, 1.6, True)
