"""Pad pin capacitance of the three-state and bidirectional pads with the driver off."""

from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from .. import CharacterisationError
from ..spice import kit, netlist, runs

DECK = "pad_capacitance"
SECOND_DECK = "pad_capacitance_ac"
POINTS = 513
FREQUENCY = 1e6
HELD_PORTS = ("vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad", "p2c")


def plain_path(build):
    return netlist.plain_path(build)


def run_folder(build, cell, corner, deck_name=DECK):
    return Path(build, "runs", cell, corner.name, deck_name)


def pad_ports(netlist_text, cell):
    parts = netlist.subcircuits(netlist_text)
    if cell.lower() not in parts:
        raise CharacterisationError(f"the netlist has no .subckt {cell}")
    ports = [port.lower() for port in parts[cell.lower()][0]]
    missing = [port for port in ("c2p", "c2p_en", "pad") if port not in ports]
    if missing:
        raise CharacterisationError(f"{cell} has no {', '.join(missing)}: it is not a three-state or bidirectional pad")
    unknown = [port for port in ports if port not in HELD_PORTS]
    if unknown:
        raise CharacterisationError(f"{cell} has ports that the pad capacitance decks do not hold: {', '.join(unknown)}")
    return ports


def bias_points(iovdd, points):
    if points < 2:
        raise CharacterisationError(f"the second simulation needs at least two bias points, not {points}")
    return np.linspace(0.0, iovdd, points)


def point_lines(volts, frequency):
    """Destroys each point's plots so that the run time stays linear in the number of points."""
    lines = []
    for index, volt in enumerate(volts):
        lines += [f"alter vpad dc = {volt:.9g}",
                  f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                  f"let cap_{index:04d} = -imag(i(vpad)) / (2 * pi * {frequency:.6g})",
                  f"print cap_{index:04d}",
                  "destroy all"]
    return "\n".join(lines)


def deck(deck_name, cell, corner, netlist_path, models, ports, folder, c2p_high=False, **values):
    template = Template(resources.files("icpadlimits").joinpath(f"spice/decks/{deck_name}.sp").read_text())
    fixture = f"Cp2c p2c 0 {kit.P2C_LOAD:.6g}" if "p2c" in ports else ""
    return template.substitute(cell=cell, corner=corner.name, models=models, netlist=runs.local(netlist_path, folder),
                               temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd, c2p=corner.vdd if c2p_high else 0,
                               ports=" ".join(ports), fixture=fixture, **values)


def job_deck(job):
    kind, cell, corner, netlist_path, models, folder, c2p_high, points, frequency = job
    ports = pad_ports(netlist.read_with_includes(netlist_path), cell)
    if kind == DECK:
        return deck(DECK, cell, corner, netlist_path, models, ports, folder, c2p_high)
    return deck(SECOND_DECK, cell, corner, netlist_path, models, ports, folder, c2p_high, frequency=f"{frequency:.6g}",
                points=point_lines(bias_points(corner.iovdd, points), frequency))


def run_job(job):
    runs.run(job_deck(job), job[5])
    return job[5]


def charge_figures(folder, cell, corner):
    figures = runs.logged_figures(folder, DECK, ("charge_rise", "charge_fall"))[1]
    return runs.charge_over_swing(figures, corner.iovdd, f"{cell} at {corner.name}: pad")


def charge_job(build, cell, corner, c2p_high=False):
    return (DECK, cell, corner, plain_path(build), "\n".join(kit.model_lines(corner)), run_folder(build, cell, corner),
            c2p_high, 0, 0)


def simulate(build, cell, corner, c2p_high=False):
    return run_job(charge_job(build, cell, corner, c2p_high))


def measure(build, cell, corner, c2p_high=False):
    job = charge_job(build, cell, corner, c2p_high)
    runs.require_current(job[5], job_deck(job))
    return charge_figures(job[5], cell, corner)


def mean_capacitance(found):
    return 0.0 if not found else (found["rise"] + found["fall"]) / 2
