"""The two toggle-rate tables of the committed tt library against figures worked out from first principles."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from icpadlimits.spice import kit, raw
from icpadlimits.wire import segments, wired
from icpadlimits.characterise import toggle

LIBRARY = Path(__file__).resolve().parents[1] / "lib" / "sg13g2_io_pads_tt.lib"
CELL = "sg13g2_IOPadOut4mA"
LOAD_PF = 14.7579
IOVDD = 3.3
TT = kit.corner("tt")

# Limits of the two Metal2 columns that bind Out4mA, from the SG13G2 Process Specification, Rev. 1.2,
# section 2.15, and the lecture's oxide model at 105 C, worked out apart from wires.py.
PULL_UP_COLUMN_EM_MA = 1.188
OUTPUT_COLUMN_JOULE_MA = 3.069


def table_at_load(current_type):
    pad = parse_liberty(LIBRARY.read_text()).get_group("cell", CELL).get_group("pin", "pad")
    tables = {str(table["current_type"]): table for table in pad.get_group("electromigration").get_groups("em_max_toggle_rate")}
    loads = list(tables[current_type].get_array("index_1")[0])
    return float(tables[current_type].get_array("values")[0][loads.index(LOAD_PF)])


def test_average_table_against_charge_over_the_swing():
    # Every pull-up finger of Out4mA drains into one Metal2 column, so each rising edge carries C V through it,
    # and a toggle rate r is a square wave of r / 2 periods a second.
    hand_per_ns = 2 * PULL_UP_COLUMN_EM_MA * 1e-3 / (LOAD_PF * 1e-12 * IOVDD) * 1e-9
    assert hand_per_ns == pytest.approx(0.0488, rel=1e-3)
    assert table_at_load("average") == pytest.approx(hand_per_ns, rel=0.1)


@pytest.mark.slow
def test_rms_table_against_the_integral_of_the_square_in_the_raw_file(tmp_path):
    wired.write_netlists(tmp_path, [TT])
    keys = segments.segment_keys(segments.cell_segments(CELL))
    job = toggle.ToggleRun(CELL, TT, (LOAD_PF * 1e-12,), str(wired.wired_path(tmp_path, TT)), str(tmp_path / "run"), keys)
    toggle.simulate(job)
    half = toggle.half_period(CELL, LOAD_PF * 1e-12, IOVDD)
    plot = raw.read(tmp_path / "run" / "run.raw")[0]
    current = plot[f"i(v.xdut.{wired.sensor_of(keys)['n_c0_pad_m2']})"]
    # One rise and one fall: the run's one period, which starts from the operating point with the pad low.
    window = (plot.time >= toggle.DELAY) & (plot.time <= toggle.DELAY + 2 * half)
    square = np.trapezoid(current[window] ** 2, plot.time[window])
    hand_per_ns = 2 * (OUTPUT_COLUMN_JOULE_MA * 1e-3) ** 2 / square * 1e-9
    assert 0.05 < hand_per_ns < 0.08
    assert table_at_load("rms") == pytest.approx(hand_per_ns, rel=0.1)
