import dataclasses
from pathlib import Path
from string import Template

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, netlist, runs
from icpadlimits.wire import segments, wired

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_IOPadOut16mA"
SECTIONS = 2
GROUND = "iovss"


def resistance(segment):
    return 0.5 * segment.length_um


def capacitance(segment):
    return 1e-15 * segment.width_um


@pytest.fixture(scope="module")
def plain():
    return netlist.plain_netlist()


@pytest.fixture(scope="module")
def small():
    return segments.load(CASES / "segments_out16ma_small.toml")


def cell_lines(text, cell=CELL):
    return netlist.subcircuits(text)[cell.lower()][1]


def finger_terminals(plain_text, instance, finger):
    """{net: position} of a finger's drain (1) and source (3) in the plain netlist."""
    parts = netlist.subcircuits(plain_text)
    master = next(line.split()[-1] for line in cell_lines(plain_text) if line.split()[0] == instance).lower()
    words = next(line.split() for line in parts[master][1] if line.split()[0] == finger)
    return {words[1]: 1, words[3]: 3}, words


def chain_of(lines, segment):
    """Total resistance from the sensor's far node to the segment's end, and total capacitance, of its chain."""
    prefix = f"{segment.name}_"
    resistors = {line.split()[1]: line.split() for line in lines if line.startswith(f"R{prefix}")}
    capacitors = [line.split() for line in lines if line.startswith(f"C{prefix}")]
    node, total, count = f"s_{segment.name}", 0.0, 0
    while node != wired.node_name(segment.end):
        _, _, node, value = resistors.pop(node)
        total, count = total + float(value), count + 1
    assert not resistors and all(words[2] == GROUND for words in capacitors)
    return total, sum(float(words[3]) for words in capacitors), count


# Every finger terminal through its sensor and chain

def test_finger_terminals_reach_their_nets_only_through_the_chain(plain, small):
    lines = cell_lines(wired.wired_netlist(plain, small, resistance, capacitance, SECTIONS))
    for segment in small:
        start = wired.node_name(segment.start)
        if ":" in segment.start:
            (terminal,) = segments.terminals(segment.start)
            path, net = terminal.split(":")
            instance, finger = path.split(".")
            positions, _ = finger_terminals(plain, instance, finger)
            device = next(line.split() for line in lines if line.split()[0] == f"{instance}_{finger}")
            assert device[positions[net]] == start
            users = [line.split()[0] for line in lines if start in line.split()]
            assert users == [f"{instance}_{finger}", f"Vseg_{segment.name}"]
        sensor = next(line.split() for line in lines if line.split()[0] == f"Vseg_{segment.name}")
        assert sensor[1:] == [start, f"s_{segment.name}", "0"]
        total_r, total_c, count = chain_of(lines, segment)
        assert count == SECTIONS
        assert total_r == pytest.approx(resistance(segment), rel=1e-9)
        assert total_c == pytest.approx(capacitance(segment), rel=1e-9)


def test_wired_cell_keeps_every_clamp_element_and_leaves_other_cells(plain, small):
    text = wired.wired_netlist(plain, small, resistance, capacitance, SECTIONS)
    lines = cell_lines(text)
    parts = netlist.subcircuits(plain)
    for instance, master in (("Xnclamp", "sg13g2_clamp_n8n8d"), ("Xpclamp", "sg13g2_clamp_p8n8d")):
        inner = [line.split()[0] for line in parts[master][1] if not line.startswith("*")]
        assert sorted(line.split()[0] for line in lines if line.startswith(f"{instance}_")) == sorted(
            f"{instance}_{name}" for name in inner)
    assert not [line for line in lines if line.split()[0] in ("Xnclamp", "Xpclamp")]
    for cell in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"):
        assert cell_lines(text, cell) == cell_lines(plain, cell)


def test_joined_node_connects_both_fingers(plain, small):
    joined = "Xnclamp.Xclamp_g0:pad+Xnclamp.Xclamp_g1:pad"
    table = [dataclasses.replace(s, start=joined) if s.name == "n_g0_pad" else s for s in small if s.name != "n_g1_pad"]
    lines = cell_lines(wired.wired_netlist(plain, table, resistance, capacitance, SECTIONS))
    node = wired.node_name(joined)
    for finger in ("Xclamp_g0", "Xclamp_g1"):
        positions, _ = finger_terminals(plain, "Xnclamp", finger)
        device = next(line.split() for line in lines if line.split()[0] == f"Xnclamp_{finger}")
        assert device[positions["pad"]] == node
    assert [line.split()[0] for line in lines if node in line.split()] == ["Xnclamp_Xclamp_g0", "Xnclamp_Xclamp_g1",
                                                                           "Vseg_n_g0_pad"]


def test_segment_of_an_unknown_cell_fails(plain, small):
    stray = dataclasses.replace(small[0], cell="sg13g2_IOPadMadeUp")
    with pytest.raises(CharacterisationError, match="sg13g2_IOPadMadeUp"):
        wired.wired_netlist(plain, [*small, stray], resistance, capacitance, SECTIONS)


@pytest.mark.parametrize("start", ["Xnclamp.Xclamp_g99:iovss", "Xnclamp.Xclamp_g0:gate", "Xmissing.Xclamp_g0:pad"])
def test_segment_of_an_unknown_finger_terminal_fails(plain, small, start):
    stray = dataclasses.replace(small[0], name="stray", start=start)
    with pytest.raises(CharacterisationError, match="no finger terminal"):
        wired.wired_netlist(plain, [*small, stray], resistance, capacitance, SECTIONS)


def test_a_finger_line_missing_a_node_fails_in_one_line(plain, small):
    _, words = finger_terminals(plain, "Xnclamp", "Xclamp_g0")
    master = next(line.split()[-1] for line in cell_lines(plain) if line.split()[0] == "Xnclamp")
    start = plain.lower().index(f".subckt {master.lower()} ")
    line = " ".join(words)
    garbled = plain[:start] + plain[start:].replace(line, " ".join(words[:2] + words[3:]), 1)
    assert garbled != plain
    with pytest.raises(CharacterisationError, match="finger Xclamp_g0 has 3 nodes, not drain, gate, source and bulk"):
        wired.wired_netlist(garbled, small, resistance, capacitance, SECTIONS)


def test_a_clamp_call_missing_a_node_fails_in_one_line(plain, small):
    call = next(line for line in cell_lines(plain) if line.split()[0] == "Xnclamp")
    words = call.split()
    garbled = plain.replace(call, " ".join(words[:1] + words[2:]), 1)
    with pytest.raises(CharacterisationError, match="line Xnclamp gives"):
        wired.wired_netlist(garbled, small, resistance, capacitance, SECTIONS)


# Includes

def test_read_with_includes_inlines_relative_files(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "top.sp").write_text("* top\n.include \"parts/pad.sp\"\nCload pad 0 5p\n")
    (tmp_path / "parts" / "pad.sp").write_text(".include inner.sp\nRpad pad 0 1k\n")
    (tmp_path / "parts" / "inner.sp").write_text("Rinner pad 0 2k")
    text = netlist.read_with_includes(tmp_path / "top.sp")
    assert [line for line in text.splitlines() if line] == ["* top", "Rinner pad 0 2k", "Rpad pad 0 1k", "Cload pad 0 5p"]


def test_read_with_includes_fails_on_a_missing_file(tmp_path):
    (tmp_path / "top.sp").write_text(".include missing.sp\n")
    with pytest.raises(CharacterisationError, match="missing.sp is missing"):
        netlist.read_with_includes(tmp_path / "top.sp")
    with pytest.raises(CharacterisationError, match="is missing"):
        netlist.read_with_includes(tmp_path / "absent.sp")


# The wired netlist against the plain one

def test_wired_netlist_keeps_the_plain_delays(tmp_path, capsys):
    corner = kit.corner("tt")
    plain_path, wired_path = wired.write_netlists(tmp_path, [kit.corner("tt")])
    template = Template((CASES / "pad_edges.sp").read_text())
    ports = " ".join(netlist.subcircuits(plain_path.read_text())[CELL.lower()][0])
    delays = {}
    for name, path in (("plain", plain_path), ("wired", wired_path)):
        deck = template.substitute(cell=CELL, corner="tt", load="5p", models="\n".join(kit.model_lines(corner)),
                                   netlist=path.resolve(), temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd,
                                   vdd_half=corner.vdd / 2, iovdd_half=corner.iovdd / 2, ports=ports)
        delays[name] = runs.run(deck, tmp_path / name).figures
    for edge in ("delay_rise", "delay_fall"):
        difference = delays["wired"][edge] / delays["plain"][edge] - 1
        with capsys.disabled():
            print(f"\n{CELL} tt 5 pF {edge}: plain {delays['plain'][edge] * 1e9:.4f} ns, "
                  f"wired {delays['wired'][edge] * 1e9:.4f} ns, difference {difference * 100:+.3f}%")
        assert abs(difference) < 0.01
