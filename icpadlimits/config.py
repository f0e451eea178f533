"""Checks of the configuration files as they are read."""

import math
import re
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from . import CharacterisationError

WORD = re.compile(r"[A-Za-z0-9_]+")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PARASITIC_CORNERS = ("typ", "bcs", "wcs")


class _Refused(Exception):
    """Its message ends a sentence that starts with the key and value."""


@dataclass(frozen=True)
class Optional:
    kind: object


@dataclass(frozen=True)
class Each:
    kind: object


def _refuse(*parts):
    raise CharacterisationError(": ".join(str(part) for part in parts if part))


# Kinds of value
def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise _Refused("is not a number")
    return float(value)


def _above(low):
    def check(value):
        value = _number(value)
        if not value > low:
            raise _Refused(f"is not above {low:g}")
        return value
    return check


def _interval(low, high, brackets):
    def check(value):
        value = _number(value)
        inside_low = value >= low if brackets[0] == "[" else value > low
        inside_high = value <= high if brackets[1] == "]" else value < high
        if not (inside_low and inside_high):
            raise _Refused(f"is outside {brackets[0]}{low:g}, {high:g}{brackets[1]}")
        return value
    return check


_positive = _above(0)
_fraction = _interval(0, 1, "()")


def _one_of(choices):
    def check(value):
        if not isinstance(value, str) or value not in choices:
            raise _Refused(f"is not one of {', '.join(choices)}")
        return value
    return check


def _text(value):
    if not isinstance(value, str) or not value:
        raise _Refused("is not a non-empty string")
    return value


def _count(value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise _Refused("is not a positive integer")
    return value


def _rising(value):
    """Needs two points at least, since a Liberty reader interpolates between the two around a point."""
    if not isinstance(value, list) or len(value) < 2:
        raise _Refused("is not a list of two or more numbers")
    points = []
    for item in value:
        try:
            points.append(_positive(item))
        except _Refused as reason:
            raise _Refused(f"holds {item!r}, which {reason}") from None
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise _Refused("does not rise strictly")
    return points


def _names(value):
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise _Refused("is not a list of names")
    return value


# The three files
CORNER = {"process": _one_of(PROCESSES), "vdd": _positive, "iovdd": _positive,
          "temp": _interval(-55, 175, "[]"), "res": _one_of(PARASITIC_CORNERS), "cap": _one_of(PARASITIC_CORNERS),
          "kit_table": Optional(_text), "stdcell_table": Optional(_text)}

INDEX = {"slews_ns": _rising, "loads_pf": _rising}

SPECIFICATION = {
    "load_ceiling_pf": _positive,
    "toggle_input_ramp_ns": _positive,
    "rate_index_first_pf": _positive,
    "rate_index_ratio": _interval(1, 1.4, "(]"),
    "max_capacitance_margin": _fraction,
    "load_search_tolerance": _fraction,
    "full_swing_fraction": _fraction,
    "table_entry_tolerance": _fraction,
    "table_entry_runs": _count,
    # Must be above 1, or the extension loads never reach max_capacitance.
    "timing_extension_ratio": _above(1),
    "rated_toggles_per_microsecond": Each(_positive),
    "timing_index": Each(INDEX),
    "input_index": INDEX,
}

RUN = {"cells": _names, "corners": _names}

LEFT_OUT = {"cell": _text, "corner": _text, "gate": _text, "error_pct": _positive, "run": _text}


def _dotted(place, key):
    return f"{place}.{key}" if place else key


def _check_value(value, kind, path, place, key):
    if isinstance(kind, Optional):
        kind = kind.kind
    if isinstance(kind, dict):
        if not isinstance(value, dict):
            _refuse(path, place, f"{key} = {value!r} is not a table")
        return _check_table(value, kind, path, _dotted(place, key))
    if isinstance(kind, Each):
        if not isinstance(value, dict) or not value:
            _refuse(path, place, f"{key} = {value!r} is not a table with entries")
        for name in value:
            if not WORD.fullmatch(name):
                _refuse(path, _dotted(place, key), f"{name!r} is not a word of letters, digits and underscores")
        return {name: _check_value(item, kind.kind, path, _dotted(place, key), name) for name, item in value.items()}
    try:
        return kind(value)
    except _Refused as reason:
        _refuse(path, place, f"{key} = {value!r} {reason}")


def _check_table(table, declaration, path, place=None):
    for key in table:
        if key not in declaration:
            _refuse(path, place, f"unknown key {key!r}")
    for key, kind in declaration.items():
        if key not in table and not isinstance(kind, Optional):
            _refuse(path, place, f"no key {key}")
    return {key: _check_value(table[key], kind, path, place, key) for key, kind in declaration.items() if key in table}


def read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as file:
            return tomllib.load(file)
    except OSError as error:
        _refuse(path, error.strerror or error)
    except UnicodeDecodeError:
        _refuse(path, "not UTF-8 text")
    except tomllib.TOMLDecodeError as error:
        _refuse(path, " ".join(str(error).split()))


def check_corners(table, path):
    if not table:
        _refuse(path, "no corners")
    checked = {}
    for name, values in table.items():
        if not WORD.fullmatch(name):
            _refuse(path, f"corner name {name!r} is not a word of letters, digits and underscores")
        if not isinstance(values, dict):
            _refuse(path, f"corner {name} = {values!r} is not a table")
        checked[name] = _check_table(values, CORNER, path, f"corner {name}")
    return checked


def check_specification(table, path):
    return _check_table(table, SPECIFICATION, path)


def check_names(kind, names, known):
    if not names:
        _refuse(f"no {kind}s are given")
    seen = set()
    for name in names:
        if name not in known:
            _refuse(f"no {kind} {name!r}; the {kind}s are {', '.join(known)}")
        if name in seen:
            _refuse(f"{kind} {name} is given twice")
        seen.add(name)
    return list(names)


def check_run(table, path, cells, corners):
    checked = _check_table(table, RUN, path)
    for key, kind, known in (("cells", "cell", cells), ("corners", "corner", corners)):
        try:
            check_names(kind, checked[key], known)
        except CharacterisationError as error:
            _refuse(path, key, error)
    return checked


def check_left_out(table, path, cells, corners):
    if set(table) - {"model"} or not isinstance(table.get("model", []), list):
        _refuse(path, "holds only [[model]] tables")
    found = {}
    for number, entry in enumerate(table.get("model", []), 1):
        place = f"model {number}"
        if not isinstance(entry, dict):
            _refuse(path, place, "is not a table")
        checked = _check_table(entry, LEFT_OUT, path, place)
        for key, known in (("cell", cells), ("corner", corners)):
            if checked[key] not in known:
                _refuse(path, place, f"no {key} {checked[key]!r}")
        pair = (checked["cell"], checked["corner"])
        if pair in found:
            _refuse(path, place, f"{pair[0]} at {pair[1]} is left out twice")
        found[pair] = checked
    return found


def signoff_pairs(path, cells, corners):
    table = read_toml(path)
    library, found = table.get("library"), table.get("corner")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        _refuse(path, "no [library] cells")
    if not isinstance(found, list) or not all(isinstance(corner, dict) and "name" in corner for corner in found):
        _refuse(path, "no [[corner]] with a name")
    try:
        names = check_names("corner", [corner["name"] for corner in found], corners)
        return [(cell, name) for name in names for cell in check_names("cell", library["cells"], cells)]
    except CharacterisationError as error:
        _refuse(path, error)


LEFT_OUT_FILE = "data/left_out.toml"


def left_out(cells, corners, path=None):
    path = path if path is not None else resources.files("icpadlimits").joinpath(LEFT_OUT_FILE)
    return check_left_out(read_toml(path), path, cells, corners)
