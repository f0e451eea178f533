"""Toggle runs of a square wave on c2p into a load on the pad."""

import json
import re
from dataclasses import asdict, dataclass
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from .. import CharacterisationError
from ..spice import kit, netlist, raw, runs, waveforms
from ..wire import currents, limits, segments, wired

DELAY = 1e-9
MAX_STEP = 20e-12
TAIL = 0.5e-9
PORTS = ("pad", "iovdd", "iovss")
LOADS_PER_JOB = 3
FIRST_CHUNKS = 3
# Run three periods, since two leave TriOut4mA's rise at ss unsettled at 12.27 pF, where three settle.
DIRECT_PERIODS = 3
DIRECT_STEP_SCALE = 4


def ramp():
    return limits.specification()["toggle_input_ramp_ns"] * 1e-9


def max_step(half):
    """A loose cap is enough, since ngspice places its own breakpoints at the source edges."""
    return max(MAX_STEP, half / 400)


def rating_ma(cell):
    match = re.search(r"(\d+)mA$", cell)
    if not match:
        raise CharacterisationError(f"{cell} is not a driver pad with a rated current in its name")
    return float(match[1])


def half_period(cell, load, iovdd):
    return 10e-9 + 4 * load * iovdd / (rating_ma(cell) * 1e-3)


@dataclass(frozen=True)
class ToggleRun:
    cell: str
    corner: kit.Corner
    loads: tuple
    netlist: str
    folder: str
    segments: tuple
    half_periods: tuple = ()
    periods: int = 1
    models: str = ""
    duty: float = 0.5
    step_scale: float = 1


def input_edges(corner):
    """Each edge of c2p as (time from its 50% point, share), the driver waveform whose 10% to 90% time is that
    of the specification's input ramp, so that the 50% points stay where the ramp put them."""
    slew = (waveforms.SLEW_HIGH - waveforms.SLEW_LOW) * ramp()
    edges = {}
    for edge in waveforms.EDGES:
        times, shares = waveforms.scaled(corner.name, edge, slew)
        middle = waveforms.interpolate(0.5, shares, times)
        edges[edge] = [(time - middle, share) for time, share in zip(times, shares)]
    return edges


def c2p_points(corner, half, periods, duty):
    edges, vdd = input_edges(corner), corner.vdd
    period = 2 * half
    points = [(0.0, 0.0)]
    for number in range(periods):
        for edge, middle in (("rise", DELAY + number * period + ramp() / 2),
                             ("fall", DELAY + number * period + duty * period + ramp() / 2)):
            points += [(middle + time, share * vdd if edge == "rise" else (1 - share) * vdd) for time, share in edges[edge]]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise CharacterisationError(f"the c2p edges at {corner.name} overlap at a half period of {half:.4g} s and a duty of {duty:g}")
    return points


def deck(job):
    corner = job.corner
    halves = job.half_periods or tuple(half_period(job.cell, load, corner.iovdd) for load in job.loads)
    sensors = sorted(set(wired.sensor_of(job.segments).values()))
    saves = " ".join(["v(pad)", "v(c2p)", *(f"i(v.xdut.{sensor})" for sensor in sensors)])
    if not 0 < job.duty < 1 or any(job.duty * 2 * half <= 2 * ramp() or (1 - job.duty) * 2 * half <= 2 * ramp() for half in halves):
        raise CharacterisationError(f"{job.cell}: a toggle run needs each level to last longer than two input ramps")
    steps = []
    for load, half in zip(job.loads, halves):
        period, step = 2 * half, job.step_scale * max_step(half)
        points = c2p_points(corner, half, job.periods, job.duty)
        steps += [f"alter cload {load:.6g}",
                  f"alter @vc2p[pwl] = {waveforms.pwl(*points)}",
                  f"tran {step:.6g} {DELAY + job.periods * period + TAIL:.6g} 0 {step:.6g}",
                  "write run.raw"]
    template = Template(resources.files("icpadlimits").joinpath("spice/decks/toggle.sp").read_text())
    models = job.models or "\n".join(kit.model_lines(corner))
    text = template.substitute(cell=job.cell, ports=" ".join(kit.ports(job.cell)), fixture=kit.fixture(job.cell, corner),
                               corner=corner.name, models=models,
                               netlist=runs.local(job.netlist, job.folder), temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd,
                               first_load=f"{job.loads[0]:.6g}", runs="\n".join(steps))
    return text.replace(".control", f".save {saves}\n.control", 1), halves


def job_files(job, halves):
    return {"job.json": json.dumps({**asdict(job), "netlist": runs.local(job.netlist, job.folder), "folder": ".",
                                    "half_periods": list(halves)}, indent=1)}


def simulate(job):
    text, halves = deck(job)
    runs.run(text, job.folder, files=job_files(job, halves))
    return job.folder


def is_current(job):
    text, halves = deck(job)
    return runs.current(job.folder, text, job_files(job, halves))


def rate_index_loads():
    spec = limits.specification()
    return limits.rate_index(spec["rate_index_first_pf"] * 1e-12, spec["rate_index_ratio"], spec["load_ceiling_pf"] * 1e-12)


def chunk_count():
    return (len(rate_index_loads()) + LOADS_PER_JOB - 1) // LOADS_PER_JOB


def chunk_jobs(build, cell, corner, chunks):
    keys = segments.segment_keys(segments.cell_segments(cell))
    loads = rate_index_loads()
    return [ToggleRun(cell, corner, tuple(loads[k * LOADS_PER_JOB:(k + 1) * LOADS_PER_JOB]),
                      str(wired.wired_path(build, corner)), str(Path(build, "runs", cell, corner.name, f"toggle_{k:02d}")), keys)
            for k in chunks if k * LOADS_PER_JOB < len(loads)]


def current_chunks(build, cell, corner):
    found = []
    for job in chunk_jobs(build, cell, corner, range(chunk_count())):
        if not is_current(job):
            break
        found.append(job)
    return found


def measured_loads(build, cell, corner):
    jobs = current_chunks(build, cell, corner)
    if not jobs:
        raise CharacterisationError(f"no complete toggle runs of {cell} at {corner.name} under {build}")
    return sorted((row for job in jobs for row in measure(job.folder)["loads"]), key=lambda row: row["load"])


def needs_more_loads(build, cell, corner):
    rows = measured_loads(build, cell, corner)
    done = {row["load"] for row in rows}
    if all(load in done for load in rate_index_loads()):
        return False
    table = limits.table({"loads": rows}, segments.cell_segments(cell), corner)
    return all(row["toggle_rate"] >= limits.rated_toggle_rate(cell) for row in table)


def direct_run(build, cell, corner, load, toggle_rate, tag, periods=DIRECT_PERIODS, duty=0.5):
    """A toggle is one transition, so half a period is 1 / toggle_rate. duty is the high share of a period."""
    half = 1 / toggle_rate
    job = ToggleRun(cell, corner, (load,), str(wired.wired_path(build, corner)),
                    str(Path(build, "runs", cell, corner.name, f"direct_{tag}")),
                    segments.segment_keys(segments.cell_segments(cell)), (half,), periods, duty=duty,
                    step_scale=DIRECT_STEP_SCALE)
    simulate(job)
    return measure_steady(raw.read(Path(job.folder, "run.raw"))[0], load, half, corner, job.segments, periods, duty)


def senses(segments):
    """The sign is +1 where forward current runs from start to end. A path that ends at the pad carries
    it that way on a pull-up or output segment, and one that ends at a supply rail only on a pull-down
    segment."""
    following = {}
    for name, _, start, end in segments:
        if start in following:
            raise CharacterisationError(f"segment {name}: two segments start at {start}, so its path is not a chain")
        following[start] = end
    allowed = {"pull_up": ("pad", "iovdd"), "pull_down": ("pad", "iovss"), "output": ("pad",)}
    result = {}
    for name, branch, start, end in segments:
        node, seen = end, set()
        while node not in PORTS:
            if node in seen or node not in following:
                raise CharacterisationError(f"segment {name}: the path from {start} reaches no port of the cell")
            seen.add(node)
            node = following[node]
        if node not in allowed.get(branch, ()):
            raise CharacterisationError(f"segment {name} ({branch}) ends at {node}, which its branch cannot reach")
        toward_pad = node == "pad"
        result[name] = 1 if (branch in ("pull_up", "output")) == toward_pad else -1
    return result


def measure(folder):
    folder = Path(folder)
    if not (folder / runs.RECORD).is_file():
        raise CharacterisationError(f"{folder} holds no complete toggle run")
    job = json.loads((folder / "job.json").read_text())
    plots = raw.read(folder / "run.raw")
    if len(plots) != len(job["loads"]):
        raise CharacterisationError(f"{folder}: {len(plots)} plots for {len(job['loads'])} loads")
    corner = kit.Corner(**job["corner"])
    results = []
    for plot, load, half in zip(plots, job["loads"], job["half_periods"]):
        results.append(measure_plot(plot, load, half, corner, job["segments"], job["periods"]))
    return {"cell": job["cell"], "corner": corner.name, "ramp": ramp(), "loads": results}


def measure_plot(plot, load, half, corner, segments, periods):
    """A run of one period starts from the operating point with the pad low, which stands for a pad
    that settled in the half period before."""
    time, pad = plot.time, plot["v(pad)"]
    period = 2 * half
    rise_start = DELAY + (periods - 1) * period
    fall_start, end = rise_start + half, rise_start + period
    input_rise, input_fall = rise_start + ramp() / 2, fall_start + ramp() / 2
    if time[-1] < end * (1 - 1e-6):
        raise CharacterisationError(f"the run at {load:.3g} F stops at {time[-1]:.4g} s, before {end:.4g} s")
    swing = corner.iovdd
    pad_rise = currents.crossing(time, pad, 0.9 * swing, input_rise, True) - input_rise
    pad_fall = currents.crossing(time, pad, 0.1 * swing, input_fall, False) - input_fall
    full = limits.specification()["full_swing_fraction"]
    full_rise = currents.crossing(time, pad, (1 - full) * swing, input_rise, True) - input_rise
    full_fall = currents.crossing(time, pad, full * swing, input_fall, False) - input_fall
    delay_rise = currents.crossing(time, pad, 0.5 * swing, input_rise, True) - input_rise
    delay_fall = currents.crossing(time, pad, 0.5 * swing, input_fall, False) - input_fall
    slew_rise = pad_rise + input_rise - currents.crossing(time, pad, 0.1 * swing, input_rise, True)
    slew_fall = pad_fall + input_fall - currents.crossing(time, pad, 0.9 * swing, input_fall, False)
    figures, signs, sensors = {}, senses(segments), wired.sensor_of(segments)
    for name, branch, *_ in segments:
        current = plot[f"i(v.xdut.{sensors[name]})"]
        figures[name] = currents.segment_figures(name, branch, signs[name], time, current, (rise_start, fall_start),
                                                 (fall_start, end), input_rise, input_fall).as_dict()
    return {"load": load, "half_period": half, "pad_settle_rise": pad_rise, "pad_settle_fall": pad_fall,
            "pad_full_rise": full_rise, "pad_full_fall": full_fall, "delay_rise": delay_rise, "delay_fall": delay_fall, "slew_rise": slew_rise, "slew_fall": slew_fall,
            "segments": figures}


def measure_steady(plot, load, half, corner, segments, periods, duty=0.5):
    """A settle time is None where the pad does not come within 10% of its rail before the next edge."""
    time, pad = plot.time, plot["v(pad)"]
    period = 2 * half
    start = DELAY + (periods - 1) * period
    middle, end = start + duty * period, start + period
    if time[-1] < end * (1 - 1e-6):
        raise CharacterisationError(f"the run at {load:.3g} F stops at {time[-1]:.4g} s, before {end:.4g} s")
    swing = corner.iovdd
    settle = {}
    for edge, origin, stop, level, rising in (("rise", start, middle, 0.9, True), ("fall", middle, end, 0.1, False)):
        try:
            moment = currents.crossing(time, pad, level * swing, origin + ramp() / 2, rising)
        except CharacterisationError:
            moment = None
        settle[edge] = moment - origin - ramp() / 2 if moment is not None and moment <= stop else None
    signs, figures, sensors = senses(segments), {}, wired.sensor_of(segments)
    window = (time >= start) & (time <= end)
    for name, branch, *_ in segments:
        current = signs[name] * plot[f"i(v.xdut.{sensors[name]})"]
        forward = currents.integral(time, np.clip(current, 0, None), start, end)
        reverse = currents.integral(time, np.clip(-current, 0, None), start, end)
        figures[name] = {"branch": branch, "average": currents.average(time, current, start, end),
                         "rms": currents.rms(time, current, start, end), "peak": float(np.max(np.abs(current[window]))),
                         "reverse_share": reverse / forward if forward > 0 else float("inf")}
    return {"load": load, "half_period": half, "duty": duty, "pad_settle_rise": settle["rise"], "pad_settle_fall": settle["fall"],
            "pad_low": float(np.min(pad[window])), "pad_high": float(np.max(pad[window])), "segments": figures}
