"""Pin capacitance and drive runs on the plain netlist."""

from importlib import resources
from pathlib import Path
from string import Template

from .. import CharacterisationError
from ..spice import kit, netlist, runs

INPUT_PINS = ("c2p", "c2p_en")


def run_name(pin):
    return "capacitance" if pin == "c2p" else f"capacitance_{pin}"


def folder(build, cell, corner, name):
    return Path(build, "runs", cell, corner.name, name)


def plain_deck(deck_name, build, cell, corner, run_folder, fixture=None, **values):
    template = Template(resources.files("icpadlimits").joinpath(f"spice/decks/{deck_name}.sp").read_text())
    return template.substitute(cell=cell, ports=" ".join(kit.ports(cell)),
                               fixture=kit.fixture(cell, corner) if fixture is None else fixture,
                               corner=corner.name, models="\n".join(kit.model_lines(corner)),
                               netlist=runs.local(netlist.plain_path(build), run_folder),
                               temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd, **values)


def capacitance_deck(build, cell, corner, pin):
    if pin not in kit.ports(cell) or pin not in INPUT_PINS:
        raise CharacterisationError(f"{cell} has no input pin {pin}")
    held = [line for line in kit.fixture(cell, corner).split("\n") if line and not line.startswith(f"V{pin} ")]
    held += ["Vc2p c2p 0 0"] if pin == "c2p_en" else []
    return plain_deck("capacitance", build, cell, corner, folder(build, cell, corner, run_name(pin)), fixture="\n".join(held),
                      pin=pin)


def drive_deck(build, cell, corner):
    """Holds the pad 0.4 V from the rail it is driven to, then at the other rail."""
    return plain_deck("drive", build, cell, corner, folder(build, cell, corner, "drive"), pad_high=f"{corner.iovdd - 0.4:.6g}")


def input_pins(cell):
    return [pin for pin in INPUT_PINS if pin in kit.ports(cell)]


def simulate_capacitance(build, cell, corner, pin="c2p"):
    runs.run(capacitance_deck(build, cell, corner, pin), folder(build, cell, corner, run_name(pin)))


def simulate_drive(build, cell, corner):
    runs.run(drive_deck(build, cell, corner), folder(build, cell, corner, "drive"))


def current_figures(run_folder, deck, what, names):
    runs.require_current(run_folder, deck)
    return runs.logged_figures(run_folder, what, names)[1]


def measure_drive(build, cell, corner):
    names = ("drive_low_sink", "drive_high_source", "drive_low_short", "drive_high_short")
    figures = current_figures(folder(build, cell, corner, "drive"), drive_deck(build, cell, corner), "drive", names)
    if any(figures[name] <= 0 for name in names):
        raise CharacterisationError(f"{cell} at {corner.name}: the pad does not sink low and source high ({figures})")
    if figures["drive_low_short"] < figures["drive_low_sink"] or figures["drive_high_short"] < figures["drive_high_source"]:
        raise CharacterisationError(f"{cell} at {corner.name}: the pad drives less current at the other rail than 0.4 V from its own ({figures})")
    return {"low_sink": figures["drive_low_sink"], "high_source": figures["drive_high_source"],
            "low_short": figures["drive_low_short"], "high_short": figures["drive_high_short"]}


def measure_capacitance(build, cell, corner, pin="c2p"):
    figures = current_figures(folder(build, cell, corner, run_name(pin)), capacitance_deck(build, cell, corner, pin),
                              run_name(pin), ("charge_rise", "charge_fall"))
    return runs.charge_over_swing(figures, corner.vdd, f"{cell} at {corner.name}: {pin}")
