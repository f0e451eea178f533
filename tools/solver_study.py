"""Writes reports/solver_options.md by comparing looser ngspice tolerances with the decks' own."""

import argparse
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from icpadlimits.spice import kit, runs
from icpadlimits.wire import segments, wired
from icpadlimits.characterise import measure, toggle

STRICT = "reltol=1e-4 abstol=1e-13 chgtol=1e-16"
CANDIDATES = {"strict": STRICT,
              "reltol 3e-4": "reltol=3e-4 abstol=1e-13 chgtol=1e-16",
              "reltol 1e-3": "reltol=1e-3 abstol=1e-13 chgtol=1e-16",
              "abstol 1e-12, chgtol 1e-15": "reltol=1e-4 abstol=1e-12 chgtol=1e-15",
              "reltol 1e-3, abstol 1e-12, chgtol 1e-15": "reltol=1e-3 abstol=1e-12 chgtol=1e-15"}
ARC_CELLS = {"c2p_pad": "sg13g2_IOPadOut16mA", "enable": "sg13g2_IOPadTriOut16mA", "disable": "sg13g2_IOPadTriOut16mA",
             "pad_p2c": "sg13g2_IOPadInOut16mA"}
TOGGLE_CELLS = ("sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA")
TOGGLE_LOADS = (2.744e-12, 10.5414e-12, 28.9255e-12)
CORNERS = ("tt", "ss")
BOUND = 0.005
# Leave out figures below this share of the largest of their kind in a run, because they are reverse
# or crowbar flows whose relative error says nothing of the limits.
SIGNIFICANT = 0.01
OPTIONS = re.compile(r"^\.options method=gear reltol=\S+ abstol=\S+ chgtol=\S+", re.M)


def sample_jobs(build):
    jobs = []
    for name in CORNERS:
        corner = kit.corner(name)
        for arc, cell in ARC_CELLS.items():
            jobs.append(("arc", next(job for job in measure.arc_jobs(build, cell, corner, 0.0) if job.arc == arc)))
        for cell in TOGGLE_CELLS:
            folder = Path(build, "runs", cell, name, "toggle_study")
            jobs.append(("toggle", toggle.ToggleRun(cell, corner, TOGGLE_LOADS, str(wired.wired_path(build, corner).resolve()),
                                                    str(folder), segments.segment_keys(segments.cell_segments(cell)))))
    return jobs


def with_options(text, options):
    if not OPTIONS.search(text):
        raise SystemExit("a deck of the sample has no .options line of the expected form")
    return OPTIONS.sub(f".options method=gear {options}", text, count=1)


def run_one(arguments):
    kind, job, setting, folder = arguments
    if kind == "arc":
        text, files = with_options(measure.deck(job), CANDIDATES[setting]), measure.job_files(job)
    else:
        deck, halves = toggle.deck(job)
        text, files = with_options(deck, CANDIDATES[setting]), toggle.job_files(job, halves)
    began = time.time()
    runs.run(text, folder, files=files)
    seconds = time.time() - began
    found = measure.measure(folder) if kind == "arc" else toggle.measure(folder)
    return figures_of(kind, found), seconds


def figures_of(kind, found):
    values = {}
    if kind == "arc":
        for table in measure.TABLES:
            for i, row in enumerate(found.get(table, [])):
                for j, value in enumerate(row):
                    if np.isfinite(value):
                        values[("delay" if table.startswith("cell") else "transition", f"{table}[{i}][{j}]")] = value
        return values
    for row in found["loads"]:
        load = f"{row['load'] * 1e12:.3g} pF"
        for name in ("delay_rise", "delay_fall"):
            values[("delay", f"{load} {name}")] = row[name]
        for name in ("slew_rise", "slew_fall"):
            values[("transition", f"{load} {name}")] = row[name]
        for segment, figures in row["segments"].items():
            for edge in ("rise", "fall"):
                values[("charge", f"{load} {segment} {edge}")] = figures[edge]["charge"]
                values[("integral of i squared", f"{load} {segment} {edge}")] = figures[edge]["square"]
    return values


def deviations(strict, loose, label):
    worst = {}
    for kind in sorted({kind for kind, _ in strict}):
        names = [name for found, name in strict if found == kind]
        largest = max(abs(strict[(kind, name)]) for name in names)
        worst[kind] = max((abs(loose[(kind, name)] / strict[(kind, name)] - 1), f"{label} {name}") for name in names
                          if abs(strict[(kind, name)]) >= SIGNIFICANT * largest)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="the build folder whose netlists the runs take; they are written afresh")
    parser.add_argument("--out", default="reports/solver_options.md")
    parser.add_argument("--jobs", type=int, default=runs.pool_size())
    args = parser.parse_args(argv)
    wired.write_netlists(args.build, [kit.corner(name) for name in CORNERS])
    # Start afresh, so that every run of every setting is timed alike.
    shutil.rmtree(Path(args.build, "solver_study"), ignore_errors=True)
    jobs = sample_jobs(args.build)
    work = [(kind, job, setting, str(Path(args.build, "solver_study", setting.replace(" ", "_").replace(",", ""),
                                           f"{job.cell}_{job.corner.name}_{getattr(job, 'arc', 'toggle')}")))
            for setting in CANDIDATES for kind, job in jobs]
    results = runs.pool_map(run_one, work, workers=args.jobs)
    found = {(setting, index % len(jobs)): result for index, ((_, _, setting, _), result) in enumerate(zip(work, results))}
    lines = ["# ngspice tolerances", "",
             f"Written by tools/solver_study.py from its own runs on the netlists of the build. The sample is one table of "
             f"each arc kind ({', '.join(f'{arc} of {cell}' for arc, cell in ARC_CELLS.items())}) and one toggle run of each "
             f"pad kind ({', '.join(TOGGLE_CELLS)}) at {', '.join(f'{load * 1e12:.4g}' for load in TOGGLE_LOADS)} pF, at "
             f"{' and '.join(CORNERS)}. Every setting keeps gear integration and gmin 1e-11 S. Each figure is compared with "
             f"the strict setting of the decks ({STRICT}); segment figures under {SIGNIFICANT:.0%} of the largest of their kind "
             f"in a run are left out. The bound is {BOUND:.1%}. Seconds are the ngspice wall time of each run summed, "
             "one thread a run.", "",
             "| Setting | Seconds | Delay | Transition | Charge | Integral of i squared | Within the bound |",
             "|---|---:|---:|---:|---:|---:|---|"]
    strict = {index: found[("strict", index)][0] for index in range(len(jobs))}
    labels = [f"{job.cell} {job.corner.name} {getattr(job, 'arc', 'toggle')}" for _, job in jobs]
    passing, worst_places = [], []
    for setting in CANDIDATES:
        seconds = sum(found[(setting, index)][1] for index in range(len(jobs)))
        worst = {}
        for index in range(len(jobs)):
            for kind, value in deviations(strict[index], found[(setting, index)][0], labels[index]).items():
                worst[kind] = max(worst.get(kind, (0.0, "")), value)
        within = all(value <= BOUND for value, _ in worst.values())
        if within:
            passing.append((seconds, setting))
        if setting != "strict":
            worst_places.append(f"* {setting}: the largest deviation is {100 * max(worst.values())[0]:.3f}%, "
                                f"{max(worst.values())[1]}.")
        lines.append(f"| {setting} | {seconds:.0f} | " + " | ".join(f"{100 * worst[kind][0]:.3f}%" for kind in
                     ("delay", "transition", "charge", "integral of i squared")) + f" | {'yes' if within else 'no'} |")
    fastest = min(passing)[1]
    lines += ["", *worst_places, "", f"The fastest setting within the bound is {fastest}.", ""]
    Path(args.out).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
