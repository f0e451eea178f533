import numpy as np
import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit
from icpadlimits.wire import wired
from icpadlimits.characterise import toggle

FINGER = "Xclamp.Xclamp_g0:pad"


def chain(branch, port):
    return [("strap", branch, FINGER, "bus"), ("bus", branch, "bus", port)]


@pytest.mark.parametrize("branch, port, sign", [
    ("pull_up", "pad", 1),
    ("pull_up", "iovdd", -1),
    ("pull_down", "pad", -1),
    ("pull_down", "iovss", 1),
    ("output", "pad", 1),
])
def test_senses_follow_where_the_chain_ends(branch, port, sign):
    assert toggle.senses(chain(branch, port)) == {"strap": sign, "bus": sign}


def test_senses_of_mixed_chains():
    segments = [("up", "pull_up", "Xp.Xclamp_g0:iovdd", "iovdd"), ("down", "pull_down", "Xn.Xclamp_g0:iovss", "iovss"),
                ("up_pad", "pull_up", "Xp.Xclamp_g0:pad", "merge"), ("down_pad", "pull_down", "Xn.Xclamp_g0:pad", "merge"),
                ("out", "output", "merge", "pad")]
    assert toggle.senses(segments) == {"up": -1, "down": 1, "up_pad": 1, "down_pad": -1, "out": 1}


@pytest.mark.parametrize("segments", [
    [("strap", "pull_up", FINGER, "bus"), ("bus", "pull_up", "bus", "nowhere")],
    [("strap", "pull_up", FINGER, "loop_a"), ("a", "pull_up", "loop_a", "loop_b"), ("b", "pull_up", "loop_b", "loop_a")],
])
def test_chain_that_reaches_no_port_fails(segments):
    with pytest.raises(CharacterisationError, match="reaches no port"):
        toggle.senses(segments)


@pytest.mark.parametrize("branch, port", [("pull_up", "iovss"), ("pull_down", "iovdd"), ("output", "iovss")])
def test_chain_ending_where_its_branch_cannot_reach_fails(branch, port):
    with pytest.raises(CharacterisationError, match="cannot reach"):
        toggle.senses(chain(branch, port))


def test_two_segments_from_one_node_fail():
    segments = chain("pull_up", "pad") + [("spur", "pull_up", "bus", "pad")]
    with pytest.raises(CharacterisationError, match="two segments start"):
        toggle.senses(segments)


def test_half_period_from_load_and_rating():
    assert toggle.half_period("sg13g2_IOPadOut16mA", 5e-12, 3.3) == pytest.approx(10e-9 + 4 * 5e-12 * 3.3 / 16e-3)
    assert toggle.half_period("sg13g2_IOPadOut16mA", 1e-12, 3.3) < toggle.half_period("sg13g2_IOPadOut16mA", 5e-12, 3.3)
    assert toggle.half_period("sg13g2_IOPadOut4mA", 5e-12, 3.3) > toggle.half_period("sg13g2_IOPadOut16mA", 5e-12, 3.3)
    assert toggle.half_period("sg13g2_IOPadOut30mA", 5e-12, 3.3) < toggle.half_period("sg13g2_IOPadOut16mA", 5e-12, 3.3)


def test_rating_from_the_name():
    assert toggle.rating_ma("sg13g2_IOPadOut16mA") == 16
    assert toggle.rating_ma("sg13g2_IOPadInOut30mA") == 30
    for name in ("sg13g2_IOPadIn", "sg13g2_IOPadOut16mA_x", "sg13g2_IOPadOutmA"):
        with pytest.raises(CharacterisationError, match="rated current in its name"):
            toggle.rating_ma(name)


def test_deck_runs_each_load_at_its_half_period():
    job = toggle.ToggleRun("sg13g2_IOPadOut16mA", kit.corner("tt"), (1e-12, 5e-12), "wired.sp", "run",
                           (("strap", "pull_up", FINGER, "iovdd"),), models="* models")
    text, halves = toggle.deck(job)
    assert halves == pytest.approx((toggle.half_period(job.cell, 1e-12, 3.3), toggle.half_period(job.cell, 5e-12, 3.3)))
    assert text.count("alter cload") == 2 and text.count("write run.raw") == 2
    assert "alter cload 5e-12" in text
    assert text.count("alter @vc2p[pwl]") == 2
    # The fall of the second load crosses 50% of vdd half a period after the rise does.
    line = [line for line in text.splitlines() if line.startswith("alter @vc2p[pwl]")][1]
    values = [float(value) for value in line.split("= [", 1)[1].rstrip(" ]").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    middle = len(times) // 2
    rise = np.interp(0.5 * 1.2, levels[:middle], times[:middle])
    fall = np.interp(0.5 * 1.2, levels[middle:][::-1], times[middle:][::-1])
    assert rise == pytest.approx(toggle.DELAY + toggle.ramp() / 2, abs=1e-15)
    assert fall - rise == pytest.approx(halves[1], rel=1e-9)
    assert ".save v(pad) v(c2p) i(v.xdut.vseg_strap)\n.control" in text


SETTLING_CELL, SETTLING_LOAD = "sg13g2_IOPadTriOut4mA", 12.27e-12


@pytest.mark.slow
def test_a_direct_run_at_the_settling_limit_settles_over_three_periods_and_not_over_two(tmp_path, capsys):
    from icpadlimits.spice import raw
    from icpadlimits.wire import limits, segments
    corner = kit.corner("ss")
    wired.write_netlists(tmp_path, [corner])
    rated = limits.rated_toggle_rate(SETTLING_CELL)
    cell_segments = segments.cell_segments(SETTLING_CELL)
    run = toggle.direct_run(tmp_path, SETTLING_CELL, corner, SETTLING_LOAD, rated, "three")
    use = limits.run_use(run, cell_segments, corner, rated)
    keys = segments.segment_keys(cell_segments)
    short = toggle.ToggleRun(SETTLING_CELL, corner, (SETTLING_LOAD,), str(wired.wired_path(tmp_path, corner).resolve()),
                             str(tmp_path / "two"), keys, (1 / rated,), 2, step_scale=toggle.DIRECT_STEP_SCALE)
    toggle.simulate(short)
    two = toggle.measure_steady(raw.read(tmp_path / "two" / "run.raw")[0], SETTLING_LOAD, 1 / rated, corner, keys, 2)
    with capsys.disabled():
        print(f"\n{SETTLING_CELL} at ss, {SETTLING_LOAD * 1e12:g} pF: use {use:.4f} over {toggle.DIRECT_PERIODS} periods, "
              f"rise settle over two periods {two['pad_settle_rise']}")
    assert toggle.DIRECT_PERIODS == 3 and use == pytest.approx(0.9961, abs=0.002)
    assert two["pad_settle_rise"] is None


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_the_toggle_edges_are_the_driver_waveform_at_the_ramp_slew(corner_name):
    corner = kit.corner(corner_name)
    for edge, points in toggle.input_edges(corner).items():
        times, shares = np.array([time for time, _ in points]), np.array([share for _, share in points])
        assert np.interp(0.5, shares, times) == pytest.approx(0, abs=1e-18)
        assert np.interp(0.9, shares, times) - np.interp(0.1, shares, times) == pytest.approx(0.8 * toggle.ramp(), rel=1e-6)


def test_edges_that_overlap_are_refused_and_edges_just_apart_are_taken():
    corner = kit.corner("ss")
    edges = toggle.input_edges(corner)
    # A level lasts from one edge's 50% point to the next's, so the edges just touch at this half period.
    touching = max(edges["rise"][-1][0] - edges["fall"][0][0], edges["fall"][-1][0] - edges["rise"][0][0])
    assert toggle.c2p_points(corner, touching * 1.001, 2, 0.5)
    with pytest.raises(CharacterisationError, match="overlap"):
        toggle.c2p_points(corner, touching * 0.999, 2, 0.5)
