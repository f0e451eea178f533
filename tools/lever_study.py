"""Writes the section "Run-cost levers" of reports/runtime.md: a fixed sample built with the decks of a
baseline commit and with today's, every figure compared and the ngspice CPU time summed by kind of run."""

import argparse
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import report_sections

ROOT = Path(__file__).resolve().parent.parent
BUILD = "build-levers"
CELLS = ("sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadTriOut4mA")
CORNERS = ("tt", "ss")
BOUND = 0.005
REPORT = ROOT / "reports" / "runtime.md"
HEADING = "## Run-cost levers"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
RUN_KINDS = ("c2p and pad-to-p2c tables", "enable tables", "disable tables", "toggle runs", "direct runs",
             "capacitance runs", "drive runs")
FIGURE_KINDS = ("delays", "transitions", "capacitances", "toggle delays and transitions", "charges",
                "integrals of i squared", "uses", "limits")


def run_kind(name):
    """The kind of a run folder, by the name that its job gives it."""
    if name.startswith("arc_enable"):
        return "enable tables"
    if name.startswith("arc_disable"):
        return "disable tables"
    if name.startswith("arc_"):
        return "c2p and pad-to-p2c tables"
    if name.startswith("toggle_") or name == "at_max_capacitance":
        return "toggle runs"
    if name.startswith("direct_"):
        return "direct runs"
    if name.startswith(("capacitance", "pad_capacitance")):
        return "capacitance runs"
    if name == "drive":
        return "drive runs"
    raise ValueError(f"no kind for the run folder {name}")


def cpu_by_kind(build):
    """{kind: ngspice CPU seconds} of every complete run folder of a build."""
    totals = dict.fromkeys(RUN_KINDS, 0.0)
    for usage in sorted(Path(build, "runs").glob("*/*/*/usage.json")):
        if not (usage.parent / "inputs.json").is_file():
            continue
        totals[run_kind(usage.parent.name)] += json.loads(usage.read_text())["cpu_seconds"]
    return totals


def table_rows(label, table):
    for name in TABLES:
        kind = "delays" if name.startswith("cell_") else "transitions"
        for i, row in enumerate(table.get(name, ())):
            for j, value in enumerate(row):
                yield kind, f"{label} {name}[{i}][{j}]", value, abs(value)


def segment_rows(label, segments):
    for name, figures in segments.items():
        for field, kind in (("charge", "charges"), ("square", "integrals of i squared")):
            # A segment's quiet edge carries a small share of its charge, so both edges are judged on the larger.
            scale = max(abs(figures["rise"][field]), abs(figures["fall"][field]))
            for edge in ("rise", "fall"):
                yield kind, f"{label} {name} {edge} {field}", figures[edge][field], scale


def figure_rows(build, cell, corner):
    """(kind, name, value, scale) of every figure of a cell and corner that a lever may move."""
    figures = json.loads(Path(build, "figures", cell, f"{corner}.json").read_text())
    result = json.loads(Path(build, "limits", cell, f"{corner}.json").read_text())
    for arc, table in figures["timing"].items():
        yield from table_rows(arc, table)
    for arc, table in result.get("timing_extension", {}).items():
        yield from table_rows(f"{arc} extension", table)
    pins = dict(figures["capacitance"], **({"pad": figures["pad_capacitance"]} if figures["pad_capacitance"] else {}))
    for pin, edges in pins.items():
        for edge, value in edges.items():
            yield "capacitances", f"{pin} {edge}", value, value
    for row in figures["loads"]:
        label = f"toggle at {row['load'] * 1e12:.4g} pF"
        for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "pad_settle_rise", "pad_settle_fall"):
            yield "toggle delays and transitions", f"{label} {name}", row[name], abs(row[name])
        yield from segment_rows(label, row["segments"])
    for run in result["direct_runs"]:
        if run["use"] is not None:
            yield "uses", f"direct run at {run['load'] * 1e12:.6g} pF", run["use"], run["use"]
    for current_type, column in result.get("tables", {}).items():
        for item in column:
            for found in item.get("runs", ()):
                yield "uses", f"{current_type} entry at {item['load'] * 1e12:.4g} pF, {found['toggle_rate']:.6g}", found["use"], found["use"]
            yield "limits", f"{current_type} toggle rate at {item['load'] * 1e12:.4g} pF", item["toggle_rate"], item["toggle_rate"]
    for name in ("max_capacitance", "max_transition"):
        yield "limits", name, result[name], result[name]


def sample_rows(folder, cells=CELLS, corners=CORNERS):
    """The figures of every cell and corner of a build, each name led by its cell and corner."""
    return [(kind, f"{cell} {corner} {name}", value, scale) for cell in cells for corner in corners
            for kind, name, value, scale in figure_rows(folder, cell, corner)]


def compare(baseline, current):
    """{kind: (figures compared, worst relative change, its name)} over the figures that both builds hold,
    and the names that only one of them holds."""
    old = {(kind, name): (value, scale) for kind, name, value, scale in baseline}
    new = {(kind, name): value for kind, name, value, _ in current}
    if len(old) != len(baseline) or len(new) != len(current):
        raise ValueError("a figure's name stands twice in one build, so one would hide the other")
    worst = {kind: [0, 0.0, ""] for kind in FIGURE_KINDS}
    for key in old.keys() & new.keys():
        (value, scale), found = old[key], new[key]
        if not (math.isfinite(found) and math.isfinite(value)):
            raise ValueError(f"{key[1]} is not a number in one of the builds")
        change = abs(found - value) / scale if scale else (0.0 if found == value else math.inf)
        entry = worst[key[0]]
        entry[0] += 1
        if change > entry[1] or not entry[2]:
            entry[1], entry[2] = change, key[1]
    only = sorted(name for _, name in old.keys() ^ new.keys())
    return {kind: tuple(entry) for kind, entry in worst.items()}, only


def build(source, folder, cells, corners, jobs):
    """Runs the flow of the package in source into folder; ngspice runs keyed by their inputs are reused."""
    command = [sys.executable, "-m", "icpadlimits.cli", "run", "--cells", *cells, "--corners", *corners,
               "--build", str(folder), "--jobs", str(jobs)]
    subprocess.run(command, cwd=source, check=True)


def baseline_source(revision, folder):
    """A work tree of the baseline commit, so that its package and decks run as they were."""
    if not (folder / ".git").exists():
        subprocess.run(["git", "worktree", "add", "--detach", str(folder), revision], cwd=ROOT, check=True)
    subprocess.run(["git", "checkout", "-q", "--detach", revision], cwd=folder, check=True)
    return folder


def section(revision, head, cells, corners, changes, only, times, jobs, fresh):
    lines = [HEADING, "",
             f"Written by tools/lever_study.py. It built {', '.join(cells)} at {' and '.join(corners)} twice into "
             f"`{BUILD}/`, once with the package and decks of commit {revision} and once with those of commit {head}, "
             + (f"each from an empty build folder with {jobs} runs side by side, " if fresh else
                "reusing the run folders of earlier builds whose inputs were unchanged, ") +
             "and compares every figure that both builds hold. A charge or integral of i squared is judged against the "
             "larger of its segment's two edges, every other figure against itself. A lever is kept only where every "
             f"figure of the kinds that it moves stays within {BOUND:.1%}.", "",
             "| Figures | Compared | Largest change | Where |", "|---|---:|---:|---|"]
    for kind, (count, change, name) in changes.items():
        lines.append(f"| {kind} | {count} | {100 * change:.3f}% | {name or 'none'} |")
    lines += ["", f"Figures that only one build holds: {len(only)}. These are the direct runs of the "
              "`max_capacitance` search and of the table entries whose loads or rates follow the uses found before them.", "",
              "| Kind of run | Baseline CPU (s) | Levers CPU (s) | Ratio |", "|---|---:|---:|---:|"]
    for kind in RUN_KINDS:
        before, after = times[0][kind], times[1][kind]
        lines.append(f"| {kind} | {before:.0f} | {after:.0f} | {after / before:.2f} |" if before else
                     f"| {kind} | 0 | {after:.0f} | |")
    total = [sum(found.values()) for found in times]
    lines.append(f"| all | {total[0]:.0f} | {total[1]:.0f} | {total[1] / total[0]:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--baseline", required=True, help="the commit whose decks the levers are held to")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fresh", action="store_true", help="empty both build folders first, so that both builds are timed")
    args = parser.parse_args(argv)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    revision = subprocess.run(["git", "rev-parse", "--short", args.baseline], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    folders = {"baseline": ROOT / BUILD / "baseline", "current": ROOT / BUILD / "current"}
    if args.fresh:
        for folder in folders.values():
            shutil.rmtree(folder, ignore_errors=True)
    build(baseline_source(revision, ROOT / BUILD / "baseline-source"), folders["baseline"], CELLS, CORNERS, args.jobs)
    build(ROOT, folders["current"], CELLS, CORNERS, args.jobs)
    rows = {name: sample_rows(folder) for name, folder in folders.items()}
    changes, only = compare(rows["baseline"], rows["current"])
    times = [cpu_by_kind(folders[name]) for name in ("baseline", "current")]
    lines = section(revision, head, CELLS, CORNERS, changes, only, times, args.jobs, args.fresh)
    report_sections.write_section(REPORT, HEADING, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
