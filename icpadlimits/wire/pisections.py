"""RC ladder models of a wire and the study that picks the pi count."""

import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import brentq

from .. import CharacterisationError
from ..spice import raw, runs

MODELS = ("pi", "T", "L")
COUNTS = (1, 2, 4, 8, 16, 32, 64, 128)
RATIOS = (0.0, 0.1, 0.3, 1.0, 3.0, 10.0)
REFERENCE_SECTIONS = 1000
BOUND = 0.05
R_TOTAL = 1e3
C_TOTAL = 1e-12
RISE = 1e-3 * R_TOTAL * C_TOTAL
STEPS = 1000
SETTLE = 12.0
RELTOL = 1e-4
DATA = "data/pi_sections.toml"


def _check(model, n):
    if model not in MODELS:
        raise CharacterisationError(f"no ladder model {model!r}; the models are {', '.join(MODELS)}")
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise CharacterisationError(f"a ladder needs a whole number of sections of at least 1, not {n!r}")


def _elements(model, n, r, c):
    _check(model, n)
    elements, node = [], 0
    for _ in range(n):
        if model == "pi":
            elements += [("C", node, None, c / (2 * n)), ("R", node, node + 1, r / n), ("C", node + 1, None, c / (2 * n))]
            node += 1
        elif model == "T":
            elements += [("R", node, node + 1, r / (2 * n)), ("C", node + 1, None, c / n),
                         ("R", node + 1, node + 2, r / (2 * n))]
            node += 2
        else:
            elements += [("R", node, node + 1, r / n), ("C", node + 1, None, c / n)]
            node += 1
    return elements, node


def elmore_delay(model, n, r, c, rtr=0.0, cload=0.0):
    if min(r, c, rtr, cload) < 0:
        raise CharacterisationError("a ladder's resistances and capacitances must not be negative")
    elements, last = _elements(model, n, r, c)
    upstream, delay = {0: rtr}, 0.0
    for kind, a, b, value in elements:
        if kind == "R":
            upstream[b] = upstream[a] + value
        else:
            delay += value * upstream[a]
    return delay + cload * upstream[last]


def ladder_lines(name, model, node_a, node_b, r_total, c_total, n, ground="0"):
    if not re.fullmatch(r"\w+", str(name)):
        raise CharacterisationError(f"a ladder name must be letters, digits and underscores, not {name!r}")
    if node_a == node_b:
        raise CharacterisationError(f"the ladder {name} starts and ends on the same node {node_a}")
    if r_total <= 0 or c_total <= 0:
        raise CharacterisationError(f"the ladder {name} needs a positive resistance and capacitance")
    elements, last = _elements(model, n, r_total, c_total)

    def node(index):
        return node_a if index == 0 else node_b if index == last else f"{name}_{index}"

    lines = []
    for number, (kind, a, b, value) in enumerate(elements, 1):
        other = node(b) if kind == "R" else ground
        lines.append(f"{kind}{name}_{number} {node(a)} {other} {value:.12g}")
    return lines


def pi_chain(name, node_a, node_b, r_total, c_total, n, ground="0"):
    return ladder_lines(name, "pi", node_a, node_b, r_total, c_total, n, ground)


def section_count(path=None):
    source = Path(path) if path is not None else resources.files("icpadlimits").joinpath(DATA)
    try:
        table = tomllib.loads(source.read_text())
    except OSError as error:
        raise CharacterisationError(f"cannot read the pi-section study's result {source}: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"the pi-section study's result {source} is garbled: {error}") from None
    models = table.get("models")
    pi = models.get("pi") if isinstance(models, dict) else None
    count = pi.get("smallest_sections") if isinstance(pi, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count not in COUNTS:
        raise CharacterisationError(f"the pi-section study's result {source} gives no pi count among {COUNTS}")
    return count


def distributed_delay():
    """Returns the 50% delay of an open distributed RC line under an ideal step, in units of RC."""
    def far_end(t):
        terms = np.arange(200)
        rates = ((2 * terms + 1) * math.pi / 2) ** 2
        return 1 - np.sum(4 / math.pi * (-1.0) ** terms / (2 * terms + 1) * np.exp(-rates * t)) - 0.5
    return brentq(far_end, 0.05, 2.0, xtol=1e-12)


# Study

@dataclass(frozen=True)
class Circuit:
    name: str
    model: str
    n: int


def circuits(models=MODELS, counts=COUNTS):
    return [Circuit("ref", "L", REFERENCE_SECTIONS)] + [Circuit(f"{model.lower()}{n}", model, n)
                                                       for model in models for n in counts]


def deck(rtr_ratio, cload_ratio, models=MODELS, counts=COUNTS):
    rtr, cload = rtr_ratio * R_TOTAL, cload_ratio * C_TOTAL
    lines = []
    for circuit in circuits(models, counts):
        near, far = f"{circuit.name}_a", f"{circuit.name}_b"
        # Drive from the source node when Rtr is 0, because ngspice makes a zero resistor 1e-12 ohm and loses accuracy.
        if rtr > 0:
            lines.append(f"R{circuit.name}_driver in {near} {rtr:.12g}")
        else:
            near = "in"
        lines += ladder_lines(circuit.name, circuit.model, near, far, R_TOTAL, C_TOTAL, circuit.n)
        if cload > 0:
            lines.append(f"C{circuit.name}_load {far} 0 {cload:.12g}")
    stop = SETTLE * max(elmore_delay(circuit.model, circuit.n, R_TOTAL, C_TOTAL, rtr, cload)
                        for circuit in circuits(models, counts))
    template = Template(resources.files("icpadlimits").joinpath("spice/decks/line.sp").read_text())
    return template.substitute(rtr_ratio=f"{rtr_ratio:g}", cload_ratio=f"{cload_ratio:g}", r_total=f"{R_TOTAL:g}",
                               c_total=f"{C_TOTAL:g}", rise=f"{RISE:.6g}", circuits="\n".join(lines), reltol=f"{RELTOL:g}",
                               vectors=" ".join(["v(in)"] + [f"v({circuit.name}_b)" for circuit in circuits(models, counts)]),
                               step=f"{stop / STEPS:.6g}", stop=f"{stop:.6g}")


def _crossing(times, wave, level):
    above = np.nonzero(wave >= level)[0]
    if not len(above) or above[0] == 0:
        raise CharacterisationError(f"a waveform of the pi-section study never crosses {level}")
    k = above[0]
    return times[k - 1] + (level - wave[k - 1]) * (times[k] - times[k - 1]) / (wave[k] - wave[k - 1])


def _run_point(job):
    folder, rtr_ratio, cload_ratio, models, counts = job
    began = time.perf_counter()
    result = runs.run(deck(rtr_ratio, cload_ratio, models, counts), folder)
    plot = raw.read(result.raw, expect_points=STEPS)[-1]
    times, source = plot.time, plot["v(in)"]
    start = _crossing(times, source, 0.5)
    figures = {}
    for circuit in circuits(models, counts):
        wave = plot[f"v({circuit.name}_b)"]
        if abs(wave[-1] - 1) > 1e-4:
            raise CharacterisationError(f"{circuit.name} has not settled by the end of its run in {folder}")
        figures[circuit.name] = (_crossing(times, wave, 0.5) - start, float(np.trapezoid(source - wave, times)))
    return (rtr_ratio, cload_ratio), figures, time.perf_counter() - began


@dataclass
class Study:
    """points maps (Rtr/R, Cload/C) to {circuit: (50% delay, first moment)}."""
    ratios: tuple
    models: tuple
    counts: tuple
    points: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)

    def delay(self, name, point):
        return self.points[point][name][0]

    def error(self, model, n, point, share=False):
        """With share, the error is relative to the wire's share of the delay, without the lumped driver and load term."""
        reference = self.delay("ref", point)
        lumped = math.log(2) * point[0] * R_TOTAL * point[1] * C_TOTAL
        return (self.delay(f"{model.lower()}{n}", point) - reference) / (reference - lumped if share else reference)

    def worst(self, model, n, share=False):
        return max(((self.error(model, n, point, share), point) for point in self.points), key=lambda pair: abs(pair[0]))

    def smallest(self, model, share=False):
        return next((n for n in self.counts if abs(self.worst(model, n, share)[0]) <= BOUND), None)

    def moment_mismatch(self):
        gaps = []
        for point, figures in self.points.items():
            rtr, cload = point[0] * R_TOTAL, point[1] * C_TOTAL
            for circuit in circuits(self.models, self.counts):
                expected = elmore_delay(circuit.model, circuit.n, R_TOTAL, C_TOTAL, rtr, cload)
                gaps.append((figures[circuit.name][1] / expected - 1, circuit.name, point))
        return max(gaps, key=lambda gap: abs(gap[0]))


def study(folder, ratios=RATIOS, models=MODELS, counts=COUNTS, points=None, workers=None):
    points = list(points) if points is not None else [(rtr, cload) for rtr in ratios for cload in ratios]
    jobs = [(Path(folder) / f"rtr{rtr:g}_cload{cload:g}", rtr, cload, tuple(models), tuple(counts))
            for rtr, cload in points]
    result = Study(tuple(ratios), tuple(models), tuple(counts))
    for point, figures, seconds in runs.pool_map(_run_point, jobs, workers=workers):
        result.points[point] = figures
        result.seconds[point] = seconds
    return result
