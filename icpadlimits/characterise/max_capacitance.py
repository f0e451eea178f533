"""Limits stage of max_capacitance, max_transition and the toggle-rate tables."""

import json
import math
from pathlib import Path

from .. import CharacterisationError
from ..spice import runs
from ..wire import limits, segments, wired
from . import figures, measure, padcap, toggle


def path(build, cell, corner):
    return Path(build, "limits", cell, f"{corner.name}.json")


def read(build, cell, corner):
    result = figures.load(path(build, cell, corner), f"limits of {cell} at {corner.name}", "limits")
    what = f"the limits of {cell} at {corner.name}"
    record = result.get("made_from")
    figures.check_made_from(build, record, corner, what, "limits stage")
    figures.read(build, cell, corner)
    if record.get("figures") != figures.file_digest(build, cell, corner):
        raise CharacterisationError(f"{what} were made from other figures than the build now holds; run the limits stage again")
    return result


def search(build, cell, corner):
    with runs.reading() as used:
        result = searched(build, cell, corner)
    result["made_from"] = figures.made_from(build, corner, used, figures=figures.file_digest(build, cell, corner))
    written = path(build, cell, corner)
    runs.write(written, json.dumps(result, indent=1))
    return written


def searched(build, cell, corner):
    found = figures.read(build, cell, corner)
    cell_segs = segments.cell_segments(cell)
    rows = limits.table(found, cell_segs, corner)
    rated = limits.rated_toggle_rate(cell)
    spec = limits.specification()
    direct = {}

    def use_at(load):
        if load not in direct:
            run = toggle.direct_run(build, cell, corner, load, rated, f"{len(direct):02d}")
            meets, misses = limits.meets_rated(run, cell_segs, corner, rated)
            use = limits.run_use(run, cell_segs, corner, rated)
            if meets != (use <= 1):
                raise CharacterisationError(f"{cell} at {corner.name}: a direct run at {load:.4g} F uses {use:.4g} "
                                            f"of its limits but {'meets' if meets else 'misses'} them")
            direct[load] = (meets, misses, use)
        return direct[load][2]

    def passes(load):
        return use_at(load) <= 1

    # Bracket from the index loads
    first = next((k for k, row in enumerate(rows) if row["toggle_rate"] < rated), len(rows))
    if first == 0:
        raise CharacterisationError(f"{cell} at {corner.name}: the rated toggle rate fails at the lightest load of the index")
    if not passes(rows[first - 1]["load"]):
        raise CharacterisationError(f"{cell} at {corner.name}: the table meets the rated rate at "
                                    f"{rows[first - 1]['load']:.3g} F, a direct run does not ({'; '.join(direct[rows[first - 1]['load']][1])})")
    ceiling = spec["load_ceiling_pf"] * 1e-12
    k = first
    while True:
        while k < len(rows) and passes(rows[k]["load"]):
            k += 1
        if k < len(rows) or rows[-1]["load"] >= ceiling * (1 - 1e-9):
            break
        # Run the next job of index loads, since direct runs still pass beyond the toggle runs.
        done = len(toggle.current_chunks(build, cell, corner))
        toggle.simulate(toggle.chunk_jobs(build, cell, corner, [done])[0])
        found = figures.measure_cell(build, cell, corner)
        rows = limits.table(found, cell_segs, corner)

    # Secant steps inside the bracket
    failing = k if k < len(rows) else None
    if failing is None:
        max_cap, reason = rows[-1]["load"], "load ceiling of the specification: no limit binds below it"
    else:
        low, use, high, _ = limits.secant_load(use_at, rows[failing - 1]["load"], rows[failing]["load"],
                                               spec["load_search_tolerance"], 16)
        max_cap = limits.round_down(low, spec["max_capacitance_margin"])
        reason = (f"secant steps with direct runs: {low * 1e12:.4g} pF passes at a use of {use:.4f}, "
                  f"{high * 1e12:.4g} pF fails; rounded down by {spec['max_capacitance_margin']:.0%}")
    keep = next(k for k, row in enumerate(rows) if row["load"] >= max_cap * (1 - 1e-9))

    # Design point
    design_point = toggle.direct_run(build, cell, corner, max_cap, rated, "design_point")
    meets, misses = limits.meets_rated(design_point, cell_segs, corner, rated)
    if not meets:
        raise CharacterisationError(f"{cell} at {corner.name}: the run at max_capacitance {max_cap:.4g} F and the rated "
                                    f"toggle rate misses its limits ({'; '.join(misses)})")
    slow = toggle.ToggleRun(cell, corner, (max_cap,), str(wired.wired_path(build, corner)),
                            str(Path(build, "runs", cell, corner.name, "at_max_capacitance")), segments.segment_keys(cell_segs))
    toggle.simulate(slow)
    at_max = toggle.measure(slow.folder)["loads"][0]

    result = {"cell": cell, "corner": corner.name, "rated_toggle_rate": rated, "table": rows[:keep + 1],
              "max_capacitance": max_cap, "max_capacitance_reason": reason,
              "max_transition": max(at_max["slew_rise"], at_max["slew_fall"]), "design_point": design_point,
              "direct_runs": [{"load": load, "meets": verdict[0], "misses": verdict[1], "use": verdict[2] if math.isfinite(verdict[2]) else None}
                              for load, verdict in sorted(direct.items())]}
    return result


def search_job(arguments):
    return search(*arguments)


def extension_jobs(build, cell, corner):
    found, result = figures.read(build, cell, corner), read(build, cell, corner)
    shift = padcap.mean_capacitance(found["pad_capacitance"])
    loads = measure.extension_loads(cell, result["max_capacitance"] + shift)
    return measure.arc_jobs(build, cell, corner, shift, loads, "_extension") if loads else []


def entry_jobs(build, cell, corner):
    result = read(build, cell, corner)
    return [(build, cell, corner, k, current_type) for k, entry in enumerate(result["table"])
            for current_type in limits.current_types(corner.temp) if limits.entry_source(entry, current_type) == "direct runs"]


def search_entry(arguments):
    build, cell, corner, k, current_type = arguments
    entry = read(build, cell, corner)["table"][k]
    cell_segs, spec = segments.cell_segments(cell), limits.specification()
    binding = []

    def use_at(rate):
        run = toggle.direct_run(build, cell, corner, entry["load"], rate, f"{current_type}_{k:02d}_{len(binding)}")
        use, segment = limits.table_use(run, cell_segs, corner, current_type)
        binding.append(segment)
        return use

    rate, points = limits.secant_rate(use_at, entry[current_type]["toggle_rate"], entry["settle_toggle_rate"],
                                      spec["table_entry_tolerance"], spec["table_entry_runs"])
    return {"cell": cell, "index": k, "current_type": current_type, "toggle_rate": rate, "binding": binding[-1],
            "runs": [{"toggle_rate": found, "use": use} for found, use in points]}


def written_tables(result, searched, corner):
    found = {(item["index"], item["current_type"]): item for item in searched}
    tables = {}
    for current_type in limits.current_types(corner.temp):
        column = []
        for k, entry in enumerate(result["table"]):
            source = limits.entry_source(entry, current_type)
            item = {"load": entry["load"], "source": source, **entry[current_type]}
            if source == "direct runs":
                direct = found[(k, current_type)]
                if direct["toggle_rate"] is None:
                    item.update(source="bound", runs=direct["runs"])
                else:
                    item.update(toggle_rate=direct["toggle_rate"], binding=direct["binding"], runs=direct["runs"])
            column.append(item)
        tables[current_type] = column
    return tables


def label(job):
    if isinstance(job, measure.ArcTable):
        return f"arc {job.arc} extension", job.cell, job.corner.name
    return ("max_capacitance", job[1], job[2].name) if len(job) == 3 else (f"{job[4]} entry {job[3]}", job[1], job[2].name)


def second_job(job):
    with runs.reading() as used:
        if isinstance(job, measure.ArcTable):
            measure.simulate(job)
            found = measure.measure_job(job)
        else:
            found = search_entry(job)
    return found, used


def job_pair(job):
    return (job.cell, job.corner) if isinstance(job, measure.ArcTable) else (job[1], job[2])


def find_all(build, pairs):
    """The timing extension tables go first since they take longest."""
    runs.pool_map(search_job, [(build, cell, corner) for cell, corner in pairs], label)
    jobs = [job for cell, corner in pairs for job in extension_jobs(build, cell, corner)]
    jobs += sorted((job for cell, corner in pairs for job in entry_jobs(build, cell, corner)), key=lambda job: -job[3])
    done, used = zip(*runs.pool_map(second_job, jobs, label)) if jobs else ((), ())
    for cell, corner in pairs:
        result = read(build, cell, corner)
        for job, seen in zip(jobs, used):
            if job_pair(job) == (cell, corner):
                result["made_from"]["runs"].update({figures.within(build, folder): record for folder, record in seen.items()})
        extension = {job.arc: table for job, table in zip(jobs, done)
                     if isinstance(job, measure.ArcTable) and job_pair(job) == (cell, corner)}
        if extension and measure.three_state(cell):
            # Reuse the disable table at every load, since its run holds the pad with a source.
            disable = figures.read(build, cell, corner)["timing"]["disable"]
            extension["disable"] = measure.load_independent(disable, extension["c2p_pad"]["loads"])
        result["timing_extension"] = extension
        searched = [item for job, item in zip(jobs, done) if not isinstance(job, measure.ArcTable)
                    and item["cell"] == cell and job[2] == corner]
        result["tables"] = written_tables(result, searched, corner)
        runs.write(path(build, cell, corner), json.dumps(result, indent=1))
