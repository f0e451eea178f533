"""Limit, drive and segment reports of a corner."""

import csv
import io
import math

from .. import CharacterisationError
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
    lines = [f"# Drive current at {corner.name}", "",
             f"Written by icpadlimits.flow from the drive runs of this build: DC operating points with the pad held 0.4 V "
             f"from the rail that it is driven to, and held at the other rail "
             f"({corner.process}, vdd {corner.vdd:g} V, iovdd {corner.iovdd:g} V, {corner.temp:g} C). "
             "The figures are reported against the current in each cell's name and gate nothing.", "",
             "| Cell | Rating (mA) | Sink at 0.4 V (mA) | Sink at iovdd (mA) | Source at iovdd - 0.4 V (mA) | Source at 0 V (mA) |",
             "|---|---:|---:|---:|---:|---:|"]
    for cell in cells:
        drive = figures.read(build, cell, corner)["drive"]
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


def limit_report(cell, corner, result, shift=0.0):
    design_use = max(use for _, use, _ in limits.uses(result["design_point"], segments.cell_segments(cell), corner).values())
    lines = [f"# Limits of {cell} at {corner.name}", "",
             f"Written by icpadlimits.flow from the toggle runs of this build at corner {corner.name} "
             f"({corner.process}, vdd {corner.vdd:g} V, iovdd {corner.iovdd:g} V, {corner.temp:g} C). "
             f"Current limits take the wire at {wires.wire_temperature(corner.temp):g} C. {derating_sentence(corner)}", "",
             "## Frequency against load", "",
             "Loads are the external load. The written Liberty adds the pad pin's capacitance "
             f"({shift * 1e12:.4g} pF) to every load index and to max_capacitance. The average and RMS columns are the "
             "library's two em_max_toggle_rate tables, which it writes in toggles per ns. Each entry comes from settled "
             "edges where the pad comes within 1% of its rail within half a period at that rate, from direct square-wave "
             "runs where it does not, and stands as a bound, the settled-edge rate, where the pad no longer settles to "
             "10% of its rail at that rate. The lowest rate of a load is the least of the three columns.", "",
             "| Load (pF) | Average (per us) | Binding | Source | RMS (per us) | Binding | Source | Settling (per us) "
             "| Lowest (per us) | Binding |", "|---|---|---|---|---|---|---|---|---|---|"]
    for k, row in enumerate(result["table"]):
        columns = {current_type: column[k] for current_type, column in result["tables"].items()}
        lowest = min([(item["toggle_rate"], item["binding"]) for item in columns.values()] + [(row["settle_toggle_rate"], "settling")])
        cells = [f"{item['toggle_rate'] * 1e-6:.4g} | {item['binding']} | {item['source']}" if item else "not rated | n/a | n/a"
                 for item in (columns.get("average"), columns["rms"])]
        lines.append(f"| {row['load'] * 1e12:.4g} | {cells[0]} | {cells[1]} | {row['settle_toggle_rate'] * 1e-6:.4g} "
                     f"| {lowest[0] * 1e-6:.4g} | {lowest[1]} |")
    lines += ["", "## Pad limits", "", "| Figure | Value | Basis |", "|---|---|---|",
              f"| rated toggle rate | {result['rated_toggle_rate'] * 1e-6:.4g} per us | icpadlimits specification, section Rated toggle rates |",
              f"| max_capacitance | {result['max_capacitance'] * 1e12:.4g} pF | {result['max_capacitance_reason']} |",
              f"| max_transition | {result['max_transition'] * 1e9:.4g} ns | the pad's 10% to 90% transition at max_capacitance |",
              f"| highest use at the design point | {design_use:.3f} | the direct run at max_capacitance and the rated toggle rate, "
              "segments_max_capacitance_CORNER.csv |",
              "", "The process specification gives no peak current limit, so no peak limit is applied; peak currents are "
              "reported in the segment table.", "", "## Sources of the limits", "", "| Layer | Input | Source |", "|---|---|---|"]
    lines += [f"| {layer} | {what} | {source} |" for layer, what, source in layer_sources(segments.cell_segments(cell), corner)]
    return lines + [""]
