"""Command line shared by the signoff benches."""

import argparse
import os
import sys

from .. import CharacterisationError
from . import kit


def parser(name):
    found = argparse.ArgumentParser(prog=f"python -m icpadlimits.benches.{name}")
    found.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    found.add_argument("--build", default="build")
    found.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    return found


def finish(name, args, run):
    if not args.corner or not args.folder:
        print(f"{name}: give --corner and --folder, or run under signoff", file=sys.stderr)
        return 2
    try:
        lines = run(args)
    except CharacterisationError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(name, run, argv=None):
    found = parser(name)
    found.add_argument("--cell", required=True)

    def cell_run(args):
        left = kit.left_out().get((args.cell, args.corner))
        if left:
            # Cell left out at this corner
            return [f"* {args.cell} is left out of the {args.corner} library: it misses {left['gate']} by {left['error_pct']:.2f}%"]
        return run(args.cell, kit.corner(args.corner), args.build, args.folder, os.environ.get("SIGNOFF_NETLIST"),
                   os.environ.get("SIGNOFF_HEADER"))
    return finish(name, found.parse_args(argv), cell_run)
