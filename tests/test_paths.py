"""The timed-path bench: its cases, its reading of OpenSTA and SDF, its worst path, and whole runs at tt."""

import math
import re
from pathlib import Path

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, netlist
from icpadlimits.benches import paths, reference
from library_copies import committed, keep_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "timed_paths.toml"


def cases_text(change=lambda text: text):
    return change(CASES.read_text())


def write_cases(tmp_path, text):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    return path


def row(name, sta, spice):
    return paths.Row(name, "out", "rise", sta, spice, 1e-9, 1e-9)


# Cases

def test_the_committed_cases_read():
    cases = paths.read_cases(CASES)
    assert set(cases) == set(paths.KINDS)
    assert [wire.layer for wire in cases["out"]["wires"]] == ["Metal2", "Metal3"]
    assert cases["in"]["pad_slew_ns"] == 0.12


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("length_um = 500", "length_um = -500"), "length_um = -500 is not a positive number"),
    (lambda text: text.replace('layer = "Metal3"', 'layer = "Metal9"'), "no metal layer 'Metal9'"),
    (lambda text: text.replace('layer = "Metal3"', 'layer = "Via2"'), "no metal layer 'Via2'"),
    (lambda text: text.replace("max_capacitance_shares = [0.9]", "max_capacitance_shares = [1.1]", 1),
     "puts a load above max_capacitance"),
    (lambda text: text.replace("input_slew_ns = 0.1", "input_slew_ns = 0", 1), "input_slew_ns = 0 is not a positive number"),
    (lambda text: text.replace("loads_pf = [2.0, 5.0]", "loads_pf = []", 1),
     "[out] loads_pf = [] is not a list of one or more positive numbers"),
    (lambda text: text.replace("max_capacitance_shares = [0.9]", "max_capacitance_shares = []", 1),
     "[out] max_capacitance_shares = [] is not a list of one or more positive numbers"),
    (lambda text: text.replace('driver = "sg13g2_buf_4"', "", 1), "[out] holds"),
    (lambda text: text + "\n[clock]\ndriver = \"sg13g2_buf_4\"\n", "not clock"),
    (lambda text: text.replace("[in]", "[in", 1), "paths.toml: Expected ']'"),
])
def test_garbled_cases_are_refused(tmp_path, change, message):
    with pytest.raises(CharacterisationError) as error:
        paths.read_cases(write_cases(tmp_path, cases_text(change)))
    assert message in str(error.value)


def test_missing_cases_are_refused(tmp_path):
    with pytest.raises(CharacterisationError, match="nokit.toml: No such file or directory"):
        paths.read_cases(tmp_path / "nokit.toml")


# Paths of a library

def test_each_pad_gets_the_paths_of_its_pins():
    library = reference.read(committed("tt"))
    found = paths.timed_paths(paths.read_cases(CASES), library)
    kinds = {(path.cell, path.kind) for path in found}
    assert ("sg13g2_IOPadOut4mA", "enable") not in kinds and ("sg13g2_IOPadTriOut4mA", "in") not in kinds
    assert {("sg13g2_IOPadInOut4mA", kind) for kind in paths.KINDS} <= kinds
    loads = sorted(path.load for path in found if path.cell == "sg13g2_IOPadOut4mA")
    assert loads == pytest.approx([2e-12, 5e-12, 0.9 * 14.4627e-12])
    assert len({path.name for path in found}) == len(found)


def test_a_load_just_above_max_capacitance_is_refused(tmp_path):
    # Out4mA's max_capacitance at tt is 14.4627 pF.
    library = reference.read(committed("tt"))
    at = paths.read_cases(write_cases(tmp_path, cases_text(lambda text: text.replace("loads_pf = [2.0, 5.0]", "loads_pf = [14.4627]", 1))))
    assert max(path.load for path in paths.timed_paths(at, library) if path.cell == "sg13g2_IOPadOut4mA") == pytest.approx(14.4627e-12)
    above = paths.read_cases(write_cases(tmp_path, cases_text(lambda text: text.replace("loads_pf = [2.0, 5.0]", "loads_pf = [14.4628]", 1))))
    with pytest.raises(CharacterisationError, match="above its max_capacitance 14.46"):
        paths.timed_paths(above, library)


def test_a_share_of_one_is_taken_and_one_just_above_is_refused(tmp_path):
    whole = "max_capacitance_shares = [1.0]"
    assert paths.read_cases(write_cases(tmp_path, cases_text(lambda text: text.replace("max_capacitance_shares = [0.9]", whole, 1))))
    with pytest.raises(CharacterisationError, match="puts a load above max_capacitance"):
        paths.read_cases(write_cases(tmp_path, cases_text(lambda text: text.replace("max_capacitance_shares = [0.9]",
                                                                                    "max_capacitance_shares = [1.0001]", 1))))


@pytest.mark.parametrize("kind, cell, pins", [
    ("out", "sg13g2_IOPadTriOut16mA", [".c2p(core)", ".c2p_en(en)", "input en;", "output pad;"]),
    ("enable", "sg13g2_IOPadInOut30mA", [".c2p(d)", ".c2p_en(core)", ".p2c()", "inout pad;"]),
    ("in", "sg13g2_IOPadInOut4mA", [".p2c(core)", "sg13g2_buf_1 receiver (.A(core), .X(y));", "inout pad;"]),
])
def test_the_path_netlist_wires_the_pad(kind, cell, pins):
    design = paths.design(paths.TimedPath(kind, cell, 5e-12, "path"), paths.read_cases(CASES))
    for pin in pins:
        assert pin in design.verilog
    assert design.net.load.instance in ("pad_cell", "receiver") and design.net.driver.instance in ("driver", "pad_cell")


# OpenSTA's report and SDF

REPORT = """== path rise rise
       Slew       Delay        Time   Description
               0.000000    0.000000 ^ input external delay
   0.100000    0.000000    0.000000 ^ a (in)
   0.075000    0.000000    0.000000 ^ driver/A (sg13g2_buf_4)
   0.324927    0.242597    0.242597 ^ driver/X (sg13g2_buf_4)
   0.699612    0.210986    0.453583 ^ pad_cell/c2p (sg13g2_IOPadOut4mA)
   4.595440    3.369300    3.822883 ^ pad_cell/pad (sg13g2_IOPadOut4mA)
   4.595440    0.000000    3.822883 ^ pad (out)
                           3.822883   data arrival time
== path fall fall
   0.100000    0.000000    0.000000 v a (in)
   0.636963    0.211413    0.400553 v pad_cell/c2p (sg13g2_IOPadOut4mA)
   4.237810    2.899320    3.299873 v pad_cell/pad (sg13g2_IOPadOut4mA)
   5.650413    0.000000    3.299873 v pad (out)
                           3.299873   data arrival time
"""


def test_the_report_gives_arrival_and_the_driving_pin_slew():
    found = paths.reported_paths(REPORT, "pad", (("rise", "rise"), ("fall", "fall")))
    assert found["rise"]["arrival"] == pytest.approx(3.822883e-9)
    # The port's own slew is in another library's thresholds, so the pad pin's is taken.
    assert found["fall"]["slew"] == pytest.approx(4.23781e-9)
    assert found["fall"]["pins"]["pad_cell/c2p"][0] == pytest.approx(0.636963e-9)


@pytest.mark.parametrize("text, message", [
    (REPORT.split("== path fall fall")[0], "no report of the fall to fall path"),
    (REPORT.replace("data arrival time", "data arrival"), "no rise to rise path to pad"),
    (REPORT.replace(" ^ pad (out)", " ^ pads (out)"), "no rise to rise path to pad"),
    ("", "no report"),
])
def test_a_garbled_report_fails(text, message):
    with pytest.raises(CharacterisationError, match=message):
        paths.reported_paths(text, "pad", (("rise", "rise"), ("fall", "fall")))


SDF = """(DELAYFILE
 (CELL
  (CELLTYPE "sg13g2_buf_4")
  (INSTANCE driver)
  (DELAY (ABSOLUTE (IOPATH A X (0.242597::0.242597) (0.189140::0.189140))))
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadOut4mA")
  (INSTANCE pad_cell)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (3.369330::3.369330) (2.899320::2.899320))
    (IOPATH pad p2c (-0.113917::-0.113594) (0.846795::0.847215))
   )
  )
 )
)
"""


def test_the_sdf_iopath_takes_the_max_of_each_triple():
    assert paths.sdf_iopath(SDF, "pad_cell", "c2p", "pad") == pytest.approx((3.36933e-9, 2.89932e-9))
    assert paths.sdf_iopath(SDF, "pad_cell", "pad", "p2c") == pytest.approx((-0.113594e-9, 0.847215e-9))
    with pytest.raises(CharacterisationError, match="no IOPATH c2p pad of driver"):
        paths.sdf_iopath(SDF, "driver", "c2p", "pad")


def test_the_table_lookup_of_the_sdf_check_against_a_hand_interpolation():
    # Out4mA at tt, cell_rise between slews 0.64 and 1.26 ns and loads 4 and 7 pF.
    library = reference.read(committed("tt"))
    group = reference.cell_group(library, "sg13g2_IOPadOut4mA").get_group("pin", "pad").get_group("timing")
    table = group.get_group("cell_rise")
    slews, loads = list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])
    values = table.get_array("values")
    i, j = slews.index(0.64), loads.index(4.0)
    u, v = (0.95 - 0.64) / (1.26 - 0.64), (5.5 - 4.0) / (7.0 - 4.0)
    hand = ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1])
    rise, fall = paths.table_delays(library, "sg13g2_IOPadOut4mA", 0.95e-9, 0.33e-9, 5.5e-12)
    assert rise == pytest.approx(hand * 1e-9, rel=1e-9)
    assert fall > 0 and fall != rise


# The worst path

@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_path_is_the_largest_error_in_size(order):
    rows = [row("slow", 1.05, 1.0), row("fast", 0.92, 1.0)]
    rows = rows if order == 0 else rows[::-1]
    assert paths.worst(rows).path == "fast"


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_path_of_a_late_table(order):
    rows = [row("late", 1.09, 1.0), row("early", 0.93, 1.0)]
    rows = rows if order == 0 else rows[::-1]
    assert paths.worst(rows).path == "late"


def test_no_path_is_no_pass():
    with pytest.raises(CharacterisationError, match="no timed path"):
        paths.worst([])


@pytest.mark.parametrize("arrival", [-3e-12, 0.0])
def test_an_arrival_at_or_below_zero_is_refused(arrival):
    path = paths.TimedPath("in", "sg13g2_IOPadInOut4mA", 1e-14, "in_path")
    with pytest.raises(CharacterisationError, match="means nothing"):
        paths.rows_of(path, {"rise": {"arrival": 1e-12, "slew": 1e-11}}, {"rise": {"arrival": arrival, "slew": 1e-11}})


def test_a_small_positive_arrival_is_judged():
    path = paths.TimedPath("in", "sg13g2_IOPadInOut4mA", 1e-14, "in_path")
    row, = paths.rows_of(path, {"rise": {"arrival": 1.1e-12, "slew": 1e-11}}, {"rise": {"arrival": 1e-12, "slew": 1e-11}})
    assert row.error == pytest.approx(0.1)


# The bench

def bench_build(tmp_path, cells):
    build = tmp_path / "build"
    keep_cells("tt", cells, build / "lib" / "sg13g2_io_pads_tt.lib")
    netlist.write_plain(build)
    return build


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("*"))}


def ten_times_resistance(path, text):
    """The SPEF with every resistance ten times its value."""
    body = text.split("*RES\n")
    return "*RES\n".join([body[0]] + [re.sub(r"^(\d+ \S+ \S+ )(\S+)$", lambda match: f"{match[1]}{float(match[2]) * 10:.9g}",
                                             part, flags=re.M) for part in body[1:]])


@pytest.mark.slow
def test_the_bench_times_out4ma_within_the_bound_and_a_tenfold_wire_resistance_shows(tmp_path):
    build = bench_build(tmp_path, ["sg13g2_IOPadOut4mA"])
    lines = paths.bench(CASES, kit.corner("tt"), build, tmp_path / "run")
    print("\n".join(lines))
    found = figures(lines)
    assert set(found) == {"out_path_worst_error_pct", "sdf_iopath_error_pct", "opensta_clean"}
    assert found["out_path_worst_error_pct"] < 100 * paths.BOUND
    assert found["sdf_iopath_error_pct"] < 100 * paths.SDF_BOUND and found["opensta_clean"] == 1

    # A wire of ten times the resistance must carry the figure past the bound.
    heavy = paths.bench(CASES, kit.corner("tt"), build, tmp_path / "heavy", spef_text=ten_times_resistance)
    print("\n".join(heavy))
    assert figures(heavy)["out_path_worst_error_pct"] > 100 * paths.BOUND
    # The slower c2p edge lies past the table's last slew, so the SDF check cannot run and prints no figure.
    assert "sdf_iopath_error_pct" not in figures(heavy)
    assert any("the SDF check of out_out4ma_2pf cannot run" in line for line in heavy)


def test_the_tenfold_spef_scales_every_resistor_and_nothing_else():
    text = "*CAP\n1 driver:X 0.01\n*RES\n1 driver:X core:1 100\n2 core:1 pad_cell:c2p 250.5\n*END\n"
    assert ten_times_resistance(None, text) == "*CAP\n1 driver:X 0.01\n*RES\n1 driver:X core:1 1000\n2 core:1 pad_cell:c2p 2505\n*END\n"


@pytest.mark.slow
def test_the_bench_times_every_kind_through_a_bidirectional_pad(tmp_path):
    build = bench_build(tmp_path, ["sg13g2_IOPadInOut4mA"])
    found = figures(paths.bench(CASES, kit.corner("tt"), build, tmp_path / "run"))
    assert {f"{kind}_path_worst_error_pct" for kind in paths.KINDS} <= set(found)
    assert max(found[f"{kind}_path_worst_error_pct"] for kind in paths.KINDS) < 100 * paths.BOUND


@pytest.mark.parametrize("corner", ["sf", "fs"])
def test_a_corner_without_stdcell_liberty_times_nothing(tmp_path, corner):
    lines = paths.bench(CASES, kit.corner(corner), tmp_path / "build", tmp_path / "run")
    assert lines and all(line.startswith("*") for line in lines)


def test_a_wrong_corner_fails(tmp_path, capsys):
    assert paths.main(["--paths", str(CASES), "--corner", "nokit", "--folder", str(tmp_path)]) == 1
    assert "no corner 'nokit'" in capsys.readouterr().err


def test_a_missing_library_fails(tmp_path, capsys):
    assert paths.main(["--paths", str(CASES), "--corner", "tt", "--build", str(tmp_path), "--folder", str(tmp_path)]) == 1
    assert "no Liberty file" in capsys.readouterr().err


def test_the_accuracy_section_gives_each_corner_a_row():
    printed = {"tt": ["* worst out path: out_out4ma_5pf rise", "out_path_worst_error_pct = 5.3247",
                      "in_path_worst_error_pct = 3.0577", "sdf_iopath_error_pct = 0.0000", "opensta_clean = 1"],
               "sf": ["* the kit ships no stdcell Liberty at sf, so no path is timed there"]}
    lines = paths.accuracy_section(printed, "a test")
    assert "| tt | 5.32 | none | 3.06 | out_out4ma_5pf rise | 0.0000 | 1 |" in lines
    assert "| sf | not timed | | | | | |" in lines


def buffer_delay(tmp_path, libraries, input_slew):
    (tmp_path / "top.v").write_text("module top (a, y);\n  input a;\n  output y;\n  sg13g2_buf_4 u1 (.A(a), .X(y));\nendmodule\n")
    script = "".join(f"read_liberty {library}\n" for library in libraries) + (
        "read_verilog top.v\nlink_design top\n"
        f"set_input_transition {input_slew} [get_ports a]\nset_load 0.01 [get_ports y]\n"
        "report_checks -unconstrained -from [get_ports a] -to [get_ports y] -digits 6\n")
    output = paths.run_sta(tmp_path, script)
    found = re.search(r"^\s*([0-9.]+)\s+([0-9.]+)\s+\^ u1/X", output, re.M)
    assert found, output
    return float(found[1])


def test_opensta_takes_the_input_transition_in_the_first_library_thresholds(tmp_path):
    stdcell = kit.stdcell_liberty(kit.corner("tt").stdcell_table)
    pads = committed("tt")
    # 0.1 ns between 10% and 90% is 0.075 ns between 20% and 80% on a ramp.
    assert buffer_delay(tmp_path, [pads, stdcell], 0.1) == pytest.approx(buffer_delay(tmp_path, [stdcell], 0.075), abs=2e-6)
    assert buffer_delay(tmp_path, [pads, stdcell], 0.1) != pytest.approx(buffer_delay(tmp_path, [stdcell], 0.1), abs=1e-4)


@pytest.mark.parametrize("kind", ["out", "enable", "in"])
def test_the_start_ramp_spans_the_pad_library_thresholds(kind):
    path = type("Path", (), {"kind": kind})()
    shape = paths.waveforms(path, kit.corner("tt"), (0.2, 0.8), (0.1, 0.9))
    assert shape.start_share == pytest.approx(0.8)


def bench_line(path, edge, error):
    return f"* {path} {edge}: OpenSTA 1.1 ns, ngspice 1 ns, {error:+.2f}%; slew 0.5 against 0.5 ns, +0.00%"


@pytest.mark.parametrize("order", [1, -1])
def test_each_pad_takes_its_worst_path_in_size_in_either_order(order):
    printed = [bench_line("out_out16ma_5pf", "rise", 13.7), bench_line("out_out16ma_2pf", "fall", -14.1),
               bench_line("enable_inout4ma_5pf", "rise", 1.2), "* worst out path: out_out16ma_2pf fall",
               "out_path_worst_error_pct = 14.1"][::order]
    assert paths.pad_errors(printed) == {"sg13g2_IOPadOut16mA": pytest.approx(14.1), "sg13g2_IOPadInOut4mA": pytest.approx(1.2)}


def test_a_path_that_names_no_pad_fails():
    with pytest.raises(CharacterisationError, match="names no pad"):
        paths.pad_errors([bench_line("out_nokit_5pf", "rise", 1.0)])


def test_the_pad_section_sets_the_earlier_run_beside():
    after = {"tt": [bench_line("out_out4ma_5pf", "rise", 4.0)], "ss": [bench_line("out_out4ma_2pf", "rise", 8.5)]}
    before = {"tt": [bench_line("out_out4ma_5pf", "rise", 7.0)], "ss": []}
    text = "\n".join(paths.pad_section(after, "this run", before, "the earlier run"))
    assert "| Pad | tt | ss |" in text and "| sg13g2_IOPadOut4mA | 7.00 to 4.00 | none to 8.50 |" in text
    assert "sg13g2_IOPadOut16mA" not in text
