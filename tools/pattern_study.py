"""Writes reports/pattern_study.md from direct runs of unequal and fast data patterns."""

import argparse
import json
import sys
from pathlib import Path

from icpadlimits.spice import kit
from icpadlimits.wire import limits, segments
from icpadlimits.characterise import toggle

CELL = "sg13g2_IOPadOut4mA"
CORNER = "tt"
UNEQUAL_DUTY = 0.25


def study(build):
    result = json.loads(Path(build, "limits", CELL, f"{CORNER}.json").read_text())
    load, rated = result["max_capacitance"], result["rated_toggle_rate"]
    cell_segs, corner = segments.cell_segments(CELL), kit.corner(CORNER)
    rows = []
    for name, duty in (("square wave", 0.5), ("half periods of 0.5 and 1.5 times", UNEQUAL_DUTY)):
        run = toggle.direct_run(build, CELL, corner, load, rated, f"pattern_{int(100 * duty):02d}", periods=4, duty=duty)
        for current_type in limits.CURRENT_TYPES:
            use, binding = limits.table_use(run, cell_segs, corner, current_type)
            figures = run["segments"][binding]
            rows.append((name, current_type, binding, abs(figures["average"]), figures["rms"], use, run["pad_low"], run["pad_high"]))
    return load, rated, rows


FAST_CELL = "sg13g2_IOPadOut16mA"
FAST_LOAD = 1e-12
FAST_RATES = (650e6, 900e6, 1204e6, 2400e6)


def above_settling(build):
    cell_segs, corner = segments.cell_segments(FAST_CELL), kit.corner(CORNER)
    rows = []
    for rate in FAST_RATES:
        run = toggle.direct_run(build, FAST_CELL, corner, FAST_LOAD, rate, f"fast_{int(rate * 1e-6)}", periods=4)
        use, binding = limits.table_use(run, cell_segs, corner, "average")
        rows.append((rate, binding, use, run["pad_low"], run["pad_high"]))
    return rows


def swing_notes(rows, rail):
    """A pattern whose pad stays short of 10% of either rail does not carry full edges at this load."""
    notes = []
    for name in dict.fromkeys(row[0] for row in rows):
        low, high = next((row[6], row[7]) for row in rows if row[0] == name)
        if high < 0.9 * rail or low > 0.1 * rail:
            notes.append(f"With the {name}, the pad stays between {low:.3f} V and {high:.3f} V and does not come "
                         f"within 10% of both rails ({0.1 * rail:.3g} V and {0.9 * rail:.3g} V of the {rail:g} V swing), because "
                         "its shortest half period ends before the pad settles. Its edges are cut short, so their use here is not that of full edges, "
                         "and a design that needs full edges in this pattern at this load must toggle more slowly.")
        else:
            notes.append(f"With the {name}, the pad comes to within 10% of both rails ({low:.3f} V and {high:.3f} V).")
    return [" ".join(notes)]


def report(load, rated, rows, fast_rows):
    lines = ["# Data pattern at max_capacitance", "",
             f"Written by tools/pattern_study.py from its own direct runs on the wired netlist of the build. {CELL} at {CORNER} drives "
             f"{load * 1e12:.4g} pF, its max_capacitance, at its rated {rated * 1e-6:g} toggles per us, once as a square "
             "wave and once with high and low levels that alternate between 0.5 and 1.5 times the square wave's half "
             "period, which has the same average toggle rate. Each run lasts four periods and is measured over its last.", "",
             "| Pattern | Current type | Most used segment | Average (mA) | RMS (mA) | Use | Pad low (V) | Pad high (V) |",
             "|---|---|---|---:|---:|---:|---:|---:|"]
    for name, current_type, binding, average, rms, use, low, high in rows:
        lines.append(f"| {name} | {current_type} | {binding} | {average * 1e3:.4g} | {rms * 1e3:.4g} | {use:.4f} | {low:.3f} | {high:.3f} |")
    square = {row[1]: row[5] for row in rows if row[0] == "square wave"}
    unequal = {row[1]: row[5] for row in rows if row[0] != "square wave"}
    verdict = all(unequal[key] <= square[key] for key in square)
    lines += ["", "The square wave carries the higher use of both current types." if verdict else
              "The unequal pattern carries a higher use than the square wave in at least one current type."]
    lines += [""] + swing_notes(rows, kit.corner(CORNER).iovdd) + ["",
              "## Above the settling rate", "",
              f"{FAST_CELL} at {CORNER} drives {FAST_LOAD * 1e12:g} pF with square waves at rates above its settling rate, "
              "each run four periods long and measured over its last.", "",
              "| Toggle rate (toggles per us) | Most used unidirectional segment | Use | Pad low (V) | Pad high (V) |",
              "|---:|---|---:|---:|---:|"]
    lines += [f"| {rate * 1e-6:g} | {binding} | {use:.3f} | {low:.3f} | {high:.3f} |" for rate, binding, use, low, high in fast_rows]
    return lines + [""], verdict


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="reports/pattern_study.md")
    args = parser.parse_args(argv)
    lines, verdict = report(*study(args.build), above_settling(args.build))
    Path(args.out).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
