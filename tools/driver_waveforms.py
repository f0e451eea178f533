"""Writes icpadlimits/data/driver_waveforms.toml and reports/driver_waveforms.md and .svg from ngspice runs of c2p's driver."""

import argparse
import io
import json
import os
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from icpadlimits import CharacterisationError  # noqa: E402
from icpadlimits.spice import kit, netlist, raw, runs, waveforms  # noqa: E402
from icpadlimits.wire import pisections  # noqa: E402
from icpadlimits.views import spef  # noqa: E402
from icpadlimits.benches import paths  # noqa: E402

GENERATOR = "tools/driver_waveforms.py"
DATA = ROOT / "icpadlimits" / "data" / "driver_waveforms.toml"
REPORT = ROOT / "reports" / "driver_waveforms.md"
PLOT = ROOT / "reports" / "driver_waveforms.svg"
DRIVER = "sg13g2_buf_4"
PAD = "sg13g2_IOPadOut16mA"
WIRE = spef.Wire("Metal2", 0.2, 1000.0)
PAD_LOAD = 5e-12
INPUT_SLEW = 0.1e-9
START = 1e-9
RUN_AFTER = 6e-9
STEP = 1e-12
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 gmin=1e-11"
EDGES = waveforms.EDGES
SHARES = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1.0)
# Take shares 0 and 1 where the edge leaves and comes within 0.1% of its rails, since an RC tail reaches neither.
BAND = 0.001
FLIP = 0.84
STYLE = {"svg.hashsalt": "icpadlimits", "svg.fonttype": "none", "font.size": 8}
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink", "tab:gray")


# Normalization

def shares_of(voltage, vdd, edge):
    voltage = np.asarray(voltage, float)
    return voltage / vdd if edge == "rise" else 1 - voltage / vdd


def level_of(share):
    return BAND if share == 0 else 1 - BAND if share == 1 else share


def _between(time, share, k, level):
    return float(time[k] + (level - share[k]) * (time[k + 1] - time[k]) / (share[k + 1] - share[k]))


def crossing_times(time, share, levels):
    """The last crossing below the edge's middle for levels under 0.5, and the first after it for the others,
    so that the times rise with the levels even where the edge wobbles."""
    time, share = np.asarray(time, float), np.asarray(share, float)
    above = np.nonzero(share >= 0.5)[0]
    if not len(above) or above[0] == 0:
        raise CharacterisationError("the edge does not start below half its swing and cross it")
    middle = int(above[0])
    found = []
    for level in levels:
        if level < 0.5:
            below = np.nonzero(share[:middle] < level)[0]
            if not len(below):
                raise CharacterisationError(f"the edge starts above {level:g} of its swing")
            found.append(_between(time, share, int(below[-1]), level))
        else:
            reached = np.nonzero(share[middle:] >= level)[0]
            if not len(reached):
                raise CharacterisationError(f"the edge never reaches {level:g} of its swing")
            k = middle + int(reached[0])
            found.append(_between(time, share, k - 1, level))
    return found


def normalize(time, share, shares=SHARES):
    """(10% to 90% time in seconds, times of the shares in units of it from share 0)."""
    moments = crossing_times(time, share, [level_of(value) for value in shares])
    slew = moments[shares.index(0.9)] - moments[shares.index(0.1)]
    if not slew > 0:
        raise CharacterisationError(f"the edge's 10% to 90% time is {slew:.4g} s")
    return slew, [(moment - moments[0]) / slew for moment in moments]


# Decks

@dataclass(frozen=True)
class Job:
    corner: kit.Corner
    edge: str
    folder: str
    netlist: str
    stdcells: str
    driver_ports: tuple
    sections: int


def deck(job):
    corner = job.corner
    low, high = (0, corner.vdd) if job.edge == "rise" else (corner.vdd, 0)
    ramp = INPUT_SLEW / 0.8
    resistance, capacitance = spef.wire_rc(WIRE, corner)
    driver = {"A": "a", "X": "core", "VDD": "vdd", "VSS": "vss"}
    pad = {"vss": "vss", "vdd": "vdd", "iovss": "iovss", "iovdd": "iovdd", "c2p": "c2p", "pad": "pad"}
    stop = START + RUN_AFTER
    lines = [f"* driver waveform: {DRIVER} through {WIRE.length_um:g} um of {WIRE.layer} into c2p of {PAD}, "
             f"{job.edge} at {corner.name}",
             *kit.model_lines(corner),
             f'.include "{job.stdcells}"',
             f'.include "{runs.local(job.netlist, job.folder)}"',
             f".temp {corner.temp}",
             OPTIONS,
             f"Vvdd vdd 0 {corner.vdd}", "Vvss vss 0 0", f"Viovdd iovdd 0 {corner.iovdd}", "Viovss iovss 0 0",
             f"Va a 0 PWL(0 {low:g} {START:.9g} {low:g} {START + ramp:.9g} {high:g})",
             f"Xdriver {' '.join(driver[port] for port in job.driver_ports)} {DRIVER}",
             *pisections.pi_chain("wire", "core", "c2p", resistance, capacitance, job.sections),
             f"Xpad {' '.join(pad[port] for port in kit.ports(PAD))} {PAD}",
             f"Cload pad 0 {PAD_LOAD:g}",
             ".control",
             f"tran {STEP:g} {stop:.9g} 0 {STEP:g}",
             "write run.raw v(a) v(core) v(c2p) v(pad)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(job):
    runs.run(deck(job), job.folder)
    plot = raw.read(Path(job.folder) / "run.raw")[0]
    if plot.time[-1] < (START + RUN_AFTER) * (1 - 1e-6):
        raise CharacterisationError(f"the run in {job.folder} stops at {plot.time[-1]:.4g} s")
    usage = json.loads((Path(job.folder) / runs.USAGE).read_text())["cpu_seconds"]
    return plot.time.copy(), plot["v(c2p)"].copy(), usage


# Comparison with a ramp

def ramp_share(times):
    """A ramp of the same 10% to 90% time with its 50% point at time 0, times in units of that time."""
    return np.clip(0.5 + 0.8 * np.asarray(times, float), 0, 1)


def comparison(shares, times):
    """The largest gap in share between the waveform and the ramp at equal time, the waveform's share there,
    and the waveform's lag behind the ramp at the flip share, in units of the slew."""
    middle = np.interp(0.5, shares, times)
    grid = np.linspace(times[0], times[-1], 20001)
    own = np.interp(grid, times, shares)
    gap = own - ramp_share(grid - middle)
    k = int(np.argmax(np.abs(gap)))
    lag = (np.interp(FLIP, shares, times) - middle) - (FLIP - 0.5) / 0.8
    return float(gap[k]), float(own[k]), float(lag)


def fit(time, share, slew, shares, times):
    """The largest gap in share between the recorded edge and the stored points, from share 0 to share 1."""
    start = crossing_times(time, share, [BAND])[0]
    inside = (time >= start) & (time <= start + times[-1] * slew)
    measured = (time[inside] - start) / slew
    return float(np.max(np.abs(share[inside] - np.interp(measured, times, shares))))


# Files

def toml_text(results):
    lines = [f"# Generated by {GENERATOR}; do not edit, rerun it. Driver waveforms of c2p and c2p_en (reports/driver_waveforms.md).",
             f"# Each edge is {DRIVER} through {WIRE.length_um:g} um of {WIRE.width_um:g} um {WIRE.layer} into c2p of {PAD},",
             "# as share of the swing against time in units of the edge's own 10% to 90% time, from share 0 at time 0.",
             f"# Share 0 is where the edge leaves {BAND:.1%} of its swing, share 1 where it comes within {BAND:.1%} of the",
             "# other rail. slew_ns is the run's 10% to 90% time."]
    for name, edges in results.items():
        for edge in EDGES:
            entry = edges[edge]
            lines += ["", f"[{name}.{edge}]", f"slew_ns = {entry['slew'] * 1e9:.6f}",
                      f"shares = [{', '.join(repr(float(value)) for value in SHARES)}]",
                      f"times = [{', '.join(f'{value:.7f}' for value in entry['times'])}]"]
    return "\n".join(lines) + "\n"


def plot_text(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with plt.rc_context(STYLE):
        figure, panels = plt.subplots(1, 2, figsize=(7.6, 3.6), sharey=True)
        for axes, edge in zip(panels, EDGES):
            for k, (name, edges) in enumerate(results.items()):
                times, shares = np.asarray(edges[edge]["times"]), np.asarray(SHARES)
                axes.plot(times - np.interp(0.5, shares, times), shares, color=COLOURS[k % len(COLOURS)], linewidth=0.9,
                          marker=".", markersize=3, label=name)
            span = np.array([-0.625, 0.625])
            axes.plot(span, ramp_share(span), color="black", linestyle="--", linewidth=0.9, label="ramp")
            axes.axhline(FLIP, color="grey", linestyle=":", linewidth=0.6)
            axes.set_xlim(-1.0, 4.0)
            axes.set_ylim(0, 1.02)
            axes.set_title(f"{edge} at c2p", fontsize=8)
            axes.set_xlabel("time from the 50% point (units of the 10% to 90% time)")
            axes.grid(True, linewidth=0.3)
        panels[0].set_ylabel("share of the swing")
        panels[1].legend(fontsize=6, loc="lower right")
        figure.suptitle(f"{DRIVER} through {WIRE.length_um:g} um of {WIRE.layer} into c2p of {PAD}, against a ramp of "
                        f"the same 10% to 90% time;\nthe dotted line marks share {FLIP}", fontsize=7, y=1.04)
        buffer = io.StringIO()
        figure.savefig(buffer, format="svg", bbox_inches="tight", metadata={"Date": None})
        plt.close(figure)
    return buffer.getvalue()


def report_text(results, corners, sections, cpu, wall, workers):
    lines = [
        "# Driver waveforms of c2p",
        "",
        f"The tables of c2p and c2p_en are made with the edge of a real driver rather than a straight ramp. This",
        f"report gives that edge, one for each corner and direction, from an ngspice run of {DRIVER} through",
        f"{WIRE.length_um:g} um of minimum-width {WIRE.layer} into c2p of {PAD}. `{GENERATOR}` ran the {len(results) * 2}",
        "decks and wrote this report, the plot `reports/driver_waveforms.svg` and the data",
        "`icpadlimits/data/driver_waveforms.toml`, which `icpadlimits/spice/waveforms.py` reads and scales.",
        "",
        "## Circuit",
        "",
        "| Element | Value |",
        "|---|---|",
        f"| input A of {DRIVER} | straight ramp of {INPUT_SLEW * 1e9:g} ns from 10% to 90%, from vss to vdd (rise) or vdd to vss (fall) |",
        f"| driver | {DRIVER} of the kit's sg13g2_stdcell netlist, on vdd and vss |",
        f"| wire | {WIRE.layer}, {WIRE.width_um:g} um wide, {WIRE.length_um:g} um long, as {sections} pi sections |",
        f"| receiver | c2p of {PAD}, the plain netlist of the netlist stage, on vdd, vss, iovdd and iovss |",
        f"| pad load | {PAD_LOAD * 1e12:g} pF |",
        f"| recorded edge | v(c2p) |",
        f"| run | {START * 1e9:g} ns before the input edge and {RUN_AFTER * 1e9:g} ns after, maximum step {STEP * 1e12:g} ps |",
        f"| options | `{OPTIONS}` |",
        "",
        f"The wire takes {sections} pi sections, the count that the pi-section study gives (`reports/pi_sections.md`).",
        "Its resistance is the corner's sheet resistance at the corner's temperature, and its capacitance is the area",
        "and fringe capacitance of the corner, as `icpadlimits.views.spef.wire_rc` gives them for the timed paths and",
        "the SPEF.",
        "",
        "| Corner | vdd (V) | iovdd (V) | Temperature (C) | Wire resistance (Ohm) | Wire capacitance (fF) |",
        "|---|---:|---:|---:|---:|---:|",
    ]
    for name in results:
        corner = corners[name]
        resistance, capacitance = spef.wire_rc(WIRE, corner)
        lines.append(f"| {name} | {corner.vdd:g} | {corner.iovdd:g} | {corner.temp:g} | {resistance:.1f} | {capacitance * 1e15:.1f} |")
    lines += [
        "",
        "## Waveform",
        "",
        f"Each edge is stored at {len(SHARES)} shares of the swing, {', '.join(f'{value:g}' for value in SHARES)}. The share",
        f"of a fall is 1 - v/vdd. Share 0 is the last point before the edge's middle at which it lies within {BAND:.1%} of",
        f"its first rail, and share 1 the first point after the middle at which it comes within {BAND:.1%} of the other",
        "rail. Time counts from share 0 in units of the edge's own 10% to 90% time, so that scaling to a slew is one",
        "multiplication. We keep to about 20 points because a 56-point waveform once stalled ngspice",
        "with \"timestep too small\" while 21 points agreed within 0.5 ps. The last column of the results is the",
        "largest gap in share between the recorded edge and straight lines through the stored points.",
        "",
        "## Results",
        "",
        "We compare each waveform with a ramp of the same 10% to 90% time whose 50% point lies on the waveform's. The",
        "largest gap is the largest difference in share between the two at equal time, positive where the waveform",
        f"lies above the ramp, and the share beside it is the waveform's there. The lag at {FLIP} is the time by which",
        f"the waveform reaches share {FLIP} after the ramp, in units of the 10% to 90% time. The level shifter behind",
        f"c2p flips at {FLIP} of vdd at ss.",
        "",
        f"| Corner | Edge | 10% to 90% (ns) | Largest gap to the ramp | At share | Lag at {FLIP} (slews) | Points against the run |",
        "|---|---|---:|---:|---:|---:|---:|",
    ]
    for name, edges in results.items():
        for edge in EDGES:
            entry = edges[edge]
            gap, share, lag = comparison(SHARES, entry["times"])
            lines.append(f"| {name} | {edge} | {entry['slew'] * 1e9:.4f} | {gap:+.3f} | {share:.3f} | {lag:+.3f} | "
                         f"{entry['fit']:.4f} |")
    every = [edges[edge]["times"] for edges in results.values() for edge in EDGES]
    steeper = all(times[0] - np.interp(0.5, SHARES, times) > -0.625 for times in every)
    slower = all(comparison(SHARES, times)[2] > 0 for times in every)
    slow = results["ss"]["rise"]["times"] if "ss" in results else None
    if slow is not None:
        middle = np.interp(0.5, SHARES, slow)
        lines += [
            "",
            f"{'Every' if steeper and slower else 'Not every'} edge starts later than the ramp and reaches {FLIP} after it. "
            "The rise at ss reaches 0.99 of",
            f"its swing {np.interp(0.99, SHARES, slow) - middle:.2f} slews after its 50% point and comes within "
            f"{BAND:.1%} of vdd {slow[-1] - middle:.2f} slews after it,",
            "while the ramp reaches vdd 0.625 slews after it.",
        ]
    lines += [
        "",
        "## Runtime",
        "",
        f"The {len(results) * 2} runs took {cpu:.0f} s of ngspice CPU time summed over the runs, and {wall:.0f} s of wall",
        f"time on {workers} worker{'s' if workers > 1 else ''} at niceness {os.nice(0)} beside other work. A rerun whose",
        "decks are unchanged reuses the runs and gives the CPU time that they recorded.",
        "",
        "## Use",
        "",
        "The arc, enable, disable, toggle and direct decks drive c2p and c2p_en with these edges, and the Liberty",
        "names them on both pins (doc/method.rst, Driver waveforms). This report measures no path delay itself.",
        "reports/accuracy.md gives the timed paths of each pad with and without them.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(tempfile.gettempdir()) / "icp-waveforms", help="run folders")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes side by side")
    arguments = parser.parse_args(argv)
    workers = arguments.workers or runs.pool_size()
    try:
        corners = kit.corners()
        folder = arguments.folder.resolve()
        plain = netlist.write_plain(folder)
        stdcells = kit.stdcell_spice()
        driver_ports = tuple(paths.subcircuit_ports(stdcells.read_text(), DRIVER))
        sections = pisections.section_count()
        jobs = [Job(corner, edge, str(folder / name / edge), str(plain), str(stdcells), driver_ports, sections)
                for name, corner in corners.items() for edge in EDGES]
        began = time.perf_counter()
        found = runs.pool_map(simulate, jobs, workers=workers)
        wall = time.perf_counter() - began

        # Normalization
        results, cpu = {}, 0.0
        for job, (moments, voltage, usage) in zip(jobs, found):
            share = shares_of(voltage, job.corner.vdd, job.edge)
            slew, times = normalize(moments, share)
            results.setdefault(job.corner.name, {})[job.edge] = {"slew": slew, "times": times,
                                                                 "fit": fit(moments, share, slew, SHARES, times)}
            cpu += usage

        # Data, checked before it replaces the committed file
        partial = DATA.with_name(DATA.name + ".partial")
        partial.write_text(toml_text(results))
        written = waveforms.read(partial)
        partial.replace(DATA)
    except CharacterisationError as error:
        print(f"driver_waveforms: {error}", file=sys.stderr)
        return 1
    # Report and plot the points as written, so that the plot can be drawn again from the data alone.
    for name, edges in written.items():
        for edge, waveform in edges.items():
            results[name][edge]["times"] = list(waveform.times)
    REPORT.write_text(report_text(results, corners, sections, cpu, wall, workers))
    PLOT.write_text(plot_text(results))
    for name, edges in results.items():
        print(f"{name}: rise {edges['rise']['slew'] * 1e9:.4f} ns, fall {edges['fall']['slew'] * 1e9:.4f} ns")
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"wall_seconds = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
