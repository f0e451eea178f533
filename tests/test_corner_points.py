"""Figures of corners other than tt against a second simulation or a hand figure at one point each."""

from pathlib import Path
from string import Template
import tomllib

import numpy as np
import pytest
from liberty.parser import parse_liberty

from icpadlimits.spice import kit, netlist, runs
from icpadlimits.wire import wired

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def driver_edge(corner, edge, slew):
    """(time from the edge's start, share) of the committed waveform, read here apart from icpadlimits.spice.waveforms."""
    entry = tomllib.loads((ROOT / "icpadlimits" / "data" / "driver_waveforms.toml").read_text())[corner.name][edge]
    shares, times = np.array(entry["shares"]), np.array(entry["times"])
    span = np.interp(0.9, shares, times) - np.interp(0.1, shares, times)
    return list(zip(times * slew / span, shares))


def library(corner):
    return parse_liberty((ROOT / "lib" / f"sg13g2_io_pads_{corner}.lib").read_text())


def table_entry(group, name, slew_ns, load_pf):
    table = group.get_group(name)
    slews, loads = list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])
    return float(table.get_array("values")[slews.index(slew_ns)][loads.index(load_pf)])


@pytest.mark.slow
def test_ss_timing_point_from_a_deck_of_our_own(tmp_path):
    corner, cell, slew_ns, load_pf = kit.corner("ss"), "sg13g2_IOPadOut4mA", 0.33, 7.0
    wired.write_netlists(tmp_path, [corner])
    hold = 80e-9
    rise, fall = (driver_edge(corner, edge, slew_ns * 1e-9) for edge in ("rise", "fall"))
    fall_start = 5e-9 + rise[-1][0] + hold
    points = [(0, 0)] + [(5e-9 + time, share * corner.vdd) for time, share in rise]
    points += [(fall_start + time, (1 - share) * corner.vdd) for time, share in fall]
    deck = Template((CASES / "timing_point.sp").read_text()).substitute(
        models="\n".join(kit.model_lines(corner)), netlist=netlist.plain_path(tmp_path).resolve(), temp=corner.temp,
        vdd=corner.vdd, iovdd=corner.iovdd, cell=cell, load=f"{load_pf}p",
        c2p_points=" ".join(f"{time:.9g} {level:.9g}" for time, level in points), stop=fall_start + fall[-1][0] + hold,
        vdd_half=corner.vdd / 2, iovdd_half=corner.iovdd / 2, iovdd_low=0.1 * corner.iovdd, iovdd_high=0.9 * corner.iovdd)
    found = runs.run(deck, tmp_path / "point").figures
    timing = library("ss").get_group("cell", cell).get_group("pin", "pad").get_group("timing")
    for ours, theirs in (("delay_rise", "cell_rise"), ("transition_rise", "rise_transition"),
                         ("delay_fall", "cell_fall"), ("transition_fall", "fall_transition")):
        written = table_entry(timing, theirs, slew_ns, load_pf)
        print(f"ss {cell} {slew_ns} ns {load_pf} pF {theirs}: library {written:.5g} ns, own deck {found[ours] * 1e9:.5g} ns")
        assert found[ours] * 1e9 == pytest.approx(written, rel=0.02)


# Limit of Out30mA's first pull-up column, Metal2 of 0.61 um drawn: 2 mA/um over 0.61 - 0.016 um, from the
# SG13G2 Process Specification, Rev. 1.2, sections 2.13 (DWMET2) and 2.15 (JMAXM2), worked out apart from wires.py.
PULL_UP_COLUMN_EM_MA = 1.188


@pytest.mark.slow
def test_ff_toggle_rate_from_the_sensor_charge(tmp_path):
    from icpadlimits.spice import raw
    from icpadlimits.wire import segments
    from icpadlimits.characterise import toggle
    corner, cell, load_pf = kit.corner("ff"), "sg13g2_IOPadOut30mA", 28.9255
    wired.write_netlists(tmp_path, [corner])
    keys = segments.segment_keys(segments.cell_segments(cell))
    job = toggle.ToggleRun(cell, corner, (load_pf * 1e-12,), str(wired.wired_path(tmp_path, corner)), str(tmp_path / "run"), keys)
    toggle.simulate(job)
    half = toggle.half_period(cell, load_pf * 1e-12, corner.iovdd)
    plot = raw.read(tmp_path / "run" / "run.raw")[0]
    current = plot[f"i(v.xdut.{wired.sensor_of(keys)['p_c0_r0_pad_m2']})"]
    # One rise and one fall: the run's one period, which starts from the operating point with the pad low.
    window = (plot.time >= toggle.DELAY) & (plot.time <= toggle.DELAY + 2 * half)
    charge = abs(np.trapezoid(current[window], plot.time[window]))
    worked_out_per_ns = 2 * PULL_UP_COLUMN_EM_MA * 1e-3 / charge * 1e-9
    pad = library("ff").get_group("cell", cell).get_group("pin", "pad")
    tables = {str(table["current_type"]): table for table in pad.get_group("electromigration").get_groups("em_max_toggle_rate")}
    loads = list(tables["average"].get_array("index_1")[0])
    written = float(tables["average"].get_array("values")[0][loads.index(load_pf)])
    print(f"ff {cell} {load_pf} pF: column charge {charge * 1e12:.4g} pC, worked out {worked_out_per_ns:.5g} per ns, "
          f"library {written:.5g} per ns")
    assert 0.1 < worked_out_per_ns < 0.2
    assert written == pytest.approx(worked_out_per_ns, rel=0.02)
