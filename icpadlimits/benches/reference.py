"""Our delay and slew tables against the kit's sg13g2_io tables of the same corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import CharacterisationError
from ..spice import kit

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}
MEDIAN_CORNERS = ("tt", "ss", "ff", "tt_1p5", "ss_1p35", "ff_1p65")
# Leave disable arcs out, because the kit's follow another definition (icpadlimits method, section Three-state arcs).
COMPARED = ("combinational", "three_state_enable")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no Liberty file {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise CharacterisationError(f"{path} is not readable Liberty: {error}") from error


def cell_names(library):
    return [str(group.args[0]).strip('"') for group in library.get_groups("cell")]


def cell_group(library, cell):
    """We search the cells ourselves, because liberty-parser asserts where the cell is missing."""
    found = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(found) != 1:
        raise CharacterisationError(f"the library has no cell {cell}" if not found else f"the library has {cell} twice")
    return found[0]


def arcs(library, cell):
    group = cell_group(library, cell)
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing.get("timing_type", "combinational")).strip('"')
            if kind not in COMPARED:
                continue
            for name in TABLES:
                table = timing.get_group(name)
                if table is not None:
                    found[(related, str(pin.args[0]).strip('"'), name, kind)] = (
                        table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values"))
    return found


def compare(ours, theirs, cells):
    rows = []
    for cell in cells:
        mine, kits = arcs(ours, cell), arcs(theirs, cell)
        if not mine:
            raise CharacterisationError(f"our library has no timing tables for {cell}")
        for key, (slews, loads, values) in mine.items():
            if key not in kits:
                raise CharacterisationError(f"the kit has no {key[3]} {key[2]} table from {key[0]} to {key[1]} of {cell}")
            kit_slews, kit_loads, kit_values = kits[key]
            for i, slew in enumerate(kit_slews):
                for j, load in enumerate(kit_loads):
                    row = np.flatnonzero(np.isclose(slews, slew, rtol=1e-9))
                    column = np.flatnonzero(np.isclose(loads, load, rtol=1e-9))
                    if not len(row) or not len(column):
                        raise CharacterisationError(f"our {key[2]} table of {cell} lacks the kit's point {slew} ns, {load} pF")
                    value, reference = values[row[0], column[0]], kit_values[i, j]
                    error = value / reference - 1
                    rows.append((cell, key[2], slew, load, value, reference, abs(error), f"{key[0]} to {key[1]}, {key[3]}", error))
    return rows


def median(rows):
    if not rows:
        raise CharacterisationError("nothing was compared")
    return float(np.median([row[6] for row in rows]))


def signed_median(rows):
    if not rows:
        raise CharacterisationError("nothing was compared")
    return float(np.median([row[8] for row in rows]))


def worst(rows):
    """Ties go to the first entry, so the pick does not depend on how equal errors are ordered after it."""
    if not rows:
        raise CharacterisationError("nothing was compared")
    return max(rows, key=lambda row: row[6])


def entry_text(row):
    return f"{100 * row[8]:+.1f}% in {row[1]} at {row[2]:g} ns, {row[3]:g} pF (ours {row[4]:.4g} ns, kit {row[5]:.4g} ns)"


def kit_library(corner, kit_name=kit.KIT):
    if not corner.kit_table:
        raise CharacterisationError(f"the kit ships no sg13g2_io table for corner {corner.name}, so no median can be taken there")
    # Check the kit's folder first, so that a missing kit is not reported as a wrong kit_table.
    kit.kit_path("libs.ref", "sg13g2_io", "lib", kit=kit_name)
    try:
        return kit.io_liberty(corner.kit_table, kit=kit_name)
    except CharacterisationError as error:
        raise CharacterisationError(f"{kit.corners_path()}: corner {corner.name}: kit_table = {corner.kit_table!r} "
                                    f"names no kit table: {error}") from None


def kit_libraries(corners, kit_name=kit.KIT):
    """The kit's sg13g2_io Liberty of each corner that names one, by corner name."""
    return {corner.name: kit_library(corner, kit_name) for corner in corners if corner.kit_table}


def summary(rows):
    lines = ["| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) "
             "| Transition signed median (%) | Worst entry | Entries |", "|---|---|---:|---:|---:|---:|---|---:|"]
    for cell, arc in sorted({(row[0], row[7]) for row in rows}):
        mine = [row for row in rows if row[0] == cell and row[7] == arc]
        delay = [row for row in mine if KINDS[row[1]] == "delay"]
        transition = [row for row in mine if KINDS[row[1]] == "transition"]
        lines.append(f"| {cell} | {arc} | {100 * median(delay):.2f} | {100 * signed_median(delay):+.2f} "
                     f"| {100 * median(transition):.2f} | {100 * signed_median(transition):+.2f} | {entry_text(worst(mine))} "
                     f"| {len(mine)} |")
    return lines


def accuracy_report(libraries):
    # Title and preamble
    lines = ["# Accuracy against the kit", "",
             "Written by icpadlimits.benches.reference from the Liberty of this build and the kit's sg13g2_io Liberty of the same "
             "corner. Each entry of our delay and transition tables of the c2p-to-pad, enable and pad-to-p2c arcs is compared "
             "with the kit's at the kit's index points, on the plain netlist. Disable arcs stay out, because the kit's follow "
             "another definition. An entry's error is ours over the kit's less 1, so a positive error is slower than the kit. "
             "The gated figure is the median of the unsigned error over a corner, and its bound is 25%. The signed median "
             "gives the side, and the worst entry the largest unsigned error with its sign, table, input slew, load and both "
             "values. A kit delay near zero, as on pad-to-p2c arcs with slow pad edges, makes a large relative error of a "
             "few ps, which the median passes over. "
             "The committed copy comes from the release run that reports/release.md names.", ""]

    # One section a corner
    kit_files = kit_libraries(libraries)
    for corner, path in libraries.items():
        if not corner.kit_table:
            lines += [f"## {corner.name}", "", f"The kit ships no sg13g2_io table for {corner.name}, so nothing is compared.", ""]
            continue
        ours = read(path)
        theirs = read(kit_files[corner.name])
        rows = compare(ours, theirs, cell_names(ours))
        top = worst(rows)
        lines += [f"## {corner.name} against sg13g2_io_{corner.kit_table}", ""] + summary(rows)
        lines += ["", f"Median over all {len(rows)} entries: {100 * median(rows):.2f}%, signed median "
                  f"{100 * signed_median(rows):+.2f}%. Worst entry: {top[0]}, {top[7]}, {entry_text(top)}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icpadlimits.benches.reference")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    try:
        if not args.corner:
            raise CharacterisationError("give --corner, or run under signoff")
        corner = kit.corner(args.corner)
        if corner.name not in MEDIAN_CORNERS and not corner.kit_table:
            # Judge nothing here, because the spec row names only the corners of the kit's tables.
            print(f"* the kit ships no sg13g2_io tables at {corner.name}; no kit median is taken there")
            return 0
        theirs = read(kit_library(corner, args.kit))
        ours = read(Path(args.build, "lib", f"sg13g2_io_pads_{args.corner}.lib"))
        cells = cell_names(ours)
        rows = compare(ours, theirs, cells)
    except CharacterisationError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    for line in summary(rows):
        print(f"* {line}")
    print(f"kit_median_error_pct = {100 * median(rows):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
