"""OpenSTA's arrival through the pads against ngspice over the whole path."""

import math
import os
import re
import sys
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from .. import CharacterisationError, config
from ..spice import bench_command, kit, raw, runs
from ..wire import limits, pisections, wires
from ..characterise import measure
from ..views import spef
from . import mapping, reference
from ..wire.currents import crossing

KINDS = ("out", "enable", "in")
CASE_KEYS = {
    "out": {"driver": "name", "input_slew_ns": "positive", "wires": "wires", "loads_pf": "positives",
            "max_capacitance_shares": "shares"},
    "enable": {"driver": "name", "input_slew_ns": "positive", "wires": "wires", "loads_pf": "positives",
               "max_capacitance_shares": "shares"},
    "in": {"receiver": "name", "pad_slew_ns": "positive", "wires": "wires", "receiver_load_pf": "positive"},
}
WIRE_KEYS = {"layer", "width_um", "length_um"}
BUFFER_PORTS = {"A", "X", "VDD", "VSS"}
BOUND = 0.10
SDF_BOUND = 0.005
FINE_SECTIONS = 64
START = 2e-9
RELEASE = 0.5e-9
QUICK = 0.1e-9
SETTLED = 0.1
PIN_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
IOPATH = re.compile(r"\(IOPATH\s+(\S+)\s+(\S+)\s+\(([^)]*)\)\s+\(([^)]*)\)\s*\)")
THRESHOLD = re.compile(r"^\s*slew_(lower|upper)_threshold_pct_(rise|fall)\s*:\s*([0-9.]+)\s*;", re.M)


# Cases

def _positive(number):
    return not isinstance(number, bool) and isinstance(number, (int, float)) and math.isfinite(number) and number > 0


def _wire(value, where):
    if not isinstance(value, dict) or set(value) != WIRE_KEYS:
        raise CharacterisationError(f"{where}: a wire is a table of {', '.join(sorted(WIRE_KEYS))}, not {value!r}")
    if value["layer"] not in wires.LAYER_NAMES:
        raise CharacterisationError(f"{where}: no metal layer {value['layer']!r}; the layers are {', '.join(wires.LAYER_NAMES)}")
    for key in ("width_um", "length_um"):
        if not _positive(value[key]):
            raise CharacterisationError(f"{where}: {key} = {value[key]!r} is not a positive number")
    return spef.Wire(value["layer"], float(value["width_um"]), float(value["length_um"]))


def _value(kind, value, where):
    if kind == "name":
        if not isinstance(value, str) or not re.fullmatch(r"\w+", value):
            raise CharacterisationError(f"{where} = {value!r} is not a cell name")
        return value
    if kind == "positive":
        if not _positive(value):
            raise CharacterisationError(f"{where} = {value!r} is not a positive number")
        return float(value)
    if kind == "wires":
        if not isinstance(value, list) or not value:
            raise CharacterisationError(f"{where} is not a list of wires")
        return tuple(_wire(item, where) for item in value)
    if not isinstance(value, list) or not value or not all(_positive(item) for item in value):
        raise CharacterisationError(f"{where} = {value!r} is not a list of one or more positive numbers")
    if kind == "shares" and any(item > 1 for item in value):
        raise CharacterisationError(f"{where} = {value!r} puts a load above max_capacitance")
    return tuple(float(item) for item in value)


def read_cases(path):
    path = Path(path)
    table = config.read_toml(path)
    unknown = set(table) - set(KINDS)
    if unknown or not table:
        raise CharacterisationError(f"{path}: the kinds of path are {', '.join(KINDS)}, not {', '.join(sorted(unknown)) or 'none'}")
    cases = {}
    for name, entry in table.items():
        keys = CASE_KEYS[name]
        if not isinstance(entry, dict) or set(entry) != set(keys):
            given = ", ".join(sorted(entry)) if isinstance(entry, dict) else repr(entry)
            raise CharacterisationError(f"{path} [{name}] holds {given}, not {', '.join(sorted(keys))}")
        cases[name] = {key: _value(kind, entry[key], f"{path} [{name}] {key}") for key, kind in keys.items()}
    return cases


# Paths

@dataclass(frozen=True)
class TimedPath:
    kind: str
    cell: str
    load: float
    name: str


def _short(cell):
    return cell.removeprefix("sg13g2_IOPad").lower()


def path_name(kind, cell, load):
    return f"{kind}_{_short(cell)}_{f'{load * 1e12:.4g}'.replace('.', 'p')}pf"


def pad_pin(library, cell):
    return reference.cell_group(library, cell).get_group("pin", "pad")


def kinds_of(cell):
    ports = kit.ports(cell)
    return ["out"] + (["enable"] if "c2p_en" in ports else []) + (["in"] if "p2c" in ports else [])


def timed_paths(cases, library):
    """Loads are in farad, while the cases give pF."""
    found = []
    for cell in reference.cell_names(library):
        for kind in kinds_of(cell):
            if kind not in cases:
                continue
            case = cases[kind]
            if kind == "in":
                loads = [case["receiver_load_pf"]]
            else:
                pin = pad_pin(library, cell)
                if pin is None or "max_capacitance" not in pin:
                    raise CharacterisationError(f"{cell} has no max_capacitance on its pad pin")
                top = float(pin["max_capacitance"])
                loads = list(case["loads_pf"]) + [share * top for share in case["max_capacitance_shares"]]
                above = [load for load in loads if load > top]
                if above:
                    raise CharacterisationError(f"{cell}: a path load of {above[0]:.4g} pF lies above its max_capacitance {top:.4g} pF")
            found += [TimedPath(kind, cell, load * 1e-12, path_name(kind, cell, load * 1e-12)) for load in loads]
    names = [path.name for path in found]
    if len(set(names)) != len(names):
        raise CharacterisationError(f"two paths share a name among {', '.join(names)}")
    return found


# Path design

@dataclass(frozen=True)
class Design:
    verilog: str
    net: spef.Net
    start: str
    end: str
    input_slew: float
    constants: tuple
    edges: tuple
    stdcell: str


def design(path, cases):
    case = cases[path.kind]
    cell, ports = path.cell, kit.ports(path.cell)
    pad_port = "inout" if "p2c" in ports else "output"
    if path.kind == "in":
        stdcell = case["receiver"]
        net = spef.Net("core", spef.Pin("p2c", "O", "pad_cell", cell), spef.Pin("A", "I", "receiver", stdcell), case["wires"])
        connections = {"c2p": "d", "c2p_en": "en", "p2c": "core", "pad": "pad"}
        body = [f"  {stdcell} receiver (.A(core), .X(y));"]
        return Design(_module(path.name, [("inout", "pad"), ("input", "en"), ("input", "d"), ("output", "y")], cell,
                              connections, body), net, "pad", "y", case["pad_slew_ns"], (("en", 0), ("d", 0)),
                      (("rise", "rise"), ("fall", "fall")), stdcell)
    stdcell = case["driver"]
    target = "c2p" if path.kind == "out" else "c2p_en"
    net = spef.Net("core", spef.Pin("X", "O", "driver", stdcell), spef.Pin(target, "I", "pad_cell", cell), case["wires"])
    body = [f"  {stdcell} driver (.A(a), .X(core));"]
    if path.kind == "out":
        connections = {"c2p": "core", "c2p_en": "en", "p2c": "", "pad": "pad"}
        port_list = [("input", "a")] + ([("input", "en")] if "c2p_en" in ports else []) + [(pad_port, "pad")]
        constants, edges = ((("en", 1),) if "c2p_en" in ports else ()), (("rise", "rise"), ("fall", "fall"))
    else:
        connections = {"c2p": "d", "c2p_en": "core", "p2c": "", "pad": "pad"}
        port_list = [("input", "a"), ("input", "d"), (pad_port, "pad")]
        constants, edges = (), (("rise", "rise"), ("rise", "fall"))
    return Design(_module(path.name, port_list, cell, connections, body), net, "a", "pad", case["input_slew_ns"],
                  constants, edges, stdcell)


def _module(name, port_list, cell, connections, body):
    pins = ", ".join(f".{port}({connections[port]})" for port in kit.ports(cell) if port in connections)
    lines = [f"module {name} ({', '.join(port for _, port in port_list)});"]
    lines += [f"  {direction} {port};" for direction, port in port_list]
    lines += ["  wire core;"] + body + [f"  {cell} pad_cell ({pins});", "endmodule", ""]
    return "\n".join(lines)


# OpenSTA

def _tcl_list(values):
    return "{" + " ".join("{" + str(value) + "}" for value in values) + "}"


def sta_script(path, item, libraries, spef_name="path.spef"):
    lines = [f"set libraries {_tcl_list(libraries)}", "set netlist path.v", f"set top {path.name}",
             f"set spef {spef_name}", f"set start {item.start}", f"set end {item.end}",
             f"set input_slew {item.input_slew:.6g}", f"set load {path.load * 1e12:.6g}",
             f"set constants {{{' '.join(f'{port} {value}' for port, value in item.constants)}}}",
             f"set edges {{{' '.join('{' + ' '.join(pair) + '}' for pair in item.edges)}}}", "set sdf path.sdf",
             f"source {{{resources.files('icpadlimits').joinpath('sta/timed_path.tcl')}}}"]
    return "\n".join(lines) + "\n"


def run_sta(folder, script):
    (Path(folder) / "run.tcl").write_text(script)
    return mapping.run_tool("sta", ["-no_init", "-exit", "run.tcl"], folder)


def reported_paths(output, end, edges):
    """Returns arrivals and slews in seconds, not in OpenSTA's nanoseconds."""
    sections = re.split(r"^== path (\w+) (\w+)\s*$", output, flags=re.M)
    found = {}
    for start_edge, end_edge, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        pins = {}
        for line in body.splitlines():
            matched = PIN_LINE.match(line)
            if matched:
                slew, _, arrival, _, pin, _ = matched.groups()
                pins[pin] = (float(slew) * 1e-9, float(arrival) * 1e-9)
        if end not in pins or "data arrival time" not in body:
            raise CharacterisationError(f"OpenSTA reported no {start_edge} to {end_edge} path to {end}")
        # Take the slew of the pin that drives the end port, in its own library's thresholds, because
        # OpenSTA gives a port's slew in the thresholds of the first library that it read.
        driver = list(pins)[list(pins).index(end) - 1]
        found[end_edge] = {"arrival": pins[end][1], "slew": pins[driver][0], "pins": pins}
    missing = [pair for pair in edges if pair[1] not in found]
    if missing:
        raise CharacterisationError(f"OpenSTA's output holds no report of the {missing[0][0]} to {missing[0][1]} path")
    return found


def sdf_iopath(text, instance, related, pin):
    """Returns (rise, fall) in seconds, each the max, which is the last value of its triple."""
    cells = re.split(r"\(CELL\s", text)[1:]
    for cell in cells:
        if re.search(rf"\(INSTANCE\s+{re.escape(instance)}\s*\)", cell):
            for match in IOPATH.finditer(cell):
                if (match.group(1), match.group(2)) == (related, pin):
                    values = [float(triple.split(":")[-1]) * 1e-9 for triple in match.group(3, 4)]
                    return tuple(values)
    raise CharacterisationError(f"the SDF holds no IOPATH {related} {pin} of {instance}")


# ngspice

def subcircuit_ports(text, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.I | re.M)
    if not found:
        raise CharacterisationError(f"the stdcell netlist has no subcircuit {cell}")
    return found.group(1).split()


def slew_share(library_text, what):
    found = {(level, edge): float(value) for level, edge, value in THRESHOLD.findall(library_text)}
    if len(found) != 4 or found[("lower", "rise")] != found[("lower", "fall")] or found[("upper", "rise")] != found[("upper", "fall")]:
        raise CharacterisationError(f"{what} does not state one pair of slew thresholds for both edges")
    return found[("lower", "rise")] / 100, found[("upper", "rise")] / 100


def fine_line(net, corner, first, last, tag):
    lines, nodes = [], [first] + [f"core_{tag}_{number}" for number in range(1, len(net.wires))] + [last]
    for number, wire in enumerate(net.wires):
        resistance, capacitance = spef.wire_rc(wire, corner)
        lines += pisections.pi_chain(f"w{number}_{tag}", nodes[number], nodes[number + 1], resistance, capacitance,
                                     FINE_SECTIONS)
    return lines


def _instance(name, cell, ports, connections):
    return f"X{name} {' '.join(connections[port] for port in ports)} {cell}"


@dataclass(frozen=True)
class Waveforms:
    """start_share is the share of the start's swing between its library's slew thresholds."""
    start_swing: float
    end_swing: float
    start_share: float
    end_thresholds: tuple


def waveforms(path, corner, stdcell_thresholds, pad_thresholds):
    """OpenSTA takes set_input_transition in the slew thresholds of the first library it reads, which is the
    pad library here, so the start's ramp spans the pad library's thresholds on every kind of path."""
    start_share = pad_thresholds[1] - pad_thresholds[0]
    if path.kind == "in":
        return Waveforms(corner.iovdd, corner.vdd, start_share, stdcell_thresholds)
    return Waveforms(corner.vdd, corner.iovdd, start_share, pad_thresholds)


def stop_time(path, corner, item, shape):
    ramp = item.input_slew * 1e-9 / shape.start_share
    if path.kind == "in":
        return START + ramp + 10e-9
    return START + ramp + 5e-9 + measure.settle_time(path.cell, path.load, corner.iovdd)


def copy_lines(path, item, corner, shape, stdcell_ports, start_edge, end_edge):
    tag = end_edge[0]
    ramp = item.input_slew * 1e-9 / shape.start_share
    low, high = (0, shape.start_swing) if start_edge == "rise" else (shape.start_swing, 0)
    source = f"V{item.start}_{tag} {item.start}_{tag} 0 PWL(0 {low:g} {START:.9g} {low:g} {START + ramp:.9g} {high:g})"
    ports = kit.ports(path.cell)
    pad = {"vss": "vss", "vdd": "vdd", "iovss": "iovss", "iovdd": "iovdd", "pad": f"pad_{tag}", "p2c": f"p2c_{tag}"}
    if path.kind == "in":
        pad |= {"c2p": "vss", "c2p_en": "vss"}
        lines = [source, _instance(f"pad_{tag}", path.cell, ports, pad)]
        lines += fine_line(item.net, corner, f"p2c_{tag}", f"a_{tag}", tag)
        lines.append(_instance(f"receiver_{tag}", item.stdcell, stdcell_ports,
                               {"A": f"a_{tag}", "X": f"y_{tag}", "VDD": "vdd", "VSS": "vss"}))
        return lines + [f"Cload_{tag} y_{tag} 0 {path.load:.6g}"]
    driven = f"c2p_{tag}" if path.kind == "out" else f"c2p_en_{tag}"
    if path.kind == "out":
        pad |= {"c2p": driven, "c2p_en": "vdd"}
    else:
        pad |= {"c2p": "vdd" if end_edge == "rise" else "vss", "c2p_en": driven}
    lines = [source, _instance(f"driver_{tag}", item.stdcell, stdcell_ports,
                               {"A": f"a_{tag}", "X": f"core_{tag}", "VDD": "vdd", "VSS": "vss"})]
    lines += fine_line(item.net, corner, f"core_{tag}", driven, tag)
    lines += [_instance(f"pad_{tag}", path.cell, ports, pad), f"Cload_{tag} pad_{tag} 0 {path.load:.6g}"]
    if path.kind == "enable":
        # Hold the pad at the other rail until just before the edge, as in the runs of the enable tables.
        target = 0 if end_edge == "rise" else corner.iovdd
        lines += [f"Vhold_{tag} hold_{tag} 0 PWL(0 1 {START - RELEASE:.9g} 1 {START - RELEASE + QUICK:.9g} 0)",
                  f"Bhold_{tag} pad_{tag} 0 I = v(hold_{tag}) * (v(pad_{tag}) - {target:g}) / {measure.HOLD_OHMS:g}"]
    return lines


def deck(path, item, corner, shape, netlist, models, stdcells, stdcell_ports):
    stop = stop_time(path, corner, item, shape)
    step = measure.max_step(stop)
    copies, saved = [], []
    for start_edge, end_edge in item.edges:
        tag = end_edge[0]
        copies += copy_lines(path, item, corner, shape, stdcell_ports, start_edge, end_edge)
        saved += [f"v({item.start}_{tag})", f"v({item.end}_{tag})"]
    template = Template(resources.files("icpadlimits").joinpath("spice/decks/path.sp").read_text())
    return template.substitute(path=path.name, corner=corner.name, models=models or "\n".join(kit.model_lines(corner)),
                               stdcells=stdcells, netlist=netlist, temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd,
                               copies="\n".join(copies), step=f"{step:.6g}", stop=f"{stop:.9g}", saved=" ".join(saved))


def simulated(plot, item, shape, stop):
    time = plot.time
    if time[-1] < stop * (1 - 1e-6):
        raise CharacterisationError(f"the run stops at {time[-1]:.4g} s, before {stop:.4g} s")
    lower, upper = shape.end_thresholds
    found = {}
    for start_edge, end_edge in item.edges:
        tag = end_edge[0]
        start, end = plot[f"v({item.start}_{tag})"], plot[f"v({item.end}_{tag})"]
        rising = end_edge == "rise"
        moment = crossing(time, start, 0.5 * shape.start_swing, START - 1e-12, start_edge == "rise")
        arrival = crossing(time, end, 0.5 * shape.end_swing, START - 1e-12, rising)
        first = crossing(time, end, (lower if rising else upper) * shape.end_swing, START - 1e-12, rising)
        last = crossing(time, end, (upper if rising else lower) * shape.end_swing, START - 1e-12, rising)
        final = float(end[-1]) / shape.end_swing
        if abs(final - (1.0 if rising else 0.0)) > SETTLED:
            raise CharacterisationError(f"the path's end stops at {final:.0%} of its swing after its {end_edge} edge")
        found[end_edge] = {"arrival": arrival - moment, "slew": last - first}
    return found


# Errors and the worst path

@dataclass(frozen=True)
class Row:
    path: str
    kind: str
    edge: str
    sta_arrival: float
    spice_arrival: float
    sta_slew: float
    spice_slew: float

    @property
    def error(self):
        return (self.sta_arrival - self.spice_arrival) / self.spice_arrival

    @property
    def slew_error(self):
        return (self.sta_slew - self.spice_slew) / self.spice_slew


def rows_of(path, sta, spice):
    rows = []
    for edge in sta:
        if edge not in spice:
            raise CharacterisationError(f"{path.name}: ngspice gives no {edge} edge")
        if spice[edge]["arrival"] <= 0:
            raise CharacterisationError(f"{path.name}: the {edge} arrival in ngspice is {spice[edge]['arrival']:.4g} s, "
                                        "and a relative error of it means nothing")
        rows.append(Row(path.name, path.kind, edge, sta[edge]["arrival"], spice[edge]["arrival"], sta[edge]["slew"],
                        spice[edge]["slew"]))
    return rows


def worst(rows):
    if not rows:
        raise CharacterisationError("no timed path to judge")
    return max(rows, key=lambda row: abs(row.error))


# The SDF check

def table_delays(library, cell, slew_rise, slew_fall, load):
    """Slews and delays are in seconds and the load in farad, not the Liberty's ns and pF."""
    pin = pad_pin(library, cell)
    for timing in pin.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == "c2p":
            values = []
            for name, slew in (("cell_rise", slew_rise), ("cell_fall", slew_fall)):
                table = timing.get_group(name)
                values.append(limits.interpolate_table(table.get_array("index_1")[0], table.get_array("index_2")[0],
                                                       table.get_array("values"), slew * 1e9, load * 1e12) * 1e-9)
            return tuple(values)
    raise CharacterisationError(f"{cell} has no c2p arc")


def sdf_error(library, path, sta, sdf_text):
    total = path.load + float(pad_pin(library, path.cell)["capacitance"]) * 1e-12
    slews = [sta[edge]["pins"]["pad_cell/c2p"][0] for edge in ("rise", "fall")]
    expected = table_delays(library, path.cell, *slews, total)
    written = sdf_iopath(sdf_text, "pad_cell", "c2p", "pad")
    return max(abs(w - e) / abs(e) for w, e in zip(written, expected)), written, expected


# The bench

@dataclass(frozen=True)
class PathJob:
    path: TimedPath
    folder: str
    deck: str
    stop: float


def simulate(job):
    runs.run(job.deck, job.folder)
    return raw.read(Path(job.folder) / "run.raw")[0]


def bench(cases_path, corner, build, folder, netlist_source=None, header=None, spef_text=None):
    """spef_text, where given, maps (path, written SPEF) to the SPEF that OpenSTA reads, for tests of the bench."""
    if not corner.stdcell_table:
        return [f"* the kit ships no stdcell Liberty at {corner.name}, so no path is timed there"]
    cases = read_cases(cases_path)
    library_path = Path(build, "lib", f"sg13g2_io_pads_{corner.name}.lib").resolve()
    library = reference.read(library_path)
    stdcell_library = kit.stdcell_liberty(corner.stdcell_table)
    stdcells = kit.stdcell_spice()
    stdcell_text = stdcells.read_text()
    shares = (slew_share(stdcell_library.read_text(), stdcell_library.name), slew_share(library_path.read_text(), library_path.name))
    netlist = str(Path(netlist_source).resolve()) if netlist_source else str(Path(build, "netlists", "sg13g2_io_pads.sp").resolve())
    models = f'.include "{Path(header).resolve()}"' if header else ""

    # OpenSTA, path by path
    found, jobs, issues = [], [], []
    for path in timed_paths(cases, library):
        item = design(path, cases)
        ports = subcircuit_ports(stdcell_text, item.stdcell)
        if set(ports) != BUFFER_PORTS:
            raise CharacterisationError(f"{item.stdcell} is not a buffer with ports {', '.join(sorted(BUFFER_PORTS))}")
        place = Path(folder, path.name)
        place.mkdir(parents=True, exist_ok=True)
        (place / "path.v").write_text(item.verilog)
        written = spef.text(path.name, [item.net], corner)
        (place / "path.spef").write_text(spef_text(path, written) if spef_text else written)
        output = run_sta(place, sta_script(path, item, [library_path, stdcell_library]))
        issues += [f"{path.name}: {line}" for line in mapping.scan("sta", output)]
        if "== sdf read" not in output:
            raise CharacterisationError(f"OpenSTA stopped before reading the SDF back in {place}")
        sta = reported_paths(output, item.end, item.edges)
        shape = waveforms(path, corner, *shares)
        stop = stop_time(path, corner, item, shape)
        found.append((path, item, sta, shape, stop))
        jobs.append(PathJob(path, str(place / "spice"), deck(path, item, corner, shape, netlist, models, str(stdcells), ports), stop))

    # ngspice, side by side
    plots = runs.pool_map(simulate, jobs)
    rows = []
    for (path, item, sta, shape, stop), plot in zip(found, plots):
        rows += rows_of(path, sta, simulated(plot, item, shape, stop))

    # SDF of the first out path
    first = next((entry for entry in found if entry[0].kind == "out"), None)
    lines = [f"* {row.path} {row.edge}: OpenSTA {row.sta_arrival * 1e9:.5g} ns, ngspice {row.spice_arrival * 1e9:.5g} ns, "
             f"{100 * row.error:+.2f}%; slew {row.sta_slew * 1e9:.5g} against {row.spice_slew * 1e9:.5g} ns, "
             f"{100 * row.slew_error:+.2f}%" for row in rows]
    lines += [f"* OpenSTA: {issue}" for issue in issues]
    for kind in KINDS:
        chosen = [row for row in rows if row.kind == kind]
        if chosen:
            row = worst(chosen)
            lines += [f"* worst {kind} path: {row.path} {row.edge}", f"{kind}_path_worst_error_pct = {100 * abs(row.error):.4f}"]
    if first is not None:
        path = first[0]
        # Print no SDF figure where the check cannot run, so that its row fails and the path rows are still judged.
        try:
            error, written, expected = sdf_error(library, path, first[2], (Path(folder, path.name) / "path.sdf").read_text())
            lines += [f"* SDF IOPATH c2p pad of {path.name}: {written[0] * 1e9:.6g} and {written[1] * 1e9:.6g} ns, our tables "
                      f"{expected[0] * 1e9:.6g} and {expected[1] * 1e9:.6g} ns", f"sdf_iopath_error_pct = {100 * error:.4f}"]
        except CharacterisationError as failure:
            lines.append(f"* the SDF check of {path.name} cannot run: {failure}")
    return lines + [f"opensta_clean = {0 if issues else 1}"]


def accuracy_section(outputs, source):
    lines = ["## Timed paths", "",
             f"Written from {source}. Each figure is the worst arrival error of its kind of path over every pad of the "
             "corner's library, OpenSTA with our Liberty, the kit's stdcell Liberty and our SPEF against ngspice with "
             f"the wire as {FINE_SECTIONS} pi sections a wire (doc/method.rst, Timed paths). The bound is 10% on the arrival "
             "and 0.5% on the SDF IOPATH. Slews at the path's end are printed by the bench and not bounded.", "",
             "| Corner | Out (%) | Enable (%) | In (%) | Worst out path | SDF IOPATH (%) | OpenSTA clean |",
             "|---|---:|---:|---:|---|---:|---:|"]
    for corner, printed in outputs.items():
        figures = dict(runs.printed("\n".join(printed)))
        worst_out = next((line.split(": ", 1)[1] for line in printed if line.startswith("* worst out path: ")), "")
        if not figures:
            lines.append(f"| {corner} | not timed | | | | | |")
            continue
        cells = [f"{figures[f'{kind}_path_worst_error_pct']:.2f}" if f"{kind}_path_worst_error_pct" in figures else "none"
                 for kind in KINDS]
        sdf = f"{figures['sdf_iopath_error_pct']:.4f}" if "sdf_iopath_error_pct" in figures else "did not run"
        lines.append(f"| {corner} | {' | '.join(cells)} | {worst_out} | {sdf} | {figures.get('opensta_clean', 0):.0f} |")
    return lines + [""]


PATH_LINE = re.compile(r"^\* (\w+) (rise|fall): OpenSTA [^,]+, ngspice [^,]+, ([+-][0-9.]+)%;")


def pad_errors(printed):
    """The worst arrival error in size of each pad over its paths and edges, in %, from the bench's lines."""
    cells = {_short(cell): cell for cell in kit.IO_CELLS}
    found = {}
    for line in printed:
        match = PATH_LINE.match(line)
        if not match:
            continue
        short = match[1].split("_")[1]
        if short not in cells:
            raise CharacterisationError(f"the path {match[1]} names no pad of sg13g2_io")
        cell = cells[short]
        found[cell] = max(found.get(cell, 0.0), abs(float(match[3])))
    return found


def pad_section(outputs, source, before=None, before_source=None):
    """One row a pad and a column a corner; with before, each entry gives the earlier figure and this one."""
    corners = list(outputs)
    after = {corner: pad_errors(printed) for corner, printed in outputs.items()}
    earlier = {corner: pad_errors(printed) for corner, printed in (before or {}).items()}
    text = (f"Written from {source}. Each entry is the worst arrival error in size of the pad's paths at the corner, in %."
            + (f" An entry a to b gives {before_source} first and this run second." if before is not None else ""))
    lines = ["## Timed paths of each pad", "", text, "", "| Pad | " + " | ".join(corners) + " |", "|---|" + "---:|" * len(corners)]
    for cell in kit.IO_CELLS:
        entries = []
        for corner in corners:
            now = f"{after[corner][cell]:.2f}" if cell in after[corner] else "none"
            if before is not None:
                then = f"{earlier[corner][cell]:.2f}" if cell in earlier.get(corner, {}) else "none"
                now = f"{then} to {now}"
            entries.append(now)
        if any(entry not in ("none", "none to none") for entry in entries):
            lines.append(f"| {cell} | " + " | ".join(entries) + " |")
    return lines + [""]


def main(argv=None):
    found = bench_command.parser("paths")
    found.add_argument("--paths", required=True, help="the committed path cases")
    # Take the build's plain netlist, because signoff gives a bench without a cell an empty netlist.
    return bench_command.finish("paths", found.parse_args(argv), lambda args: bench(
        args.paths, kit.corner(args.corner), args.build, args.folder, None, os.environ.get("SIGNOFF_HEADER")))


if __name__ == "__main__":
    sys.exit(main())
