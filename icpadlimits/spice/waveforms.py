"""Normalized driver waveforms of the core-side inputs, read, checked and scaled to a slew."""

import math
from dataclasses import dataclass
from functools import lru_cache
from importlib import resources
from pathlib import Path

from .. import CharacterisationError, config
from . import kit

EDGES = ("rise", "fall")
KEYS = ("slew_ns", "shares", "times")
TOLERANCE = 1e-6
SLEW_LOW = 0.1
SLEW_HIGH = 0.9


@dataclass(frozen=True)
class Waveform:
    """Times are in units of the edge's own 10% to 90% time, from share 0 at time 0; slew is in seconds."""
    corner: str
    edge: str
    slew: float
    shares: tuple
    times: tuple

    def time_at(self, share):
        return interpolate(share, self.shares, self.times)


def default_path():
    return Path(str(resources.files("icpadlimits").joinpath("data/driver_waveforms.toml")))


def interpolate(value, xs, ys):
    for k in range(1, len(xs)):
        if value <= xs[k]:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (value - xs[k - 1]) / (xs[k] - xs[k - 1])
    raise CharacterisationError(f"{value:g} lies beyond the last point {xs[-1]:g}")


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _numbers(entry, key, where):
    values = entry[key]
    if not isinstance(values, list) or len(values) < 3:
        raise CharacterisationError(f"{where}: {key} is not a list of three or more numbers")
    for k, value in enumerate(values):
        if not _number(value):
            raise CharacterisationError(f"{where}: {key} point {k} is {value!r}, not a number")
    return tuple(float(value) for value in values)


def _waveform(entry, corner, edge, where):
    if not isinstance(entry, dict) or set(entry) != set(KEYS):
        given = ", ".join(sorted(entry)) if isinstance(entry, dict) else repr(entry)
        raise CharacterisationError(f"{where}: holds {given or 'nothing'}, not {', '.join(KEYS)}")
    if not _number(entry["slew_ns"]) or entry["slew_ns"] <= 0:
        raise CharacterisationError(f"{where}: slew_ns = {entry['slew_ns']!r} is not a positive number")
    shares, times = _numbers(entry, "shares", where), _numbers(entry, "times", where)
    if len(shares) != len(times):
        raise CharacterisationError(f"{where}: {len(shares)} shares against {len(times)} times")

    # Shares
    for k, share in enumerate(shares):
        if not 0 <= share <= 1:
            raise CharacterisationError(f"{where}: share {k} is {share:g}, outside 0 to 1")
    if shares[0] != 0 or shares[-1] != 1:
        raise CharacterisationError(f"{where}: the shares run from {shares[0]:g} to {shares[-1]:g}, not from 0 to 1")
    for k in range(1, len(shares)):
        if shares[k] <= shares[k - 1]:
            raise CharacterisationError(f"{where}: share {k} ({shares[k]:g}) does not lie above share {k - 1} "
                                        f"({shares[k - 1]:g}), a point out of order")

    # Times
    if times[0] != 0:
        raise CharacterisationError(f"{where}: the first time is {times[0]:g}, not 0")
    for k in range(1, len(times)):
        if times[k] <= times[k - 1]:
            raise CharacterisationError(f"{where}: time {k} ({times[k]:g}) does not lie after time {k - 1} "
                                        f"({times[k - 1]:g}), a point out of order")
    span = interpolate(SLEW_HIGH, shares, times) - interpolate(SLEW_LOW, shares, times)
    if abs(span - 1) > TOLERANCE:
        raise CharacterisationError(f"{where}: the 10% to 90% time is {span:.9g}, not 1 within {TOLERANCE:g}")
    return Waveform(corner, edge, entry["slew_ns"] * 1e-9, shares, times)


def read(path=None):
    """{corner name: {edge: Waveform}} for every corner of kit.corners() and both edges."""
    path = default_path() if path is None else Path(path)
    table = config.read_toml(path)
    names = list(kit.corners())
    missing = [name for name in names if name not in table]
    if missing:
        raise CharacterisationError(f"{path}: no waveforms for the corner {missing[0]}")
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise CharacterisationError(f"{path}: {unknown[0]} is not a corner of corners.toml")
    found = {}
    for name in names:
        entry = table[name]
        if not isinstance(entry, dict) or set(entry) != set(EDGES):
            given = ", ".join(sorted(entry)) if isinstance(entry, dict) else repr(entry)
            raise CharacterisationError(f"{path}: {name} holds {given or 'no edge'}, not rise and fall")
        found[name] = {edge: _waveform(entry[edge], name, edge, f"{path}: {name} {edge}") for edge in EDGES}
    return found


@lru_cache(maxsize=1)
def _committed():
    return read()


def waveform(corner_name, edge, path=None):
    table = _committed() if path is None else read(path)
    if edge not in EDGES:
        raise CharacterisationError(f"no edge {edge!r}; the edges are {', '.join(EDGES)}")
    if corner_name not in table:
        raise CharacterisationError(f"no driver waveform at the corner {corner_name!r}")
    return table[corner_name][edge]


def scaled(corner_name, edge, slew, path=None):
    """(times in seconds from share 0, shares) of the edge stretched so that its 10% to 90% time is slew seconds."""
    if not _number(slew) or slew <= 0:
        raise CharacterisationError(f"a driver waveform needs a positive slew in seconds, not {slew!r}")
    found = waveform(corner_name, edge, path)
    # Divide by the stored span rather than take it as 1, so that the slew comes out exact.
    span = found.time_at(SLEW_HIGH) - found.time_at(SLEW_LOW)
    return tuple(time * slew / span for time in found.times), found.shares


def pwl(*points):
    """The vector of an ngspice alter of a PWL source, from (time, value) pairs."""
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def pwl_points(corner_name, edge, slew, start, low, high, path=None):
    """(time, voltage) pairs from start, at share 0, running from low to high on a rise and from high to low on a fall."""
    if not (_number(low) and _number(high)) or not high > low:
        raise CharacterisationError(f"a driver waveform runs between a low and a higher level, not {low!r} and {high!r}")
    times, shares = scaled(corner_name, edge, slew, path)
    swing = high - low
    levels = [low + share * swing for share in shares] if edge == "rise" else [high - share * swing for share in shares]
    return [(start + time, level) for time, level in zip(times, levels)]
