"""A disabled three-state pad follows a weak pull to each rail: our stand-in for signoff's logic check,
whose pull is sized for a standard cell's output and leaves a pad 10% to 30% short of the rail."""

from pathlib import Path
from string import Template

import pytest

from icpadlimits.spice import kit, netlist, runs

CASES = Path(__file__).parent / "cases"
CELLS = [f"sg13g2_IOPad{kind}{strength}mA" for kind in ("TriOut", "InOut") for strength in (4, 16, 30)]
OHMS = 100e3


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return netlist.write_plain(tmp_path_factory.mktemp("netlist")).resolve()


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("c2p", [0, 1])
def test_disabled_pad_follows_a_pull_to_each_rail(cell, c2p, plain, tmp_path):
    corner = kit.corner("tt")
    fixture = "\n".join(line for line in kit.fixture(cell, corner, enable=False).split("\n") if not line.startswith("Vc2p_en"))
    deck = Template((CASES / "disabled_pad.sp").read_text()).substitute(
        cell=cell, corner="tt", models="\n".join(kit.model_lines(corner)), netlist=plain, temp=corner.temp, vdd=corner.vdd,
        iovdd=corner.iovdd, c2p=c2p * corner.vdd, ohms=f"{OHMS:g}", ports=" ".join(kit.ports(cell)), fixture=fixture)
    figures = runs.run(deck, tmp_path).figures
    swing = corner.iovdd
    assert figures["pad_high"] > 0.9 * swing and figures["pad_high_again"] > 0.9 * swing, figures
    assert figures["pad_low"] < 0.1 * swing, figures
