"""The drive figures of the drive runs against a DC sweep of the pad voltage, a second simulation."""

from pathlib import Path
from string import Template

import numpy as np
import pytest

from icpadlimits.spice import kit, netlist, runs
from icpadlimits.characterise import pins

CASES = Path(__file__).parent / "cases"
STEP = 0.01


def sweep(folder, build, cell, corner):
    """(pad volts, current into the pad source) with c2p low and with c2p high."""
    text = Template((CASES / "drive_sweep.sp").read_text()).substitute(
        cell=cell, corner=corner.name, models="\n".join(kit.model_lines(corner)), netlist=str(netlist.plain_path(build).resolve()),
        temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd, ports=" ".join(kit.ports(cell)), fixture=kit.fixture(cell, corner),
        step=STEP)
    runs.run(text, folder)
    found = []
    for name in ("sweep_low.txt", "sweep_high.txt"):
        volts, current = np.loadtxt(folder / name, unpack=True)
        found.append((volts, current))
    return found


@pytest.mark.parametrize("cell, corner_name", [("sg13g2_IOPadOut4mA", "tt"), ("sg13g2_IOPadOut16mA", "ss")])
def test_drive_against_a_dc_sweep(tmp_path, cell, corner_name):
    corner = kit.corner(corner_name)
    netlist.write_plain(tmp_path)
    pins.simulate_drive(tmp_path, cell, corner)
    drive = pins.measure_drive(tmp_path, cell, corner)
    (low_volts, low_current), (high_volts, high_current) = sweep(tmp_path / "sweep", tmp_path, cell, corner)
    # The source's current is positive into its plus terminal, so a pad that sinks reads negative.
    expected = {"low_sink": -np.interp(0.4, low_volts, low_current),
                "low_short": -np.interp(corner.iovdd, low_volts, low_current),
                "high_source": np.interp(corner.iovdd - 0.4, high_volts, high_current),
                "high_short": np.interp(0.0, high_volts, high_current)}
    for name, value in expected.items():
        assert drive[name] == pytest.approx(value, rel=0.005), name
    assert drive["low_short"] > 2 * drive["low_sink"] and drive["high_short"] > 2 * drive["high_source"]
