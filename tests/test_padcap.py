"""The driver-off pad capacitance of charge over swing against the small-signal second simulation, and a 1 pF hand figure."""

import shutil

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, netlist, runs
from icpadlimits.characterise import padcap
from icpadlimits.benches import pad_capacitance

CELL = "sg13g2_IOPadTriOut16mA"
BIDIRECTIONAL = "sg13g2_IOPadInOut4mA"
# A three-state pad's C(V) is smooth, so 65 points keep this test short; the bidirectional
# cells' peak needs the default list, which test_bias_points_are_fine_enough judges.
QUICK_POINTS = 65
TT = kit.corner("tt")
HAND = "padcap_hand"
HAND_NETLIST = f""".subckt {HAND} vss vdd iovss iovdd c2p c2p_en pad
Cpad pad iovss 1p
.ends {HAND}
.subckt padcap_out vss vdd iovss iovdd c2p pad
Cpad pad iovss 1p
.ends padcap_out
"""


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    build = tmp_path_factory.mktemp("padcap")
    netlist.write_plain(build)
    padcap.simulate(build, CELL, TT)
    return build


@pytest.fixture
def hand(tmp_path):
    path = padcap.plain_path(tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(HAND_NETLIST)
    return tmp_path


def test_charge_over_swing_against_second_simulation(plain, capsys):
    charge = padcap.measure(plain, CELL, TT)
    average = pad_capacitance.second(plain, CELL, TT, points=QUICK_POINTS)
    error = pad_capacitance.error_pct(charge, average)
    with capsys.disabled():
        print(f"\n{CELL} tt pad, driver off: charge over swing {charge['rise'] * 1e12:.5f} pF rising, "
              f"{charge['fall'] * 1e12:.5f} pF falling; small-signal average {average * 1e12:.5f} pF; {error:.3f}% apart")
    assert error < 5


def test_c2p_level_leaves_the_pad_capacitance(plain, tmp_path):
    shutil.copytree(plain / "netlists", tmp_path / "netlists")
    padcap.simulate(tmp_path, CELL, TT, c2p_high=True)
    low, high = padcap.measure(plain, CELL, TT), padcap.measure(tmp_path, CELL, TT, c2p_high=True)
    assert high["rise"] == pytest.approx(low["rise"], rel=1e-4)
    assert high["fall"] == pytest.approx(low["fall"], rel=1e-4)


def test_one_picofarad_through_both_simulations(hand):
    padcap.simulate(hand, HAND, TT)
    charge = padcap.measure(hand, HAND, TT)
    assert charge["rise"] == pytest.approx(1e-12, rel=0.01)
    assert charge["fall"] == pytest.approx(1e-12, rel=0.01)
    assert pad_capacitance.second(hand, HAND, TT) == pytest.approx(1e-12, rel=0.01)


def test_bench_on_signoff_files(hand, tmp_path):
    corner = kit.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit.model_lines(corner)) + f"\n.temp {corner.temp}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{padcap.plain_path(hand).resolve()}"\n')
    lines = pad_capacitance.bench(HAND, TT, tmp_path / "bench", netlist_source=cells, header=header, points=9)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("*"))
    assert float(figures["pad_capacitance_pf"]) == pytest.approx(1.0, rel=0.01)
    assert float(figures["pad_capacitance_error_pct"]) < 1


def test_second_log_short_of_points_fails(tmp_path):
    (tmp_path / "run.log").write_text("cap_0000 = 1.6e-13\ncap_0001 = 1.6e-13\n")
    (tmp_path / runs.RECORD).write_text("{}")
    with pytest.raises(CharacterisationError, match="holds 2 bias points, not the 3"):
        pad_capacitance.capacitance_curve(tmp_path, CELL, kit.corner("tt"), 3)


def test_second_capacitance_of_the_wrong_sense_fails(tmp_path):
    (tmp_path / "run.log").write_text("cap_0000 = 1.6e-13\ncap_0001 = -1.6e-13\ncap_0002 = 1.6e-13\n")
    (tmp_path / runs.RECORD).write_text("{}")
    with pytest.raises(CharacterisationError, match="not positive at 1 bias points"):
        pad_capacitance.capacitance_curve(tmp_path, CELL, kit.corner("tt"), 3)


def test_cell_that_the_netlist_lacks_fails(hand):
    with pytest.raises(CharacterisationError, match="no .subckt sg13g2_IOPadTriOut99mA"):
        padcap.simulate(hand, "sg13g2_IOPadTriOut99mA", TT)


def test_pad_without_enable_fails(hand):
    with pytest.raises(CharacterisationError, match="not a three-state"):
        padcap.simulate(hand, "padcap_out", TT)


def test_error_takes_the_worse_edge_in_both_orders():
    assert pad_capacitance.error_pct({"rise": 1.02e-13, "fall": 0.97e-13}, 1e-13) == pytest.approx(3)
    assert pad_capacitance.error_pct({"rise": 0.97e-13, "fall": 1.02e-13}, 1e-13) == pytest.approx(3)
    assert pad_capacitance.error_pct({"rise": 1.051e-13, "fall": 1e-13}, 1e-13) > 5
    with pytest.raises(CharacterisationError, match="not positive"):
        pad_capacitance.error_pct({"rise": 1e-13, "fall": 1e-13}, -1e-13)


def test_too_few_bias_points_fail():
    with pytest.raises(CharacterisationError, match="at least two bias points"):
        padcap.bias_points(3.3, 1)


def test_signoff_corner_that_differs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert pad_capacitance.main(["--cell", CELL, "--corner", "tt", "--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD is 1.5" in capsys.readouterr().err


def test_bench_without_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pad_capacitance.main(["--cell", CELL]) == 2


@pytest.mark.slow
def test_bias_points_are_fine_enough(tmp_path, capsys):
    netlist.write_plain(tmp_path)
    padcap.simulate(tmp_path, BIDIRECTIONAL, TT)
    charge = padcap.measure(tmp_path, BIDIRECTIONAL, TT)
    default = pad_capacitance.second(tmp_path, BIDIRECTIONAL, TT)
    doubled = pad_capacitance.second(tmp_path, BIDIRECTIONAL, TT, points=2 * padcap.POINTS - 1)
    with capsys.disabled():
        print(f"\n{BIDIRECTIONAL} tt: charge over swing {charge['rise'] * 1e12:.5f}, {charge['fall'] * 1e12:.5f} pF; "
              f"second {default * 1e12:.5f} pF at {padcap.POINTS} points, {doubled * 1e12:.5f} pF at {2 * padcap.POINTS - 1}")
    assert doubled == pytest.approx(default, rel=0.005)
    assert pad_capacitance.error_pct(charge, default) < 5
