"""Writes reports/p2c_slew_study.md: how far the pad-to-p2c tables, interpolated as a reader does, lie
from direct runs between their slew points, on the kit's slew index and on ours."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icpadlimits.spice import kit, netlist, runs  # noqa: E402
from icpadlimits.wire import limits  # noqa: E402
from icpadlimits.characterise import measure  # noqa: E402
from icpadlimits.benches import untimed  # noqa: E402

CELL = "sg13g2_IOPadInOut4mA"
OTHER_CELLS = ("sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA")
KIT_SLEWS_NS = (0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5)
STEP_NS = 0.02
REPORT = ROOT / "reports" / "p2c_slew_study.md"


def study_slews(index_slews):
    """Every STEP_NS from the first to the last slew, and every point of the indexes, in ns."""
    count = int(round((index_slews[-1] - index_slews[0]) / STEP_NS))
    return sorted({round(index_slews[0] + STEP_NS * k, 6) for k in range(count + 1)} | set(index_slews) | set(KIT_SLEWS_NS))


def study_loads(index_loads):
    return sorted(set(index_loads) | {round(untimed.middle(index_loads, k), 6) for k in range(len(index_loads) - 1)})


def interpolation_errors(slews, loads, values, index_slews, index_loads):
    """The worst use of each table over every point of the study, with the table built from the study's own
    runs at the index points. values[name] is a slews by loads array in ns."""
    rows = [slews.index(slew) for slew in index_slews]
    columns = [loads.index(load) for load in index_loads]
    worst = {}
    for name, found in values.items():
        table = np.asarray(found)[np.ix_(rows, columns)]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                value = limits.interpolate_table(index_slews, index_loads, table, slew, load)
                use = untimed.use(value * 1e-9, found[i][j] * 1e-9)
                if name not in worst or use > worst[name][0]:
                    worst[name] = (use, slew, load, found[i][j], value)
    return worst


def worst_of(errors):
    """The worst table of one corner; ties go to the first table."""
    name = max(errors, key=lambda key: errors[key][0])
    return (name, *errors[name])


def jobs_of(cell, corner, slews, loads, build, folder):
    plain = str(netlist.plain_path(build).resolve())
    return [measure.ArcTable(cell, corner, tuple(slew * 1e-9 for slew in slews), (load * 1e-12,), plain,
                             str(Path(folder, cell, corner.name, f"{load:.3f}")), arc="pad_p2c") for load in loads]


def collect(jobs, results, slews, loads):
    """Tables in ns by corner name, each a slews by loads list."""
    found = {}
    for job, result in zip(jobs, results):
        column = loads.index(round(job.loads[0] * 1e12, 6))
        tables = found.setdefault(job.corner.name, {name: [[None] * len(loads) for _ in slews] for name in measure.TABLES})
        for name in measure.TABLES:
            for i, row in enumerate(result[name]):
                tables[name][i][column] = row[0] * 1e9
    return found


def report(corners, kit_index, our_index, index_loads, loads, slews, errors, others, cpu, wall, workers):
    lines = ["# Pad-to-p2c slew index", "",
             f"Written by tools/p2c_slew_study.py from its own ngspice runs of the pad-to-p2c arc of {CELL} on the plain "
             "netlist, as the arc tables define it: c2p and c2p_en low, a straight ramp on the pad, delay from the pad's "
             "50% of iovdd to p2c's 50% of vdd and transition from p2c's 10% to its 90%. It runs "
             f"{len(slews)} pad slews, every {STEP_NS:g} ns from {slews[0]:g} to {slews[-1]:g} ns and every point of both "
             f"indexes, at {len(loads)} p2c loads, every load of the index and the middle of every load interval, at "
             f"each of the {len(corners)} corners. For each index the table is the runs at its own points, and every other "
             "run is compared with that table interpolated bilinearly, as a reader does. A use is the error as a share of "
             "5% or 2 ps, whichever is larger, the bound of the untimed bench.", "",
             f"The kit's slew index is {', '.join(f'{slew:g}' for slew in kit_index)} ns, and ours, in "
             f"`icpadlimits/data/specification.toml`, is {', '.join(f'{slew:g}' for slew in our_index)} ns. Both take "
             f"the loads {', '.join(f'{load:g}' for load in index_loads)} pF.", "",
             "| Corner | Kit index: worst use | Table, slew (ns), load (pF): run, table (ps) | Our index: worst use "
             "| Table, slew (ns), load (pF): run, table (ps) |", "|---|---:|---|---:|---|"]
    for corner in corners:
        cells = []
        for index in (kit_index, our_index):
            name, use, slew, load, run, table = worst_of(errors[index][corner])
            cells += [f"{use:.3f}", f"{name}, {slew:g}, {load:g}: {run * 1e3:.2f}, {table * 1e3:.2f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    kit_worst = max(worst_of(errors[kit_index][corner])[1] for corner in corners)
    our_worst = max(worst_of(errors[our_index][corner])[1] for corner in corners)
    lines += ["", f"The worst use over all corners is {kit_worst:.3f} on the kit's index and {our_worst:.3f} on ours.", ""]
    lines += ["## The other bidirectional pads", "",
              f"{' and '.join(OTHER_CELLS)} share {CELL}'s input stage. The study runs them at every point of our index "
              "at every corner and gives the largest difference from "
              f"{CELL} over all four tables.", "", "| Cell | Largest difference (ps) | Table, corner, slew (ns), load (pF) |",
              "|---|---:|---|"]
    for cell, (difference, name, corner, slew, load) in others.items():
        lines.append(f"| {cell} | {difference * 1e3:.3f} | {name}, {corner}, {slew:g}, {load:g} |")
    lines += ["", f"The study's runs took {cpu:.0f} s of ngspice CPU time, and its last invocation {wall:.0f} s on {workers} "
              "workers, reusing the run folders whose inputs had not changed.", ""]
    return "\n".join(lines)


def differences(reference, other, slews, loads, index):
    worst = (0.0, None, None, None, None)
    for corner, tables in other.items():
        for name in measure.TABLES:
            for slew in index:
                for load in loads:
                    i, j = slews.index(slew), loads.index(load)
                    gap = abs(tables[name][index.index(slew)][j] - reference[corner][name][i][j])
                    if gap > worst[0]:
                        worst = (gap, name, corner, slew, load)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="a build folder that holds the plain netlist")
    parser.add_argument("--folder", default="build/p2c_slew_study", help="the study's run folders")
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if not netlist.plain_path(args.build).is_file():
        print(f"p2c_slew_study: {netlist.plain_path(args.build)} is missing; run the netlist stage first", file=sys.stderr)
        return 1
    spec = limits.specification()["input_index"]
    our_index, index_loads = tuple(spec["slews_ns"]), list(spec["loads_pf"])
    slews, loads = study_slews(our_index), study_loads(index_loads)
    corners = list(kit.corners().values())
    start = time.time()
    jobs = [job for corner in corners for job in jobs_of(CELL, corner, slews, loads, args.build, args.folder)]
    values = collect(jobs, runs.pool_map(untimed.run_point, jobs, workers=args.jobs), slews, loads)
    errors = {index: {corner: interpolation_errors(slews, loads, values[corner], list(index), index_loads)
                      for corner in values} for index in (KIT_SLEWS_NS, our_index)}
    others = {}
    for cell in OTHER_CELLS:
        cell_jobs = [job for corner in corners for job in jobs_of(cell, corner, our_index, loads, args.build, args.folder)]
        other = collect(cell_jobs, runs.pool_map(untimed.run_point, cell_jobs, workers=args.jobs), list(our_index), loads)
        others[cell] = differences(values, other, slews, loads, list(our_index))
    cpu = sum(json.loads(usage.read_text())["cpu_seconds"] for usage in Path(args.folder).glob(f"*/*/*/{runs.USAGE}"))
    text = report([corner.name for corner in corners], KIT_SLEWS_NS, our_index, index_loads, loads, slews, errors, others, cpu,
                  time.time() - start, args.jobs)
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
