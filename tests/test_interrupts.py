"""Signals to the flow: its workers and their ngspice end with it, and an interrupt ends in one line."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from icpadlimits.spice import runs

FLOW = Path(__file__).parent / "cases" / "hanging_flow.py"
# A safety net only: each wait ends as soon as what it waits for happens.
PATIENCE = 60


def ended(pid):
    """A zombie counts as ended, since the first process of a container may not reap orphans."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] == "Z"
    except FileNotFoundError:
        return True


def wait_for(condition, what):
    deadline = time.monotonic() + PATIENCE
    while not condition():
        assert time.monotonic() < deadline, f"{what} within {PATIENCE} s"
        time.sleep(0.05)


def noted(build):
    lines = [path.read_text().split() for path in sorted(build.glob("runs/job_*/ngspice.pid"))]
    return [[int(number) for number in line] for line in lines if len(line) == 2]


@pytest.fixture
def hanging(tmp_path):
    """The flow, in a session of its own, once both workers run a hanging ngspice; the pids of those and of the workers."""
    build = tmp_path / "build"
    # Give the flow SIGINT's default action, because a runner started as a background job without job control
    # passes SIGINT on ignored, and Python then installs no handler for it.
    flow = subprocess.Popen([sys.executable, str(FLOW), str(build)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, start_new_session=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    started = []
    try:
        wait_for(lambda: len(noted(build)) == 2 or flow.poll() is not None, "two hanging ngspice start")
        started = noted(build)
        assert len(started) == 2, flow.communicate()
        yield flow, [ngspice for ngspice, _ in started], [worker for _, worker in started]
    finally:
        for pid in [pid for pair in started for pid in pair]:
            if not ended(pid):
                os.kill(pid, signal.SIGKILL)
        if flow.poll() is None:
            os.killpg(flow.pid, signal.SIGKILL)
        flow.communicate()


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGKILL])
def test_the_workers_and_their_ngspice_end_with_the_flow(hanging, number):
    flow, ngspice, workers = hanging
    os.kill(flow.pid, number)
    flow.wait(timeout=PATIENCE)
    wait_for(lambda: all(ended(pid) for pid in ngspice + workers), "the workers and ngspice end")


def test_an_interrupt_ends_in_one_line_and_leaves_no_run_that_looks_complete(hanging, tmp_path):
    flow, _, _ = hanging
    # Send SIGINT to the whole session, as Ctrl-C at a terminal does
    os.killpg(flow.pid, signal.SIGINT)
    _, error = flow.communicate(timeout=PATIENCE)
    assert error == "icpadlimits: interrupted by SIGINT; 4 of 6 jobs in the running batch did not finish\n"
    assert flow.returncode == 128 + signal.SIGINT
    assert sorted(path.parent.name for path in tmp_path.glob(f"build/runs/*/{runs.RECORD}")) == ["job_0", "job_1"]
