"""Limit, drive and segment reports of a corner."""

import csv
import io
import math

from .. import CharacterisationError
from ..spice import kit
from ..wire import limits, segments, wires
from ..characterise import figures, toggle


def sig(value, digits=4):
    return float(f"{value:.{digits}g}")


def layer_sources(cell_segs, corner):
    """Resistance and area capacitance name the source of the column that the corner's netlist takes."""
    table = wires.layers()
    resistance, area = wires.RESISTANCE_COLUMNS[corner.res], wires.RESISTANCE_COLUMNS[corner.cap]
    lines, metal = [], None
    for name in sorted({s.layer for s in cell_segs}):
        layer = table[name]
        if wires.is_cut(layer):
            lines.append((name, "current limit a cut", layer.sources["current_fixed_ma"]))
            lines.append((name, "resistance a cut", layer.sources[f"resistance_{resistance}"]))
            continue
        metal = layer
        lines.append((name, "electromigration limit", layer.sources["current_per_width_ma_per_um"]))
        lines.append((name, "sheet resistance", layer.sources["sheet_resistance_max"]))
        lines.append((name, "temperature coefficient", layer.sources["tc1_per_k"]))
        lines.append((name, "line width delta", layer.sources["width_delta_um"]))
        lines.append((name, "dielectric column", layer.sources["column_um"]))
        lines.append((name, "area capacitance", layer.sources[f"area_capacitance_{area}"]))
    if metal is None:
        raise CharacterisationError("the segments hold no metal layer")
    lines.append(("all", "oxide thermal conductivity", metal.sources["oxide_conductivity_w_per_m_k"]))
    lines.append(("all", "allowed Joule temperature rise", metal.sources["temperature_rise_k"]))
    return lines


def segment_row(cell, corner, load, toggle_rate, segment, currents, kind, limit):
    used = None if limit is None else (currents["rms"] if kind == "joule" else abs(currents["average"])) / limit
    return {"cell": cell, "corner": corner.name, "load_pf": sig(load * 1e12), "toggle_rate_per_us": sig(toggle_rate * 1e-6),
            "segment": segment.name, "branch": segment.branch, "layer": segment.layer, "width_um": segment.width_um,
            "length_um": segment.length_um, "count": segment.count, "average_ma": sig(abs(currents["average"]) * 1e3, 3),
            "rms_ma": sig(currents["rms"] * 1e3, 3), "peak_ma": sig(currents["peak"] * 1e3, 3),
            "limit_kind": kind, "limit_ma": "not rated" if limit is None else sig(limit * 1e3, 3),
            "use": "" if used is None else sig(used, 3),
            "reverse_share": sig(currents["reverse_share"], 2) if segment.branch != "output" else ""}


def scaled_currents(figures, toggle_rate):
    """A period holds two toggles, one rise and one fall, so the edge pair repeats at half the toggle rate."""
    frequency = toggle_rate / 2
    return {"average": frequency * abs(figures["rise"]["charge"] + figures["fall"]["charge"]),
            "rms": math.sqrt(frequency * (figures["rise"]["square"] + figures["fall"]["square"])),
            "peak": max(figures["rise"]["peak"], figures["fall"]["peak"]), "reverse_share": figures["reverse_share"]}


def segment_rows(cell, corner, found, result):
    """Each table load is reported at its lowest settled-edge rate."""
    cell_segs = segments.cell_segments(cell)
    by_load = {row["load"]: row for row in found["loads"]}
    bounds = {segment.name: limits.segment_bound(segment, corner.temp) for segment in cell_segs}
    return [segment_row(cell, corner, entry["load"], entry["toggle_rate"], segment,
                        scaled_currents(by_load[entry["load"]]["segments"][segment.name], entry["toggle_rate"]),
                        *bounds[segment.name])
            for entry in result["table"] for segment in cell_segs]


def design_point_rows(cell, corner, result):
    run = result["design_point"]
    rows = []
    for segment in segments.cell_segments(cell):
        kind, limit = limits.segment_bound(segment, corner.temp)
        rows.append(segment_row(cell, corner, run["load"], result["rated_toggle_rate"], segment,
                                run["segments"][segment.name], kind, limit))
    return rows


def csv_text(rows):
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return buffer.getvalue()


def drive_report(build, cells, corner):
    """The drive figures are a sanity check and gate nothing."""
    drives = {cell: figures.read(build, cell, corner)["drive"] for cell in cells}
    first = cells[0]
    share = drives[first]["low_sink"] / (toggle.rating_ma(first) * 1e-3)
    lines = [f"# Drive current at {corner.name}", "",
             f"Written by icpadlimits.flow from the drive runs of this build: DC operating points with the pad held 0.4 V "
             f"from the rail that it is driven to, and held at the other rail "
             f"({corner.process}, vdd {corner.vdd:g} V, iovdd {corner.iovdd:g} V, {corner.temp:g} C). "
             "The figures gate nothing.", "",
             "The rating is the current in the cell's name. The kit's drive-strength notebook of the sg13g2_io library "
             "(SimOutDriveStrength) measures it with the pad held at the other rail, as our columns at iovdd and at 0 V do. "
             "At 0.4 V from its rail the driver's output devices are in their linear region and carry much less: "
             f"{first.removeprefix('sg13g2_IOPad')} sinks {drives[first]['low_sink'] * 1e3:.4g} mA there, "
             f"{100 * share:.0f}% of its rating.", "",
             "| Cell | Rating (mA) | Sink at 0.4 V (mA) | Sink at iovdd (mA) | Source at iovdd - 0.4 V (mA) | Source at 0 V (mA) |",
             "|---|---:|---:|---:|---:|---:|"]
    for cell in cells:
        drive = drives[cell]
        lines.append(f"| {cell} | {toggle.rating_ma(cell):g} | {drive['low_sink'] * 1e3:.4g} | {drive['low_short'] * 1e3:.4g} "
                     f"| {drive['high_source'] * 1e3:.4g} | {drive['high_short'] * 1e3:.4g} |")
    return lines


def derating_sentence(corner):
    factor = wires.em_derating(corner.temp)
    if factor is None:
        return (f"The document rates its DC current limits at {wires.LIMIT_TEMPERATURE_C:g} C, and no published activation "
                f"energy and current exponent derate them to {corner.temp:g} C, so the average-current limits are not rated "
                "at this corner: the average table is not written, and max_capacitance follows the Joule bound and settling alone.")
    if factor == 1:
        return f"The DC current limits are the document's, rated at {wires.LIMIT_TEMPERATURE_C:g} C."
    return (f"The DC current limits are the document's derated by Black's equation to {corner.temp:g} C, "
            f"a factor of {factor:.4f} ({wires.derating()[2]}).")


TERMS = [
    ("toggle rate", "transitions of the pad per us. A toggle is one transition, so a square wave of frequency f toggles at 2f. "
                    "The Liberty writes the same rates per ns"),
    ("average limit", "the highest toggle rate at which every unidirectional segment meets its electromigration limit on "
                      "its average current"),
    ("RMS limit", "the highest toggle rate at which every bidirectional segment meets its Joule bound on its RMS current"),
    ("settling limit", "the highest toggle rate at which the pad still comes within 10% of its rail within half a period"),
    ("lowest", "the least of the three limits of a load, which the plots draw"),
    ("binding", "the segment that reaches its limit first at that load, or settling"),
    ("segment name", "the clamp (p for the PMOS pull-up, n for the NMOS pull-down), then c and the pad column of a drain "
                     "strap or s and the index of a source strap, then r and the row where the clamp has more than one, "
                     "then the net and the piece (cont, m1, via1, m2, m2_below, via2). pad_bar_m2 is the pad pin's bar. "
                     "segments_CORNER.csv gives each segment's branch, layer, width and length"),
    ("use", "a segment's current over its limit: the average current over the electromigration limit on a unidirectional "
            "segment, the RMS current over the Joule bound on a bidirectional one. A use of 1 or less meets the limit"),
    ("settled edges", "the entry scales the charge of edges that reach the full swing, valid where the pad comes within 1% "
                      "of its rail within half a period at that rate"),
    ("direct runs", "the entry comes from square-wave runs at that rate, where the pad settles to 10% of its rail "
                    "but not to 1%"),
    ("bound", "the entry is the settled-edge rate, because the pad no longer settles to 10% of its rail at that rate or "
              "the use stays below 0.99 at the settling rate. An edge cut short carries less charge than a settled one, "
              "so a bound lies below the true limit, on the safe side"),
]


def limit_header(corner):
    lines = [f"# Limits at {corner.name}", "",
             f"Written by icpadlimits.flow from the toggle runs of this build at corner {corner.name} "
             f"({corner.process}, vdd {corner.vdd:g} V, iovdd {corner.iovdd:g} V, {corner.temp:g} C). "
             f"Current limits take the wire at {wires.wire_temperature(corner.temp):g} C. {derating_sentence(corner)}", "",
             "Each cell's section gives its toggle rate against load, its pad limits and the sources of its layer inputs. "
             "Rates are in toggles per us here and in toggles per ns in the Liberty's em_max_toggle_rate tables.", "",
             "## Terms", "", "| Term | Meaning |", "|---|---|"]
    return lines + [f"| {term} | {meaning}. |" for term, meaning in TERMS] + [""]


def left_out_note(cell, corner):
    entry = kit.left_out().get((cell, corner.name))
    if entry is None:
        return []
    return [f"The {corner.name} library leaves this cell out, because it misses the {entry['gate']} accuracy gate here by "
            f"{entry['error_pct']:.2f}% ({entry['run']}). Its limits below are reported and are in no library.", ""]


def limit_report(cell, corner, result, shift=0.0):
    design_use = max(use for _, use, _ in limits.uses(result["design_point"], segments.cell_segments(cell), corner).values())
    lines = [f"## {cell}", ""] + left_out_note(cell, corner) + [
             "### Toggle rate against load", "",
             "Loads are the external load. The written Liberty adds the pad pin's capacitance "
             f"({shift * 1e12:.4g} pF) to every load index and to max_capacitance. The average and RMS limits are the "
             "library's two em_max_toggle_rate tables, and the Terms above define each column.", "",
             "| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source "
             "| Settling limit (toggles per us) | Lowest (toggles per us) | Binding |", "|---|---|---|---|---|---|---|---|---|---|"]
    for k, row in enumerate(result["table"]):
        columns = {current_type: column[k] for current_type, column in result["tables"].items()}
        lowest = min([(item["toggle_rate"], item["binding"]) for item in columns.values()] + [(row["settle_toggle_rate"], "settling")])
        cells = [f"{item['toggle_rate'] * 1e-6:.4g} | {item['binding']} | {item['source']}" if item else "not rated | n/a | n/a"
                 for item in (columns.get("average"), columns["rms"])]
        lines.append(f"| {row['load'] * 1e12:.4g} | {cells[0]} | {cells[1]} | {row['settle_toggle_rate'] * 1e-6:.4g} "
                     f"| {lowest[0] * 1e-6:.4g} | {lowest[1]} |")
    lines += ["", "### Pad limits", "", "| Figure | Value | Basis |", "|---|---|---|",
              f"| rated toggle rate | {result['rated_toggle_rate'] * 1e-6:.4g} toggles per us "
              "| icpadlimits specification, section Rated toggle rates |",
              f"| max_capacitance | {result['max_capacitance'] * 1e12:.4g} pF | {result['max_capacitance_reason']} |",
              f"| max_transition | {result['max_transition'] * 1e9:.4g} ns | the pad's 10% to 90% transition at max_capacitance |",
              f"| highest use at the design point | {design_use:.3f} | the direct run at max_capacitance and the rated toggle rate, "
              "segments_max_capacitance_CORNER.csv |",
              "", "The process specification gives no peak current limit, so no peak limit is applied. The segment tables "
              "report the peak currents.", "", "### Sources of the limits", "", "| Layer | Input | Source |", "|---|---|---|"]
    lines += [f"| {layer} | {what} | {source} |" for layer, what, source in layer_sources(segments.cell_segments(cell), corner)]
    return lines + [""]
