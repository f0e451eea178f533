"""Prints a build's ngspice CPU seconds by cell, corner and kind of run."""

import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

from icpadlimits.spice import runs

KINDS = ("arc tables", "toggle runs", "max_capacitance search", "table entries", "pins and drive")


def kind(name):
    if name.startswith("arc_"):
        return "arc tables"
    if name.startswith("toggle_") or name == "at_max_capacitance":
        return "toggle runs"
    if name.startswith(("direct_average", "direct_rms")):
        return "table entries"
    if name.startswith("direct_"):
        return "max_capacitance search"
    return "pins and drive"


def collect(build):
    found, missing = defaultdict(lambda: dict.fromkeys(KINDS, 0.0)), []
    for record in sorted(Path(build, "runs").glob(f"*/*/*/{runs.RECORD}")):
        folder = record.parent
        usage = folder / runs.USAGE
        if not usage.is_file():
            missing.append(folder)
            continue
        cell, corner = folder.parent.parent.name, folder.parent.name
        found[(cell, corner)][kind(folder.name)] += json.loads(usage.read_text())["cpu_seconds"]
    return found, missing


def table(found, corners):
    lines = ["| Cell | Corner | " + " | ".join(KINDS) + " | All |", "|---|---|" + "---:|" * (len(KINDS) + 1)]
    order = {name: k for k, name in enumerate(corners)}
    for (cell, corner), seconds in sorted(found.items(), key=lambda item: (order.get(item[0][1], len(order)), item[0][0])):
        lines.append(f"| {cell} | {corner} | " + " | ".join(f"{seconds[name]:.0f}" for name in KINDS)
                     + f" | {sum(seconds.values()):.0f} |")
    totals = {name: sum(seconds[name] for seconds in found.values()) for name in KINDS}
    lines.append("| all | all | " + " | ".join(f"{totals[name]:.0f}" for name in KINDS) + f" | {sum(totals.values()):.0f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs", "tt_1p5", "ss_1p35", "ff_1p65"])
    args = parser.parse_args(argv)
    found, missing = collect(args.build)
    if missing or not found:
        print(f"run_times: {len(missing)} run folders hold no usage record, for example {missing[0]}" if missing
              else f"run_times: no complete run under {args.build}", file=sys.stderr)
        return 1
    print("\n".join(table(found, args.corners)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
