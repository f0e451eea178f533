"""Toggle rate limits of a driver against its load."""

import functools
import math
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy as np

from .. import CharacterisationError, config
from . import wires


@functools.cache
def specification():
    path = Path(str(resources.files("icpadlimits").joinpath("data/specification.toml")))
    return config.check_specification(config.read_toml(path), path)


def rated_toggle_rate(cell):
    """Returns toggles per second, from the specification's toggles per microsecond."""
    rates = specification()["rated_toggles_per_microsecond"]
    if cell not in rates:
        raise CharacterisationError(f"the specification gives no rated toggle rate for {cell}")
    return rates[cell] * 1e6


def rate_index(first, ratio, ceiling):
    """A point within a part in a million of the ceiling counts as the ceiling, so that rounding never
    writes the ceiling twice."""
    if not 1 < ratio <= 1.4:
        raise CharacterisationError(f"the index step ratio {ratio} is outside (1, 1.4]")
    if not 0 < first < ceiling:
        raise CharacterisationError(f"the index must start between 0 and the ceiling, not at {first}")
    loads, load = [], first
    while load < ceiling * (1 - 1e-6):
        loads.append(load)
        load *= ratio
    return loads + [ceiling]


CURRENT_TYPES = {"average": "electromigration", "rms": "joule"}


@dataclass
class SegmentLimit:
    name: str
    kind: str
    limit: float
    toggle_rate: float


def current_types(corner_temp):
    if wires.em_derating(corner_temp) is None:
        return {"rms": CURRENT_TYPES["rms"]}
    return dict(CURRENT_TYPES)


def segment_bound(segment, corner_temp):
    """Returns the limit in ampere. Output segments carry current both ways and take the Joule bound.

    The limit is None where the DC limits do not hold at the corner's temperature.
    """
    layer = wires.layers()[segment.layer]
    if segment.branch == "output":
        return "joule", segment.count * wires.joule_limit_ma(layer, segment.width_um, corner_temp) * 1e-3
    factor = wires.em_derating(corner_temp)
    if factor is None:
        return "electromigration", None
    return "electromigration", segment.count * wires.em_limit_ma(layer, segment.width_um) * factor * 1e-3


def segment_limit(segment, figures, corner_temp):
    kind, limit = segment_bound(segment, corner_temp)
    if limit is None:
        return None
    if kind == "joule":
        frequency = limit ** 2 / (figures["rise"]["square"] + figures["fall"]["square"])
        return SegmentLimit(segment.name, kind, limit, 2 * frequency)
    net = abs(figures["rise"]["charge"] + figures["fall"]["charge"])
    return SegmentLimit(segment.name, kind, limit, 2 * limit / net)


def settle_toggle_rate(row):
    """The pad settles when it comes within 10% of its rail on both edges within half a period."""
    settle = max(row["pad_settle_rise"], row["pad_settle_fall"])
    return 1 / settle, settle


def load_limit(row, segments, corner_temp):
    found = [segment_limit(segment, row["segments"][segment.name], corner_temp) for segment in segments]
    found = [item for item in found if item is not None]
    rate, settle = settle_toggle_rate(row)
    worst = min(found, key=lambda item: item.toggle_rate)
    entry = {"load": row["load"], "settle_toggle_rate": rate, "settle_time": settle,
             "full_swing_time": max(row["pad_full_rise"], row["pad_full_fall"]),
             "segments": {item.name: {"kind": item.kind, "limit": item.limit, "toggle_rate": item.toggle_rate} for item in found}}
    for current_type, kind in current_types(corner_temp).items():
        least = min((item for item in found if item.kind == kind), key=lambda item: item.toggle_rate, default=None)
        if least is None:
            raise CharacterisationError(f"no segment of the cell is limited by {kind}, so its {current_type} table has no entry")
        entry[current_type] = {"toggle_rate": least.toggle_rate, "binding": least.name}
    if rate < worst.toggle_rate:
        entry.update(toggle_rate=rate, binding="settling", binding_kind="settling")
    else:
        entry.update(toggle_rate=worst.toggle_rate, binding=worst.name, binding_kind=worst.kind)
    return entry


def entry_source(entry, current_type):
    """The entry comes from settled edges where the pad reaches its full swing within half a period.

    It comes from direct runs where the pad only settles to 10% of its rail. Where the pad does not
    toggle at that rate, the settled-edge rate overstates each edge's charge and stands as a lower bound.
    """
    rate = entry[current_type]["toggle_rate"]
    if entry["full_swing_time"] <= 1 / rate:
        return "settled edges"
    return "direct runs" if rate <= entry["settle_toggle_rate"] else "bound"


def table(figures, segments, corner):
    rows = sorted(figures["loads"], key=lambda row: row["load"])
    missing = set().union(*({segment.name for segment in segments} - set(row["segments"]) for row in rows))
    if not rows or missing:
        raise CharacterisationError(f"the figures lack {', '.join(sorted(missing)) or 'every load'}")
    return [load_limit(row, segments, corner.temp) for row in rows]


def interpolate(loads, values, load):
    loads, values = np.asarray(loads, float), np.asarray(values, float)
    if np.any(np.diff(loads) <= 0):
        raise CharacterisationError("table loads must rise strictly")
    if not loads[0] <= load <= loads[-1]:
        raise CharacterisationError(f"load {load:.4g} lies outside the table ({loads[0]:.4g} to {loads[-1]:.4g})")
    return float(np.interp(load, loads, values))


def uses(run, segments, corner):
    found = {}
    for segment in segments:
        kind, limit = segment_bound(segment, corner.temp)
        if limit is None:
            continue
        figures = run["segments"][segment.name]
        found[segment.name] = (kind, (figures["rms"] if kind == "joule" else abs(figures["average"])) / limit, limit)
    return found


def table_use(run, segments, corner, current_type):
    kind = CURRENT_TYPES[current_type]
    used = {name: use for name, (found, use, _) in uses(run, segments, corner).items() if found == kind}
    if not used:
        raise CharacterisationError(f"no segment of the run is limited by {kind}")
    binding = max(used, key=used.get)
    return used[binding], binding


def run_use(run, segments, corner, toggle_rate):
    found = [use for _, use, _ in uses(run, segments, corner).values()]
    for edge in ("rise", "fall"):
        settle = run[f"pad_settle_{edge}"]
        found.append(math.inf if settle is None else settle * toggle_rate)
    return max(found)


def meets_rated(run, segments, corner, toggle_rate):
    half = 1 / toggle_rate
    failures = []
    for name, (kind, use, limit) in uses(run, segments, corner).items():
        if use > 1:
            failures.append(f"{name} {use * limit * 1e3:.4g} mA over {limit * 1e3:.4g} mA")
    for edge in ("rise", "fall"):
        if run[f"pad_settle_{edge}"] is None or run[f"pad_settle_{edge}"] > half:
            failures.append(f"the pad does not settle to 10% of its rail within half a period on its {edge}")
    return not failures, failures


def secant_rate(use_at, first, ceiling, tolerance, steps):
    if not 0 < first <= ceiling:
        raise CharacterisationError(f"the search must start between 0 and its ceiling, not at {first:.4g}")
    target, points, rate = 1 - tolerance / 2, [], first
    for _ in range(steps):
        use = use_at(rate)
        points.append((rate, use))
        if 1 - tolerance <= use <= 1:
            return rate, points
        if rate >= ceiling and use < 1:
            return None, points
        if len(points) > 1 and points[-1][1] != points[-2][1]:
            (low_rate, low_use), (high_rate, high_use) = points[-2:]
            step = low_rate + (target - low_use) * (high_rate - low_rate) / (high_use - low_use)
        else:
            step = rate * target / use if use > 0 else ceiling
        rate = min(max(step, first * 1e-3), ceiling)
    raise CharacterisationError(f"the secant search did not close to {tolerance:.1%} in {steps} runs: "
                                + ", ".join(f"{rate:.4g}/s at {use:.4f}" for rate, use in points))


def agreement(tables, max_capacitance, rated, expected=CURRENT_TYPES):
    """tables maps a current type to (loads, rates) in the library's units."""
    failures = [f"no {current_type} table" for current_type in expected if current_type not in tables]
    for current_type, (loads, rates) in tables.items():
        if current_type not in CURRENT_TYPES:
            failures.append(f"unknown current type {current_type!r}")
            continue
        if current_type not in expected:
            failures.append(f"a {current_type} table at a corner where its limits do not hold")
            continue
        if len(loads) != len(rates) or not all(rate > 0 for rate in rates):
            failures.append(f"the {current_type} table needs one positive rate a load")
            continue
        try:
            rate = interpolate(loads, rates, max_capacitance)
        except CharacterisationError as error:
            failures.append(f"the {current_type} table: {error}")
            continue
        if rate < rated:
            failures.append(f"the {current_type} table gives {rate:.4g} at max_capacitance {max_capacitance:.4g}, "
                            f"below the rated {rated:.4g}")
    return failures


def round_down(load, margin):
    return load * (1 - margin)


def secant_load(use_at, low, high, tolerance, steps):
    """Close the bracket by secant steps, because the use rises nearly linearly with load but is far
    from proportional to it, so a use near 1 does not bound the load.

    Each step runs just below the secant's load, or at the passing end plus the tolerance once the
    secant lies that close, so that a failure there closes the bracket. An end kept twice in a row has
    its distance from 1 halved (the Illinois step), so that a bent use cannot hold one end for good. A
    failing end where the pad does not settle gives the geometric midpoint instead.
    """
    low_use, high_use = use_at(low), use_at(high)
    if low_use > 1 or high_use <= 1:
        raise CharacterisationError(f"the load search needs a passing low and a failing high, not uses "
                                    f"{low_use:.4g} at {low:.4g} and {high_use:.4g} at {high:.4g}")
    low_gap, high_gap, kept, runs = low_use - 1, high_use - 1, None, 2

    def closed():
        return high <= low * (1 + tolerance) * (1 + 1e-12)

    for _ in range(steps):
        if closed():
            return low, low_use, high, runs
        if math.isfinite(high_gap):
            limit = low - low_gap * (high - low) / (high_gap - low_gap)
        else:
            limit = math.sqrt(low * high)
        load = low * (1 + tolerance) if limit <= low * (1 + tolerance) else limit * (1 - tolerance / 4)
        load = min(max(load, low * (1 + tolerance / 4)), high / (1 + tolerance / 4))
        use = use_at(load)
        runs += 1
        if use <= 1:
            low, low_use, low_gap = load, use, use - 1
            high_gap = high_gap / 2 if kept == "high" else high_gap
            kept = "high"
        else:
            high, high_use, high_gap = load, use, use - 1
            low_gap = low_gap / 2 if kept == "low" else low_gap
            kept = "low"
    if closed():
        return low, low_use, high, runs
    raise CharacterisationError(f"the load search did not close to {tolerance:.1%} in {steps} steps "
                                f"(use {low_use:.4f} at {low:.4g}, {high_use:.4g} at {high:.4g})")


def interpolate_table(first_index, second_index, values, first, second):
    first_index, second_index = np.asarray(first_index, float), np.asarray(second_index, float)
    values = np.asarray(values, float)
    if values.shape != (len(first_index), len(second_index)):
        raise CharacterisationError(f"a table of shape {values.shape} does not fit its {len(first_index)} by {len(second_index)} index")
    for index, point in ((first_index, first), (second_index, second)):
        if len(index) < 2 or np.any(np.diff(index) <= 0):
            raise CharacterisationError("a table index must hold two or more strictly rising points")
        if not index[0] <= point <= index[-1]:
            raise CharacterisationError(f"{point:.4g} lies outside the table ({index[0]:.4g} to {index[-1]:.4g})")
    i = min(int(np.searchsorted(first_index, first, side="right")) - 1, len(first_index) - 2)
    j = min(int(np.searchsorted(second_index, second, side="right")) - 1, len(second_index) - 2)
    u = (first - first_index[i]) / (first_index[i + 1] - first_index[i])
    v = (second - second_index[j]) / (second_index[j + 1] - second_index[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
