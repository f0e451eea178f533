"""The kit median: the comparison, its median and its refusals."""

import dataclasses

import pytest

from icpadlimits import CharacterisationError, cli
from icpadlimits.spice import kit, runs
from icpadlimits.views import liberty
from icpadlimits.wire import wired
from icpadlimits.benches import reference

CELL = "sg13g2_IOPadOut16mA"
SLEWS = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
LOADS = [1, 3, 7, 9, 12, 15]


def kit_tables():
    library = reference.read(kit.io_liberty(kit.corner("tt").kit_table))
    return {key[2]: values for key, (_, _, values) in reference.arcs(library, CELL).items() if key[0] == "c2p"}


def our_library(tmp_path, scale, loads=LOADS, slews=SLEWS):
    tables = kit_tables()
    timing = {"related": "c2p", "pin": "pad", "type": "combinational", "sense": "positive_unate", "slews": slews, "loads": loads}
    for name in reference.TABLES:
        timing[name] = [[float(tables[name][SLEWS.index(slew), LOADS.index(load)]) * scale(name) if load in LOADS else 1.0
                         for load in loads] for slew in slews]
    cell = {"name": CELL, "three_state": False, "inout": False, "timing": {"c2p_pad": timing},
            "inputs": {"c2p": {"capacitance": 0.04, "rise": 0.04, "fall": 0.04, "max_transition": 2.5}},
            "pad_capacitance": None, "max_capacitance_pf": 20, "max_transition_ns": 4, "em_loads_pf": [1, 28],
            "em_tables": {"average": [0.2, 0.15], "rms": [0.4, 0.3]}, "em_current_types": ["average", "rms"], "rated_toggle_rate_per_ns": 0.1}
    path = tmp_path / "lib" / "sg13g2_io_pads_tt.lib"
    path.parent.mkdir(parents=True)
    path.write_text(liberty.library(kit.corner("tt"), [cell]))
    return path


def test_median_of_known_errors(tmp_path):
    errors = {"cell_rise": 1.10, "cell_fall": 0.95, "rise_transition": 1.02, "fall_transition": 1.30}
    path = our_library(tmp_path, errors.get)
    rows = reference.compare(reference.read(path), reference.read(kit.io_liberty(kit.corner("tt").kit_table)), [CELL])
    assert len(rows) == 4 * len(SLEWS) * len(LOADS)
    # Two tables at 5% and 10% sit in the middle of four, so the median is their mean.
    assert reference.median(rows) == pytest.approx(0.075, rel=1e-4)


def test_signed_median_keeps_the_side(tmp_path):
    errors = {"cell_rise": 0.90, "cell_fall": 0.95, "rise_transition": 0.98, "fall_transition": 1.30}
    path = our_library(tmp_path, errors.get)
    rows = reference.compare(reference.read(path), reference.read(kit.io_liberty(kit.corner("tt").kit_table)), [CELL])
    # Two tables at -5% and -2% sit in the middle of four signed errors.
    assert reference.signed_median(rows) == pytest.approx(-0.035, rel=1e-4)
    assert reference.median(rows) == pytest.approx(0.075, rel=1e-4)


def row(table, error):
    return (CELL, table, 0.1, 3.0, 1 + error, 1.0, abs(error), "c2p to pad, combinational", error)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_entry_is_the_largest_unsigned_error_in_either_order(order):
    rows = [row("cell_rise", 0.12), row("cell_fall", -0.19), row("fall_transition", 0.18)][::order]
    found = reference.worst(rows)
    assert found[1] == "cell_fall" and found[8] == pytest.approx(-0.19)
    assert reference.entry_text(found) == "-19.0% in cell_fall at 0.1 ns, 3 pF (ours 0.81 ns, kit 1 ns)"


def test_the_report_gives_the_sign_and_the_worst_entry(tmp_path):
    errors = {"cell_rise": 1.10, "cell_fall": 0.95, "rise_transition": 1.02, "fall_transition": 1.30}
    path = our_library(tmp_path, errors.get)
    text = reference.accuracy_report({kit.corner("tt"): path})
    assert "| Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) |" in text
    assert f"| {CELL} | c2p to pad, combinational | 7.50 | +2.50 | 16.00 | +16.00 | +30.0% in fall_transition at " in text
    assert "Median over all 168 entries: 7.50%, signed median +6.00%. Worst entry: " in text


def test_extra_loads_above_the_kit_index_are_left_out(tmp_path):
    path = our_library(tmp_path, lambda name: 1.2, loads=LOADS + [22.5])
    rows = reference.compare(reference.read(path), reference.read(kit.io_liberty(kit.corner("tt").kit_table)), [CELL])
    assert len(rows) == 4 * len(SLEWS) * len(LOADS)
    assert reference.median(rows) == pytest.approx(0.2, rel=1e-4)


def test_a_missing_kit_point_fails(tmp_path):
    path = our_library(tmp_path, lambda name: 1.0, loads=LOADS[:-1])
    with pytest.raises(CharacterisationError, match="lacks the kit's point"):
        reference.compare(reference.read(path), reference.read(kit.io_liberty(kit.corner("tt").kit_table)), [CELL])


@pytest.mark.parametrize("corner", ["sf", "fs"])
def test_a_corner_without_kit_tables_prints_no_figure(tmp_path, corner, capsys):
    our_library(tmp_path, lambda name: 1.0)
    assert reference.main(["--corner", corner, "--build", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "ships no sg13g2_io tables" in printed and "kit_median_error_pct" not in printed


def test_a_corner_name_that_the_kit_lacks_is_refused(tmp_path, capsys):
    our_library(tmp_path, lambda name: 1.0)
    assert reference.main(["--corner", "nokit", "--build", str(tmp_path)]) == 1
    assert "no corner 'nokit'" in capsys.readouterr().err


def test_a_median_corner_whose_table_name_is_garbled_fails(tmp_path, monkeypatch, capsys):
    our_library(tmp_path, lambda name: 1.0)
    table = dict(kit.corners())
    table["tt"] = dataclasses.replace(table["tt"], kit_table="typ_9p9V_3p3V_25C")
    monkeypatch.setattr(kit, "corners", lambda path=None: table)
    assert reference.main(["--corner", "tt", "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "sg13g2_io_typ_9p9V_3p3V_25C.lib is missing" in error


def test_a_kit_table_that_names_no_file_is_refused_under_its_key():
    corner = dataclasses.replace(kit.corner("tt"), kit_table="typ_9p9V_3p3V_25C")
    with pytest.raises(CharacterisationError) as error:
        reference.kit_library(corner)
    assert str(error.value).startswith(f"{kit.corners_path()}: corner tt: kit_table = 'typ_9p9V_3p3V_25C' names no kit table: ")


def stop_at_the_netlists(build, corners):
    raise CharacterisationError("the netlist stage began")


def test_a_run_refuses_a_kit_table_that_names_no_file_before_its_netlists(tmp_path, monkeypatch, capsys):
    table = dict(kit.corners())
    table["tt"] = dataclasses.replace(table["tt"], kit_table="typ_9p9V_3p3V_25C")
    monkeypatch.setattr(kit, "corners", lambda path=None: table)
    monkeypatch.setattr(wired, "write_netlists", stop_at_the_netlists)
    monkeypatch.setattr(runs, "WORKERS", runs.WORKERS)
    monkeypatch.setattr(runs, "PROGRESS", runs.PROGRESS)
    assert cli.main(["run", "--build", str(tmp_path / "build"), "--cells", CELL, "--corners", "tt"]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"icpadlimits: {kit.corners_path()}: corner tt: kit_table = ") and error.count("\n") == 1


def test_a_listed_corner_whose_kit_table_is_missing_fails(tmp_path, capsys):
    our_library(tmp_path, lambda name: 1.0)
    assert reference.main(["--corner", "tt", "--build", str(tmp_path), "--kit", "nokit"]) == 1
    assert "missing" in capsys.readouterr().err


def test_every_median_corner_names_a_kit_table():
    for name in reference.MEDIAN_CORNERS:
        assert kit.io_liberty(kit.corner(name).kit_table).is_file()


def test_the_command_prints_its_figure(tmp_path, capsys):
    our_library(tmp_path, lambda name: 1.04)
    assert reference.main(["--corner", "tt", "--build", str(tmp_path)]) == 0
    assert "kit_median_error_pct = 4.0000" in capsys.readouterr().out


def test_a_garbled_library_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) { cell (y) { pin (a) ")
    with pytest.raises(CharacterisationError):
        reference.read(path)


def test_nothing_compared_fails():
    with pytest.raises(CharacterisationError, match="nothing was compared"):
        reference.median([])
