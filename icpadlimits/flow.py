"""Stage driver over every cell and corner at once."""

import collections
import json
import sys
import time
from pathlib import Path

from . import CharacterisationError, config
from .spice import kit, netlist, runs
from .wire import wired
from .characterise import figures, max_capacitance, measure, padcap, pins, toggle
from .views import liberty, reports, summary
from .benches import reference

STAGES = ("netlist", "simulate", "measure", "limits", "write")
PARTIAL = ".partial"
ACCURACY = Path("reports", "accuracy.md")
SUMMARY = Path("reports", "summary.md")


def simulate_job(job):
    if isinstance(job, toggle.ToggleRun):
        return toggle.simulate(job)
    if isinstance(job, measure.ArcTable):
        return measure.simulate(job)
    kind, *arguments = job
    return {"capacitance": pins.simulate_capacitance, "drive": pins.simulate_drive, "pad_capacitance": padcap.simulate}[kind](*arguments)


def label(job):
    if isinstance(job, toggle.ToggleRun):
        return f"toggle {Path(job.folder).name}", job.cell, job.corner.name
    if isinstance(job, measure.ArcTable):
        return f"arc {job.arc}", job.cell, job.corner.name
    kind, _, cell, corner, *rest = job
    return " ".join([kind, *rest]), cell, corner.name


WEIGHTS = {"enable": 3, "c2p_pad": 2, "disable": 1, "pad_p2c": 1}


def expected_cost(job):
    """A rough weight so that the pool starts the longest jobs first and leaves none for its tail."""
    if isinstance(job, measure.ArcTable):
        return WEIGHTS[job.arc] * len(measure.points(job))
    if isinstance(job, toggle.ToggleRun):
        return 10 * len(job.loads)
    return 1


def simulate_cells(build, pairs):
    """The pad capacitance runs first because the timing runs take it off their loads."""
    runs.pool_map(simulate_job, [("pad_capacitance", build, cell, corner) for cell, corner in pairs if measure.three_state(cell)], label,
                  cost=expected_cost)
    jobs = []
    for cell, corner in pairs:
        jobs += measure.arc_jobs(build, cell, corner, figures.pad_capacitance(build, cell, corner))
        jobs += [("capacitance", build, cell, corner, pin) for pin in pins.input_pins(cell)]
        jobs += [("drive", build, cell, corner)] + toggle.chunk_jobs(build, cell, corner, range(toggle.FIRST_CHUNKS))
    runs.pool_map(simulate_job, sorted(jobs, key=expected_cost, reverse=True), label, cost=expected_cost)

    # Rate index upwards until the rated toggle rate fails
    for chunk in range(toggle.FIRST_CHUNKS, toggle.chunk_count()):
        waiting = [(cell, corner) for cell, corner in pairs if toggle.needs_more_loads(build, cell, corner)]
        if not waiting:
            break
        runs.pool_map(simulate_job, [job for cell, corner in waiting for job in toggle.chunk_jobs(build, cell, corner, [chunk])], label,
                      cost=expected_cost)


def measure_pair(pair):
    build, cell, corner = pair
    figures.measure_cell(build, cell, corner)


def measure_cells(build, pairs):
    runs.pool_map(measure_pair, [(build, cell, corner) for cell, corner in pairs])


def output_paths(corner):
    return {"library": Path("lib", f"sg13g2_io_pads_{corner.name}.lib"), "limits": Path("reports", f"limits_{corner.name}.md"),
            "drive": Path("reports", f"drive_{corner.name}.md"), "segments": Path("reports", f"segments_{corner.name}.csv"),
            "design_point": Path("reports", f"segments_max_capacitance_{corner.name}.csv")}


def library_path(corner):
    return output_paths(corner)["library"]


def corner_outputs(build, cells, corner):
    entries, limit_lines, segment_rows, design_rows = [], reports.limit_header(corner), [], []
    left = [cell for cell in cells if (cell, corner.name) in kit.left_out()]
    for cell in cells:
        found, result = figures.read(build, cell, corner), max_capacitance.read(build, cell, corner)
        if cell not in left:
            entries.append(liberty.cell_entry(cell, found, result, corner))
        limit_lines += reports.limit_report(cell, corner, result, padcap.mean_capacitance(found["pad_capacitance"]))
        segment_rows += reports.segment_rows(cell, corner, found, result)
        design_rows += reports.design_point_rows(cell, corner, result)
    texts = {"library": liberty.library(corner, entries), "limits": "\n".join(limit_lines) + "\n",
             "drive": "\n".join(reports.drive_report(build, cells, corner)) + "\n",
             "segments": reports.csv_text(segment_rows), "design_point": reports.csv_text(design_rows)}
    return {path: texts[name] for name, path in output_paths(corner).items()}


def write_outputs(build, pairs, into=None):
    """Writes each file under a temporary name and renames them all at the end, so that a failed
    write leaves nothing that looks whole."""
    build = Path(build)
    into = Path(into) if into is not None else build
    corners = list(dict.fromkeys(corner for _, corner in pairs))
    texts = {}
    for corner in corners:
        texts.update(corner_outputs(build, [cell for cell, mine in pairs if mine == corner], corner))
    written = {}
    for relative, text in texts.items():
        final = into / relative
        written[final] = final.with_name(final.name + PARTIAL)
        runs.write(written[final], text)
    accuracy, summary_path = into / ACCURACY, into / SUMMARY
    written[accuracy] = accuracy.with_name(accuracy.name + PARTIAL)
    written[summary_path] = summary_path.with_name(summary_path.name + PARTIAL)
    # Report every corner in the folder so that a run of some corners keeps the sections of the others.
    libraries = {}
    for corner in kit.corners().values():
        found = into / library_path(corner)
        if found in written or found.is_file():
            libraries[next((mine for mine in corners if mine.name == corner.name), corner)] = written.get(found, found)
    runs.write(written[accuracy], reference.accuracy_report(libraries))
    runs.write(written[summary_path], summary.summary_report(libraries))
    for final, partial in written.items():
        partial.replace(final)
    return [final for final in written]


def library_pairs(build, pairs):
    """The run's pairs and, at each of its corners, every other cell whose figures and limits in the build are current."""
    corners = list(dict.fromkeys(corner for _, corner in pairs))
    found = set(pairs)
    for corner in corners:
        others = []
        for cell in kit.IO_CELLS:
            if (cell, corner) in found or not figures.path(build, cell, corner).is_file():
                continue
            try:
                figures.read(build, cell, corner)
                max_capacitance.read(build, cell, corner)
            except CharacterisationError as error:
                announce(f"icpadlimits: the {corner.name} library leaves out {cell}: {error}")
                continue
            others.append(cell)
            found.add((cell, corner))
        if others:
            announce(f"icpadlimits: the {corner.name} library also holds {', '.join(others)} from earlier runs of this build")
    return [(cell, corner) for corner in corners for cell in kit.IO_CELLS if (cell, corner) in found]


def clear_outputs(build, corners):
    """Removes the outputs that this run writes, so that no output of an earlier run looks current."""
    for corner in corners:
        for relative in output_paths(corner).values():
            for path in (Path(build, relative), Path(build, str(relative) + PARTIAL)):
                path.unlink(missing_ok=True)
    for whole in (ACCURACY, SUMMARY):
        Path(build, whole).unlink(missing_ok=True)


def check_request(pairs, stages):
    if not pairs:
        raise CharacterisationError("no cell and corner to run")
    config.check_names("cell", list(dict.fromkeys(cell for cell, _ in pairs)), kit.IO_CELLS)
    config.check_names("corner", list(dict.fromkeys(corner.name for _, corner in pairs)), list(kit.corners()))
    counts = collections.Counter((cell, corner.name) for cell, corner in pairs)
    twice = sorted(f"{cell} at {name}" for (cell, name), count in counts.items() if count > 1)
    if twice:
        raise CharacterisationError(f"asked more than once: {', '.join(twice)}")
    config.check_names("stage", stages, STAGES)


def announce(text):
    if runs.PROGRESS:
        print(text, file=sys.stderr, flush=True)


def run(build, cells, corners, stages=STAGES):
    config.check_names("cell", cells, kit.IO_CELLS)
    return run_pairs(build, [(cell, corner) for corner in corners for cell in cells], stages)


def run_pairs(build, pairs, stages=STAGES):
    check_request(pairs, stages)
    corners = list(dict.fromkeys(corner for _, corner in pairs))
    times = {}
    build = Path(build)

    def timed(stage, action):
        if stage in stages:
            announce(f"icpadlimits: {stage}")
            runs.STAGE = stage
            start = time.time()
            action()
            times[stage] = times.get(stage, 0) + time.time() - start

    # Refuse before anything is removed
    if build.exists() and not build.is_dir():
        raise CharacterisationError(f"the build folder {build} is a file")
    netlist.read_kit_netlist(kit.io_netlist())
    if not kit.diode_library().is_file():
        raise CharacterisationError(f"the kit diode library {kit.diode_library()} is missing")
    reference.kit_libraries(kit.corners().values())
    if "netlist" not in stages:
        wired.check_netlists(build, corners)
    with runs.build_lock(build):
        if "write" in stages:
            clear_outputs(build, corners)
        timed("netlist", lambda: wired.write_netlists(build, corners))
        timed("simulate", lambda: simulate_cells(build, pairs))
        timed("measure", lambda: measure_cells(build, pairs))
        timed("limits", lambda: max_capacitance.find_all(build, pairs))
        timed("write", lambda: write_outputs(build, library_pairs(build, pairs)))
        runs.write(build / "stage_times.json", json.dumps(times, indent=1))
    return times
