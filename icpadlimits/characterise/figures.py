"""Measure stage of one cell at one corner."""

import json
from pathlib import Path

from .. import CharacterisationError
from . import measure, padcap, pins, toggle


def path(build, cell, corner):
    return Path(build, "figures", cell, f"{corner.name}.json")


def pad_figures(build, cell, corner):
    """Driver-off capacitance of each edge in farad."""
    return padcap.measure(build, cell, corner) if measure.three_state(cell) else None


def pad_capacitance(build, cell, corner):
    return padcap.mean_capacitance(pad_figures(build, cell, corner))


def measure_cell(build, cell, corner):
    pad = pad_figures(build, cell, corner)
    shift = padcap.mean_capacitance(pad)
    figures = {"cell": cell, "corner": corner.name, "ramp": toggle.RAMP,
               "capacitance": {pin: pins.measure_capacitance(build, cell, corner, pin) for pin in pins.input_pins(cell)},
               "pad_capacitance": pad,
               "timing": {job.arc: measure.measure_job(job) for job in measure.arc_jobs(build, cell, corner, shift)},
               "drive": pins.measure_drive(build, cell, corner),
               "loads": toggle.measured_loads(build, cell, corner)}
    written = path(build, cell, corner)
    written.parent.mkdir(parents=True, exist_ok=True)
    written.write_text(json.dumps(figures, indent=1))
    return figures


def read(build, cell, corner):
    found = path(build, cell, corner)
    if not found.is_file():
        raise CharacterisationError(f"no figures of {cell} at {corner.name} under {build}; run the measure stage")
    return json.loads(found.read_text())
