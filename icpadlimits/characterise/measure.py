"""Delay and transition tables of a pad's arcs."""

import json
from dataclasses import dataclass, asdict
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from .. import CharacterisationError
from ..spice import kit, netlist, raw, runs, waveforms
from ..spice.waveforms import pwl
from ..wire import limits
from . import toggle
from ..wire.currents import crossing

START = 2e-9
MAX_STEP = 100e-12
SLEW_LOW, SLEW_HIGH, DELAY_LEVEL = 0.1, 0.9, 0.5
HOLD_OHMS = 100.0
HELD_AT = 0.1
CURRENT_LEFT = 0.1
DISABLE_SETTLE = 5e-9
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ARCS = {
    "c2p_pad": {"deck": "arc", "related": "c2p", "pin": "pad", "type": "combinational", "sense": "positive_unate"},
    "enable": {"deck": "enable", "related": "c2p_en", "pin": "pad", "type": "three_state_enable", "sense": "positive_unate"},
    "disable": {"deck": "disable", "related": "c2p_en", "pin": "pad", "type": "three_state_disable", "sense": "negative_unate"},
    "pad_p2c": {"deck": "pad_p2c", "related": "pad", "pin": "p2c", "type": "combinational", "sense": "positive_unate"},
}


def max_step(stop):
    """A loose cap is enough, since ngspice places its own breakpoints at the source edges."""
    return max(MAX_STEP, stop / 400)


def ramp_time(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def settle_time(cell, load, iovdd):
    return 5e-9 + 4 * load * iovdd / (toggle.rating_ma(cell) * 1e-3)


@dataclass(frozen=True)
class ArcTable:
    cell: str
    corner: kit.Corner
    slews: tuple
    loads: tuple
    netlist: str
    folder: str
    models: str = ""
    arc: str = "c2p_pad"
    shift: float = 0.0


def points(job):
    """The disable deck holds the pad with a source and has no load, so one run a slew serves every
    load of the index."""
    if job.arc == "disable":
        return [(slew, job.loads[0]) for slew in job.slews]
    return [(slew, load) for slew in job.slews for load in job.loads]


def input_time(corner, slew):
    """The core-side edges take the driver waveform, which runs well past a ramp's 0% to 100%."""
    return max(waveforms.scaled(corner.name, edge, slew)[0][-1] for edge in waveforms.EDGES)


def driven(corner, edge, slew, start, high):
    return waveforms.pwl_points(corner.name, edge, slew, start, 0.0, high)


def timeline(job, corner, slew, load):
    """An enable point runs two transients, one for each edge, each over (0, stop)."""
    external = load - job.shift
    if job.arc == "pad_p2c":
        ramp = ramp_time(slew)
        hold = 5e-9 + ramp
        return 2 * (ramp + hold) + START, {"first": START, "second": START + ramp + hold}
    edge = input_time(corner, slew)
    hold = settle_time(job.cell, external, corner.iovdd) + edge
    if job.arc == "c2p_pad":
        return START + 2 * (edge + hold), {"first": START, "second": START + edge + hold}
    if job.arc == "enable":
        return START + edge + hold, {"release": START - 0.5e-9, "first": START}
    enable = START + edge + DISABLE_SETTLE
    second = enable + edge + DISABLE_SETTLE
    return second + edge + DISABLE_SETTLE, {"first": START, "enable": enable, "second": second}


def steps(job, corner, slew, load):
    stop, at = timeline(job, corner, slew, load)
    vdd, iovdd = corner.vdd, corner.iovdd
    step = max_step(stop)
    transient = [f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", "write run.raw"]
    lines = [] if job.arc == "disable" else [f"alter cload {load - job.shift:.6g}"]

    # Sources of the arc
    if job.arc == "c2p_pad":
        lines.append("alter @vc2p[pwl] = " + pwl((0, 0), *driven(corner, "rise", slew, at["first"], vdd),
                                                 *driven(corner, "fall", slew, at["second"], vdd), (stop, 0)))
        return lines + transient
    if job.arc == "pad_p2c":
        ramp = ramp_time(slew)
        lines.append("alter @vpad[pwl] = " + pwl((0, 0), (at["first"], 0), (at["first"] + ramp, iovdd),
                                                 (at["second"], iovdd), (at["second"] + ramp, 0), (stop, 0)))
        return lines + transient
    quick = 0.1e-9
    if job.arc == "enable":
        # Falling pad, then rising pad
        enable = "alter @vc2p_en[pwl] = " + pwl((0, 0), *driven(corner, "rise", slew, at["first"], vdd), (stop, vdd))
        hold = "alter @vhold_on[pwl] = " + pwl((0, 1), (at["release"], 1), (at["release"] + quick, 0), (stop, 0))
        for level, start in ((0, iovdd), (vdd, 0)):
            lines += [f"alter @vc2p[pwl] = {pwl((0, level), (stop, level))}", enable, hold,
                      f"alter @vhold_to[pwl] = {pwl((0, start), (stop, start))}", *transient]
        return lines
    low, high = HELD_AT * iovdd, (1 - HELD_AT) * iovdd
    lines += ["alter @vc2p[pwl] = " + pwl((0, 0), (at["enable"], 0), (at["enable"] + quick, vdd), (stop, vdd)),
              "alter @vc2p_en[pwl] = " + pwl((0, vdd), *driven(corner, "fall", slew, at["first"], vdd),
                                             *driven(corner, "rise", slew, at["enable"], vdd),
                                             *driven(corner, "fall", slew, at["second"], vdd), (stop, 0)),
              "alter @vhold[pwl] = " + pwl((0, low), (at["enable"], low), (at["enable"] + quick, high), (stop, high))]
    return lines + transient


def deck(job):
    corner = job.corner
    if job.arc not in ARCS:
        raise CharacterisationError(f"no arc {job.arc!r}; the arcs are {', '.join(ARCS)}")
    lines = [line for slew, load in points(job) for line in steps(job, corner, slew, load)]
    template = Template(resources.files("icpadlimits").joinpath(f"spice/decks/{ARCS[job.arc]['deck']}.sp").read_text())
    fixture = kit.fixture(job.cell, corner) if job.arc == "c2p_pad" else kit.fixture(job.cell, corner).replace(
        f"Vc2p_en c2p_en 0 {corner.vdd}", "")
    return template.substitute(cell=job.cell, ports=" ".join(kit.ports(job.cell)), fixture=fixture, corner=corner.name,
                               models=job.models or "\n".join(kit.model_lines(corner)), netlist=runs.local(job.netlist, job.folder),
                               temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd, hold_ohms=f"{HOLD_OHMS:g}",
                               runs="\n".join(lines))


def job_files(job):
    return {"job.json": json.dumps({**asdict(job), "netlist": runs.local(job.netlist, job.folder), "folder": "."}, indent=1)}


def simulate(job):
    runs.run(deck(job), job.folder, files=job_files(job))


def measure_job(job):
    runs.require_current(job.folder, deck(job), job_files(job))
    return measure(job.folder)


def edge_figures(time, source, out, source_swing, out_swing, start, rising, out_rising=None):
    out_rising = rising if out_rising is None else out_rising
    moment = crossing(time, source, DELAY_LEVEL * source_swing, start, rising)
    out_at = crossing(time, out, DELAY_LEVEL * out_swing, start, out_rising)
    first = crossing(time, out, (SLEW_LOW if out_rising else SLEW_HIGH) * out_swing, start, out_rising)
    last = crossing(time, out, (SLEW_HIGH if out_rising else SLEW_LOW) * out_swing, start, out_rising)
    if out_at < start:
        raise CharacterisationError(f"the output crosses 50% before its input moves at {start:.4g} s")
    # Allow a negative delay, since a slow input edge can cross an input stage's threshold before its own 50%.
    return out_at - moment, last - first


def disable_figures(time, enable, current, vdd, start):
    """Delay runs from c2p_en's 50% to the driver current falling to 10% of its value before the
    edge. The transition is that current's fall from 90% to 10%."""
    held = abs(float(np.interp(start, time, current)))
    if held <= 0:
        raise CharacterisationError(f"the driver carries no current before the disable edge at {start:.4g} s")
    size = np.abs(current)
    moment = crossing(time, enable, DELAY_LEVEL * vdd, start, False)
    high = crossing(time, size, (1 - CURRENT_LEFT) * held, start, False)
    low = crossing(time, size, CURRENT_LEFT * held, start, False)
    return low - moment, low - high


def plots_per_point(job):
    return 2 if job.arc == "enable" else 1


def point_figures(job, corner, plots, slew, load):
    stop, at = timeline(job, corner, slew, load)
    if any(plot.time[-1] < stop * (1 - 1e-6) for plot in plots):
        raise CharacterisationError(f"{job.folder}: the run at slew {slew:.3g} s and load {load:.3g} F stops early")
    plot = plots[0]
    time = plot.time
    vdd, iovdd = corner.vdd, corner.iovdd

    # Pad to p2c
    if job.arc == "pad_p2c":
        pad, p2c = plot["v(pad)"], plot["v(p2c)"]
        rise = edge_figures(time, pad, p2c, iovdd, vdd, at["first"] - 1e-12, True)
        fall = edge_figures(time, pad, p2c, iovdd, vdd, at["second"] - 1e-12, False)
        return (*rise, *fall)

    # Disable
    if job.arc == "disable":
        enable, current = plot["v(c2p_en)"], plot["i(vhold)"]
        rise = disable_figures(time, enable, current, vdd, at["first"] - 1e-12)
        fall = disable_figures(time, enable, current, vdd, at["second"] - 1e-12)
        return (*rise, *fall)

    # c2p to pad
    if job.arc == "c2p_pad":
        source, pad = plot["v(c2p)"], plot["v(pad)"]
        rise = edge_figures(time, source, pad, vdd, iovdd, at["first"] - 1e-12, True)
        fall = edge_figures(time, source, pad, vdd, iovdd, at["second"] - 1e-12, False)
        return (*rise, *fall)

    # Enable, falling pad first
    falling, rising = plots
    fall = edge_figures(falling.time, falling["v(c2p_en)"], falling["v(pad)"], vdd, iovdd, at["first"] - 1e-12, True,
                        out_rising=False)
    rise = edge_figures(rising.time, rising["v(c2p_en)"], rising["v(pad)"], vdd, iovdd, at["first"] - 1e-12, True,
                        out_rising=True)
    return (*rise, *fall)


def measure(folder):
    folder = Path(folder)
    if not (folder / runs.RECORD).is_file():
        raise CharacterisationError(f"{folder} holds no complete arc table run")
    found = json.loads((folder / "job.json").read_text())
    job = ArcTable(**{key: tuple(value) if isinstance(value, list) else value for key, value in found.items()
                      if key not in ("corner", "folder")}, corner=kit.Corner(**found["corner"]), folder=str(folder))
    corner = job.corner
    plots = raw.read(folder / "run.raw")

    # Tables point by point
    grid, count = points(job), plots_per_point(job)
    if len(plots) != count * len(grid):
        raise CharacterisationError(f"{folder}: {len(plots)} plots for {len(grid)} table points of {count} each")
    shape = (len(job.slews), len(job.loads))
    tables = {name: np.zeros(shape) for name in TABLES}
    for index, (slew, load) in enumerate(grid):
        row, column = divmod(index, len(job.loads)) if job.arc != "disable" else (index, slice(None))
        for name, value in zip(TABLES, point_figures(job, corner, plots[count * index:count * (index + 1)], slew, load)):
            tables[name][row, column] = np.nan if value is None else value

    # Written tables
    written = [name for name in TABLES if not np.all(np.isnan(tables[name]))]
    return {"cell": job.cell, "corner": corner.name, "arc": job.arc, **{key: ARCS[job.arc][key] for key in ("related", "pin", "type", "sense")},
            "slews": list(job.slews), "loads": list(job.loads), "shift": job.shift,
            **{name: tables[name].tolist() for name in written}}


def timing_index(cell):
    spec = limits.specification()
    if cell not in spec["timing_index"]:
        raise CharacterisationError(f"the specification gives no timing index for {cell}")
    index = spec["timing_index"][cell]
    return tuple(slew * 1e-9 for slew in index["slews_ns"]), tuple(load * 1e-12 for load in index["loads_pf"])


def extension_loads(cell, max_capacitance):
    spec = limits.specification()
    loads, ceiling = [timing_index(cell)[1][-1]], spec["load_ceiling_pf"] * 1e-12
    while loads[-1] < max_capacitance * (1 - 1e-9):
        loads.append(min(loads[-1] * spec["timing_extension_ratio"], ceiling))
    return tuple(loads[1:])


def cell_arcs(cell):
    ports = kit.ports(cell)
    return ("c2p_pad",) + (("enable", "disable") if "c2p_en" in ports else ()) + (("pad_p2c",) if "p2c" in ports else ())


def three_state(cell):
    return "c2p_en" in kit.ports(cell)


def arc_jobs(build, cell, corner, shift, loads=None, suffix=""):
    """Pad loads are the written index less the pad pin's own capacitance."""
    plain = str(netlist.plain_path(build))
    jobs = []
    for arc in cell_arcs(cell):
        if loads is not None and arc in ("pad_p2c", "disable"):
            continue
        if arc == "pad_p2c":
            index = limits.specification()["input_index"]
            slews, table_loads = tuple(x * 1e-9 for x in index["slews_ns"]), tuple(x * 1e-12 for x in index["loads_pf"])
        else:
            slews, table_loads = timing_index(cell)[0], loads or timing_index(cell)[1]
        jobs.append(ArcTable(cell, corner, slews, table_loads, plain, str(Path(build, "runs", cell, corner.name, f"arc_{arc}{suffix}")),
                             arc=arc, shift=0.0 if arc == "pad_p2c" else shift))
    return jobs


def load_independent(table, loads):
    if table["arc"] != "disable":
        raise CharacterisationError(f"the {table['arc']} table depends on its load")
    widened = dict(table, loads=list(loads))
    for name in TABLES:
        if name in table:
            if any(len(set(row)) != 1 for row in table[name]):
                raise CharacterisationError(f"the disable table of {table['cell']} has a row that varies with load")
            widened[name] = [[row[0]] * len(loads) for row in table[name]]
    return widened
