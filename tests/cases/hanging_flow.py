"""The command line over a flow of six ngspice runs, two at a time, for the interrupt tests.

The first two decks end at once and the other four hang, since ngspice here is a shell script that notes its own
and its parent's process id in ngspice.pid and then sleeps. The only argument is the build folder.
"""

import stat
import sys
from pathlib import Path

from icpadlimits import cli, flow
from icpadlimits.spice import runs

build = Path(sys.argv[1])
build.mkdir(parents=True)
script = build / "ngspice"
script.write_text("#!/bin/sh\nif grep -q quick \"$2\"; then echo quick; exit 0; fi\necho $$ $PPID > ngspice.pid\nexec sleep 600\n")
script.chmod(script.stat().st_mode | stat.S_IEXEC)
runs.ngspice = lambda: str(script)


def simulate(number):
    runs.run(f"* {'quick' if number < 2 else 'hanging'} deck {number}\n.end\n", build / "runs" / f"job_{number}")


def run_pairs(build, pairs, stages):
    runs.pool_map(simulate, range(6))
    return {}


flow.run_pairs = run_pairs
sys.exit(cli.main(["run", "--build", str(build), "--cells", "sg13g2_IOPadOut4mA", "--corners", "tt", "--jobs", "2"]))
