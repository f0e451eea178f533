"""SPEF of on-chip wires as chains of pi sections."""

import math
import re
from dataclasses import dataclass

from .. import CharacterisationError, __version__
from ..wire import pisections, wires

HEADER = ('*SPEF "IEEE 1481-1998"', '*DESIGN "{design}"', '*DATE ""', '*VENDOR "icpadlimits"',
          '*PROGRAM "icpadlimits.views.spef"', f'*VERSION "{__version__}"', '*DESIGN_FLOW "PIN_CAP NONE"',
          "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM",
          "*L_UNIT 1 HENRY")


@dataclass(frozen=True)
class Wire:
    layer: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Pin:
    """An empty instance makes the pin a port of the design."""
    name: str
    direction: str
    instance: str = ""
    cell: str = ""

    @property
    def node(self):
        return f"{self.instance}:{self.name}" if self.instance else self.name


@dataclass(frozen=True)
class Net:
    name: str
    driver: Pin
    load: Pin
    wires: tuple


def wire_rc(wire, corner):
    """Returns ohm and farad."""
    if not isinstance(wire, Wire):
        raise CharacterisationError(f"{wire!r} is not a wire")
    if wires.is_cut(wire.layer):
        raise CharacterisationError(f"{wire.layer} is a cut layer, not a wire")
    for name in ("width_um", "length_um"):
        value = getattr(wire, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CharacterisationError(f"a {wire.layer} wire needs a positive {name.removesuffix('_um')} in um, not {value!r}")
    resistance = wires.resistance(wire.layer, wire.width_um, wire.length_um, corner.res, corner.temp)
    capacitance = (wires.capacitance(wire.layer, wire.width_um, wire.length_um, corner.cap)
                   + wires.fringe_capacitance(wire.layer, wire.length_um, corner.cap))
    return resistance, capacitance


def elements(net, corner, sections):
    if not net.wires:
        raise CharacterisationError(f"the net {net.name} has no wire")
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise CharacterisationError(f"a wire needs a whole number of pi sections, not {sections!r}")
    if net.driver.node == net.load.node:
        raise CharacterisationError(f"the net {net.name} starts and ends on {net.driver.node}")
    count = len(net.wires) * sections
    nodes = [net.driver.node] + [f"{net.name}:{index}" for index in range(1, count)] + [net.load.node]
    resistors, capacitors = [], dict.fromkeys(nodes, 0.0)
    for number, wire in enumerate(net.wires):
        resistance, capacitance = wire_rc(wire, corner)
        for section in range(sections):
            first = nodes[number * sections + section]
            second = nodes[number * sections + section + 1]
            resistors.append((first, second, resistance / sections))
            capacitors[first] += capacitance / (2 * sections)
            capacitors[second] += capacitance / (2 * sections)
    return resistors, capacitors


def d_net(net, corner, sections):
    resistors, capacitors = elements(net, corner, sections)
    lines = [f"*D_NET {net.name} {sum(capacitors.values()) * 1e12:.9g}", "*CONN"]
    for pin in (net.driver, net.load):
        if pin.direction not in ("I", "O", "B"):
            raise CharacterisationError(f"the pin {pin.node} has direction {pin.direction!r}, not I, O or B")
        names = (pin.name, pin.instance, pin.cell) if pin.instance else (pin.name,)
        if not all(re.fullmatch(r"\w+", name) for name in names):
            raise CharacterisationError(f"the pin {pin.node} of cell {pin.cell!r} needs plain names and, on an instance, a cell")
        lines.append(f"*P {pin.node} {pin.direction}" if not pin.instance else f"*I {pin.node} {pin.direction} *D {pin.cell}")
    lines.append("*CAP")
    lines += [f"{number} {node} {value * 1e12:.9g}" for number, (node, value) in enumerate(capacitors.items(), 1)]
    lines.append("*RES")
    lines += [f"{number} {first} {second} {value:.9g}" for number, (first, second, value) in enumerate(resistors, 1)]
    return lines + ["*END"]


def text(design, nets, corner, sections=None):
    sections = pisections.section_count() if sections is None else sections
    names = [net.name for net in nets]
    if len(set(names)) != len(names):
        raise CharacterisationError(f"the design {design} names a net twice: {', '.join(names)}")
    lines = [line.format(design=design) for line in HEADER] + [""]
    ports = [pin for net in nets for pin in (net.driver, net.load) if not pin.instance]
    if ports:
        lines += ["*PORTS"] + [f"{pin.name} {pin.direction}" for pin in ports] + [""]
    for net in nets:
        lines += d_net(net, corner, sections) + [""]
    return "\n".join(lines)
