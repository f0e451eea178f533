"""ngspice runs in their own folders, side by side in a process pool."""

import hashlib
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import CharacterisationError
from . import kit

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such command|unable to open|undefined parameter|could not find", re.I | re.M)
WRITE = re.compile(r"^\s*write\s+(\S+)", re.I | re.M)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


@dataclass
class Result:
    folder: Path
    log: str
    figures: dict = field(default_factory=dict)

    @property
    def raw(self):
        return self.folder / "run.raw"


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise CharacterisationError("ngspice is not on PATH")
    return path


RECORD = "inputs.json"
USAGE = "usage.json"
# Match .lib only with a file and a section, since a .lib line with one word names no file.
INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc)[ \t]+\"?([^\"\s]+)\"?|^[ \t]*\.lib[ \t]+\"?([^\"\s]+)\"?[ \t]+\w", re.I | re.M)
_digests = {}


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def file_digest(path):
    path = Path(path)
    try:
        stat = path.stat()
    except OSError as error:
        raise CharacterisationError(f"a deck names {path}, which cannot be read ({error.strerror})") from error
    key = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    if key not in _digests:
        _digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[key]


def included_files(text, folder, found, depth=6):
    for name in (include or library for include, library in INCLUDE.findall(text)):
        path = Path(name) if Path(name).is_absolute() else Path(folder, name)
        key = str(path)
        if key in found:
            continue
        found[key] = file_digest(path)
        if depth > 0:
            included_files(path.read_text(errors="replace"), path.parent, found, depth - 1)
    return found


def inputs(deck, files=None):
    """Records every input by content, so that any change to the deck or an included file runs the job again."""
    files = files or {}
    spiceinit = kit.spiceinit_lines()
    compiled = {line.split(maxsplit=1)[1]: file_digest(line.split(maxsplit=1)[1]) for line in spiceinit if line.startswith("osdi ")}
    return {"deck": digest(deck), "spiceinit": digest("\n".join(spiceinit)), "compiled": compiled,
            "included": dict(sorted(included_files(deck, Path.cwd(), {}).items())),
            "files": {name: digest(text) for name, text in sorted(files.items())}}


def current(folder, deck, files=None):
    record = Path(folder) / RECORD
    if not record.is_file() or not (Path(folder) / "run.log").is_file():
        return False
    try:
        recorded = json.loads(record.read_text())
    except ValueError:
        return False
    return recorded == inputs(deck, files)


def require_current(folder, deck, files=None):
    if not current(folder, deck, files):
        raise CharacterisationError(f"{folder} holds no complete run of its present inputs; run the simulate stage again")


def printed(log):
    return {name.lower(): float(value) for name, value in MEASURE.findall(log)}


def run(deck, folder, allow=(), files=None):
    """Write the input record last, so that an interrupted run leaves a folder that runs again.

    Log lines that match a pattern in allow do not fail the job.
    """
    folder = Path(folder)
    files = files or {}
    if current(folder, deck, files):
        log = (folder / "run.log").read_text(errors="replace")
        return Result(folder, log, printed(log))
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    for name, text in files.items():
        (folder / name).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(done.stdout)
    # Children usage holds only this ngspice, because a worker runs one at a time.
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / USAGE).write_text(json.dumps({"cpu_seconds": round(cpu, 3)}) + "\n")
    errors = [line for line in done.stdout.splitlines() if ERROR.search(line)
              and not any(re.search(pattern, line, re.I) for pattern in allow)]
    if done.returncode != 0 or errors:
        raise CharacterisationError(f"ngspice failed in {folder} ({exit_text(done.returncode)}): {'; '.join(errors[:3]) or 'no message'}")
    # ngspice exits 0 when it cannot write a raw file, so each file that the deck writes must be there.
    unwritten = [name for name in dict.fromkeys(WRITE.findall(deck)) if not (folder / name).is_file() or not (folder / name).stat().st_size]
    if unwritten:
        raise CharacterisationError(f"ngspice failed in {folder}: it wrote no {', '.join(unwritten)}")
    (folder / RECORD).write_text(json.dumps(inputs(deck, files), indent=1))
    return Result(folder, done.stdout, printed(done.stdout))


def exit_text(code):
    """ngspice's exit status, or the signal that killed it."""
    if code < 0:
        try:
            return f"killed by {signal.Signals(-code).name}"
        except ValueError:
            return f"killed by signal {-code}"
    return f"exit {code}"


WORKERS = None
PROGRESS = False


def pool_size():
    return WORKERS or len(os.sched_getaffinity(0)) or 1


def _timed(function, job):
    start = time.monotonic()
    result = function(job)
    return result, time.monotonic() - start


class Progress:
    def __init__(self, total, label):
        self.total, self.label, self.done, self.start = total, label, 0, time.monotonic()

    def finished(self, job, seconds):
        self.done += 1
        elapsed = time.monotonic() - self.start
        left = elapsed / self.done * (self.total - self.done)
        kind, cell, corner = self.label(job)
        print(f"[{self.done}/{self.total}] {kind} {cell} {corner} {seconds:.1f} s, about {left / 60:.1f} min left "
              "in this batch", file=sys.stderr, flush=True)


def pool_map(function, jobs, label=None, workers=None):
    jobs = list(jobs)
    progress = Progress(len(jobs), label) if label and PROGRESS else None
    count = min(workers or pool_size(), len(jobs))
    results = [None] * len(jobs)
    if count <= 1:
        for k, job in enumerate(jobs):
            results[k], seconds = _timed(function, job)
            if progress:
                progress.finished(job, seconds)
        return results
    executor = ProcessPoolExecutor(max_workers=count)
    try:
        futures = {executor.submit(_timed, function, job): k for k, job in enumerate(jobs)}
        for future in as_completed(futures):
            k = futures[future]
            results[k], seconds = future.result()
            if progress:
                progress.finished(jobs[k], seconds)
    except BaseException:
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    executor.shutdown()
    return results


def logged_figures(folder, what, names=()):
    log = Path(folder) / "run.log"
    if not log.is_file() or not (Path(folder) / RECORD).is_file():
        raise CharacterisationError(f"no complete {what} run in {folder}")
    figures = printed(log.read_text(errors="replace"))
    if any(name not in figures for name in names):
        raise CharacterisationError(f"{log} lacks the {what} figures {', '.join(names)}")
    return log, figures


def charge_over_swing(figures, swing, what):
    """Returns the capacitance in farad."""
    # The source's current is positive into its plus terminal, so charge into the pin reads negative.
    rise, fall = -figures["charge_rise"] / swing, figures["charge_fall"] / swing
    if not (rise > 0 and fall > 0):
        raise CharacterisationError(f"{what} charge over swing is not positive ({rise:.3g}, {fall:.3g} F)")
    return {"rise": rise, "fall": fall}
