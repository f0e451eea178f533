"""Measure stage of one cell at one corner, and the record of the runs and inputs that made its figures."""

import dataclasses
import json
import os
from importlib import resources
from pathlib import Path

from .. import CharacterisationError
from ..spice import runs
from . import measure, padcap, pins, toggle

DATA_FILES = ("layers.toml", "pi_sections.toml", "segments.toml", "specification.toml")


def path(build, cell, corner):
    return Path(build, "figures", cell, f"{corner.name}.json")


def pad_figures(build, cell, corner):
    """Driver-off capacitance of each edge in farad."""
    return padcap.measure(build, cell, corner) if measure.three_state(cell) else None


def pad_capacitance(build, cell, corner):
    return padcap.mean_capacitance(pad_figures(build, cell, corner))


def data_digests():
    return {name: runs.digest(resources.files("icpadlimits").joinpath(f"data/{name}").read_text()) for name in DATA_FILES}


def within(build, folder):
    return os.path.relpath(Path(folder).resolve(), Path(build).resolve())


def made_from(build, corner, used, **more):
    """The corner, the data files and each run's record, so that a later stage can tell whether they still hold."""
    return {"corner": dataclasses.asdict(corner), "data": data_digests(),
            "runs": {within(build, folder): record for folder, record in sorted(used.items())}, **more}


def check_made_from(build, record, corner, what, stages):
    """Refuses a record whose corner, data files or runs are not the present ones."""
    again = f"run the {stages} again"
    if not isinstance(record, dict) or not {"corner", "data", "runs"} <= set(record):
        raise CharacterisationError(f"{what} carry no record of what made them; {again}")
    present = dataclasses.asdict(corner)
    changed = [f"{key} = {record['corner'].get(key)!r} where the corner table now gives {value!r}"
               for key, value in present.items() if record["corner"].get(key) != value]
    if changed:
        raise CharacterisationError(f"{what} were made with {', '.join(changed)}; {again}")
    changed = [name for name, text in data_digests().items() if record["data"].get(name) != text]
    if changed:
        raise CharacterisationError(f"{what} were made from another {', '.join(changed)}; {again}")
    for folder, digest in record["runs"].items():
        if runs.record_digest(Path(build, folder)) != digest:
            raise CharacterisationError(f"{what} were made from an earlier run in {Path(build, folder)}; {again}")


def sources(build, cell, corner, shift):
    """(folder, deck, files) of every run that the measure stage reads."""
    found = []
    if measure.three_state(cell):
        job = padcap.charge_job(build, cell, corner)
        found.append((job[5], padcap.job_deck(job), None))
    for job in measure.arc_jobs(build, cell, corner, shift):
        found.append((job.folder, measure.deck(job), measure.job_files(job)))
    for pin in pins.input_pins(cell):
        found.append((pins.folder(build, cell, corner, pins.run_name(pin)), pins.capacitance_deck(build, cell, corner, pin), None))
    found.append((pins.folder(build, cell, corner, "drive"), pins.drive_deck(build, cell, corner), None))
    for job in toggle.current_chunks(build, cell, corner):
        text, halves = toggle.deck(job)
        found.append((job.folder, text, toggle.job_files(job, halves)))
    return found


def present_runs(build, cell, corner, shift, what):
    with runs.reading() as seen:
        for folder, deck, files in sources(build, cell, corner, shift):
            if not runs.current(folder, deck, files):
                raise CharacterisationError(f"{what} were made from runs of other inputs than the present ones ({folder}); "
                                            "run the simulate and measure stages again")
    return {within(build, folder): record for folder, record in seen.items()}


def measure_cell(build, cell, corner):
    with runs.reading() as used:
        pad = pad_figures(build, cell, corner)
        shift = padcap.mean_capacitance(pad)
        figures = {"cell": cell, "corner": corner.name, "ramp": toggle.ramp(),
                   "capacitance": {pin: pins.measure_capacitance(build, cell, corner, pin) for pin in pins.input_pins(cell)},
                   "pad_capacitance": pad,
                   "timing": {job.arc: measure.measure_job(job) for job in measure.arc_jobs(build, cell, corner, shift)},
                   "drive": pins.measure_drive(build, cell, corner),
                   "loads": toggle.measured_loads(build, cell, corner)}
    figures["made_from"] = made_from(build, corner, used)
    runs.write(path(build, cell, corner), json.dumps(figures, indent=1))
    return figures


def load(found, what, stage):
    if not found.is_file():
        raise CharacterisationError(f"no {what} under {found.parent}; run the {stage} stage")
    try:
        return json.loads(found.read_text())
    except ValueError:
        raise CharacterisationError(f"{found} is not whole; run the {stage} stage again") from None


# Figures whose runs were found to be those of the present inputs, by build, cell, corner and content. The
# limits and write stages read each figures file many times, and building every deck again each time took
# minutes of a release run.
PRESENT = set()


def read(build, cell, corner):
    found = path(build, cell, corner)
    figures = load(found, f"figures of {cell} at {corner.name}", "measure")
    what = f"the figures of {cell} at {corner.name}"
    record = figures.get("made_from")
    check_made_from(build, record, corner, what, "simulate and measure stages")
    key = (str(Path(build).resolve()), cell, json.dumps(dataclasses.asdict(corner), sort_keys=True),
           runs.digest(json.dumps(figures, sort_keys=True)))
    if key not in PRESENT:
        shift = padcap.mean_capacitance(figures.get("pad_capacitance"))
        if present_runs(build, cell, corner, shift, what) != record["runs"]:
            raise CharacterisationError(f"{what} were made from other runs than the build now holds; run the measure "
                                        "stage again")
        PRESENT.add(key)
    return figures


def file_digest(build, cell, corner):
    return runs.digest(path(build, cell, corner).read_text())
