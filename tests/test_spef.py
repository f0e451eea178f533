import dataclasses
import math
import re

import numpy as np
import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, raw, runs
from icpadlimits.wire import pisections, wires
from icpadlimits.views import spef
from icpadlimits.benches import mapping, paths
from icpadlimits.wire.currents import crossing
from icpadlimits.views.spef import Net, Pin, Wire

TT = kit.corner("tt")
PORT = Pin("a", "I")
RECEIVER = Pin("A", "I", "receiver", "sg13g2_buf_1")
LONG_METAL3 = Wire("Metal3", 0.2, 2000.0)
SHORT_METAL2 = Wire("Metal2", 0.2, 500.0)


def one_net(*wire_list, name="a", driver=PORT, load=RECEIVER):
    return Net(name, driver, load, tuple(wire_list))


def parsed(text):
    """{net: (total farad, {node: farad}, [(node, node, ohm)])} of a SPEF in PF and OHM."""
    nets = {}
    for block in re.findall(r"^\*D_NET (.*?)^\*END", text, re.S | re.M):
        head, body = block.split("\n", 1)
        name, total = head.split()
        capacitors = dict((words[1], float(words[2]) * 1e-12)
                          for words in map(str.split, body.split("*CAP")[1].split("*RES")[0].splitlines()) if words)
        resistors = [(words[1], words[2], float(words[3])) for words in map(str.split, body.split("*RES")[1].splitlines())
                     if words]
        nets[name] = (float(total) * 1e-12, capacitors, resistors)
    return nets


# Hand figure of one wire

def test_one_wire_against_the_document():
    # RSMET3 88 mOhm/sq, TC1RSMET3 3500 ppm/K from 27 C, DWMET3 -16 nm
    sheet = 0.088 * (1 + 3500e-6 * (25 - 27))
    width = 0.2 - 0.016
    resistance = sheet * 2000 / width
    # CAMET2/3 68 aF/um2 over TILD2 540 nm, TMET3 490 nm
    area = 68e-18 * width * 2000
    permittivity, gap, thickness = 68e-18 * 0.540, 0.540, 0.490
    ratio = 2 * gap / thickness
    edge = permittivity * (math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - thickness / (4 * gap))
    capacitance = area + 2 * edge * 2000

    product = spef.wire_rc(LONG_METAL3, TT)
    total, _, resistors = parsed(spef.text("top", [one_net(LONG_METAL3)], TT))["a"]
    print(f"R {resistance:.6g} ohm against {product[0]:.6g}, C {capacitance * 1e15:.6g} fF against {product[1] * 1e15:.6g}")
    assert product == (pytest.approx(resistance, rel=1e-6), pytest.approx(capacitance, rel=1e-6))
    assert total == pytest.approx(capacitance, rel=1e-6)
    assert sum(value for _, _, value in resistors) == pytest.approx(resistance, rel=1e-6)


# Fringe model against the lecture

@pytest.mark.parametrize("thickness_over_gap, lecture", [(1.0, 0.05e-15), (0.3, 0.035e-15)])
def test_fringe_per_edge_against_the_lecture(thickness_over_gap, lecture):
    # The lecture's parallel plate permittivity is 0.0345 fF/um, and we set the area capacitance to give it over the gap.
    gap, permittivity = 1.0, 0.0345e-15
    layer = dataclasses.replace(wires._layer("Metal3"), isolator_um=gap, thickness_um=thickness_over_gap * gap,
                                area_capacitance_target=permittivity / gap)
    assert wires.plate_gap_um(layer) == gap
    edge = wires.fringe_capacitance(layer, 1.0, "typ") / 2
    print(f"T/H {thickness_over_gap}: {edge * 1e15:.4f} fF/um an edge against the lecture's {lecture * 1e15:.3f}")
    assert edge == pytest.approx(lecture, rel=0.10)


# Garbled input

@pytest.mark.parametrize("nets, sections, reason", [
    ([one_net(Wire("Metal3", 0.2, -5.0))], 2, "positive length"),
    ([one_net(Wire("Metal3", 0.0, 100.0))], 2, "positive width"),
    ([one_net(Wire("Metal9", 0.2, 100.0))], 2, "no metal layer or cut layer 'Metal9'"),
    ([one_net(Wire("Via2", 0.2, 100.0))], 2, "cut layer"),
    ([one_net()], 2, "no wire"),
    ([one_net(LONG_METAL3), one_net(SHORT_METAL2)], 2, "names a net twice"),
    ([one_net(LONG_METAL3, driver=Pin("a", "X"))], 2, "not I, O or B"),
    ([one_net(LONG_METAL3)], 0, "pi sections"),
    ([one_net(LONG_METAL3, load=Pin("B", "I", "receiver", ""))], 2, "needs plain names"),
    ([one_net(LONG_METAL3, driver=Pin("a b", "I"))], 2, "needs plain names"),
])
def test_garbled_input_fails(nets, sections, reason):
    with pytest.raises(CharacterisationError, match=re.escape(reason)):
        spef.text("top", nets, TT, sections)


# Wire order along a net

@pytest.mark.parametrize("first, second", [(SHORT_METAL2, LONG_METAL3), (LONG_METAL3, SHORT_METAL2)])
def test_each_wire_keeps_its_place_along_the_net(first, second):
    (first_r, first_c), (second_r, second_c) = spef.wire_rc(first, TT), spef.wire_rc(second, TT)
    assert first_r != pytest.approx(second_r, rel=0.1)
    _, capacitors, resistors = parsed(spef.text("top", [one_net(first, second)], TT, sections=2))["a"]
    assert [value for _, _, value in resistors] == pytest.approx([first_r / 2] * 2 + [second_r / 2] * 2, rel=1e-6)
    assert [node for node, _, _ in resistors] == [PORT.node] + [other for _, other, _ in resistors[:-1]]
    assert resistors[-1][1] == RECEIVER.node
    assert capacitors[resistors[2][0]] == pytest.approx(first_c / 4 + second_c / 4, rel=1e-6)


# OpenSTA on the written SPEF

VERILOG = """module top (a, y);
  input a;
  output y;
  sg13g2_buf_1 receiver (.A(a), .X(y));
endmodule
"""
SCRIPT = """read_liberty {{{library}}}
read_verilog top.v
link_design top
read_spef {spef}
set_input_transition 0.001 [get_ports a]
report_checks -unconstrained -rise_from [get_ports a] -fields {{slew input_pins}} -digits 6
"""


def pin_capacitance(library, cell, pin):
    """Rise capacitance of a cell's input pin in farad, or its capacitance where the library gives no rise value."""
    text = library.read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    body = body[:body.index("}")]
    found = (re.search(r"^\s*rise_capacitance\s*:\s*([0-9.eE+-]+)", body, re.M)
             or re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)", body, re.M))
    return float(found.group(1)) * 1e-12


def elmore(capacitors, resistors, load):
    """Sum over a chain's resistors of each resistance times the capacitance beyond it, load included."""
    delay = 0.0
    for index, (_, _, resistance) in enumerate(resistors):
        beyond = [node for _, node, _ in resistors[index:]]
        delay += resistance * (sum(capacitors[node] for node in beyond) + load)
    return delay


def wire_delay(folder, library, text):
    folder.mkdir()
    (folder / "top.v").write_text(VERILOG)
    (folder / "top.spef").write_text(text)
    output = paths.run_sta(folder, SCRIPT.format(library=library, spef="top.spef"))
    assert not mapping.scan("sta", output), output
    lines = [paths.PIN_LINE.match(line) for line in output.splitlines()]
    delays = [float(found.group(2)) * 1e-9 for found in lines if found and found.group(5) == "receiver/A"]
    assert len(delays) == 1, output
    return delays[0]


def test_opensta_wire_delay_is_the_elmore_delay(tmp_path):
    library = kit.stdcell_liberty(TT.stdcell_table)
    load = pin_capacitance(library, "sg13g2_buf_1", "A")
    text = spef.text("top", [one_net(LONG_METAL3)], TT)
    _, capacitors, resistors = parsed(text)["a"]
    # OpenSTA loads a max path with the top of rise_capacitance_range, 0.16 fF above rise_capacitance, and
    # that leaves its delay 0.13% above ours.
    expected = math.log(2) * elmore(capacitors, resistors, load)
    delay = wire_delay(tmp_path / "written", library, text)
    print(f"wire delay {delay * 1e12:.4f} ps in OpenSTA against ln 2 Elmore {expected * 1e12:.4f} ps")
    assert delay == pytest.approx(expected, rel=0.005)

    # Planted resistance ten times larger
    head, tail = text.split("*RES\n", 1)
    planted = head + "*RES\n" + re.sub(r"^(\d+ \S+ \S+) (\S+)$",
                                       lambda found: f"{found.group(1)} {float(found.group(2)) * 10:.9g}", tail, flags=re.M)
    _, capacitors, resistors = parsed(planted)["a"]
    planted_expected = math.log(2) * elmore(capacitors, resistors, load)
    planted_delay = wire_delay(tmp_path / "planted", library, planted)
    print(f"planted wire delay {planted_delay * 1e12:.4f} ps against {planted_expected * 1e12:.4f} ps, "
          f"{planted_delay / delay:.4f} times the written")
    assert planted_delay == pytest.approx(planted_expected, rel=0.005)
    assert planted_delay / delay == pytest.approx(10, rel=0.005)


# Fine line against the lecture's example

def test_fine_line_against_the_lecture_example(tmp_path):
    # The lecture's 5 mm Metal3 wire 0.5 um wide, 0.055 ohm/sq and 0.2 fF/um.
    resistance, capacitance = 0.055 * 5000 / 0.5, 0.2e-15 * 5000
    product = resistance * capacitance
    step, stop = 1e-3 * product, 6 * product
    deck = "\n".join(["* fine line of the lecture's wire example", f"Vin in 0 PWL(0 0 {step:.6g} 1)",
                      *pisections.pi_chain("line", "in", "far", resistance, capacitance, paths.FINE_SECTIONS),
                      ".control", "set num_threads=1", "save v(in) v(far)", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                      "write run.raw", ".endc", ".end", ""])
    plot = raw.read(runs.run(deck, tmp_path / "line").raw)[-1]
    times, source, far = plot.time, plot["v(in)"], plot["v(far)"]
    assert far[-1] == pytest.approx(1, abs=1e-4)
    moment = float(np.trapezoid(source - far, times))
    delay = crossing(times, far, 0.5, 0, True) - crossing(times, source, 0.5, 0, True)
    print(f"first moment {moment * 1e12:.2f} ps against RC/2 {product / 2 * 1e12:.2f} ps, "
          f"50% delay {delay * 1e12:.2f} ps against 0.3788 RC {pisections.distributed_delay() * product * 1e12:.2f} ps")
    # The lecture rounds RC/2 = 275 ps to 270 ps.
    assert moment == pytest.approx(275e-12, rel=0.01)
    assert delay == pytest.approx(0.3788 * product, rel=0.01)
    assert pisections.distributed_delay() == pytest.approx(0.37875, abs=5e-5)
