"""ngspice runs in their own folders, side by side in a process pool."""

import contextlib
import ctypes
import fcntl
import hashlib
import json
import os
import re
import resource
import shlex
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import CharacterisationError
from . import kit, raw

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
INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc)[ \t]+(?:\"([^\"\n]+)\"|([^\"\s]+))"
                     r"|^[ \t]*\.lib[ \t]+(?:\"([^\"\n]+)\"|([^\"\s]+))[ \t]+\w", re.I | re.M)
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
    """Keys are the names as the deck writes them, so that a build folder moved whole keeps its records."""
    for name in (next(group for group in groups if group) for groups in INCLUDE.findall(text)):
        path = Path(name) if Path(name).is_absolute() else Path(folder, name)
        if name in found:
            continue
        found[name] = file_digest(path)
        if depth > 0:
            included_files(path.read_text(errors="replace"), path.parent, found, depth - 1)
    return found


def inputs(deck, folder, files=None):
    """Records every input by content, so that any change to the deck or an included file runs the job again.

    ngspice runs in the run folder, so a relative include is read from there.
    """
    files = files or {}
    spiceinit = kit.spiceinit_lines()
    compiled = {line.split(maxsplit=1)[1]: file_digest(line.split(maxsplit=1)[1]) for line in spiceinit if line.startswith("osdi ")}
    return {"deck": digest(deck), "spiceinit": digest("\n".join(spiceinit)), "compiled": compiled,
            "included": dict(sorted(included_files(deck, folder, {}).items())),
            "files": {name: digest(text) for name, text in sorted(files.items())}}


def outputs(deck, folder):
    """The size of the log and of each file that the deck writes, checked again before any reuse."""
    found = {"run.log": Path(folder, "run.log").stat().st_size}
    for name in dict.fromkeys(WRITE.findall(deck)):
        path = Path(folder, name)
        if not path.is_file() or not path.stat().st_size:
            raise CharacterisationError(f"ngspice failed in {folder}: it wrote no {name}")
        if path.suffix == ".raw":
            raw.check(path)
        found[name] = path.stat().st_size
    return found


def write_record(folder, deck, files=None):
    record = {"inputs": inputs(deck, folder, files), "outputs": outputs(deck, folder)}
    write(Path(folder, RECORD), json.dumps(record, indent=1))
    note(folder, record)


def local(path, folder):
    """path as ngspice sees it from the run folder, so that a build folder moved whole keeps its decks."""
    return os.path.relpath(Path(path).resolve(), Path(folder).resolve())


def recorded(folder):
    try:
        return json.loads((Path(folder) / RECORD).read_text())
    except (OSError, ValueError):
        return None


def current(folder, deck, files=None):
    """A folder is current when its record holds the present inputs and every output still has its recorded size."""
    record = recorded(folder)
    if not isinstance(record, dict) or record.get("inputs") != inputs(deck, folder, files):
        return False
    sizes = record.get("outputs")
    if not isinstance(sizes, dict) or "run.log" not in sizes:
        return False
    for name, size in sizes.items():
        path = Path(folder, name)
        if not path.is_file() or path.stat().st_size != size:
            return False
    note(folder, record)
    return True


def require_current(folder, deck, files=None):
    if not current(folder, deck, files):
        raise CharacterisationError(f"{folder} holds no complete run of its present inputs; run the simulate stage again")


READING = []


def record_text_digest(record):
    return digest(json.dumps(record, sort_keys=True))


def note(folder, record):
    if READING:
        READING[-1][str(folder)] = record_text_digest(record)


def record_digest(folder):
    record = recorded(folder)
    return record_text_digest(record) if isinstance(record, dict) else None


@contextlib.contextmanager
def reading():
    """Collects {run folder: record digest} of every run that the block finds current or runs; an inner block
    collects apart from an outer one."""
    collector = {}
    READING.append(collector)
    try:
        yield collector
    finally:
        READING.remove(collector)


def system_text(error):
    """An OSError as its path and the system's reason."""
    paths = [name for name in (error.filename, error.filename2) if name is not None]
    return f"{' and '.join(map(str, paths)) or 'a file'}: {error.strerror or error}"


def write(path, text):
    """Writes under a temporary name and renames, so that an interrupted write leaves the earlier file or none."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(path)
    except OSError as error:
        raise CharacterisationError(f"cannot write {path}: {error.strerror or error}") from error


def empty_folder(folder):
    try:
        if folder.is_dir():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    except OSError as error:
        raise CharacterisationError(f"cannot empty the run folder {folder}: {system_text(error)}") from error


LIBC = ctypes.CDLL(None, use_errno=True) if sys.platform == "linux" else None
# PR_SET_PDEATHSIG of <sys/prctl.h>
SET_PARENT_DEATH_SIGNAL = 1


def die_with_parent(parent):
    """Asks Linux to kill this process when its parent ends; elsewhere it does nothing."""
    if LIBC is None:
        return
    LIBC.prctl(SET_PARENT_DEATH_SIGNAL, signal.SIGKILL)
    # The parent may have ended before the request, and then no signal comes.
    if os.getppid() != parent:
        os.kill(os.getpid(), signal.SIGKILL)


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
    empty_folder(folder)
    write(folder / "deck.sp", deck)
    write(folder / ".spiceinit", "\n".join(kit.spiceinit_lines()) + "\n")
    for name, text in files.items():
        write(folder / name, text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # Start ngspice in a process group of its own, so that Ctrl-C reaches only the main process, and let it die with its parent.
    parent = os.getpid()
    STARTED[0] += 1
    done = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                          process_group=0, preexec_fn=lambda: die_with_parent(parent))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    write(folder / "run.log", done.stdout)
    # Children usage holds only this ngspice, because a worker runs one at a time.
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    write(folder / USAGE, json.dumps({"cpu_seconds": round(cpu, 3)}) + "\n")
    errors = [line for line in done.stdout.splitlines() if ERROR.search(line)
              and not any(re.search(pattern, line, re.I) for pattern in allow)]
    if done.returncode != 0 or errors:
        raise CharacterisationError(f"ngspice failed in {folder} ({exit_text(done.returncode)}): {'; '.join(errors[:3]) or 'no message'}")
    # ngspice exits 0 when it cannot write a raw file, so each file that the deck writes must be there.
    write_record(folder, deck, files)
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
STAGE = ""
# ngspice runs started in this process, so that a pool can tell a job that ran from one that reused its folders.
STARTED = [0]


def pool_size():
    return WORKERS or len(os.sched_getaffinity(0)) or 1


def _timed(function, job):
    """The job's result, its seconds, and whether it started ngspice rather than reusing finished runs."""
    start, started = time.monotonic(), STARTED[0]
    result = function(job)
    return result, time.monotonic() - start, STARTED[0] != started


class Progress:
    """Time left in a batch from the expected cost of the jobs still to run, at the pace of the jobs that ran."""

    def __init__(self, jobs, label, cost, workers):
        self.label, self.cost, self.workers = label, cost, workers
        self.total, self.left_cost = len(jobs), sum(cost(job) for job in jobs)
        self.finished_count, self.reused, self.ran_cost, self.ran_seconds = 0, 0, 0.0, 0.0

    def left_seconds(self):
        if not self.ran_seconds:
            return None
        return self.left_cost / (self.ran_cost / self.ran_seconds) / self.workers

    def finished(self, job, seconds, ran):
        self.finished_count += 1
        self.left_cost -= self.cost(job)
        if not ran:
            self.reused += 1
            return
        self.ran_cost, self.ran_seconds = self.ran_cost + self.cost(job), self.ran_seconds + seconds
        kind, cell, corner = self.label(job)
        left = self.left_seconds()
        print(f"[{STAGE or 'batch'} {self.finished_count}/{self.total}] {kind} {cell} {corner} {seconds:.1f} s, "
              f"about {left / 60:.1f} min left in this batch", file=sys.stderr, flush=True)

    def close(self):
        if self.reused:
            print(f"[{STAGE or 'batch'}] {self.reused} of {self.total} jobs reused finished runs", file=sys.stderr, flush=True)


class Interrupted(KeyboardInterrupt):
    """A signal stopped a pool before all of its jobs finished."""

    def __init__(self, left, total):
        super().__init__(f"{left} of {total} jobs in the running batch did not finish")
        self.left, self.total = left, total


STOPPING = {signal.SIGINT, signal.SIGTERM}


def start_worker(parent):
    """Workers leave SIGINT and SIGTERM to the main process, and die with it."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, STOPPING)
    die_with_parent(parent)


def end_workers(executor):
    """Ends the workers, whose ngspice die with them, and cancels the queued jobs."""
    # ProcessPoolExecutor has no public way to end its workers before Python 3.14, so this reads its private table.
    for process in list(executor._processes.values()):
        process.terminate()
    executor.shutdown(wait=True, cancel_futures=True)


def pool_map(function, jobs, label=None, workers=None, cost=None):
    jobs = list(jobs)
    count = min(workers or pool_size(), len(jobs))
    progress = Progress(jobs, label, cost or (lambda job: 1), max(count, 1)) if label and PROGRESS else None
    results = [None] * len(jobs)
    if count <= 1:
        finished = 0
        try:
            for k, job in enumerate(jobs):
                results[k], seconds, ran = _timed(function, job)
                finished += 1
                if progress:
                    progress.finished(job, seconds, ran)
        except KeyboardInterrupt as stop:
            raise Interrupted(len(jobs) - finished, len(jobs)) from stop
        if progress:
            progress.close()
        return results
    # Start the pool's threads and workers with SIGINT and SIGTERM blocked, since a signal that lands in a helper
    # thread leaves the main thread waiting; the workers unblock them once started.
    unblocked = signal.pthread_sigmask(signal.SIG_BLOCK, STOPPING)
    try:
        executor = ProcessPoolExecutor(max_workers=count, initializer=start_worker, initargs=(os.getpid(),))
        futures = {executor.submit(_timed, function, job): k for k, job in enumerate(jobs)}
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, unblocked)
    try:
        for future in as_completed(futures):
            k = futures[future]
            results[k], seconds, ran = future.result()
            if progress:
                progress.finished(jobs[k], seconds, ran)
    except KeyboardInterrupt as stop:
        left = len(jobs) - sum(future.done() for future in futures)
        end_workers(executor)
        raise Interrupted(left, len(jobs)) from stop
    except BaseException:
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    executor.shutdown()
    if progress:
        progress.close()
    return results


@contextlib.contextmanager
def build_lock(build):
    """Holds the build folder for one flow; the system drops the lock when the flow ends, even by a crash."""
    build = Path(build)
    path = build / "flow.lock"
    try:
        build.mkdir(parents=True, exist_ok=True)
        handle = open(path, "a+")
    except OSError as error:
        raise CharacterisationError(f"cannot lock the build folder {build}: {system_text(error)}") from error
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = " ".join(handle.read().split())
            raise CharacterisationError(f"the build folder {build} is in use by {f'process {holder}' if holder else 'another flow'}; "
                                        "wait for it to end or use another build folder") from None
        handle.truncate(0)
        handle.write(f"{os.getpid()}: {shlex.join(sys.orig_argv)}\n")
        handle.flush()
        yield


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
