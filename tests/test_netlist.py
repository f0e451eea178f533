import re
from pathlib import Path
from string import Template

import numpy as np
import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, netlist, runs

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_IOPadOut16mA"
LOAD = "5p"
LARGEST_DIODE = "l=1.26u w=27.78u"
NO_STALL = ("ngspice ran the kit's {} forward biased without \"timestep too small\"; this ngspice may have "
            "fixed the stall, so review whether netlist.diode_workaround is still needed")


def report(capsys, text):
    with capsys.disabled():
        print(f"\n{text}")


def deck(name, **values):
    return Template((CASES / name).read_text()).substitute(values)


def models(corner):
    return "\n".join(kit.model_lines(corner))


def diode_copies():
    return netlist.diode_workaround(kit.diode_library().read_text())


def stall_time(run_deck, folder, what):
    """The time at which ngspice stops with "timestep too small"; fails when the deck runs clean."""
    try:
        runs.run(run_deck, folder)
    except CharacterisationError as error:
        message = str(error)
    else:
        pytest.fail(NO_STALL.format(what))
    assert re.search("timestep too small", message, re.I), message
    return float(re.search(r"time = (\S+?),", message)[1])


def antenna_deck(diode, copies=""):
    corner = kit.corner("tt")
    return deck("antenna_ramp.sp", models=models(corner), copies=copies, temp=corner.temp, diode=diode)


def pad_deck(path, ports):
    corner = kit.corner("tt")
    return deck("pad_edges.sp", cell=CELL, corner=corner.name, load=LOAD, models=models(corner), netlist=path,
                temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd, vdd_half=corner.vdd / 2,
                iovdd_half=corner.iovdd / 2, ports=" ".join(ports))


def cell_ports(text):
    return netlist.subcircuits(text)[CELL.lower()][0]


def cdl_for_ngspice(text, cell):
    """The CDL subcircuits that cell reaches, rewritten for ngspice.

    The kit's MOS devices and ptap1 are subcircuits, so M lines become X lines and the slash
    before a subcircuit name goes. sub! is global in the CDL and becomes the global node
    substrate. ptap1 keeps only its resistance, and the antenna diodes become calls of the
    copies of the plain netlist.
    """
    text = re.sub(r"\n\+", " ", text)
    parts = netlist.subcircuits(text)
    spelled = {name.lower(): name for name in re.findall(r"^\.subckt\s+(\S+)", text, re.I | re.M)}
    reached, pending = [], [cell.lower()]
    while pending:
        name = pending.pop()
        if name in reached:
            continue
        if name not in parts:
            raise CharacterisationError(f"the CDL has no subcircuit {name}")
        reached.append(name)
        pending += [line.split("/")[1].split()[0].lower() for line in parts[name][1] if line.startswith("X")
                    and line.split("/")[1].split()[0] != "ptap1"]
    out = [".global substrate"]
    for name in reached:
        ports, lines = parts[name]
        out.append(f".subckt {spelled[name]} {' '.join(ports)}")
        for line in lines:
            if line.startswith("*"):
                continue
            words = line.replace("sub!", "substrate").split()
            kind = words[0][0].upper()
            if kind == "M":
                out.append("X" + " ".join(words))
            elif kind == "D":
                params = dict(word.split("=") for word in words[4:])
                if params["m"] != "1":
                    raise CharacterisationError(f"the CDL diode {words[0]} has m={params['m']}")
                out.append(netlist.rename_diodes(f"X{' '.join(words[:4])} l={params['l']} w={params['w']}"))
            elif kind == "X":
                nets, master = line.replace("sub!", "substrate").split("/")
                master = master.split()
                if master[0] == "ptap1":
                    resistance = dict(word.split("=") for word in master[1:])["r"]
                    master = ["ptap1", f"r={resistance}"]
                out.append(f"{nets.strip()} {' '.join(master)}")
            else:
                raise CharacterisationError(f"the CDL line {line!r} has no ngspice form here")
        out.append(f".ends {spelled[name]}")
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def spi_delays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spi")
    path = netlist.write_plain(folder)
    return runs.run(pad_deck(path, cell_ports(path.read_text())), folder / "run").figures


# The stall of the kit's antenna diode

def test_kit_antenna_diode_stalls(tmp_path, capsys):
    stall = stall_time(antenna_deck("dantenna"), tmp_path / "kit", "dantenna")
    report(capsys, f"kit dantenna forward biased by 10 mV: ngspice stops at {stall * 1e9:.3f} ns")
    copy = runs.run(antenna_deck("dantenna_icpad", diode_copies()), tmp_path / "copy")
    assert copy.figures["gate_end"] == pytest.approx(-0.01, abs=1e-4)


def test_kit_pad_stalls_and_plain_netlist_runs(spi_delays, tmp_path, capsys):
    path = kit.io_netlist()
    stall = stall_time(pad_deck(path, cell_ports(path.read_text())), tmp_path, f"dantenna in {CELL}")
    report(capsys, f"{CELL} as shipped, tt, {LOAD}: ngspice stops at {stall * 1e9:.3f} ns")
    assert set(spi_delays) >= {"delay_rise", "delay_fall"}


# The cost of the workaround

@pytest.mark.parametrize("corner_name", ["tt", "ff", "ss"])
def test_workaround_changes_reverse_leakage_by_less_than_1_na(corner_name, tmp_path, capsys):
    corner = kit.corner(corner_name)
    run = runs.run(deck("antenna_leakage.sp", models=models(corner), copies=diode_copies(), temp=corner.temp,
                        bias=corner.iovdd, geometry=LARGEST_DIODE), tmp_path)
    figures = run.figures
    for diode, kind in (("dantenna", "n"), ("dpantenna", "p")):
        original, copy = figures[f"leak_kit_{kind}"], figures[f"leak_copy_{kind}"]
        report(capsys, f"{diode} {LARGEST_DIODE} at {corner.iovdd} V reverse, {corner.name} {corner.temp} C: "
                       f"kit {original:.4g} A, copy {copy:.4g} A, difference {(original - copy) * 1e9:.4f} nA")
    for kind in ("n", "p"):
        assert abs(figures[f"leak_kit_{kind}"] - figures[f"leak_copy_{kind}"]) < 1e-9


LEAKAGE_CELL = "sg13g2_IOPadOut30mA"


def pad_leakage(corner, path, which, folder):
    text = deck("pad_leakage.sp", cell=LEAKAGE_CELL, corner=corner.name, which=which, models=models(corner),
                netlist=path, temp=corner.temp, vdd=corner.vdd, iovdd=corner.iovdd,
                ports=" ".join(netlist.subcircuits(Path(path).read_text())[LEAKAGE_CELL.lower()][0]))
    return runs.run(text, folder).figures


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_pad_dc_iovdd_current_equals_the_kit_cards(corner_name, tmp_path, capsys):
    corner = kit.corner(corner_name)
    plain = netlist.write_plain(tmp_path)
    # The kit's netlist loads dantenna and dpantenna from the corner's diode section, so it runs on the kit's cards.
    ours = pad_leakage(corner, plain, "the plain netlist", tmp_path / "plain")
    theirs = pad_leakage(corner, kit.io_netlist(), "the kit netlist", tmp_path / "kit")
    report(capsys, f"{LEAKAGE_CELL} at {corner.name}, pad high: iovdd current {ours['iovdd_current'] * 1e9:.4f} nA "
                   f"on the plain netlist, {theirs['iovdd_current'] * 1e9:.4f} nA with the kit's cards")
    assert ours["pad_level"] > 0.9 * corner.iovdd
    assert theirs["iovdd_current"] > 0
    assert ours["iovdd_current"] == pytest.approx(theirs["iovdd_current"], rel=0.02)


SWEEP_POINTS = (-0.8, -0.6, -0.3, 0.0, 0.2, 0.5, 1.08, 1.2, 1.32, 3.0, 3.3, 3.6)


@pytest.mark.parametrize("temp", [-40, 27, 125])
@pytest.mark.parametrize("geometry", [LARGEST_DIODE, "l=0.64u w=0.48u"])
def test_breakdown_source_follows_the_kit_card(geometry, temp, tmp_path, capsys):
    corner = kit.corner("tt")
    runs.run(deck("antenna_sweep.sp", models=models(corner), copies=diode_copies(), temp=temp, geometry=geometry),
             tmp_path)
    table = np.loadtxt(tmp_path / "sweep.txt")
    bias, theirs, ours = table[:, 0], table[:, 1], table[:, 3]
    rows = [int(np.argmin(abs(bias - point))) for point in SWEEP_POINTS]
    report(capsys, f"dantenna {geometry} at {temp} C, reverse bias V: kit A, copy A\n" + "\n".join(
        f"  {bias[row]:+.2f}  {theirs[row]:.4e}  {ours[row]:.4e}" for row in rows))
    reverse = bias >= 0.5
    assert reverse.sum() > 300
    assert np.all(abs(ours[reverse] / theirs[reverse] - 1) < 0.002)
    zero_bias_tail = theirs[int(np.argmin(abs(bias - 0.2)))]
    forward = bias <= -0.05
    assert np.all(abs(ours[forward] - theirs[forward]) < netlist.FORWARD_SHARE * zero_bias_tail + 1e-3 * abs(theirs[forward]))
    assert np.all(np.diff(ours) > 0)


# The CDL against the .spi

def test_cdl_and_spi_delays_agree(spi_delays, tmp_path, capsys):
    text = cdl_for_ngspice(kit.io_cdl().read_text(), CELL)
    path = tmp_path / "cdl.sp"
    path.write_text(diode_copies() + text)
    cdl_delays = runs.run(pad_deck(path, cell_ports(text)), tmp_path / "run").figures
    for edge in ("delay_rise", "delay_fall"):
        difference = cdl_delays[edge] / spi_delays[edge] - 1
        report(capsys, f"{CELL} tt {LOAD} {edge}: spi {spi_delays[edge] * 1e9:.4f} ns, "
                       f"CDL {cdl_delays[edge] * 1e9:.4f} ns, difference {difference * 100:+.2f}%")
        assert abs(difference) < 0.03


def test_cdl_drivers_match_spi_fingers():
    spi = netlist.subcircuits(kit.io_netlist().read_text())
    cdl = netlist.subcircuits(cdl_for_ngspice(kit.io_cdl().read_text(), CELL))
    for clamp, model in (("sg13g2_clamp_n8n8d", "sg13_hv_nmos"), ("sg13g2_clamp_p8n8d", "sg13_hv_pmos")):
        fingers = [line for line in spi[clamp][1] if f" {model} " in line]
        width = sum(float(re.search(r"w=([\d.]+)um", line)[1]) for line in fingers)
        (driver,) = [line for line in cdl[clamp][1] if f" {model} " in line]
        assert float(re.search(r"w=([\d.]+)u", driver)[1]) == pytest.approx(width)
        assert int(re.search(r"ng=(\d+)", driver)[1]) == len(fingers)


# Missing and garbled inputs

def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="is missing"):
        netlist.read_kit_netlist(tmp_path / "sg13g2_io.spi")


def test_netlist_without_a_pad_fails(tmp_path):
    text = kit.io_netlist().read_text()
    path = tmp_path / "sg13g2_io.spi"
    path.write_text(re.sub(rf"^\.subckt {CELL} .*\n", "", text, flags=re.M))
    with pytest.raises(CharacterisationError, match=f"no .subckt for {CELL}$"):
        netlist.read_kit_netlist(path)


def test_netlist_with_unpaired_subckt_fails(tmp_path):
    text = kit.io_netlist().read_text()
    path = tmp_path / "sg13g2_io.spi"
    path.write_text(text.replace(f".ends {CELL}\n", "", 1))
    with pytest.raises(CharacterisationError, match="do not pair"):
        netlist.read_kit_netlist(path)


def test_comment_naming_subckt_is_not_counted(tmp_path):
    text = "* .subckt and .SUBCKT in a comment\n" + kit.io_netlist().read_text()
    path = tmp_path / "sg13g2_io.spi"
    path.write_text(text)
    assert netlist.read_kit_netlist(path) == text


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="nokit"):
        kit.io_netlist("nokit")
    with pytest.raises(CharacterisationError, match="nokit"):
        netlist.write_plain(tmp_path, "nokit")
    assert not (tmp_path / "netlists" / "sg13g2_io_pads.sp").exists()


def test_diode_library_without_a_card_fails():
    text = kit.diode_library().read_text()
    with pytest.raises(CharacterisationError, match="no model card dperim"):
        netlist.diode_workaround(re.sub(r"^\.MODEL dperim .*\n", "", text, flags=re.M))
    with pytest.raises(CharacterisationError, match="no subcircuit dpantenna"):
        netlist.diode_workaround(re.sub(r"^\.subckt dpantenna .*?^\.ends dpantenna\n", "", text, flags=re.M | re.S))


# The plain netlist

def model_parameters(text, name):
    card = re.search(rf"^\.model\s+{name}\s+d\s*\((.*?)\)\s*$", text, re.I | re.M | re.S)
    assert card, f"no model card {name}"
    body = re.sub(r"\s*=\s*", "=", card[1].replace("\n+", " "))
    return dict(word.lower().split("=") for word in body.split())


def test_plain_netlist_names_only_the_copies():
    text = netlist.plain_netlist()
    named = [line for line in text.splitlines() if not line.lstrip().startswith("*")
             and re.search(r"(?<![\w.])dp?antenna(?!_icpad)", line, re.I)]
    assert named == []
    assert len(re.findall(r"\bdantenna_icpad l=", text)) > 0 and len(re.findall(r"\bdpantenna_icpad l=", text)) > 0


def test_plain_netlist_cards_drop_tt_and_move_soft_breakdown_into_sources():
    text = netlist.plain_netlist()
    library = kit.diode_library().read_text()
    sourced, with_transit_time = [], []
    for model in netlist.DIODE_MODELS:
        assert len(re.findall(rf"^\.model\s+{model}_icpad\s", text, re.I | re.M)) == 1
        original, copy = model_parameters(library, model), model_parameters(text, f"{model}_icpad")
        sourced_here = "nbv" in original and netlist.zero_bias_tail(original) >= netlist.ABSTOL
        dropped = ("tt", "bv", "ibv", "nbv", "tcv") if sourced_here else ("tt",)
        assert copy == {key: value for key, value in original.items() if key not in dropped}
        if sourced_here:
            sourced.append(model)
        if "tt" in original:
            with_transit_time.append(model)
    assert sourced == ["darea"] and with_transit_time == ["darea", "dperim", "dparea", "dpperim"]
    parts = netlist.subcircuits(text)
    for name in netlist.DIODE_SUBCIRCUITS:
        lines = parts[f"{name}_icpad"][1]
        for index, line in enumerate(lines):
            device = re.match(r"(D\w+) (\S+) (\S+) (\w+)_icpad ", line)
            if device and device[4] in sourced:
                assert lines[index + 1].startswith(f"B{device[1]}tail {device[3]} {device[2]} I=")
        assert sum(line.startswith("B") for line in lines) == (name == "dantenna")


@pytest.mark.parametrize("model, low, high", [("darea", 3.4e-11, 3.6e-11), ("dperim", 9e-19, 1.2e-18),
                                              ("dparea", 1e-24, 1e-23), ("dpperim", 1e-26, 1e-24)])
def test_zero_bias_tail_of_each_card(model, low, high):
    parameters = model_parameters(kit.diode_library().read_text(), model)
    assert low < netlist.zero_bias_tail(parameters) < high


def test_diode_card_with_nbv_but_no_bv_fails():
    text = kit.diode_library().read_text()
    with pytest.raises(CharacterisationError, match="darea gives nbv without bv and ibv"):
        netlist.diode_workaround(re.sub(r"(\.MODEL darea D \(.*?) bv=11\.64", r"\1", text))


def test_antenna_diode_with_a_multiplier_fails():
    text = kit.diode_library().read_text()
    with pytest.raises(CharacterisationError, match="D1 in dantenna has parameters other than area: area=DEV_A m=2"):
        netlist.diode_workaround(text.replace("D1 1 2 darea area=DEV_A", "D1 1 2 darea area=DEV_A m=2"))


def test_plain_netlist_holds_every_pad(tmp_path):
    path = netlist.write_plain(tmp_path)
    parts = netlist.subcircuits(path.read_text())
    assert [cell for cell in kit.IO_CELLS if cell.lower() not in parts] == []
    assert {"dantenna_icpad", "dpantenna_icpad"} <= set(parts)
    assert path.read_text() == netlist.plain_netlist()


def test_plain_netlist_ties_every_resistor_body_to_ground():
    kit_text = netlist.read_kit_netlist(kit.io_netlist())
    plain = netlist.plain_netlist()
    elements = [line for line in plain.splitlines() if line and not line.startswith("*")]
    assert not any(netlist.SUBSTRATE in line for line in elements)
    assert kit_text.count(netlist.SUBSTRATE) == sum(1 for line in elements if re.search(r"\s0 rppd\s", line)) > 0


@pytest.mark.slow
def test_floating_resistor_bodies_fail_the_first_point_at_tt_1p5(tmp_path):
    from icpadlimits.characterise import measure
    corner, cell = kit.corner("tt_1p5"), "sg13g2_IOPadInOut4mA"
    tied = netlist.plain_netlist()
    floating = tmp_path / "floating.sp"
    floating.write_text(tied.replace(" 0 rppd ", f" {netlist.SUBSTRATE} rppd "))
    (tmp_path / "tied.sp").write_text(tied)
    slews, loads = measure.timing_index(cell)
    # The first point of the release build's table, whose load is the index less the pad pin's 0.128 pF.
    for name in ("floating", "tied"):
        job = measure.ArcTable(cell, corner, slews[:1], loads[:1], str(tmp_path / f"{name}.sp"), str(tmp_path / name),
                               shift=1.27791e-13)
        if name == "floating":
            with pytest.raises(CharacterisationError, match="operating point|Timestep too small"):
                measure.simulate(job)
        else:
            measure.simulate(job)
            assert measure.measure(job.folder)["cell_rise"][0][0] > 0


@pytest.mark.slow
def test_copies_that_keep_the_kit_breakdown_stall_a_toggle_run_at_ff(tmp_path, monkeypatch, capsys):
    from icpadlimits.wire import segments, wired
    from icpadlimits.characterise import toggle
    # The playback bench's run of Out4mA at ff, at the midpoint load 3.24674 pF, one period and its tail.
    corner, cell, load, half = kit.corner("ff"), "sg13g2_IOPadOut4mA", 3.24674e-12, 2.16883e-08
    keys = segments.segment_keys(segments.cell_segments(cell))

    # The stall was found with the pulse source of a straight ramp that toggle runs took before the driver waveforms.
    waveform_deck = toggle.deck

    def ramp_deck(job):
        text, halves = waveform_deck(job)
        ramp, period = toggle.ramp(), 2 * halves[0]
        pulse = f"0 {job.corner.vdd} {toggle.DELAY:.6g} {ramp:.6g} {ramp:.6g} {job.duty * period - ramp:.6g} {period:.6g}"
        text = text.replace("Vc2p c2p 0 PWL(0 0 1 0)", f"Vc2p c2p 0 PULSE({pulse})")
        return re.sub(r"^alter @vc2p\[pwl\] = .*$", f"alter @vc2p[pulse] = [ {pulse} ]", text, flags=re.M), halves
    monkeypatch.setattr(toggle, "deck", ramp_deck)
    stalls = {}
    for name, tail in (("card", ()), ("source", netlist.TAIL)):
        monkeypatch.setattr(netlist, "TAIL", tail)
        folder = tmp_path / name
        wired.write_netlists(folder, [corner])
        job = toggle.ToggleRun(cell, corner, (load,), str(wired.wired_path(folder, corner).resolve()), str(folder / "run"),
                               keys, (half,))
        try:
            toggle.simulate(job)
            stalls[name] = None
        except CharacterisationError as error:
            assert re.search("timestep too small", str(error), re.I), error
            stalls[name] = float(re.search(r"time = (\S+?),", str(error))[1])
    report(capsys, f"{cell} at ff, {load * 1e12:g} pF: copies without tt that keep the kit's breakdown stop at "
                   f"{stalls['card']} s, copies with the breakdown as a source run through")
    assert stalls["card"] is not None and stalls["source"] is None
