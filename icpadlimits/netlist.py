"""The netlist stage: the kit's sg13g2_io netlist with the antenna-diode workaround, and its wired copy."""

import re
from pathlib import Path

from . import CharacterisationError, kit, pisections, segments, wires

DIODE_SUBCIRCUITS = ("dantenna", "dpantenna")
DIODE_MODELS = ("darea", "dperim", "dcorner", "dparea", "dpperim", "dpcorner")
SUFFIX = "_icpad"
REMOVED = ("tt",)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends\b[^\n]*$", re.I | re.M | re.S)


def subcircuits(text):
    """{name: (ports, body lines)} of a SPICE netlist, names in lower case."""
    text = re.sub(r"\n\+", " ", text)
    found = {match[1].lower(): (match[2].split(), [line for line in match[3].splitlines() if line.strip()])
             for match in SUBCKT.finditer(text)}
    return found


def read_kit_netlist(path):
    """The kit's netlist text, checked to hold every output and bidirectional pad."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"the kit netlist {path} is missing")
    text = path.read_text(errors="replace")
    parts = subcircuits(text)
    missing = [cell for cell in kit.IO_CELLS if cell.lower() not in parts]
    if missing:
        raise CharacterisationError(f"the kit netlist {path} is garbled or incomplete: no .subckt for {', '.join(missing)}")
    if len(re.findall(r"^\.subckt\b", text, re.I | re.M)) != len(re.findall(r"^\.ends\b", text, re.I | re.M)):
        raise CharacterisationError(f"the kit netlist {path} is garbled: .subckt and .ends lines do not pair")
    return text


def diode_workaround(diode_text):
    """Copies of dantenna and dpantenna and their model cards without tt, renamed with the suffix _icpad.

    With both tt and nbv in the card, ngspice 45 stops with "timestep too small" as soon as a gate
    antenna diode is forward biased by a few millivolts, which every clamp's gate does on the falling
    edge. Removing tt alone cures the stall and keeps nbv, whose soft breakdown knee sets the diodes'
    reverse leakage, so the DC currents stay the kit's. Without tt a forward-biased antenna diode
    stores no charge, and these diodes are forward biased only by millivolts for a moment.
    """
    lines = []
    for model in DIODE_MODELS:
        card = re.search(rf"^\.model\s+{model}\s+d\s*\((.*?)\)\s*$", diode_text, re.I | re.M | re.S)
        if not card:
            raise CharacterisationError(f"the kit diode library has no model card {model}")
        body = card[1].replace("\n+", " ")
        for name in REMOVED:
            body = re.sub(rf"\b{name}\s*=\s*\S+", "", body, flags=re.I)
        lines.append(f".model {model}{SUFFIX} D ({' '.join(body.split())})")
    for name in DIODE_SUBCIRCUITS:
        block = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\s+{name}\b", diode_text, re.I | re.M | re.S)
        if not block:
            raise CharacterisationError(f"the kit diode library has no subcircuit {name}")
        text = re.sub(rf"\b({name})\b", rf"\1{SUFFIX}", block[0])
        text = re.sub(rf"\b({'|'.join(DIODE_MODELS)})\b", rf"\1{SUFFIX}", text)
        lines.append(text)
    return "\n".join(lines) + "\n"


def rename_diodes(text):
    return re.sub(rf"(?<![\w.])({'|'.join(DIODE_SUBCIRCUITS)})(?![\w.])", rf"\1{SUFFIX}", text)


SUBSTRATE = "sub!"


def tie_substrate(text):
    """The body terminal of the kit's rppd resistors, the node sub!, tied to ground.

    The kit names the substrate sub! inside each subcircuit without a .global line, so every rppd body
    floats on its own node. At tt_1p5 the first operating point of sg13g2_IOPadInOut4mA's c2p table
    then failed through gmin and source stepping, with "singular matrix" at the secondary protection's
    sub!. The substrate lies at iovss and vss, which every deck holds at 0 V, so we tie it to node 0.
    """
    return re.sub(rf"(?<=\s){re.escape(SUBSTRATE)}(?=\s)", "0", text)


def plain_netlist(kit_name=kit.KIT):
    """The kit's netlist with its antenna diodes renamed to the copies without tt, the copies
    prepended, and its resistor bodies tied to ground."""
    source = kit.io_netlist(kit_name)
    text = read_kit_netlist(source)
    header = (f"* sg13g2_io pads for icpadlimits, written by icpadlimits.netlist from the kit netlist\n"
              f"* {source.name}, with dantenna and dpantenna replaced by copies without tt, and the\n"
              f"* substrate node {SUBSTRATE} of the rppd resistors tied to ground (see netlist.py).\n")
    return header + diode_workaround(kit.diode_library(kit_name).read_text()) + tie_substrate(rename_diodes(text))


def write_plain(build, kit_name=kit.KIT):
    path = plain_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(plain_netlist(kit_name))
    return path


def plain_path(build):
    return Path(build) / "netlists" / "sg13g2_io_pads.sp"


def wired_path(build, corner):
    return Path(build) / "netlists" / f"sg13g2_io_pads_wired_{corner.name}.sp"


def wired_text(plain_text, corner):
    """The wired netlist of every measured cell, its wires at the corner's own resistance and capacitance."""
    table = segments.load()
    return wired_netlist(
        plain_text, [segment for cell in sorted({s.cell for s in table}) for segment in segments.cell_segments(cell, table)],
        lambda s: wires.resistance(s.layer, s.width_um, s.length_um, corner.res, corner.temp) / s.count,
        lambda s: wires.capacitance(s.layer, s.width_um, s.length_um, corner.cap) * s.count,
        pisections.section_count())


def write_netlists(build, corners):
    """The plain netlist and, for each corner, the wired one with that corner's wire resistance."""
    plain = write_plain(build)
    written = [plain]
    for corner in corners:
        path = wired_path(build, corner)
        path.write_text(wired_text(plain.read_text(), corner))
        written.append(path)
    return written


FINGER_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def node_name(node):
    """A SPICE node for a segment end: ports stay, finger terminals and named nodes get a prefix."""
    if ":" in node:
        return "t_" + re.sub(r"\W", "_", node.replace(":", "_"))
    if node in ("pad", "iovdd", "iovss"):
        return node
    return "w_" + re.sub(r"\W", "_", node)


def _wired_cell(cell, parts, chains):
    """The pad cell with its clamps flattened, each finger terminal connected through its segment chain."""
    ports, lines = parts[cell.lower()]
    starts = {terminal: node_name(node) for node in chains if ":" in node for terminal in node.split("+")}
    unused = set(starts)
    out = [f".subckt {cell} {' '.join(ports)}"]
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or line.lstrip().startswith("*"):
            out.append(line)
            continue
        nets = [word for word in words[1:] if "=" not in word]
        master, nets = nets[-1].lower(), nets[:-1]
        if master not in parts or not any(key.startswith(f"{words[0]}.") for key in starts):
            out.append(line)
            continue
        clamp_ports, clamp_lines = parts[master]
        mapping = dict(zip(clamp_ports, nets))
        for inner in clamp_lines:
            inner_words = inner.split()
            if inner.lstrip().startswith("*"):
                continue
            name = inner_words[0]
            args = [word for word in inner_words[1:] if "=" not in word]
            params = [word for word in inner_words[1:] if "=" in word]
            model, terminals = args[-1], args[:-1]
            mapped = [mapping.get(net, f"{words[0]}_{net}") for net in terminals]
            if model.lower() in FINGER_MODELS:
                drain, gate, source, bulk = terminals
                for position, net in ((0, drain), (2, source)):
                    key = f"{words[0]}.{name}:{net}"
                    if key in starts:
                        mapped[position] = starts[key]
                        unused.discard(key)
            out.append(f"{words[0]}_{name} {' '.join(mapped)} {model} {' '.join(params)}".rstrip())
    if unused:
        raise CharacterisationError(f"{cell} has no finger terminal {', '.join(sorted(unused))} for its segments to start at")
    for chain in chains.values():
        out.extend(chain)
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def series_runs(segments):
    """The segments grouped into runs in series: each run joins two junctions, terminals or ports.

    segments are objects or tuples with name, start and end. Within a run no current branches off,
    so one sensor at the run's start reads the current of every segment in it. Returns a list of runs,
    each a list of segments in order from its start.
    """
    def fields(segment):
        return (segment.name, segment.start, segment.end) if hasattr(segment, "name") else (segment[0], segment[2], segment[3])

    starts, ends = {}, {}
    for segment in segments:
        _, start, end = fields(segment)
        starts.setdefault(start, []).append(segment)
        ends.setdefault(end, []).append(segment)

    def inner(node):
        return ":" not in node and node not in ("pad", "iovdd", "iovss") and len(starts.get(node, ())) == 1 \
            and len(ends.get(node, ())) == 1

    runs = []
    for segment in segments:
        if inner(fields(segment)[1]):
            continue
        run = [segment]
        while inner(fields(run[-1])[2]):
            run.append(starts[fields(run[-1])[2]][0])
        runs.append(run)
    if sum(len(run) for run in runs) != len(segments):
        raise CharacterisationError("the segments hold a loop that no junction, terminal or port breaks")
    return runs


def sensor_of(segments):
    """{segment name: the name of the sensor that reads its current}."""
    return {(item.name if hasattr(item, "name") else item[0]): f"vseg_{(run[0].name if hasattr(run[0], 'name') else run[0][0])}".lower()
            for run in series_runs(segments) for item in run}


def wired_netlist(plain_text, segments, resistance, capacitance, sections):
    """The plain netlist with each pad cell that has segments rewritten as its wired copy.

    resistance(segment) and capacitance(segment) give a segment's total R and C; sections is the pi
    section count of the study. Segments in series with no junction between them carry one current,
    so each such run becomes one chain of pi sections with its summed R and C, read by one zero-volt
    source at its start. Runs of milliohm pieces would otherwise stall ngspice with "timestep too small".
    """
    parts = subcircuits(plain_text)
    by_cell = {}
    for segment in segments:
        by_cell.setdefault(segment.cell, []).append(segment)
    text = plain_text
    for cell, members in by_cell.items():
        if cell.lower() not in parts:
            raise CharacterisationError(f"segments name the cell {cell}, which the netlist does not hold")
        chains = {}
        for run in series_runs(members):
            head = run[0].name
            start, end, middle = node_name(run[0].start), node_name(run[-1].end), f"s_{head}"
            lines = [f"* run {head}: {' '.join(segment.name for segment in run)}", f"Vseg_{head} {start} {middle} 0"]
            total_r, total_c = sum(map(resistance, run)), sum(map(capacitance, run))
            if total_c == 0:
                lines.append(f"Rseg_{head} {middle} {end} {total_r:.6g}")
            else:
                lines += pisections.pi_chain(head, middle, end, total_r, total_c, sections, ground="iovss")
            chains[run[0].start] = chains.get(run[0].start, []) + lines
        block = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n", text, re.I | re.M | re.S)
        text = text[:block.start()] + _wired_cell(cell, parts, chains) + text[block.end():]
    return text


def read_with_includes(path, depth=4):
    """A netlist's text with its .include lines replaced by the files they name."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"the netlist {path} is missing")
    if depth == 0:
        raise CharacterisationError(f"{path}: .include nests too deep")

    def inline(match):
        target = Path(match[1].strip("\"'"))
        return read_with_includes(target if target.is_absolute() else path.parent / target, depth - 1)

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", inline, path.read_text(errors="replace"))
