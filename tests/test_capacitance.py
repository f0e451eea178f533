"""Input pin capacitance of charge over swing against a second simulation, a constant current into the pin."""

from pathlib import Path
from string import Template

import pytest

import json

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, netlist, runs
from icpadlimits.characterise import padcap, pins

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_IOPadOut16mA"
CURRENT = 10e-6
TT = kit.corner("tt")


def current_drive(folder, netlist_path, corner, cell=CELL, pin="c2p"):
    held = [line for line in kit.fixture(cell, corner).split("\n") if line and not line.startswith(f"V{pin} ")]
    held += ["Vc2p c2p 0 0"] if pin == "c2p_en" else []
    text = Template((CASES / "pin_current_drive.sp").read_text()).substitute(
        cell=cell, pin=pin, ports=" ".join(kit.ports(cell)), held="\n".join(held), corner=corner.name,
        models="\n".join(kit.model_lines(corner)), netlist=netlist_path, temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd,
        current=f"{CURRENT:g}", low=f"{0.1 * corner.vdd:.6g}", high=f"{0.9 * corner.vdd:.6g}")
    figures = runs.run(text, folder).figures
    swing = 0.8 * corner.vdd
    return (CURRENT * (figures["t_high_rise"] - figures["t_low_rise"]) / swing,
            CURRENT * (figures["t_low_fall"] - figures["t_high_fall"]) / swing)


def test_charge_over_swing_against_current_drive(tmp_path, capsys):
    corner = kit.corner("tt")
    plain = netlist.write_plain(tmp_path)
    pins.simulate_capacitance(tmp_path, CELL, TT)
    charge = pins.measure_capacitance(tmp_path, CELL, TT)
    rise, fall = current_drive(tmp_path / "drive", str(plain.resolve()), corner)
    with capsys.disabled():
        print(f"\n{CELL} tt c2p: charge over swing {charge['rise'] * 1e15:.2f} fF rising, {charge['fall'] * 1e15:.2f} fF "
              f"falling; current drive {rise * 1e15:.2f} fF, {fall * 1e15:.2f} fF")
    # The current drive averages over 10% to 90% of the swing and the ramp over all of it, so 10% apart is the bound.
    assert charge["rise"] == pytest.approx(rise, rel=0.10)
    assert charge["fall"] == pytest.approx(fall, rel=0.10)


# Refusals of the two charge-over-swing readers: the c2p pin's, and the three-state pad's.

TRI = "sg13g2_IOPadTriOut16mA"
READERS = [(lambda build: pins.measure_capacitance(build, CELL, TT), lambda build: pins.capacitance_deck(build, CELL, TT, "c2p"),
            lambda build: pins.folder(build, CELL, TT, "capacitance"), "capacitance"),
           (lambda build: padcap.measure(build, TRI, TT), lambda build: padcap.job_deck(padcap.charge_job(build, TRI, TT)),
            lambda build: padcap.run_folder(build, TRI, TT), "pad_capacitance")]


def finished_run(folder, deck, log):
    """A run folder as a finished run of deck leaves it, with log as its log."""
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    runs.write_record(folder, deck)


@pytest.mark.parametrize("read, deck, folder, what", READERS)
def test_missing_run_fails(tmp_path, read, deck, folder, what):
    netlist.write_plain(tmp_path)
    with pytest.raises(CharacterisationError, match="no complete run of its present inputs"):
        read(tmp_path)


@pytest.mark.parametrize("read, deck, folder, what", READERS)
def test_run_of_other_inputs_fails(tmp_path, read, deck, folder, what):
    netlist.write_plain(tmp_path)
    finished_run(folder(tmp_path), deck(tmp_path) + "* another deck\n", "charge_rise = -4.8e-14\ncharge_fall = 4.8e-14\n")
    with pytest.raises(CharacterisationError, match="no complete run of its present inputs"):
        read(tmp_path)


@pytest.mark.parametrize("log, message", [("charge_rise = -4.8e-14\n", "lacks the {what} figures"),
                                          ("charge_rise = 4.8e-14\ncharge_fall = 4.8e-14\n", "not positive")])
@pytest.mark.parametrize("read, deck, folder, what", READERS)
def test_garbled_or_wrong_sense_log_fails(tmp_path, read, deck, folder, what, log, message):
    netlist.write_plain(tmp_path)
    finished_run(folder(tmp_path), deck(tmp_path), log)
    with pytest.raises(CharacterisationError, match=message.format(what=what)):
        read(tmp_path)


def test_c2p_en_of_a_bidirectional_pad_against_current_drive(tmp_path, capsys):
    """signoff leaves the InOut pads' c2p_en capacitance unsimulated, so this is its only check."""
    cell, corner = "sg13g2_IOPadInOut16mA", kit.corner("tt")
    plain = netlist.write_plain(tmp_path)
    pins.simulate_capacitance(tmp_path, cell, TT, "c2p_en")
    charge = pins.measure_capacitance(tmp_path, cell, TT, "c2p_en")
    rise, fall = current_drive(tmp_path / "drive", str(plain.resolve()), corner, cell, "c2p_en")
    with capsys.disabled():
        print(f"\n{cell} tt c2p_en: charge over swing {charge['rise'] * 1e15:.2f} fF rising, {charge['fall'] * 1e15:.2f} fF "
              f"falling; current drive {rise * 1e15:.2f} fF, {fall * 1e15:.2f} fF")
    assert charge["rise"] == pytest.approx(rise, rel=0.10)
    assert charge["fall"] == pytest.approx(fall, rel=0.10)
