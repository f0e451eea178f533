"""Wired netlist with each driver finger reached through its measured straps."""

import re
from pathlib import Path

from .. import CharacterisationError
from ..spice import netlist, runs
from . import pisections, segments, wires


def wired_path(build, corner):
    return Path(build) / "netlists" / f"sg13g2_io_pads_wired_{corner.name}.sp"


def wired_text(plain_text, corner):
    table = segments.load()
    return wired_netlist(
        plain_text, [segment for cell in sorted({s.cell for s in table}) for segment in segments.cell_segments(cell, table)],
        lambda s: wires.resistance(s.layer, s.width_um, s.length_um, corner.res, corner.temp) / s.count,
        lambda s: wires.capacitance(s.layer, s.width_um, s.length_um, corner.cap) * s.count,
        pisections.section_count())


def write_netlists(build, corners):
    plain = netlist.write_plain(build)
    written = [plain]
    for corner in corners:
        path = wired_path(build, corner)
        runs.write(path, wired_text(plain.read_text(), corner))
        written.append(path)
    return written


def check_netlists(build, corners):
    """Refuses netlists in the build that the present kit and wire tables would not write."""
    plain = netlist.plain_netlist()
    wanted = {netlist.plain_path(build): plain, **{wired_path(build, corner): wired_text(plain, corner) for corner in corners}}
    for path, text in wanted.items():
        if not path.is_file() or path.read_text() != text:
            raise CharacterisationError(f"{path} is not the netlist that the present kit and wire tables give; run the netlist "
                                        "stage again")


FINGER_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def node_name(node):
    if ":" in node:
        return "t_" + re.sub(r"\W", "_", node.replace(":", "_"))
    if node in ("pad", "iovdd", "iovss"):
        return node
    return "w_" + re.sub(r"\W", "_", node)


def _wired_cell(cell, parts, chains):
    """Flattens the clamps, so that each finger terminal can connect through its segment chain."""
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
        if len(nets) != len(clamp_ports):
            raise CharacterisationError(f"the kit netlist's {cell} line {words[0]} gives {len(nets)} nodes for the "
                                        f"{len(clamp_ports)} ports of {master}")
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
                if len(terminals) != 4:
                    raise CharacterisationError(f"the kit netlist's {master} finger {name} has {len(terminals)} nodes, "
                                                "not drain, gate, source and bulk")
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
    """segments may also be the tuples of segments.segment_keys().

    No current branches off within a run, so one sensor at its start reads every segment in it.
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
    return {(item.name if hasattr(item, "name") else item[0]): f"vseg_{(run[0].name if hasattr(run[0], 'name') else run[0][0])}".lower()
            for run in series_runs(segments) for item in run}


def wired_netlist(plain_text, segments, resistance, capacitance, sections):
    """Merge each series run into one pi chain with its summed R and C, because runs of milliohm pieces
    stall ngspice with "timestep too small"."""
    parts = netlist.subcircuits(plain_text)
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
