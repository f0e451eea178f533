"""One-page summary of each cell's pad limits at every corner beside the kit's max_capacitance."""

import math
from pathlib import Path

from liberty.parser import parse_liberty

from .. import CharacterisationError
from ..spice import kit
from ..wire import limits

TITLE = "# Summary of the pad limits"
PREAMBLE = ("Written by icpadlimits.views.summary from the Liberty libraries of this build and the kit's sg13g2_io "
            "Liberty of the same corner. Every figure is that of the cell's pad pin. Loads in pF are the total output "
            "net capacitance, as our Liberty writes them, and the kit's max_capacitance is the value on the kit's pad "
            "pin. The rated toggle rate comes from the icpadlimits specification and is the same at every corner.")
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1 pf"}


def figure(value):
    return f"{value:#.4g}"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CharacterisationError(f"{path} is not readable Liberty: {' '.join(str(error).split())}") from error
    # Refuse other units, because the tables state pF and ns without converting.
    for key, expected in UNITS.items():
        value = library.get(key)
        found = " ".join(str(part) for part in value) if isinstance(value, list) else str(value).strip('"')
        if found.lower() != expected:
            raise CharacterisationError(f"{path}: {key} is {found}, not {expected}")
    return library


def name(group):
    return str(group.args[0]).strip('"')


def pad_pins(path, library):
    found = {}
    for cell in library.get_groups("cell"):
        if name(cell) in found:
            raise CharacterisationError(f"{path}: the library has {name(cell)} twice")
        pads = [pin for pin in cell.get_groups("pin") if name(pin) == "pad"]
        found[name(cell)] = pads[0] if len(pads) == 1 else None
    return found


def pin_figure(path, cell, pin, key):
    if pin is None:
        raise CharacterisationError(f"{path}: {cell} has no single pad pin")
    value = pin.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CharacterisationError(f"{path}: the pad pin of {cell} has no positive {key}")
    return float(value)


def our_figures(path):
    pins = pad_pins(path, read(path))
    for cell in pins:
        if cell not in kit.IO_CELLS:
            raise CharacterisationError(f"{path}: {cell} is not an output, three-state or bidirectional pad of sg13g2_io")
    return {cell: (pin_figure(path, cell, pin, "max_capacitance"), pin_figure(path, cell, pin, "max_transition"))
            for cell, pin in pins.items()}


def kit_figures(corner, cells):
    """The kit's max_capacitance in pF of each cell at the corner, or None where the kit ships no table."""
    if not corner.kit_table:
        return {cell: None for cell in cells}
    path = kit.io_liberty(corner.kit_table)
    pins = pad_pins(path, read(path))
    for cell in cells:
        if cell not in pins:
            raise CharacterisationError(f"{path}: the kit library has no cell {cell}")
    return {cell: pin_figure(path, cell, pins[cell], "max_capacitance") for cell in cells}


def left_out_entry(entry):
    return f"left out ({entry['gate']}, {entry['error_pct']:.2f}%)"


def table(heading, corners, rows):
    lines = [heading, "", "| Cell | " + " | ".join(corners) + " |", "|---|" + "---:|" * len(corners)]
    lines += [f"| {cell} | " + " | ".join(entries) + " |" for cell, entries in rows.items()]
    return lines + [""]


def summary_report(libraries):
    # Figures of each corner
    ours = {corner: our_figures(path) for corner, path in libraries.items()}
    left = {(cell, corner): entry for (cell, corner_name), entry in kit.left_out().items()
            for corner in libraries if corner.name == corner_name}
    cells = [cell for cell in kit.IO_CELLS
             if any(cell in found for found in ours.values()) or any(cell == pair[0] for pair in left)]
    theirs = {corner: kit_figures(corner, cells) for corner in libraries}

    # One entry a cell and corner
    capacitance, transition = {}, {}
    not_run = shown_left_out = False
    for cell in cells:
        capacitance[cell], transition[cell] = [], []
        for corner in libraries:
            kit_entry = "none" if theirs[corner][cell] is None else figure(theirs[corner][cell])
            if cell in ours[corner]:
                mine, transition_entry = (figure(value) for value in ours[corner][cell])
            elif (cell, corner) in left:
                mine = transition_entry = left_out_entry(left[(cell, corner)])
                shown_left_out = True
            else:
                mine = transition_entry = "not run"
                not_run = True
            capacitance[cell].append(f"{mine} / {kit_entry}")
            transition[cell].append(transition_entry)

    # Tables and their notes
    corner_names = [corner.name for corner in libraries]
    lines = [TITLE, "", PREAMBLE, ""]
    lines += table("## max_capacitance (pF), ours / kit", [f"{corner_name} (pF)" for corner_name in corner_names], capacitance)
    without_kit = [corner.name for corner in libraries if not corner.kit_table]
    if without_kit:
        listed = " and ".join([", ".join(without_kit[:-1]), without_kit[-1]] if len(without_kit) > 1 else without_kit)
        lines += [f"The kit ships no sg13g2_io table at {listed}, so its entry there is none.", ""]
    if shown_left_out:
        lines += ["A cell that is left out misses the named accuracy gate of icpadlimits/data/left_out.toml at that corner "
                  "by the error given, so its library does not hold it.", ""]
    if not_run:
        lines += ["A cell whose entry is not run was not characterised for that corner's library in this build.", ""]
    lines += table("## max_transition (ns), ours", [f"{corner_name} (ns)" for corner_name in corner_names], transition)
    rates = {cell: [figure(limits.rated_toggle_rate(cell) * 1e-6)] for cell in cells}
    lines += table("## Rated toggle rate (toggles per us)", ["all corners (toggles per us)"], rates)
    return "\n".join(lines)
