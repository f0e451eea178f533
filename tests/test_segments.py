import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, netlist
from icpadlimits.wire import segments, wired

CELL = "sg13g2_IOPadOut16mA"
CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA",
         "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadTriOut30mA",
         "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA")
ROOT = Path(__file__).resolve().parents[1]
STACK = ("cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1", "topvia2", "topmetal2")
KINDS = {"pull_up": {"PMOS"}, "pull_down": {"NMOS"}, "output": {"NMOS", "PMOS"}}
CUT_DBU = 10


@pytest.fixture(scope="module")
def pad_cells():
    """{cell name: (layout, flattened pad cell, layer index)}, the pad cells flattened in one copy of the GDS."""
    layout = db.Layout()
    layout.read(str(kit.io_gds()))
    numbers = segments.kit_layers()
    index = {name.removesuffix("_drw"): layout.find_layer(*numbers[name]) for name in numbers if name.endswith("_drw")}
    found = {}
    for name in CELLS:
        cell = layout.cell(name)
        assert cell is not None, f"the kit GDS has no cell {name}"
        cell.flatten(-1, False)
        found[name] = (layout, cell, index)
    return found


@pytest.fixture(scope="module")
def chain():
    return segments.load()


def dbu_box(layout, cell, segment):
    """The rows of the pad cell that a segment spans, across the whole cell."""
    half = round(segment.length_um / layout.dbu / 2)
    middle = round(segment.y_um / layout.dbu)
    return db.Box(cell.bbox().left, middle - half, cell.bbox().right, middle + half)


def centre(layout, segment):
    return db.Point(round(segment.x_um / layout.dbu), round(segment.y_um / layout.dbu))


def merged_layer(pad_cell, cache, name):
    layout, cell, index = pad_cell
    if name not in cache:
        cache[name] = db.Region(cell.shapes(index[name])).merged()
    return cache[name]


def strap_cuts(pad_cell, cache, segment):
    """The cuts of a cut segment's layer that lie wholly inside the Metal1 strap under the row's centre."""
    layout, _, _ = pad_cell
    point = centre(layout, segment)
    strap = merged_layer(pad_cell, cache, "metal1").interacting(db.Region(db.Box(point, point).enlarged(1)))
    if strap.count() != 1:
        return None
    return merged_layer(pad_cell, cache, segments.gds_name(segment.layer)).inside(strap)


def probe_point(pad_cell, cache, segment):
    """The segment's centre, or for a row of cuts the centre of its cut nearest to the row's centre."""
    layout, _, _ = pad_cell
    point = centre(layout, segment)
    if not segments.is_cut(segment):
        return point
    cuts = strap_cuts(pad_cell, cache, segment)
    if cuts is None or cuts.is_empty():
        return point
    return min((cut.bbox().center() for cut in cuts.each()), key=lambda middle: middle.sq_distance(point))


def cut_band(layout, cell, segment, chain):
    """The thin band of the segment's layer removed beyond its downstream end, or None.

    The downstream end is the end that faces the next segment of the chain (the one that starts where
    this one ends) when that segment lies on the same layer. A strap whose chain goes on through vias
    to another layer, or ends at a port, is not cut.
    """
    following = [other for other in chain if other.cell == segment.cell and other.start == segment.end
                 and other.layer == segment.layer and other.y_um != segment.y_um]
    if not following:
        return None
    box = dbu_box(layout, cell, segment)
    if following[0].y_um < segment.y_um:
        return db.Box(box.left, box.bottom - CUT_DBU, box.right, box.bottom)
    return db.Box(box.left, box.top, box.right, box.top + CUT_DBU)


def stack_top(layer):
    """The top of the stack that a segment's extraction needs: a cut layer itself, a metal with its cut above.

    The cut above a metal joins nothing above it, so the metal and that cut share one extraction.
    """
    name = segments.gds_name(layer)
    return name if layer in segments.CUTS else STACK[STACK.index(name) + 1]


def drawn_layers(pad_cell):
    """The flat regions of a pad cell that its extractions start from: the devices' layers and the stack.

    The gates, the source and drain diffusions of NMOS and PMOS and the poly come from activ, gatpoly, psd
    and nwell. Of the contacts we keep those that land on a source, drain or poly. The others join Metal1
    to nothing that the extraction conducts, and dropping the tens of thousands of them in the guard rings
    and diodes makes each extraction several times faster.
    """
    layout, cell, index = pad_cell
    activ, poly, psd, nwell = (db.Region(cell.shapes(index[name])) for name in ("activ", "gatpoly", "psd", "nwell"))
    nactiv, pactiv = activ - psd, activ & psd
    ngate, pgate = nactiv & poly, pactiv & poly
    drawn = {"ngate": ngate, "pgate": pgate, "nsd": (nactiv - nwell).interacting(ngate) - ngate,
             "psd_fet": (pactiv & nwell).interacting(pgate) - pgate, "poly": poly}
    drawn.update({name: db.Region(cell.shapes(index[name])) for name in STACK})
    drawn["cont"] = drawn["cont"].interacting((drawn["nsd"] + drawn["psd_fet"] + poly).merged())
    return drawn


def extraction(pad_cell, drawn, top, layer, band):
    """KLayout's device and net extraction of the pad cell up to the layer top, with one layer cut by a band.

    It gives the extraction and its region of each layer of the stack. The extraction is flat and takes
    copies of the drawn regions, which it keeps.
    """
    layout, cell, _ = pad_cell
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    device = {name: drawn[name].dup() for name in ("ngate", "pgate", "nsd", "psd_fet", "poly")}
    for name, region in device.items():
        l2n.register(region, name)
    nsd, psd_fet, poly = device["nsd"], device["psd_fet"], device["poly"]
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": device["ngate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd_fet, "G": device["pgate"], "P": poly})
    names = STACK[:STACK.index(top) + 1]
    stack = [drawn[name].dup() for name in names]
    if band is not None:
        position = names.index(segments.gds_name(layer))
        stack[position] = stack[position] - db.Region(band)
    for name, region in zip(names, stack):
        l2n.register(region, name)
    for region in [nsd, psd_fet, poly] + stack:
        l2n.connect(region)
    for region in (nsd, psd_fet, poly):
        l2n.connect(region, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, dict(zip(names, stack))


def reached_kinds(pad_cell, cache, segment, chain):
    """The device kinds whose source or drain a segment reaches.

    A segment reaches a MOS device when the device's source or drain diffusion is joined to the metal
    at the segment's centre (for a row of cuts, to its cut nearest the centre) through contacts, vias
    and metal of the segment's own layer and the layers below it, with the segment's layer cut along
    the line through its downstream end. Layers above are left out, all but the cut just above a
    metal, which joins nothing. So the path cannot climb into a supply band, and the cut keeps the
    path from running on along the pad net past the segment towards the pad. An NMOS strap thus
    reaches only NMOS, a pad column above the NMOS clamp reaches only the PMOS clamp above it, and the
    column over and below the NMOS clamp reaches both. In the InOut pads the last column also runs on to
    the input stage, whose transistors it reaches only at their gates.
    """
    layout, cell, _ = pad_cell
    band = cut_band(layout, cell, segment, chain)
    top = stack_top(segment.layer) if band is None else segments.gds_name(segment.layer)
    key = (top, None) if band is None else (top, band.bottom, band.top)
    if "drawn" not in cache:
        cache["drawn"] = drawn_layers(pad_cell)
    if key not in cache:
        cache[key] = extraction(pad_cell, cache["drawn"], top, segment.layer, band)
    l2n, regions = cache[key]
    net = l2n.probe_net(regions[segments.gds_name(segment.layer)], probe_point(pad_cell, cache.setdefault("merged", {}), segment))
    if net is None:
        return None
    return {terminal.device().device_class().name for terminal in net.each_terminal()
            if terminal.terminal_def().name in ("S", "D")}


@pytest.mark.parametrize("cell", CELLS)
def test_segment_map_matches_the_gds(pad_cells, chain, cell):
    pad_cell = pad_cells[cell]
    cache, wrong, seen = {}, [], 0
    for branch, kinds in KINDS.items():
        owned = [segment for segment in segments.cell_segments(cell, chain) if segment.branch == branch]
        assert owned, f"{cell} has no {branch} segments"
        for segment in owned:
            seen += 1
            found = reached_kinds(pad_cell, cache, segment, chain)
            if found != kinds:
                wrong.append(f"{segment.name} ({branch}) reaches {sorted(found) if found is not None else 'no metal'}")
    assert seen == len([segment for segment in chain if segment.cell == cell])
    assert not wrong, "segments that reach the wrong devices: " + "; ".join(wrong)


@pytest.mark.parametrize("cell_name", CELLS)
def test_widths_match_the_polygons(pad_cells, chain, cell_name):
    pad_cell = pad_cells[cell_name]
    layout, cell, _ = pad_cell
    merged, wrong = {}, []
    owned = [segment for segment in chain if segment.cell == cell_name]
    assert owned, f"{cell_name} has no segments"
    for segment in owned:
        if segments.is_cut(segment):
            wrong += cut_mismatch(pad_cell, merged, segment)
            continue
        name = segments.gds_name(segment.layer)
        box = dbu_box(layout, cell, segment)
        point = centre(layout, segment)
        pieces = (merged_layer(pad_cell, merged, name) & db.Region(box)).interacting(db.Region(db.Box(point, point).enlarged(1)))
        if pieces.count() != 1 or pieces.bbox().height() != box.height():
            wrong.append(f"{segment.name} has no single {segment.layer} piece of its length at its centre")
            continue
        width = pieces.area() / box.height() * layout.dbu
        if abs(segment.width_um - width) > 0.02 * width:
            wrong.append(f"{segment.name} is {segment.width_um} um wide in the map and {width:.4f} um in the GDS")
    assert not wrong, "; ".join(wrong)


def cut_mismatch(pad_cell, merged, segment):
    """How a cut segment's count and cut size differ from the cuts inside its strap in the GDS."""
    layout, _, _ = pad_cell
    cuts = strap_cuts(pad_cell, merged, segment)
    if cuts is None:
        return [f"{segment.name} lies on no single Metal1 strap"]
    sizes = {(round(cut.bbox().width() * layout.dbu, 4), round(cut.bbox().height() * layout.dbu, 4)) for cut in cuts.each()}
    wrong = []
    if cuts.count() != segment.count:
        wrong.append(f"{segment.name} counts {segment.count} cuts in the map and {cuts.count()} {segment.layer} in its strap in the GDS")
    if sizes != {(segment.width_um, segment.length_um)}:
        wrong.append(f"{segment.name} has cuts of {segment.width_um} by {segment.length_um} um in the map and {sorted(sizes)} in the GDS")
    return wrong


def kit_finger_count(cell):
    """The number of clamp fingers of a pad cell in the kit netlist."""
    parts = netlist.subcircuits(netlist.read_kit_netlist(kit.io_netlist()))
    masters = [line.split()[-1].lower() for line in parts[cell.lower()][1] if line.split()[0] in ("Xnclamp", "Xpclamp")]
    assert len(masters) == 2, f"{cell} has no pair of clamps in the kit netlist"
    models = [[word for word in line.split() if "=" not in word][-1] for master in masters for line in parts[master][1]]
    return sum(model in wired.FINGER_MODELS for model in models)


@pytest.mark.parametrize("cell", CELLS)
def test_every_finger_terminal_reaches_its_port(chain, cell):
    owned = [segment for segment in chain if segment.cell == cell]
    following = {}
    for segment in owned:
        following.setdefault(segment.start, []).append(segment.end)
    starts = [node for node in following if ":" in node]
    assert len({terminal for node in starts for terminal in segments.terminals(node)}) == 2 * kit_finger_count(cell)
    for node in starts:
        net = node.rsplit(":", 1)[1]
        reached, frontier = set(), [node]
        while frontier:
            current = frontier.pop()
            for end in following.get(current, []):
                if end not in reached:
                    reached.add(end)
                    frontier.append(end)
        assert net in reached, f"{node} has no path to its port {net}"
        assert not reached & set(segments.PORTS) - {net}, f"{node} reaches another port"


def test_generated_file_is_current(tmp_path):
    output = tmp_path / "segments.toml"
    subprocess.run([sys.executable, str(ROOT / "tools" / "measure_segments.py"), "--output", str(output)],
                   check=True, capture_output=True, text=True)
    assert output.read_text() == segments.data_path().read_text()
    assert output.read_text().splitlines()[0] == segments.HEADER
    assert list(dict.fromkeys(segment.cell for segment in segments.load(output))) == list(CELLS)


def good_table(cell=CELL, **change):
    values = {"cell": cell, "name": "n_c0_pad_m1", "branch": "pull_down", "layer": "Metal1", "width_um": 0.62,
              "length_um": 4.4, "x_um": 35.47, "y_um": 10.95, "count": 1, "from": "Xnclamp.Xclamp_g0:pad",
              "to": "pad_merge_c0"}
    values.update(change)
    body = "\n".join(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}" for key, value in values.items())
    return f"{segments.HEADER}\n[[segment]]\n{body}\n"


@pytest.mark.parametrize("cell", CELLS)
def test_a_good_table_loads(tmp_path, cell):
    path = tmp_path / "segments.toml"
    path.write_text(good_table(cell))
    [segment] = segments.load(path)
    assert (segment.cell, segment.start, segment.end, segment.width_um) == (cell, "Xnclamp.Xclamp_g0:pad", "pad_merge_c0", 0.62)
    assert segment.branch == "pull_down" and segments.cell_segments(cell, [segment]) == [segment]


GARBLES = {"branch": lambda cell: good_table(cell, branch="pull_sideways"),
           "layer": lambda cell: good_table(cell, layer="Metal9"),
           "width": lambda cell: good_table(cell, width_um=0),
           "count": lambda cell: good_table(cell, count="one"),
           "missing key": lambda cell: good_table(cell).replace('to = "pad_merge_c0"\n', ""),
           "broken table": lambda cell: good_table(cell).replace("[[segment]]", "[[segment")}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("garble", GARBLES)
def test_a_garbled_file_fails(tmp_path, garble, cell):
    path = tmp_path / "segments.toml"
    path.write_text(GARBLES[garble](cell))
    with pytest.raises(CharacterisationError):
        segments.load(path)


def test_a_file_without_segments_fails(tmp_path):
    path = tmp_path / "segments.toml"
    path.write_text(segments.HEADER + "\n")
    with pytest.raises(CharacterisationError):
        segments.load(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        segments.load(tmp_path / "segments.toml")


def test_a_cell_without_segments_is_refused(chain):
    with pytest.raises(CharacterisationError, match="no segments are recorded for nokit"):
        segments.cell_segments("nokit", chain)
