import numpy as np
import re
import shutil
import subprocess

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, waveforms
from icpadlimits.views import liberty

CELL = "sg13g2_IOPadOut16mA"
LOADS_PF = [1.0, 1.4, 1.96, 2.744]
AVERAGE_RATES = [0.35, 0.31, 0.26, 0.205]
RMS_RATES = [0.9, 0.7, 0.5, 0.4]
PROBLEM = re.compile(r"warning|error", re.I)


SLEWS_NS = [0.02, 0.5, 2.5]
TIMING_LOADS_PF = [1, 5, 15]


def timing():
    tables = {"related": "c2p", "pin": "pad", "type": "combinational", "sense": "positive_unate",
              "slews": SLEWS_NS, "loads": TIMING_LOADS_PF}
    for offset, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
        tables[name] = [[1 + offset + slew + 0.2 * load for load in TIMING_LOADS_PF] for slew in SLEWS_NS]
    return tables


def figures(name=CELL):
    return {"name": name, "three_state": False, "inout": False,
            "inputs": {"c2p": {"capacitance": 0.0405, "rise": 0.0404, "fall": 0.0406, "max_transition": SLEWS_NS[-1]}},
            "pad_capacitance": None, "timing": {"c2p_pad": timing()}, "max_capacitance_pf": 2.5, "max_transition_ns": 1.9,
            "em_loads_pf": LOADS_PF, "em_tables": {"average": AVERAGE_RATES, "rms": RMS_RATES}, "em_current_types": ["average", "rms"],
            "rated_toggle_rate_per_ns": 0.2}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "sg13g2_io_pads_tt.lib"
    path.write_text(liberty.library(kit.corner("tt"), [figures()]))
    return path


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def opensta(folder, script):
    (folder / "script.tcl").write_text(script)
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


def numbers(text):
    return [float(value) for value in text.split(",")]


# Readers

def test_opensta_reads_the_library_cleanly(library, tmp_path):
    code, output = opensta(tmp_path, f"read_liberty {library}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    assert code == 0 and "cells 1" in output
    assert not [line for line in output.splitlines() if PROBLEM.search(line)], output


def test_opensta_check_sees_a_garbled_library(library, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text().replace("    pin (c2p) {", "    pin (c2p)", 1))
    code, output = opensta(tmp_path, f"read_liberty {garbled}\n")
    assert code != 0 or any(PROBLEM.search(line) for line in output.splitlines())


def test_yosys_reads_the_library(library):
    done = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not PROBLEM.search(done.stdout + done.stderr)


# Contents

def test_toggle_rate_tables_equal_their_input(library):
    text = library.read_text()
    template = re.search(r"em_lut_template \(em_(\w+)\) \{\s*variable_1 : (\w+);\s*index_1 \(\"([^\"]*)\"\)", text)
    assert template[1] == CELL and template[2] == "total_output_net_capacitance"
    assert numbers(template[3]) == LOADS_PF
    from liberty.parser import parse_liberty
    pad = parse_liberty(text).get_group("cell", CELL).get_group("pin", "pad")
    groups = pad.get_groups("electromigration")
    assert len(groups) == 1 and str(groups[0]["related_pin"]).strip('"') == "c2p"
    tables = {str(table["current_type"]): table for table in groups[0].get_groups("em_max_toggle_rate")}
    assert sorted(tables) == ["average", "rms"]
    for current_type, rates in (("average", AVERAGE_RATES), ("rms", RMS_RATES)):
        assert list(tables[current_type].get_array("index_1")[0]) == LOADS_PF
        assert list(tables[current_type].get_array("values")[0]) == rates


def test_library_states_the_toggle_rate_unit(library):
    text = library.read_text()
    assert 'time_unit : "1ns";' in text
    assert "em_max_toggle_rate is in toggles per library time unit, that is per ns" in text


def test_pad_pin_capacitance_is_zero_and_area_is_the_lef_size(library):
    text = library.read_text()
    pad = re.search(r"pin \(pad\) \{(.*?)\n    \}", text, re.S)[1]
    assert re.search(r"^\s*capacitance : 0;$", pad, re.M)
    assert "max_capacitance : 2.5;" in pad and "max_transition : 1.9;" in pad
    assert re.search(r"^\s*area : 14400;$", text, re.M)


def test_opensta_load_is_the_external_load_alone(library, tmp_path):
    """The toggle-rate index is the total load; with pad capacitance 0 that is the load set on the port."""
    (tmp_path / "top.v").write_text(f"module top (core_in, pad_out);\n  input core_in;\n  output pad_out;\n"
                                    f"  {CELL} driver (.c2p(core_in), .pad(pad_out));\nendmodule\n")
    with_pin = tmp_path / "with_pin.lib"
    with_pin.write_text(library.read_text().replace("      capacitance : 0;", "      capacitance : 2;", 1))
    totals = {}
    for name, path in (("written", library), ("pin of 2 pF", with_pin)):
        code, output = opensta(tmp_path, f"read_liberty {path}\nread_verilog top.v\nlink_design top\n"
                                         "set_load 5 [get_ports pad_out]\nreport_net -digits 4 pad_out\n")
        assert code == 0 and not [line for line in output.splitlines() if PROBLEM.search(line)], output
        totals[name] = float(re.search(r"Total capacitance: ([\d.]+)", output)[1])
    assert totals == {"written": 5.0, "pin of 2 pF": 7.0}


# Missing inputs

def test_missing_lef_macro_fails():
    with pytest.raises(CharacterisationError, match="no macro sg13g2_IOPadMadeUp"):
        liberty.cell_area("sg13g2_IOPadMadeUp")
    with pytest.raises(CharacterisationError, match="no macro sg13g2_IOPadMadeUp"):
        liberty.library(kit.corner("tt"), [figures("sg13g2_IOPadMadeUp")])


def test_unknown_kit_fails():
    with pytest.raises(CharacterisationError, match="nokit"):
        liberty.cell_area(CELL, "nokit")


def test_unknown_corner_fails():
    with pytest.raises(CharacterisationError, match="no corner 'nokit'"):
        liberty.library(kit.corner("nokit"), [figures()])


def test_figures_without_tables_fail():
    incomplete = figures()
    del incomplete["em_tables"]
    with pytest.raises(KeyError):
        liberty.library(kit.corner("tt"), [incomplete])


@pytest.mark.parametrize("loads, tables", [
    (LOADS_PF, {"average": AVERAGE_RATES[:-1], "rms": RMS_RATES}),
    (LOADS_PF, {"average": AVERAGE_RATES}),
    (LOADS_PF, {"average": AVERAGE_RATES, "rms": [0.9, -0.7, 0.5, 0.4]}),
    ([1.0, 1.4, 1.4, 2.0], {"average": AVERAGE_RATES, "rms": RMS_RATES}),
    ([], {"average": [], "rms": []}),
])
def test_garbled_toggle_rate_tables_fail(loads, tables):
    garbled = {**figures(), "em_loads_pf": loads, "em_tables": tables}
    with pytest.raises(CharacterisationError, match="toggle-rate tables"):
        liberty.library(kit.corner("tt"), [garbled])


@pytest.mark.parametrize("factor, agrees", [(0.999, True), (1.001, False)])
def test_tables_below_the_rated_rate_at_max_capacitance_fail(factor, agrees):
    rated = float(np.interp(2.5, LOADS_PF, AVERAGE_RATES)) * factor
    crossing = {**figures(), "rated_toggle_rate_per_ns": rated}
    if agrees:
        liberty.library(kit.corner("tt"), [crossing])
    else:
        with pytest.raises(CharacterisationError, match="average table gives 0.2221 at max_capacitance 2.5"):
            liberty.library(kit.corner("tt"), [crossing])


def test_timing_tables_equal_their_input(library):
    from liberty.parser import parse_liberty
    parsed = parse_liberty(library.read_text())
    arc = parsed.get_group("cell", CELL).get_group("pin", "pad").get_groups("timing")[0]
    assert str(arc["related_pin"]).strip('"') == "c2p"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc.get_group(name)
        assert list(table.get_array("index_1")[0]) == SLEWS_NS
        assert list(table.get_array("index_2")[0]) == TIMING_LOADS_PF
        assert np.allclose(table.get_array("values"), timing()[name], rtol=1e-9)


def test_timing_table_off_its_index_fails():
    broken = figures()
    broken["timing"]["c2p_pad"]["cell_fall"] = broken["timing"]["c2p_pad"]["cell_fall"][:-1]
    with pytest.raises(CharacterisationError, match="does not match its index"):
        liberty.library(kit.corner("tt"), [broken])


# A bidirectional pad: driver-off pin capacitance, three-state and p2c

INOUT = "sg13g2_IOPadInOut16mA"
PAD_PF = 0.1775


def inout_figures():
    entry = figures(INOUT)
    pad_timing = timing()
    enable = dict(pad_timing, related="c2p_en", type="three_state_enable")
    disable = dict(pad_timing, related="c2p_en", type="three_state_disable", sense="negative_unate")
    p2c = dict(timing(), related="pad", pin="p2c", slews=[0.12, 1.2, 3.5], loads=[0.024, 0.096, 0.24])
    entry.update(three_state=True, inout=True, timing={"c2p_pad": pad_timing, "enable": enable, "disable": disable, "pad_p2c": p2c},
                 pad_capacitance={"capacitance": PAD_PF, "rise": PAD_PF, "fall": PAD_PF})
    entry["inputs"]["c2p_en"] = dict(entry["inputs"]["c2p"])
    return entry


def test_opensta_adds_the_written_pad_capacitance_of_an_inout_pad(tmp_path):
    library = tmp_path / "inout.lib"
    library.write_text(liberty.library(kit.corner("tt"), [inout_figures()]))
    (tmp_path / "top.v").write_text(f"module top (core_in, enable, core_out, pad_io);\n  input core_in, enable;\n"
                                    f"  output core_out;\n  inout pad_io;\n"
                                    f"  {INOUT} pad (.c2p(core_in), .c2p_en(enable), .p2c(core_out), .pad(pad_io));\nendmodule\n")
    code, output = opensta(tmp_path, f"read_liberty {library}\nread_verilog top.v\nlink_design top\n"
                                     "set_load 5 [get_ports pad_io]\nreport_net -digits 4 pad_io\n")
    assert code == 0 and not [line for line in output.splitlines() if PROBLEM.search(line)], output
    assert float(re.search(r"Total capacitance: ([\d.]+)", output)[1]) == pytest.approx(5 + PAD_PF, abs=1e-4)


def test_inout_library_has_every_arc(tmp_path):
    from liberty.parser import parse_liberty
    text = liberty.library(kit.corner("tt"), [inout_figures()])
    cell = parse_liberty(text).get_group("cell", INOUT)
    kinds = {(str(t["related_pin"]).strip('"'), str(t["timing_type"]).strip('"'))
             for pin in cell.get_groups("pin") for t in pin.get_groups("timing")}
    assert kinds == {("c2p", "combinational"), ("c2p_en", "three_state_enable"), ("c2p_en", "three_state_disable"),
                     ("pad", "combinational")}
    assert "three_state : \"!c2p_en\"" in text and "direction : inout" in text


# Driver waveforms

def waveform_group(text, name):
    found = re.search(r'normalized_driver_waveform \(driver_waveform\) \{\s*driver_waveform_name : "' + name
                      + r'";\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);', text, re.S)
    assert found, f"no driver waveform {name}"
    rows = [numbers(line) for line in re.findall(r'"([^"]*)"', found[3])]
    return numbers(found[1]), numbers(found[2]), rows


@pytest.mark.parametrize("edge, name", [("rise", "core_rise"), ("fall", "core_fall")])
def test_driver_waveforms_are_the_committed_edges_at_each_slew(library, edge, name):
    text = library.read_text()
    slews, shares, rows = waveform_group(text, name)
    assert slews == SLEWS_NS and tuple(shares) == pytest.approx(waveforms.waveform("tt", edge).shares, abs=1e-6)
    for slew, values in zip(slews, rows):
        times, _ = waveforms.scaled("tt", edge, slew * 1e-9)
        assert values == pytest.approx([time * 1e9 for time in times], rel=1e-5, abs=1e-9)
        assert np.interp(0.9, shares, values) - np.interp(0.1, shares, values) == pytest.approx(slew, rel=1e-4)


def test_each_core_input_names_its_driver_waveforms(library):
    pin = re.search(r"pin \(c2p\) \{(.*?)\n    \}", library.read_text(), re.S)[1]
    assert 'driver_waveform_rise : "core_rise";' in pin and 'driver_waveform_fall : "core_fall";' in pin


def test_the_rise_and_fall_waveforms_differ_at_ss():
    text = liberty.library(kit.corner("ss"), [figures()])
    rise, fall = waveform_group(text, "core_rise")[2], waveform_group(text, "core_fall")[2]
    assert rise != fall and waveform_group(liberty.library(kit.corner("tt"), [figures()]), "core_rise")[2] != rise
