import copy
from pathlib import Path

import pytest

from icpadlimits import CharacterisationError, config
from icpadlimits.spice import kit

DATA = Path(config.__file__).parent / "data"
CELL = "sg13g2_IOPadOut4mA"
CORNERS = ("tt", "ss", "ff")
GONE = object()
TT = {"process": "tt", "vdd": 1.2, "iovdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "kit_table": "typ_1p2V_3p3V_25C"}
FRACTIONS = ("max_capacitance_margin", "load_search_tolerance", "full_swing_fraction", "table_entry_tolerance")


def refused(check, *arguments):
    with pytest.raises(CharacterisationError) as error:
        check(*arguments)
    message = str(error.value)
    assert "\n" not in message
    return message


def changed(table, dotted, value):
    """A copy of table with the value at a dotted key set, or removed where value is GONE."""
    table = copy.deepcopy(table)
    *parents, key = dotted.split(".")
    inner = table
    for parent in parents:
        inner = inner[parent]
    if value is GONE:
        del inner[key]
    else:
        inner[key] = value
    return table


def specification():
    return config.read_toml(DATA / "specification.toml")


# The data files

def test_the_data_files_pass():
    corners = config.check_corners(config.read_toml(DATA / "corners.toml"), DATA / "corners.toml")
    config.check_specification(specification(), DATA / "specification.toml")
    run = config.check_run(config.read_toml(DATA / "default_run.toml"), DATA / "default_run.toml", kit.IO_CELLS, corners)
    assert "tt" in corners and run["corners"]


def test_numbers_of_a_corner_become_floats():
    corner = config.check_corners({"tt": TT}, Path("corners.toml"))["tt"]
    assert corner["temp"] == 25.0 and isinstance(corner["temp"], float)


# Reading a file

@pytest.mark.parametrize("content, message", [
    (b"vdd = = 1.2\n", "Invalid value (at line 1, column 7)"),
    (b"[tt]\nvdd = 1.2\n[tt]\n", "Cannot declare ('tt',) twice (at line 3, column 4)"),
    (b"vdd = \"1.2\xff\"\n", "not UTF-8 text"),
])
def test_an_unreadable_file_is_refused(tmp_path, content, message):
    path = tmp_path / "corners.toml"
    path.write_bytes(content)
    assert refused(config.read_toml, path) == f"{path}: {message}"


def test_a_missing_file_is_refused(tmp_path):
    path = tmp_path / "nokit.toml"
    assert refused(config.read_toml, path) == f"{path}: No such file or directory"


# Corners

@pytest.mark.parametrize("key, value", [
    ("temp", -55), ("temp", 175), ("vdd", 1e-3), ("iovdd", 5), ("process", "fs"), ("res", "bcs"), ("cap", "wcs"),
    ("kit_table", GONE), ("stdcell_table", "typ_1p20V_25C"),
])
def test_a_corner_within_its_limits_passes(key, value):
    config.check_corners({"tt": changed(TT, key, value)}, Path("corners.toml"))


@pytest.mark.parametrize("key, value, message", [
    ("temp", -55.001, "temp = -55.001 is outside [-55, 175]"),
    ("temp", 175.001, "temp = 175.001 is outside [-55, 175]"),
    ("vdd", 0, "vdd = 0 is not above 0"),
    ("iovdd", -3.3, "iovdd = -3.3 is not above 0"),
    ("vdd", "1.2V", "vdd = '1.2V' is not a number"),
    ("vdd", True, "vdd = True is not a number"),
    ("temp", float("nan"), "temp = nan is not a number"),
    ("process", "nokit", "process = 'nokit' is not one of tt, ss, ff, sf, fs"),
    ("res", "max", "res = 'max' is not one of typ, bcs, wcs"),
    ("cap", None, "cap = None is not one of typ, bcs, wcs"),
    ("kit_table", "", "kit_table = '' is not a non-empty string"),
    ("stdcell_table", 1.2, "stdcell_table = 1.2 is not a non-empty string"),
    ("vdd", GONE, "no key vdd"),
    ("kit", "nokit", "unknown key 'kit'"),
    ("colour\nred", 1, "unknown key 'colour\\nred'"),
])
def test_a_bad_corner_is_refused(key, value, message):
    table = {"tt": changed(TT, key, value)}
    assert refused(config.check_corners, table, Path("corners.toml")) == f"corners.toml: corner tt: {message}"


@pytest.mark.parametrize("table, message", [
    ({}, "no corners"),
    ({"tt 1p5": TT}, "corner name 'tt 1p5' is not a word of letters, digits and underscores"),
    ({"tt": 1.2}, "corner tt = 1.2 is not a table"),
])
def test_a_bad_corner_table_is_refused(table, message):
    assert refused(config.check_corners, table, Path("corners.toml")) == f"corners.toml: {message}"


# Specification

@pytest.mark.parametrize("key, value", [
    ("rate_index_ratio", 1.4), ("rate_index_ratio", 1.0000001), ("timing_extension_ratio", 1.0000001),
    ("table_entry_runs", 1), ("load_ceiling_pf", 1e-3), ("input_index.loads_pf", [1e-3, 1.0000001e-3]),
    *((key, value) for key in FRACTIONS for value in (1e-6, 0.999999)),
])
def test_a_specification_within_its_limits_passes(key, value):
    config.check_specification(changed(specification(), key, value), Path("specification.toml"))


@pytest.mark.parametrize("key, value, message", [
    ("rate_index_ratio", 1.4000001, "rate_index_ratio = 1.4000001 is outside (1, 1.4]"),
    ("rate_index_ratio", 1, "rate_index_ratio = 1 is outside (1, 1.4]"),
    ("timing_extension_ratio", 1.0, "timing_extension_ratio = 1.0 is not above 1"),
    ("load_ceiling_pf", 0.0, "load_ceiling_pf = 0.0 is not above 0"),
    ("toggle_input_ramp_ns", "0.1ns", "toggle_input_ramp_ns = '0.1ns' is not a number"),
    ("table_entry_runs", 0, "table_entry_runs = 0 is not a positive integer"),
    ("table_entry_runs", 8.0, "table_entry_runs = 8.0 is not a positive integer"),
    *((key, value, f"{key} = {value} is outside (0, 1)") for key in FRACTIONS for value in (0.0, 1.0)),
    (f"rated_toggles_per_microsecond.{CELL}", 0, f"rated_toggles_per_microsecond: {CELL} = 0 is not above 0"),
    ("rated_toggles_per_microsecond", {}, "rated_toggles_per_microsecond = {} is not a table with entries"),
    ("rated_toggles_per_microsecond.nokit pad", 50.0,
     "rated_toggles_per_microsecond: 'nokit pad' is not a word of letters, digits and underscores"),
    (f"timing_index.{CELL}.loads_pf", [1, 1], f"timing_index.{CELL}: loads_pf = [1, 1] does not rise strictly"),
    (f"timing_index.{CELL}.loads_pf", [1], f"timing_index.{CELL}: loads_pf = [1] is not a list of two or more numbers"),
    (f"timing_index.{CELL}.slews_ns", [0, 1], f"timing_index.{CELL}: slews_ns = [0, 1] holds 0, which is not above 0"),
    (f"timing_index.{CELL}.colour", 1, f"timing_index.{CELL}: unknown key 'colour'"),
    (f"timing_index.{CELL}", [1, 2], f"timing_index: {CELL} = [1, 2] is not a table"),
    ("input_index.slews_ns", [0.24, 0.12], "input_index: slews_ns = [0.24, 0.12] does not rise strictly"),
    ("input_index.loads_pf", GONE, "input_index: no key loads_pf"),
    ("load_search_tolerance", GONE, "no key load_search_tolerance"),
    ("colour", 1, "unknown key 'colour'"),
])
def test_a_bad_specification_is_refused(key, value, message):
    table = changed(specification(), key, value)
    assert refused(config.check_specification, table, Path("specification.toml")) == f"specification.toml: {message}"


# The run and the command line

@pytest.mark.parametrize("table, message", [
    ({"cells": [CELL], "corners": ["nokit"]}, "corners: no corner 'nokit'; the corners are tt, ss, ff"),
    ({"cells": ["sg13g2_IOPadOut8mA"], "corners": ["tt"]},
     f"cells: no cell 'sg13g2_IOPadOut8mA'; the cells are {', '.join(kit.IO_CELLS)}"),
    ({"cells": [CELL, CELL], "corners": ["tt"]}, f"cells: cell {CELL} is given twice"),
    ({"cells": [CELL], "corners": []}, "corners: no corners are given"),
    ({"cells": [], "corners": ["tt"]}, "cells: no cells are given"),
    ({"cells": [CELL], "corners": "tt"}, "corners = 'tt' is not a list of names"),
    ({"cells": [CELL], "corners": [1]}, "corners = [1] is not a list of names"),
    ({"cells": [CELL]}, "no key corners"),
    ({"cells": [CELL], "corners": ["tt"], "kit": "nokit"}, "unknown key 'kit'"),
])
def test_a_bad_run_is_refused(table, message):
    path = Path("default_run.toml")
    assert refused(config.check_run, table, path, kit.IO_CELLS, CORNERS) == f"default_run.toml: {message}"


@pytest.mark.parametrize("kind, names, known, message", [
    ("cell", [CELL, CELL], kit.IO_CELLS, f"cell {CELL} is given twice"),
    ("corner", ["tt", "nokit"], CORNERS, "no corner 'nokit'; the corners are tt, ss, ff"),
    ("corner", [], CORNERS, "no corners are given"),
])
def test_bad_names_are_refused(kind, names, known, message):
    assert refused(config.check_names, kind, names, known) == message


def test_known_names_pass():
    assert config.check_names("corner", ("ff", "tt"), CORNERS) == ["ff", "tt"]
