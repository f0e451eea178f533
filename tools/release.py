"""The release run: builds every pad at every corner into build-release, copies its libraries and reports
into lib/ and reports/, signs them off with signoff/icpads_release.toml and writes reports/release.md."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icpadlimits import config, flow  # noqa: E402
from icpadlimits.spice import kit  # noqa: E402
from icpadlimits.benches import paths  # noqa: E402

import release_changes  # noqa: E402

BUILD = "build-release"
CONFIGURATION = "signoff/icpads_release.toml"
COPIED = ("lib/sg13g2_io_pads_*.lib", "reports/limits_*.md", "reports/drive_*.md", "reports/segments_max_capacitance_*.csv",
          "reports/accuracy.md", "reports/summary.md", "reports/toggle_rate_*.svg")
PATHS = "tests/cases/timed_paths.toml"
ALL_CORNERS = ("tt", "ss", "ff", "sf", "fs", "tt_1p5", "ss_1p35", "ff_1p65")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")
SAMPLE_CONFIGURATIONS = ("signoff/icpads.toml", "signoff/icpads_corners.toml")
SAMPLE_BUILD = "build"


def commit():
    """The commit of the run, refused where the work tree differs from it, so that the report names what ran."""
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
    if changed:
        raise SystemExit(f"release: the work tree differs from its commit:\n{changed}")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def timed(command, log=None):
    start = time.time()
    print("+ " + " ".join(command), flush=True)
    if log is None:
        status = subprocess.run(command, cwd=ROOT).returncode
    else:
        with open(log, "w") as file:
            process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for line in process.stdout:
                sys.stdout.write(line)
                file.write(line)
            status = process.wait()
    return status, time.time() - start


def cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def open_items(report):
    """(check, status, item, text, pending reason) of every item of signoff's report that did not pass."""
    found = json.loads(Path(report).read_text())
    return [(name, item["status"], item["name"], item["text"], item.get("pending", ""))
            for name, check in found["checks"].items() for item in check["items"] if item["status"] != "pass"]


def release_report(revision, times, cpu, cores, verdict, checks, items):
    lines = ["# Release run", "",
             f"Written by tools/release.py from the release run at commit {revision}: every pad at every corner, built "
             f"into {BUILD} and signed off with `{CONFIGURATION}`, on {cores} cores.", "",
             "| Step | Wall time (s) |", "|---|---:|"]
    lines += [f"| {step} | {seconds:.0f} |" for step, seconds in times.items()]
    lines += [f"| whole run | {sum(times.values()):.0f} |", "",
              f"The run's processes took {cpu:.0f} s of CPU time, {cpu / cores:.0f} s over {cores} cores.", "",
              "## Verdict", "", "signoff's last line:", "", f"    {verdict}", "", "| Check | Status |", "|---|---|"]
    lines += [f"| {name} | {status} |" for name, status in checks]
    lines += ["", f"## Items that did not pass ({len(items)})", "",
              "Each is open under the row of `signoff/pending` that its last column gives, or failed where that column is empty.", "",
              "| Check | Status | Item | What signoff saw | Pending row's reason |", "|---|---|---|---|---|"]
    lines += [f"| {check} | {status} | {name} | {text} | {pending} |".replace("\n", " ") for check, status, name, text, pending in items]
    return "\n".join(lines) + "\n"


def sample_files(root=ROOT, configurations=SAMPLE_CONFIGURATIONS):
    """(path under the sample build, committed path) of every [[rebuilt]] entry of CI's configurations."""
    found = []
    for name in configurations:
        for entry in tomllib.loads(Path(root, name).read_text()).get("rebuilt", []):
            prefix = SAMPLE_BUILD + "/"
            if not entry["built"].startswith(prefix):
                raise SystemExit(f"release: {name} names {entry['built']}, which CI's sample build does not write")
            found.append((entry["built"].removeprefix(prefix), entry["committed"]))
    if not found:
        raise SystemExit("release: CI's configurations name no file of the sample build")
    return found


def write_sample(build, root=ROOT, configurations=SAMPLE_CONFIGURATIONS):
    """Writes the Liberty and reports of CI's sample from the release build's figures, as CI's sample build
    writes them, and copies every file that CI's configurations name to its committed path."""
    corners = kit.corners()
    pairs = [(cell, corners[name]) for path in configurations
             for cell, name in config.signoff_pairs(Path(root, path), kit.IO_CELLS, list(corners))]
    folder = Path(build, "sample")
    shutil.rmtree(folder, ignore_errors=True)
    flow.write_outputs(build, pairs, into=folder)
    for built, committed in sample_files(root, configurations):
        if not (folder / built).is_file():
            raise SystemExit(f"release: the sample write made no {built}, which {committed} copies")
        Path(root, committed).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(folder / built, Path(root, committed))


def earlier_paths(folder):
    """The bench output of each corner of an earlier release's build, as its timed-path step saved it."""
    found = {}
    for corner in ALL_CORNERS:
        path = Path(folder, corner, "bench.txt")
        if not path.is_file():
            raise SystemExit(f"release: {path} is missing, so the earlier timed paths cannot be compared")
        found[corner] = path.read_text().splitlines()
    return found


def timed_paths(python, revision, before=None, before_source=None):
    """Runs the timed-path bench at each corner of the release and adds its figures to reports/accuracy.md."""
    start, outputs = time.time(), {}
    for corner in ALL_CORNERS:
        folder = ROOT / BUILD / "paths" / corner
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        done = subprocess.run([python, "-m", "icpadlimits.benches.paths", "--paths", PATHS, "--corner", corner, "--build", BUILD,
                               "--folder", str(folder)], cwd=ROOT, capture_output=True, text=True)
        (folder / "bench.txt").write_text(done.stdout + done.stderr)
        if done.returncode:
            print(f"release: the timed-path bench failed at {corner}: {done.stderr.strip()}", file=sys.stderr)
            return done.returncode, time.time() - start
        outputs[corner] = done.stdout.splitlines()
    accuracy = ROOT / "reports" / "accuracy.md"
    source = f"the release run at commit {revision}, by tools/release.py"
    section = paths.accuracy_section(outputs, source) + paths.pad_section(outputs, source, before, before_source)
    accuracy.write_text(accuracy.read_text().rstrip("\n") + "\n\n" + "\n".join(section))
    return 0, time.time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--before", help="the paths folder of an earlier release build, whose timed paths the report sets beside")
    parser.add_argument("--before-source", default="the earlier release", help="how the report names that earlier run")
    args = parser.parse_args(argv)
    before = earlier_paths(args.before) if args.before else None
    revision = commit()
    python = str(ROOT / ".venv" / "bin" / "python")
    times = {}
    status, times["build"] = timed([python, "-m", "icpadlimits.cli", "run", "--configs", CONFIGURATION, "--build", BUILD,
                                    "--jobs", str(args.jobs)])
    if status:
        return status
    status, times["plots"] = timed([python, "-m", "icpadlimits.views.plots", "--build", BUILD])
    if status:
        return status
    for pattern in COPIED:
        for path in sorted((ROOT / BUILD).glob(pattern)):
            shutil.copyfile(path, ROOT / path.relative_to(ROOT / BUILD))
    start = time.time()
    write_sample(ROOT / BUILD)
    times["sample"] = time.time() - start
    status, times["paths"] = timed_paths(python, revision, before, args.before_source)
    if status:
        return status
    log = ROOT / BUILD / "signoff.txt"
    status, times["signoff"] = timed(["signoff", "run", CONFIGURATION], log)
    text = log.read_text()
    verdicts = [line for line in text.splitlines() if VERDICT.match(line)]
    report = ROOT / "build" / "signoff" / Path(CONFIGURATION).stem / "report.json"
    if not verdicts or not report.is_file():
        print("release: signoff printed no verdict line or wrote no report", file=sys.stderr)
        return 1
    verdict = verdicts[-1]
    checks = [(name, check["status"]) for name, check in json.loads(report.read_text())["checks"].items()]
    (ROOT / "reports" / "release.md").write_text(release_report(revision, times, cpu_seconds(), args.jobs, verdict, checks,
                                                                open_items(report)))
    # The libraries of the run's commit are the last release's, since this run's are not committed yet.
    release_changes.main(["--since", revision])
    return 0 if verdict.startswith(("SIGNOFF PASS", "SIGNOFF OPEN")) else 1


if __name__ == "__main__":
    sys.exit(main())
