"""The summary report: its entries against the libraries it reads, its left-out and kit-less entries, its refusals."""

import re

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit
from icpadlimits.views import summary
from icpadlimits.wire import limits

from library_copies import committed

SMALL = "sg13g2_IOPadOut4mA"
LARGE = "sg13g2_IOPadInOut30mA"
CAPACITANCE = "## max_capacitance (pF), ours / kit"
TRANSITION = "## max_transition (ns), ours"
RATE = "## Rated toggle rate (toggles per us)"


def liberty_text(name, pins):
    """A library whose cells carry only a pad pin with the given attributes, or no pin where they are None."""
    lines = [f"library ({name}) {{", '  time_unit : "1ns";', "  capacitive_load_unit (1, pf);"]
    for cell, attributes in pins.items():
        lines.append(f"  cell ({cell}) {{")
        if attributes is not None:
            lines += ["    pin (pad) {", "      direction : output;", *(f"      {key} : {value};" for key, value in attributes.items()), "    }"]
        lines.append("  }")
    return "\n".join(lines + ["}"]) + "\n"


def our_library(folder, corner, figures):
    path = folder / f"sg13g2_io_pads_{corner}.lib"
    pins = {cell: {"max_capacitance": capacitance, "max_transition": transition} for cell, (capacitance, transition) in figures.items()}
    path.write_text(liberty_text(f"sg13g2_io_pads_{corner}", pins))
    return path


@pytest.fixture
def kit_figures(tmp_path, monkeypatch):
    """Points kit.io_liberty at small kit libraries that carry the pad max_capacitance given here, by kit table."""
    figures = {}

    def io_liberty(table, kit=kit.KIT):
        path = tmp_path / f"sg13g2_io_{table}.lib"
        if not path.is_file():
            pins = {cell: {"max_capacitance": value} for cell, value in figures.get(table, {}).items()}
            path.write_text(liberty_text(f"sg13g2_io_{table}", pins))
        return path

    monkeypatch.setattr(kit, "io_liberty", io_liberty)
    monkeypatch.setattr(kit, "left_out", lambda path=None: {})
    return figures


def entries(report, heading):
    """The table under the heading, by cell and corner, with the units taken off the corner names."""
    lines = report.splitlines()
    start = lines.index(heading) + 2
    rows = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        rows.append([part.strip() for part in line.strip("|").split("|")])
    corners = [name.split(" (")[0] for name in rows[0][1:]]
    return {row[0]: dict(zip(corners, row[1:])) for row in rows[2:]}


def test_entries_equal_the_libraries_figures(tmp_path, kit_figures):
    tt = kit.corner("tt")
    kit_figures[tt.kit_table] = {SMALL: 1.11146}
    report = summary.summary_report({tt: our_library(tmp_path, "tt", {SMALL: (14.4627, 13.2945)})})
    assert report.startswith("# Summary of the pad limits\n")
    ours, theirs = entries(report, CAPACITANCE)[SMALL]["tt"].split(" / ")
    assert float(ours) == pytest.approx(14.4627, rel=5e-4) and float(theirs) == pytest.approx(1.11146, rel=5e-4)
    assert float(entries(report, TRANSITION)[SMALL]["tt"]) == pytest.approx(13.2945, rel=5e-4)
    rate = float(entries(report, RATE)[SMALL]["all corners"])
    assert rate == limits.specification()["rated_toggles_per_microsecond"][SMALL]


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)])
def test_unequal_values_stay_in_their_own_row_and_column(tmp_path, kit_figures, order):
    tt, ff = kit.corner("tt"), kit.corner("ff")
    ours = {"tt": {SMALL: (11.0, 12.0), LARGE: (21.0, 2.5)}, "ff": {SMALL: (13.0, 6.5), LARGE: (23.0, 1.5)}}
    theirs = {"tt": {SMALL: 1.25, LARGE: 4.75}, "ff": {SMALL: 1.75, LARGE: 9.25}}
    libraries = {}
    for corner in (tt, ff):
        kit_figures[corner.kit_table] = {cell: theirs[corner.name][cell] for cell in order}
        libraries[corner] = our_library(tmp_path, corner.name, {cell: ours[corner.name][cell] for cell in order})
    report = summary.summary_report(libraries)
    capacitance, transition = entries(report, CAPACITANCE), entries(report, TRANSITION)
    for corner in ("tt", "ff"):
        for cell in (SMALL, LARGE):
            assert capacitance[cell][corner] == f"{ours[corner][cell][0]:#.4g} / {theirs[corner][cell]:#.4g}"
            assert transition[cell][corner] == f"{ours[corner][cell][1]:#.4g}"


def test_a_left_out_cell_shows_its_gate_and_error(tmp_path, kit_figures, monkeypatch):
    ss = kit.corner("ss")
    kit_figures[ss.kit_table] = {SMALL: 0.66, LARGE: 0.67}
    entry = {"cell": LARGE, "corner": "ss", "gate": "timed_path_out", "error_pct": 13.7, "run": "a bench"}
    monkeypatch.setattr(kit, "left_out", lambda path=None: {(LARGE, "ss"): entry})
    report = summary.summary_report({ss: our_library(tmp_path, "ss", {SMALL: (12.0, 17.0)})})
    assert entries(report, CAPACITANCE)[LARGE]["ss"] == "left out (timed_path_out, 13.70%) / 0.6700"
    assert entries(report, TRANSITION)[LARGE]["ss"] == "left out (timed_path_out, 13.70%)"


def test_a_corner_without_kit_tables_shows_none(tmp_path, kit_figures):
    sf = kit.corner("sf")
    report = summary.summary_report({sf: our_library(tmp_path, "sf", {SMALL: (14.0, 12.0)})})
    assert entries(report, CAPACITANCE)[SMALL]["sf"] == "14.00 / none"
    assert "The kit ships no sg13g2_io table at sf" in report


FAULTS = {
    "missing library": ({}, "no Liberty file"),
    "no max_capacitance": ({SMALL: {"max_transition": 12.0}}, "the pad pin of sg13g2_IOPadOut4mA has no positive max_capacitance"),
    "no pad pin": ({SMALL: None}, "sg13g2_IOPadOut4mA has no single pad pin"),
    "unreadable kit": ({SMALL: {"max_capacitance": 14.0, "max_transition": 12.0}}, "is not readable Liberty"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_an_unusable_library_is_refused_in_one_line_naming_the_file(tmp_path, kit_figures, fault):
    tt = kit.corner("tt")
    pins, seen = FAULTS[fault]
    path = tmp_path / "sg13g2_io_pads_tt.lib"
    if pins:
        path.write_text(liberty_text("sg13g2_io_pads_tt", pins))
    named = path
    if fault == "unreadable kit":
        named = tmp_path / f"sg13g2_io_{tt.kit_table}.lib"
        named.write_text("library (broken {\n")
    with pytest.raises(CharacterisationError) as error:
        summary.summary_report({tt: path})
    message = str(error.value)
    assert seen in message and str(named) in message and "\n" not in message


def test_the_committed_libraries_give_their_own_figures():
    libraries = {corner: committed(corner.name) for corner in kit.corners().values()}
    report = summary.summary_report(libraries)
    text = committed("tt").read_text()
    cell = text[text.index(f"cell ({SMALL})"):]
    value = float(re.search(r"pin \(pad\) \{.*?max_capacitance : ([\d.eE+-]+);", cell, re.S)[1])
    assert entries(report, CAPACITANCE)[SMALL]["tt"].split(" / ")[0] == f"{value:#.4g}"
