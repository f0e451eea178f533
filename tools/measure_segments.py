"""Writes icpadlimits/data/segments.toml from the kit GDS."""

import argparse
import re
import sys
import time
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from icpadlimits import CharacterisationError  # noqa: E402
from icpadlimits.spice import kit, netlist  # noqa: E402
from icpadlimits.wire import segments  # noqa: E402

CELLS = {"sg13g2_IOPadOut4mA": ("sg13g2_Clamp_N2N2D", "sg13g2_Clamp_P2N2D"),
         "sg13g2_IOPadOut16mA": ("sg13g2_Clamp_N8N8D", "sg13g2_Clamp_P8N8D"),
         "sg13g2_IOPadOut30mA": ("sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D"),
         "sg13g2_IOPadTriOut4mA": ("sg13g2_Clamp_N2N2D", "sg13g2_Clamp_P2N2D"),
         "sg13g2_IOPadTriOut16mA": ("sg13g2_Clamp_N8N8D", "sg13g2_Clamp_P8N8D"),
         "sg13g2_IOPadTriOut30mA": ("sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D"),
         "sg13g2_IOPadInOut4mA": ("sg13g2_Clamp_N2N2D", "sg13g2_Clamp_P2N2D"),
         "sg13g2_IOPadInOut16mA": ("sg13g2_Clamp_N8N8D", "sg13g2_Clamp_P8N8D"),
         "sg13g2_IOPadInOut30mA": ("sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D")}
FINGER = re.compile(r"^Xclamp_g(\d+)(?:_r(\d+))?$")
SUPPLIES = ("iovss", "iovdd")


def um(value, dbu):
    return round(value * dbu, 4)


class Geometry:
    def __init__(self, cell_name, layout, kit_name=kit.KIT):
        # Pad cell and layers
        self.layout = layout
        top = self.layout.cell(cell_name)
        if top is None:
            raise CharacterisationError(f"the kit GDS has no cell {cell_name}")
        self.dbu = self.layout.dbu
        self.instances = [(inst.cell.name, inst.bbox()) for inst in top.each_inst()]
        numbers = segments.kit_layers(kit_name)
        self.index = {name: self.layout.find_layer(*numbers[name]) for name in numbers
                      if self.layout.find_layer(*numbers[name]) is not None}

        # Read the pad cell's own pins before flattening, because the clamps' pins would join them.
        self.pins = {name: (db.Region(top.shapes(self.index[f"{name}_pin"])),
                            [shape.text for shape in top.shapes(self.index[f"{name}_text"]).each() if shape.is_text()])
                     for name in ("metal2", "metal3") if f"{name}_pin" in self.index and f"{name}_text" in self.index}

        # Flatten without pruning, because other pad cells share the clamps.
        top.flatten(-1, False)
        self.cell = top

        # Merged regions and nets
        names = ("activ_drw", "gatpoly_drw", "cont_drw", "psd_drw", "metal1_drw", "via1_drw", "metal2_drw",
                 "via2_drw", "metal3_drw")
        missing = [name for name in names if name not in self.index]
        if missing:
            raise CharacterisationError(f"the pad cell {cell_name} has no shapes on {', '.join(missing)}")
        self.region = {name.removesuffix("_drw"): db.Region(top.shapes(self.index[name])).merged() for name in names}
        self._nets()

    def _nets(self):
        # Leave poly out, because the pad net would take the input stage's label through the InOut pad's unmarked poly resistor.
        l2n = db.LayoutToNetlist(self.cell.name, self.dbu)
        diffusion = self.region["activ"].interacting(self.region["gatpoly"]) - self.region["gatpoly"]
        contacts = self.region["cont"].interacting(diffusion)
        stack = [diffusion, contacts] + [self.region[name].dup() for name in ("metal1", "via1", "metal2", "via2", "metal3")]
        for name, layer in zip(("diffusion", "cont", "metal1", "via1", "metal2", "via2", "metal3"), stack):
            l2n.register(layer, name)
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        for name, layer in (("metal2_text", stack[4]), ("metal3_text", stack[6])):
            texts = db.Texts(self.cell.shapes(self.index[name]))
            l2n.register(texts, name)
            l2n.connect(layer, texts)
        l2n.extract_netlist()
        self.l2n, self.diffusion = l2n, diffusion

    def net_name(self, polygon):
        inside = db.Region(polygon).sized(-1)
        point = next(inside.each()).bbox().center()
        net = self.l2n.probe_net(self.diffusion, point)
        if net is None or not net.name:
            raise CharacterisationError(f"the diffusion at {polygon.bbox()} joins no labelled net")
        return net.name

    def piece(self, layer, box, point):
        window = db.Region(db.Box(self.cell.bbox().left, box.bottom, self.cell.bbox().right, box.top))
        found = (self.region[layer] & window).interacting(db.Region(db.Box(point, point).enlarged(1)))
        if found.count() != 1:
            raise CharacterisationError(f"{layer} holds {found.count()} pieces at {point} between y {box.bottom} and {box.top}")
        return found.bbox(), found.area()


def kit_fingers(cell, clamps, kit_name=kit.KIT):
    """Returns {clamp: (instance, {finger: (drain net, source net)}, kind)}."""
    parts = netlist.subcircuits(netlist.read_kit_netlist(kit.io_netlist(kit_name)))
    pad_ports, pad_lines = parts[cell.lower()]
    found = {}
    for clamp in clamps:
        users = [line.split()[0] for line in pad_lines if line.split()[-1].lower() == clamp.lower()]
        if len(users) != 1:
            raise CharacterisationError(f"{cell} in the kit netlist has {len(users)} instances of {clamp}")
        ports, lines = parts[clamp.lower()]
        fingers, models = {}, set()
        for line in lines:
            words = line.split()
            if FINGER.match(words[0]):
                fingers[words[0]] = (words[1], words[3])
                models.add(words[5])
        kinds = {"PMOS" if "pmos" in model else "NMOS" for model in models}
        if len(kinds) != 1:
            raise CharacterisationError(f"{clamp} mixes device models {sorted(models)}")
        found[clamp] = (users[0], fingers, kinds.pop())
    return found


def finger_name(gate, row, rows):
    return f"Xclamp_g{gate}_r{row}" if rows > 1 else f"Xclamp_g{gate}"


def clamp_straps(geometry, clamp, bbox, instance, fingers, kind):
    # Gates by row
    region = geometry.region
    area = db.Region(bbox)
    gates = (region["gatpoly"] & region["activ"] & area)
    gates = gates - region["psd"] if kind == "NMOS" else gates & region["psd"]
    rows = {}
    for gate in gates.each():
        rows.setdefault((gate.bbox().bottom, gate.bbox().top), []).append(gate.bbox())
    if not rows:
        raise CharacterisationError(f"{clamp} has no {kind} gates in the GDS")

    # Straps row by row
    straps = []
    diffusions = (region["activ"] & area).interacting(gates) - region["gatpoly"]
    for row, (bottom, top) in enumerate(sorted(rows)):
        row_gates = sorted(rows[(bottom, top)], key=lambda box: box.left)
        band = db.Region(db.Box(bbox.left, bottom, bbox.right, top))
        row_diffusions = sorted((piece for piece in (diffusions & band).each()), key=lambda piece: piece.bbox().left)
        if len(row_diffusions) != len(row_gates) + 1:
            raise CharacterisationError(f"{clamp} row {row} has {len(row_gates)} gates and {len(row_diffusions)} diffusions")
        nets = [geometry.net_name(piece) for piece in row_diffusions]
        for index in range(len(row_gates)):
            name = finger_name(index, row, len(rows))
            if name not in fingers:
                raise CharacterisationError(f"{clamp} has a gate in the GDS for {name}, which the kit netlist lacks")
            if sorted(fingers[name]) != sorted(nets[index:index + 2]):
                raise CharacterisationError(f"{clamp}.{name} joins {nets[index:index + 2]} in the GDS and {fingers[name]} in the kit netlist")
        if len(row_gates) * len(rows) != len(fingers):
            raise CharacterisationError(f"{clamp} has {len(row_gates) * len(rows)} gates in the GDS and {len(fingers)} fingers in the kit netlist")
        for index, piece in enumerate(row_diffusions):
            users = [finger_name(gate, row, len(rows)) for gate in (index - 1, index) if 0 <= gate < len(row_gates)]
            straps.append(measure_strap(geometry, clamp, instance, kind, piece, nets[index], users, row, len(rows)))
    return straps


def cut_row(cuts, what):
    if cuts.is_empty():
        raise CharacterisationError(f"{what} has no cuts")
    sizes = {(cut.bbox().width(), cut.bbox().height()) for cut in cuts.each()}
    if len(sizes) != 1 or not all(cut.is_box() for cut in cuts.each()):
        raise CharacterisationError(f"{what} has cuts of more than one shape: {sorted(sizes)}")
    return {"count": cuts.count(), "rows": sorted({cut.bbox().center().y for cut in cuts.each()}),
            "size": sizes.pop(), "centre": cuts.bbox().center()}


def spread(below, above, what):
    rows = (below["rows"], above["rows"])
    if min(len(positions) for positions in rows) < 2:
        raise CharacterisationError(f"{what} has fewer than two cuts along it below or above")
    pitch = max(upper - lower for positions in rows for lower, upper in zip(positions, positions[1:]))
    if abs(rows[0][0] - rows[1][0]) > pitch or abs(rows[0][-1] - rows[1][-1]) > pitch:
        raise CharacterisationError(f"{what}: its cuts below run from y {rows[0][0]} to {rows[0][-1]} and above "
                                    f"from {rows[1][0]} to {rows[1][-1]}, not along the same span")
    return pitch, min(len(positions) for positions in rows)


def measure_strap(geometry, clamp, instance, kind, piece, net, users, row, rows):
    # Metal1 strap and Via1
    region = geometry.region
    contacts = region["cont"] & db.Region(piece)
    metal1 = region["metal1"].interacting(contacts)
    if metal1.count() != 1 or not next(metal1.each()).is_box():
        raise CharacterisationError(f"{clamp}: the diffusion at {piece.bbox()} has no single rectangular Metal1 strap")
    box = metal1.bbox()
    if box.height() <= box.width():
        raise CharacterisationError(f"{clamp}: the Metal1 strap at {box} does not run along y")
    vias = region["via1"].inside(metal1)
    if vias.is_empty():
        raise CharacterisationError(f"{clamp}: the Metal1 strap at {box} has no Via1 to Metal2")

    # Strap record
    metal2_box, metal2_area = geometry.piece("metal2", box, vias.bbox().center())
    strap = {"clamp": clamp, "instance": instance, "kind": kind, "net": net, "row": row, "rows": rows,
             "node": "+".join(f"{instance}.{user}:{net}" for user in users), "metal1": box,
             "metal1_area": box.area(), "metal2": metal2_box, "metal2_area": metal2_area,
             "cont": cut_row(region["cont"].inside(db.Region(piece)).inside(metal1), f"{clamp}: the diffusion at {piece.bbox()}"),
             "via1": cut_row(vias.inside(db.Region(metal2_box)), f"{clamp}: the Metal1 strap at {box}")}
    if strap["via1"]["count"] != vias.count():
        raise CharacterisationError(f"{clamp}: the Metal1 strap at {box} has Via1 outside its Metal2")

    # Via2 of a supply strip
    if net in SUPPLIES:
        stack = region["via2"].inside(db.Region(metal2_box)).inside(region["metal3"])
        if stack.is_empty():
            raise CharacterisationError(f"{clamp}: the {net} strap at {box} has no Via2 to its Metal3 band")
        strap["via2"] = cut_row(stack, f"{clamp}: the {net} strip at {metal2_box}")
    return strap


def prefix(strap):
    return strap["instance"].removeprefix("X")


def letter(strap):
    return prefix(strap)[0]


def suffix(strap):
    return f"_r{strap['row']}" if strap["rows"] > 1 else ""


def segment(name, branch, layer, box, area, start, end, dbu):
    length = box.height()
    return {"name": name, "branch": branch, "layer": layer, "width_um": round(area / length * dbu, 4),
            "length_um": um(length, dbu), "x_um": um(box.center().x, dbu), "y_um": um(box.center().y, dbu),
            "count": 1, "from": start, "to": end}


def lateral(name, branch, layer, box, area, below, above, dbu):
    """We model the metal between two rows of cuts as copies one pitch long."""
    pitch, count = spread(below, above, f"the {layer} strap at {box}")
    return {"name": name, "branch": branch, "layer": layer,
            "width_um": round(area / box.height() * dbu, 4), "length_um": um(pitch, dbu),
            "x_um": um(box.center().x, dbu), "y_um": um(box.center().y, dbu), "count": count}


def cut_segment(name, branch, layer, row, dbu):
    width, length = row["size"]
    return {"name": name, "branch": branch, "layer": layer, "width_um": um(width, dbu),
            "length_um": um(length, dbu), "x_um": um(row["centre"].x, dbu), "y_um": um(row["centre"].y, dbu),
            "count": row["count"]}


def chain(pieces, nodes):
    return [dict(piece, **{"from": start, "to": end}) for piece, start, end in zip(pieces, nodes, nodes[1:])]


def rise(strap, stem, base, branch, dbu):
    pieces = [cut_segment(f"{stem}_cont", branch, "Cont", strap["cont"], dbu),
              lateral(f"{stem}_m1", branch, "Metal1", strap["metal1"], strap["metal1_area"], strap["cont"], strap["via1"], dbu),
              cut_segment(f"{stem}_via1", branch, "Via1", strap["via1"], dbu)]
    nodes = [strap["node"], f"{base}_cont_top", f"{base}_via1_bottom"]
    if "via2" in strap:
        pieces += [lateral(f"{stem}_m2", branch, "Metal2", strap["metal2"], strap["metal2_area"], strap["via1"], strap["via2"], dbu),
                   cut_segment(f"{stem}_via2", branch, "Via2", strap["via2"], dbu)]
        nodes += [f"{base}_via1_top", f"{base}_via2_bottom"]
    return pieces, nodes


def branch_of(kinds):
    return "output" if len(kinds) > 1 else {"NMOS": "pull_down", "PMOS": "pull_up"}[next(iter(kinds))]


def pad_pin(geometry, cell):
    pins, texts = geometry.pins.get("metal2", (db.Region(), []))
    texts = [text for text in texts if text.string == "pad"]
    for text in texts:
        found = pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
        if found.count() == 1:
            return found.bbox()
    raise CharacterisationError(f"{cell} has no Metal2 pin labelled pad")


def read_layout(kit_name=kit.KIT):
    layout = db.Layout()
    layout.read(str(kit.io_gds(kit_name)))
    return layout


def measure(cell, clamps, layout, kit_name=kit.KIT):
    # Straps of both clamps
    geometry = Geometry(cell, layout, kit_name)
    dbu = geometry.dbu
    fingers = kit_fingers(cell, clamps, kit_name)
    straps = []
    for clamp in clamps:
        boxes = [box for name, box in geometry.instances if name == clamp]
        if len(boxes) != 1:
            raise CharacterisationError(f"{cell} in the kit GDS has {len(boxes)} instances of {clamp}")
        instance, clamp_fingers, kind = fingers[clamp]
        straps += clamp_straps(geometry, clamp, boxes[0], instance, clamp_fingers, kind)
    rows = []

    # Supply straps
    for clamp in clamps:
        own = [strap for strap in straps if strap["clamp"] == clamp and strap["net"] in SUPPLIES]
        for row in sorted({strap["row"] for strap in own}):
            in_row = sorted((strap for strap in own if strap["row"] == row), key=lambda strap: strap["metal1"].left)
            for index, strap in enumerate(in_row):
                net, branch = strap["net"], branch_of({strap["kind"]})
                stem = f"{letter(strap)}_s{index}{suffix(strap)}_{net}"
                pieces, nodes = rise(strap, stem, f"{prefix(strap)}_{net}_s{index}{suffix(strap)}", branch, dbu)
                rows += chain(pieces, nodes + [net])

    # Pad columns
    pin = pad_pin(geometry, cell)
    pad_straps = [strap for strap in straps if strap["net"] == "pad"]
    columns = sorted({(strap["metal2"].left, strap["metal2"].right) for strap in pad_straps})
    for column, (left, right) in enumerate(columns):
        feeding = sorted((strap for strap in pad_straps if (strap["metal2"].left, strap["metal2"].right) == (left, right)),
                         key=lambda strap: -strap["metal1"].top)
        if feeding[-1]["metal1"].bottom < pin.top:
            raise CharacterisationError(f"the pad column at x {left} to {right} does not run down to the pad pin")
        reach = db.Box(left, pin.top, right, feeding[0]["metal1"].top)
        if (geometry.region["metal2"] & db.Region(reach)).area() != reach.area():
            raise CharacterisationError(f"the pad column at x {left} to {right} breaks between its straps and the pad pin")
        tops, above = [], set()
        for strap in feeding:
            merging = bool(above) and strap["kind"] not in above
            tops.append(f"pad_merge_c{column}" if merging else f"{prefix(strap)}_pad_c{column}{suffix(strap)}")
            above.add(strap["kind"])
        tops.append("pad_bar")
        kinds = set()
        for order, strap in enumerate(feeding):
            stem = f"{letter(strap)}_c{column}{suffix(strap)}_pad"
            kinds.add(strap["kind"])
            branch = branch_of(kinds)
            pieces, nodes = rise(strap, stem, f"{prefix(strap)}_pad_c{column}{suffix(strap)}", branch_of({strap["kind"]}), dbu)
            rows += chain(pieces, nodes + [tops[order]])
            over = db.Box(left, strap["metal1"].bottom, right, strap["metal1"].top)
            box, area = geometry.piece("metal2", over, over.center())
            lower = feeding[order + 1]["metal1"].top if order + 1 < len(feeding) else pin.top
            if lower == strap["metal1"].bottom:
                rows.append(segment(f"{stem}_m2", branch, "Metal2", box, area, tops[order], tops[order + 1], dbu))
                continue
            end = f"{prefix(strap)}_pad_c{column}{suffix(strap)}_end"
            rows.append(segment(f"{stem}_m2", branch, "Metal2", box, area, tops[order], end, dbu))
            gap = db.Box(left, lower, right, strap["metal1"].bottom)
            box, area = geometry.piece("metal2", gap, gap.center())
            rows.append(segment(f"{stem}_m2_below", branch, "Metal2", box, area, end, tops[order + 1], dbu))

    # Pin bar
    box, area = geometry.piece("metal2", pin, pin.center())
    rows.append(segment("pad_bar_m2", "output", "Metal2", box, area, "pad_bar", "pad", dbu))
    return [{"cell": cell, **row} for row in rows]


def toml_text(rows):
    lines = [segments.HEADER, "# Lengths and widths in um, centres in the pad cell's coordinates."]
    for cell in CELLS:
        lines.append(f"# Cell {cell}, {sum(row['cell'] == cell for row in rows)} segments.")
    lines.append("")
    for row in rows:
        lines.append("[[segment]]")
        for key, value in row.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=segments.data_path())
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    layout = read_layout()
    rows = [row for cell, clamps in CELLS.items() for row in measure(cell, clamps, layout)]
    arguments.output.write_text(toml_text(rows))
    segments.load(arguments.output)
    print(f"wrote {len(rows)} segments to {arguments.output} in {time.monotonic() - began:.1f} s")


if __name__ == "__main__":
    main()
