import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icpadlimits.spice import kit
from icpadlimits.wire import limits, wires

DOCUMENT = Path(__file__).resolve().parents[1] / "doc" / "specification.rst"


def test_rated_toggle_rates_match_the_document():
    text = DOCUMENT.read_text()
    rates = limits.specification()["rated_toggles_per_microsecond"]
    for strength, rate in re.findall(r"^sg13g2_IOPadOut(\d+)mA, TriOut\d+mA, InOut\d+mA\s+(\d+)\s*$", text, re.M):
        for kind in ("Out", "TriOut", "InOut"):
            assert rates[f"sg13g2_IOPad{kind}{strength}mA"] == float(rate)
    assert len(rates) == 9


PHRASES = [
    lambda spec: f"The load ceiling is {spec['load_ceiling_pf']:g} pF",
    lambda spec: f"starts at {spec['rate_index_first_pf']:g} pF",
    lambda spec: f"ratio of {spec['rate_index_ratio']:g}",
    lambda spec: f"found to {100 * spec['load_search_tolerance']:g}% by secant steps",
    lambda spec: f"rounded down by {100 * spec['max_capacitance_margin']:g}%",
    lambda spec: f"ramp of {spec['toggle_input_ramp_ns']:g} ns",
    lambda spec: f"within {100 * spec['full_swing_fraction']:g}% of its",
    lambda spec: f"to within {100 * spec['table_entry_tolerance']:g}% below the",
    lambda spec: f"in at most {spec['table_entry_runs']} runs",
]


@pytest.mark.parametrize("phrase", PHRASES)
def test_figures_match_the_document(phrase):
    assert phrase(limits.specification()) in DOCUMENT.read_text()


def test_joule_rise_matches_the_document():
    rise = next(iter(wires.layers().values())).temperature_rise_k
    assert f"at most {rise:g} K" in DOCUMENT.read_text()


def test_timing_index_is_the_kits():
    from liberty.parser import parse_liberty

    from icpadlimits.spice import kit
    library = parse_liberty(kit.io_liberty(kit.corner("tt").kit_table).read_text())
    for cell, index in limits.specification()["timing_index"].items():
        timing = library.get_group("cell", cell).get_group("pin", "pad").get_groups("timing")[0]
        table = timing.get_group("cell_rise")
        assert list(table.get_array("index_1")[0]) == index["slews_ns"]
        assert list(table.get_array("index_2")[0]) == index["loads_pf"]


def test_input_index_holds_every_point_of_the_kits_and_its_own_slews_between_them():
    from liberty.parser import parse_liberty

    from icpadlimits.spice import kit
    library = parse_liberty(kit.io_liberty(kit.corner("tt").kit_table).read_text())
    index = limits.specification()["input_index"]
    for cell in ("sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA"):
        table = library.get_group("cell", cell).get_group("pin", "p2c").get_groups("timing")[0].get_group("cell_rise")
        kit_slews = list(table.get_array("index_1")[0])
        assert [slew for slew in index["slews_ns"] if slew in kit_slews] == kit_slews
        assert sorted(set(index["slews_ns"]) - set(kit_slews)) == [0.36, 0.9, 1.5, 1.8]
        assert list(table.get_array("index_2")[0]) == index["loads_pf"]


def test_corner_table_matches_the_document():
    text = DOCUMENT.read_text()
    for corner in kit.corners().values():
        row = (f"{corner.name:<9} {corner.process:<7} {corner.vdd:<9.2f} {corner.iovdd:<11.1f} {corner.temp:g} C")
        assert row in text, row


def test_a_garbled_specification_gives_the_command_one_line(tmp_path):
    package = Path(limits.__file__).resolve().parents[1]
    shutil.copytree(package, tmp_path / package.name, ignore=shutil.ignore_patterns("__pycache__"))
    garbled = tmp_path / package.name / "data" / "specification.toml"
    garbled.write_text("load_ceiling_pf = = 50.0\n")
    # An empty PDK_ROOT stops the run at its first kit file, so that no ngspice run starts.
    done = subprocess.run([sys.executable, "-m", "icpadlimits.cli", "run", "--build", str(tmp_path / "build")], cwd=tmp_path,
                          env=os.environ | {"PYTHONPATH": str(tmp_path), "PDK_ROOT": ""}, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr == f"icpadlimits: {garbled}: Invalid value (at line 1, column 19)\n"
