"""Writes the signoff configurations of CI's sample and of the release run."""

import argparse
import sys
from pathlib import Path

from icpadlimits.spice import kit
from icpadlimits.characterise import measure
from icpadlimits.benches import paths, reference

ROOT = Path(__file__).resolve().parent.parent
ALL_CELLS = list(kit.IO_CELLS)
ALL_CORNERS = ["tt", "ss", "ff", "sf", "fs", "tt_1p5", "ss_1p35", "ff_1p65"]
FAULTS = [("rms_returns_average", "tests/test_currents.py::test_pulse_train_average_and_rms"),
          ("branches_exchanged", "tests/test_segments.py::test_segment_map_matches_the_gds"),
          ("width_halved", "tests/test_segments.py::test_widths_match_the_polygons")]
# Faults that a spec row catches
SPEC_FAULTS = [("spef_resistance_unit", "timed_path_out")]

# CI signs off a fixed sample of the release set, because the whole set takes hours.
# Each configuration holds only cells that it judges at all of its corners, because signoff judges every cell at every corner.
CONFIGURATIONS = {
    "icpads": {"about": "CI's sample: one pad of each kind at tt",
               "cells": ["sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"], "corners": ["tt"],
               "build": "build", "faults": True},
    "icpads_corners": {"about": "CI's sample: the weakest bidirectional pad at the seven other corners",
                       "cells": ["sg13g2_IOPadInOut4mA"], "corners": [name for name in ALL_CORNERS if name != "tt"],
                       "build": "build", "faults": False},
    "icpads_release": {"about": "the release run: every pad at every corner", "cells": ALL_CELLS, "corners": ALL_CORNERS,
                       "build": "build-release", "faults": True},
}
SAMPLE = ("icpads", "icpads_corners")
# Sample files of a corner
# We leave reports/segments_CORNER.csv out, because it holds every segment at every load.
SAMPLE_FILES = ("lib/sg13g2_io_pads_{corner}.lib", "reports/limits_{corner}.md", "reports/drive_{corner}.md",
                "reports/segments_max_capacitance_{corner}.csv")
SAMPLE_WHOLE = ("reports/accuracy.md", "reports/summary.md")
TIMED_PATHS = "tests/cases/timed_paths.toml"
TIMED_PATH_ABOUT = {
    "out": "worst arrival error of OpenSTA against ngspice over a stdcell, a Metal2 and Metal3 wire in SPEF, c2p to pad "
           "and a board load of 5 pF and of 0.9 times max_capacitance, both edges",
    "enable": "worst arrival error of OpenSTA against ngspice over a stdcell, a Metal2 and Metal3 wire in SPEF, c2p_en to "
              "pad and a board load of 5 pF and of 0.9 times max_capacitance, the pad enabled to either rail",
    "in": "worst arrival error of OpenSTA against ngspice over a board edge on the pad, pad to p2c, a Metal2 wire in SPEF "
          "and a stdcell, both edges",
}

SPECS = {
    "playback": [
        ("playback_error", "playback_worst_error_pct", "max = 5", "%",
         "worst distance from 1 of the most used limit at the toggle-rate index midpoints, at the table's interpolated rate"),
        ("max_capacitance_passes", "max_capacitance_passes", "min = 1", None,
         "a run at max_capacitance and the rated toggle rate meets every segment limit and settles"),
        ("above_max_capacitance_fails", "above_max_capacitance_fails", "min = 1", None,
         "a run 5% above max_capacitance at the rated toggle rate misses a limit"),
        ("max_transition", "max_transition_error_pct", "max = 5", "%",
         "the written max_transition, from the toggle run at max_capacitance, against the transition tables there"),
    ],
    "untimed": [
        ("untimed_arcs", "untimed_worst_use", "max = 1", None,
         "the worst table error of the disable{p2c}, c2p and enable arcs at points between the grid and one grid point, "
         "with the pad loaded by the index less its pin capacitance, as a share of 5% or 2 ps, whichever is larger"),
        ("untimed_p2c_slews", "pad_p2c_slews_worst_use", "max = 1", None,
         "the worst table error of the pad-to-p2c arc at the middle of every slew interval, in the first and the last "
         "load interval, as a share of 5% or 2 ps, whichever is larger"),
    ],
    "padcap": [
        ("pad_capacitance", "pad_capacitance_error_pct", "max = 5", "%",
         "driver-off pad capacitance, charge over swing against the small-signal capacitance averaged over the swing"),
    ],
}
BENCH_NAMES = {"playback": "playback", "untimed": "untimed", "padcap": "pad_capacitance"}
# Rows that only a cell with this pin has
ROW_PINS = {"untimed_p2c_slews": "p2c"}


def quoted(values):
    return "[" + ", ".join(f'"{value}"' for value in values) + "]"


def corner_block(name, build):
    corner = kit.corner(name)
    return ["[[corner]]", f'name = "{name}"', f'process = "{corner.process}"', f"vdd = {corner.vdd:g}",
            f"temp = {corner.temp:g}", f'res = "{corner.res}"', f'cap = "{corner.cap}"', f"params = {{vddio = {corner.iovdd:g}}}",
            f'lib = ["{build}/lib/sg13g2_io_pads_{name}.lib"]', ""]


def kit_median_block(corners, build):
    compared = [name for name in corners if name in reference.MEDIAN_CORNERS]
    lines = ["[[bench]]", 'name = "kit_median"', f'command = ".venv/bin/python -m icpadlimits.benches.reference --build {build}"', "",
             "[[spec]]", 'name = "kit_median"', 'figure = "kit_median.kit_median_error_pct"', "max = 25", 'unit = "%"']
    if compared != corners:
        if not compared:
            raise ValueError("a configuration needs a corner with the kit's tables for its kit median")
        left = [name for name in corners if name not in compared]
        lines += [f"corners = {quoted(compared)}",
                  f'reason = "the kit ships no sg13g2_io tables at {" and ".join(left)}, so the bench compares nothing there"']
    return lines + ['about = "median relative error of our c2p-to-pad, enable and pad-to-p2c delay and transition entries '
                    'against the kit\'s, at the kit\'s index points, plain netlist; disable arcs left out"', ""]


def spec_lines(name, figure, bound, unit, about, corners=None, reason=None):
    lines = ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', bound] + ([f'unit = "{unit}"'] if unit else [])
    if corners is not None:
        lines += [f"corners = {quoted(corners)}", f'reason = "{reason}"']
    return lines + [f'about = "{about}"', ""]


def timed_path_blocks(cells, corners, build):
    timed = [name for name in corners if kit.corner(name).stdcell_table]
    if not timed:
        raise ValueError("a configuration needs a corner with the kit's stdcell Liberty for its timed paths")
    left = [name for name in corners if name not in timed]
    named = (timed, f"the kit ships no stdcell Liberty at {' and '.join(left)}, so no path is timed there; timed paths "
             "there wait for our own Liberty of the stdcell clock drivers") if left else (None, None)
    kinds = sorted({kind for cell in cells for kind in paths.kinds_of(cell)}, key=paths.KINDS.index)
    lines = ["[[bench]]", 'name = "timed_paths"',
             f'command = ".venv/bin/python -m icpadlimits.benches.paths --paths {TIMED_PATHS} --build {build}"', ""]
    for kind in kinds:
        lines += spec_lines(f"timed_path_{kind}", f"timed_paths.{kind}_path_worst_error_pct", "max = 10", "%",
                            TIMED_PATH_ABOUT[kind], *named)
    lines += spec_lines("sdf_iopath", "timed_paths.sdf_iopath_error_pct", "max = 0.5", "%",
                        "the pad's c2p IOPATH in the SDF that OpenSTA writes for the first out path, against our tables "
                        "looked up at that path's c2p slews and load", *named)
    lines += spec_lines("opensta_reads_spef_sdf", "timed_paths.opensta_clean", "min = 1", None,
                        "OpenSTA reads our Liberty, the kit's stdcell Liberty, our SPEF of each path and the SDF that "
                        "it wrote back, with no warning or error", *named)
    return lines


def mapping_block(corners, build):
    return ["[[bench]]", 'name = "mapping"',
            f'command = ".venv/bin/python -m icpadlimits.benches.mapping --build {build} --corners {" ".join(corners)}"',
            'no_corners = "the bench simulates nothing: it maps the library of the corner that signoff names, or of '
            "every corner of the configuration where it names none, each with the kit's stdcells of its nearest "
            'corner"', ""] + \
        spec_lines("library_mapped", "mapping.mapping_passes", "min = 1", None,
                   "Yosys maps a pad ring of the library's own cells with the kit's stdcells of the nearest corner, and "
                   "OpenSTA links and times it, with no warning or error")


def cell_blocks(cell, build, corners):
    short = cell.removeprefix("sg13g2_IOPad").lower()
    kinds = ["playback"] + (["untimed", "padcap"] if measure.three_state(cell) else [])
    models = kit.left_out()
    kept = [name for name in corners if (cell, name) not in models]
    named = ""
    if kept != corners:
        left = [name for name in corners if name not in kept]
        named = (f"corners = {quoted(kept)}\nreason = \"{cell} is left out of the {' and '.join(left)} library, where it "
                 f"misses {' and '.join(sorted({models[cell, name]['gate'] for name in left}))} (signoff/pending)\"")
    lines = []
    for kind in kinds:
        bench = f"{BENCH_NAMES[kind]}_{short}"
        lines += ["[[bench]]", f'name = "{bench}"', f'cell = "{cell}"',
                  f'command = ".venv/bin/python -m icpadlimits.benches.{BENCH_NAMES[kind]} --cell {cell} --build {build}"', ""]
        for name, figure, bound, unit, about in SPECS[kind]:
            if name in ROW_PINS and ROW_PINS[name] not in kit.ports(cell):
                continue
            about = about.format(p2c=" and pad-to-p2c" if "p2c" in kit.ports(cell) else "")
            lines += ["[[spec]]", f'name = "{name}_{short}"', f'figure = "{bench}.{figure}"', bound]
            lines += [f'unit = "{unit}"'] if unit else []
            lines += [named] if named else []
            lines += [f'about = "{about}"', ""]
    return lines


def sample_committed(built):
    folder, name = built.split("/", 1)
    return f"{folder}/sample/{name}"


def rebuilt_blocks(name, corners, build):
    """Only the first sample configuration names the accuracy and summary reports, because they cover every corner of the build."""
    files = [pattern.format(corner=corner) for corner in corners for pattern in SAMPLE_FILES]
    files += list(SAMPLE_WHOLE) if name == SAMPLE[0] else []
    lines = ["# The release run writes these files of the sample build beside its own (tools/release.py)."]
    for built in files:
        lines += ["[[rebuilt]]", f'committed = "{sample_committed(built)}"', f'built = "{build}/{built}"', ""]
    return lines


def configuration(name):
    spec = CONFIGURATIONS[name]
    build, corners = spec["build"], spec["corners"]
    lines = [f"# Sign-off of the icpadlimits Liberty, {spec['about']}. Written by tools/signoff_configs.py; do not edit,",
             "# rerun it. signoff re-simulates what it can, and our own benches judge the rest.",
             'kind = "models"', 'kit = "ihp-sg13g2"', ""]
    for corner in corners:
        lines += corner_block(corner, build)
    lines += ["[library]", f"cells = {quoted(spec['cells'])}", f'netlist = "{build}/netlists/sg13g2_io_pads.sp"',
              'bias = {iovdd = "vddio", iovss = "0"}', ""]
    lines += kit_median_block(corners, build)
    lines += timed_path_blocks(spec["cells"], corners, build)
    lines += mapping_block(corners, build)
    for cell in spec["cells"]:
        lines += cell_blocks(cell, build, corners)
    if name in SAMPLE:
        lines += rebuilt_blocks(name, corners, build)
    if spec["faults"]:
        lines.append("# Planted faults: each patch is a deliberate bug, and the named test or spec row must fail on the patched copy.")
        for fault, test in FAULTS:
            lines += ["[[fault]]", f'name = "{fault}"', f'patch = "tests/faults/{fault}.patch"',
                      f'command = ".venv/bin/python -m pytest -q -p no:cacheprovider {test}"', 'says = "failed"', ""]
        for fault, row in SPEC_FAULTS:
            lines += ["[[fault]]", f'name = "{fault}"', f'patch = "tests/faults/{fault}.patch"', f'fails = "spec:{row}"', ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare with the committed files and write nothing")
    args = parser.parse_args(argv)
    stale = [str(path.relative_to(ROOT)) for path in sorted((ROOT / "signoff").glob("*.toml"))
             if path.stem not in CONFIGURATIONS] if args.check else []
    for name in CONFIGURATIONS:
        path = ROOT / "signoff" / f"{name}.toml"
        text = configuration(name)
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(str(path.relative_to(ROOT)))
        else:
            path.write_text(text)
    if stale:
        print(f"signoff_configs: out of step with the generator: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
