"""Command line of icpadlimits."""

import argparse
import contextlib
import signal
import sys
from importlib import resources
from pathlib import Path

from . import CharacterisationError, config, flow
from .spice import kit, runs
from .wire import limits

DESCRIPTION = ("Characterises the output, three-state and bidirectional pads of the IHP SG13G2 I/O library with "
               "ngspice and writes, for each corner, a Liberty library with timing, pin capacitance, max_capacitance, "
               "max_transition and electromigration toggle-rate tables, and reports of the limits and of the current "
               "in every wire segment.")


def default_run():
    path = Path(str(resources.files("icpadlimits").joinpath("data/default_run.toml")))
    return config.check_run(config.read_toml(path), path, kit.IO_CELLS, list(kit.corners()))


def parser(defaults, corner_names):
    top = argparse.ArgumentParser(prog="icpadlimits", description=DESCRIPTION)
    sub = top.add_subparsers(dest="command", required=True, metavar="COMMAND")
    run = sub.add_parser("run", help="characterise pads and write Liberty and reports", description=DESCRIPTION)
    run.add_argument("--cells", nargs="+", action="append", metavar="CELL",
                     help=f"cells to characterise, each once, from: {', '.join(kit.IO_CELLS)} (default: all nine)")
    run.add_argument("--corners", nargs="+", action="append", metavar="CORNER",
                     help=f"corners of icpadlimits/data/corners.toml, each once, from: {', '.join(corner_names)} "
                          f"(default: {' '.join(defaults['corners'])})")
    run.add_argument("--configs", nargs="+", action="append", metavar="TOML",
                     help="signoff configurations whose cells to characterise at their corners, in place of --cells and --corners")
    run.add_argument("--build", default="build", metavar="DIR",
                     help="build folder; its run folders are reused where their inputs are unchanged (default: build)")
    run.add_argument("--stages", nargs="+", action="append", metavar="STAGE",
                     help=f"stages to run, each once, from: {', '.join(flow.STAGES)} (default: all, in that order)")
    run.add_argument("--jobs", type=int, default=runs.pool_size(), metavar="N",
                     help=f"ngspice runs side by side, one a core (default: the {runs.pool_size()} cores this process may use)")
    return top


REPEATABLE = ("cells", "corners", "configs", "stages")


def once(args):
    """Each list option given at most once, since a second would replace the first without a word."""
    for option in REPEATABLE:
        given = getattr(args, option)
        if given is not None and len(given) > 1:
            raise CharacterisationError(f"--{option} is given {len(given)} times; give it once with all its values")
        setattr(args, option, given[0] if given else None)


@contextlib.contextmanager
def signals_interrupt():
    """SIGINT and SIGTERM raise KeyboardInterrupt, so that a pool ends its workers; yields the numbers caught.

    After the first signal both are ignored, so that a second Ctrl-C cannot break off the clean-up.
    A signal that this process was started to ignore, as a background job of a script is, stays ignored.
    """
    caught = []

    def interrupt(number, frame):
        caught.append(number)
        for each in earlier:
            signal.signal(each, signal.SIG_IGN)
        raise KeyboardInterrupt

    earlier = {number: signal.getsignal(number) for number in (signal.SIGINT, signal.SIGTERM)
               if signal.getsignal(number) != signal.SIG_IGN}
    for number in earlier:
        signal.signal(number, interrupt)
    try:
        yield caught
    finally:
        for number, handler in earlier.items():
            signal.signal(number, handler)


def main(argv=None):
    try:
        limits.specification()
        defaults = default_run()
        corner_table = kit.corners()
    except CharacterisationError as error:
        print(f"icpadlimits: {error}", file=sys.stderr)
        return 1
    args = parser(defaults, list(corner_table)).parse_args(argv)
    with signals_interrupt() as caught:
        try:
            once(args)
            if args.jobs < 1:
                raise CharacterisationError(f"--jobs must be 1 or more, not {args.jobs}")
            if args.configs:
                if args.cells is not None or args.corners is not None:
                    raise CharacterisationError("give --configs, or --cells and --corners, not both")
                pairs = [pair for path in args.configs for pair in config.signoff_pairs(path, kit.IO_CELLS, list(corner_table))]
            else:
                cells, corners = args.cells or defaults["cells"], args.corners or defaults["corners"]
                config.check_names("cell", cells, kit.IO_CELLS)
                config.check_names("corner", corners, list(corner_table))
                pairs = [(cell, name) for name in corners for cell in cells]
            args.stages = args.stages or list(flow.STAGES)
            config.check_names("stage", args.stages, flow.STAGES)
            runs.WORKERS, runs.PROGRESS = args.jobs, True
            stages = [stage for stage in flow.STAGES if stage in args.stages]
            times = flow.run_pairs(args.build, [(cell, corner_table[name]) for cell, name in pairs], stages)
        except CharacterisationError as error:
            print(f"icpadlimits: {error}", file=sys.stderr)
            return 1
        except OSError as error:
            print(f"icpadlimits: {runs.system_text(error)}", file=sys.stderr)
            return 1
        except KeyboardInterrupt as stop:
            number = caught[0] if caught else signal.SIGINT
            left = f"; {stop}" if isinstance(stop, runs.Interrupted) else ""
            print(f"icpadlimits: interrupted by {signal.Signals(number).name}{left}", file=sys.stderr)
            return 128 + number
    for stage, seconds in times.items():
        print(f"{stage}: {seconds:.1f} s")
    if "write" in stages:
        written = [relative for name in dict.fromkeys(name for _, name in pairs)
                   for relative in flow.output_paths(corner_table[name]).values()]
        print(f"written under {args.build}: {', '.join(map(str, written + [flow.ACCURACY, flow.SUMMARY]))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
