"""Liberty library of one corner."""

import re

from .. import CharacterisationError
from ..spice import kit, waveforms
from ..wire import limits
from ..characterise import measure, padcap

HEADER = """/* sg13g2_io_pads_{corner}: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner {corner}.
   Written by icpadlimits.views.liberty from icpadlimits' own ngspice runs; do not edit, rebuild instead.
   Loads: every load index and max_capacitance is the total output net capacitance that a reader
   sums, the external load plus the capacitance written on the pad pin. An output pad's pin carries
   capacitance 0, because the pad's own capacitance is inside its tables.
   Electromigration: em_max_toggle_rate is in toggles per library time unit, that is per ns. The
   Liberty Reference Manual (chapter 3, electromigration group, values attribute) states no unit
   for its values, and we take the reciprocal of the time unit, the one frequency unit that it
   states. A pad pin carries two tables, current_type average from the electromigration limits of
   its unidirectional wires and current_type rms from the Joule bound of its bidirectional ones. A
   toggle is one transition of the pad.
   Input edges: c2p and c2p_en name the driver waveforms core_rise and core_fall, the edge of
   sg13g2_buf_4 through 1 mm of minimum-width Metal2 into c2p at this corner, stretched in time so
   that its 10% to 90% time is the input slew. The tables were simulated with these edges.{unrated}{left_out} */
"""
LEFT_OUT_NOTE = """
   Left out: {cell} misses the {gate} accuracy gate here by {error} ({run}), so it is not in this
   library until its model passes."""
UNRATED = """
   Above 105 C: the process specification rates its DC current limits at 105 C, and no published
   activation energy and current exponent for its metals are at hand to derate them to {temp} C. This
   library therefore carries no current_type average table, and its max_capacitance follows the
   Joule bound and settling alone. The average-current limits of this corner are unmet."""


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def cell_area(cell, kit_name=kit.KIT):
    text = kit.kit_path("libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef", kit=kit_name).read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not match:
        raise CharacterisationError(f"the kit LEF has no macro {cell}")
    return float(match[1]) * float(match[2])


def library(c, cells):
    """The header names every cell left out at the corner, even one the run did not ask for, so that a
    library of some cells has the header of the library of all."""
    corner = c.name
    unrated = "" if "average" in limits.current_types(c.temp) else UNRATED.format(temp=number(c.temp))
    notes = "".join(LEFT_OUT_NOTE.format(cell=cell, gate=entry["gate"], run=entry["run"], error=f"{entry['error_pct']:.2f}%")
                    for (cell, name), entry in kit.left_out().items() if name == corner)
    lines = [HEADER.format(corner=corner, unrated=unrated, left_out=notes), f"library (sg13g2_io_pads_{corner}) {{"]
    add = lines.append
    for key, value in (("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
                       ("current_unit", '"1mA"'), ("pulling_resistance_unit", '"1kohm"'),
                       ("leakage_power_unit", '"1nW"')):
        add(f"  {key} : {value};")
    add("  capacitive_load_unit (1, pf);")
    for key in ("nom_process", "nom_voltage", "nom_temperature"):
        add(f"  {key} : {number({'nom_process': 1, 'nom_voltage': c.vdd, 'nom_temperature': c.temp}[key])};")
    add(f"  operating_conditions ({corner}) {{")
    add(f"    process : 1;\n    voltage : {number(c.vdd)};\n    temperature : {number(c.temp)};\n  }}")
    add(f"  default_operating_conditions : {corner};")
    for name, volts in (("vdd", c.vdd), ("vss", 0), ("iovdd", c.iovdd), ("iovss", 0)):
        add(f"  voltage_map ({name}, {number(volts)});")
    for sense in ("rise", "fall"):
        add(f"  input_threshold_pct_{sense} : 50;\n  output_threshold_pct_{sense} : 50;")
        add(f"  slew_lower_threshold_pct_{sense} : 10;\n  slew_upper_threshold_pct_{sense} : 90;")
    add("  slew_derate_from_library : 1;")
    add("  default_output_pin_cap : 0;")
    add(f"  input_voltage (core) {{\n    vil : 0;\n    vih : {number(c.vdd)};\n    vimin : 0;\n    vimax : {number(c.vdd)};\n  }}")
    add(f"  output_voltage (pad) {{\n    vol : 0;\n    voh : {number(c.iovdd)};\n    vomin : 0;\n    vomax : {number(c.iovdd)};\n  }}")
    for cell in cells:
        for template, timing in templates(cell).items():
            add(f"  lu_table_template ({template}) {{")
            add("    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;")
            add(f'    index_1 ("{row(timing["slews"])}");\n    index_2 ("{row(timing["loads"])}");\n  }}')
    lines.extend(driver_waveform_lines(c, cells))
    for cell in cells:
        check_toggle_tables(cell)
        add(f"  em_lut_template (em_{cell['name']}) {{")
        add("    variable_1 : total_output_net_capacitance;")
        add(f'    index_1 ("{row(cell["em_loads_pf"])}");\n  }}')
    for cell in cells:
        lines.extend(_cell(cell))
    add("}")
    return "\n".join(lines) + "\n"


DRIVER_WAVEFORMS = {"rise": "core_rise", "fall": "core_fall"}


def driver_waveform_lines(corner, cells):
    """One waveform an edge, on the slews of the core-side tables, in ns from the edge's start."""
    slews = sorted({slew for cell in cells for timing in cell["timing"].values() if timing["pin"] == "pad" for slew in timing["slews"]})
    if not slews:
        return []
    shares = waveforms.waveform(corner.name, "rise").shares
    out = ["  lu_table_template (driver_waveform) {", "    variable_1 : input_net_transition;",
           "    variable_2 : normalized_voltage;", f'    index_1 ("{row(slews)}");', f'    index_2 ("{row(shares)}");', "  }"]
    for edge, name in DRIVER_WAVEFORMS.items():
        found = waveforms.waveform(corner.name, edge)
        if found.shares != shares:
            raise CharacterisationError(f"the {edge} driver waveform at {corner.name} has other shares than the rise")
        values = [[time * 1e9 for time in waveforms.scaled(corner.name, edge, slew * 1e-9)[0]] for slew in slews]
        out += ["  normalized_driver_waveform (driver_waveform) {", f'    driver_waveform_name : "{name}";',
                f'    index_1 ("{row(slews)}");', f'    index_2 ("{row(shares)}");', "    values ( \\"]
        out += [f'      "{row(line)}"' + (", \\" if k < len(values) - 1 else " \\") for k, line in enumerate(values)]
        out += ["    );", "  }"]
    return out


def check_toggle_tables(cell):
    loads, tables = cell["em_loads_pf"], cell["em_tables"]
    if not loads or any(b <= a for a, b in zip(loads, loads[1:])):
        raise CharacterisationError(f"{cell['name']}: the toggle-rate tables need rising loads")
    failures = limits.agreement({current_type: (loads, rates) for current_type, rates in tables.items()},
                                cell["max_capacitance_pf"], cell["rated_toggle_rate_per_ns"], cell["em_current_types"])
    if failures:
        raise CharacterisationError(f"{cell['name']}: the toggle-rate tables disagree with max_capacitance: {'; '.join(failures)}")


def template_name(cell, timing):
    return f"{'input' if timing['pin'] == 'p2c' else 'timing'}_{cell['name']}"


def templates(cell):
    found = {}
    for timing in cell["timing"].values():
        name = template_name(cell, timing)
        if name in found and (found[name]["slews"], found[name]["loads"]) != (timing["slews"], timing["loads"]):
            raise CharacterisationError(f"{cell['name']}: two arcs on {name} have different indexes")
        found[name] = timing
    return found


def capacitance_lines(found):
    return [f"      capacitance : {number(found['capacitance'])};", f"      rise_capacitance : {number(found['rise'])};",
            f"      fall_capacitance : {number(found['fall'])};"]


def _cell(cell):
    name = cell["name"]
    out = [f"  cell ({name}) {{", "    pad_cell : true;", f"    area : {number(cell_area(name))};",
           "    dont_touch : true;", "    dont_use : true;"]
    for pin, kind in (("vdd", "primary_power"), ("vss", "primary_ground"), ("iovdd", "primary_power"), ("iovss", "primary_ground")):
        out.append(f"    pg_pin ({pin}) {{\n      voltage_name : {pin};\n      pg_type : {kind};\n    }}")
    for pin, found in cell["inputs"].items():
        out += [f"    pin ({pin}) {{", "      direction : input;", "      input_voltage : core;",
                "      related_power_pin : vdd;", "      related_ground_pin : vss;", *capacitance_lines(found),
                f"      max_transition : {number(found['max_transition'])};",
                *[f'      driver_waveform_{edge} : "{name}";' for edge, name in DRIVER_WAVEFORMS.items()], "    }"]
    pad = cell["pad_capacitance"]
    out += ["    pin (pad) {", f"      direction : {'inout' if cell['inout'] else 'output'};", "      is_pad : true;",
            '      function : "c2p";', *(['      three_state : "!c2p_en";'] if cell["three_state"] else []),
            "      output_voltage : pad;", *(["      input_voltage : pad;"] if cell["inout"] else []),
            "      related_power_pin : iovdd;", "      related_ground_pin : iovss;",
            *(capacitance_lines(pad) if pad else ["      capacitance : 0;"]),
            f"      max_capacitance : {number(cell['max_capacitance_pf'])};",
            f"      max_transition : {number(cell['max_transition_ns'])};"]
    for timing in cell["timing"].values():
        if timing["pin"] == "pad":
            out += _timing(cell, timing)
    out += ["      electromigration () {", '        related_pin : "c2p";']
    for current_type in cell["em_current_types"]:
        out += [f"        em_max_toggle_rate (em_{name}) {{", f"          current_type : {current_type};",
                f'          index_1 ("{row(cell["em_loads_pf"])}");',
                f'          values ("{row(cell["em_tables"][current_type])}");', "        }"]
    out += ["      }", "    }"]
    for timing in cell["timing"].values():
        if timing["pin"] == "p2c":
            out += ["    pin (p2c) {", "      direction : output;", '      function : "pad";', "      output_voltage : core;",
                    "      related_power_pin : vdd;", "      related_ground_pin : vss;", "      capacitance : 0;",
                    f"      max_capacitance : {number(timing['loads'][-1])};", *_timing(cell, timing), "    }"]
    return out + ["  }"]


def _timing(cell, timing):
    out = ["      timing () {", f'        related_pin : "{timing["related"]}";', f"        timing_sense : {timing['sense']};",
           f"        timing_type : {timing['type']};"]
    if timing["type"] == "three_state_disable":
        out.append(f"        /* With the pad held {100 * measure.HELD_AT:g}% of iovdd from its rail by a source: delay from c2p_en's 50% to the"
                   f" driver's current falling to {100 * measure.CURRENT_LEFT:g}% of its value before the edge, transition the"
                   f" current's fall from {100 - 100 * measure.CURRENT_LEFT:g}% to {100 * measure.CURRENT_LEFT:g}%. */")
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if table not in timing:
            continue
        values = timing[table]
        if len(values) != len(timing["slews"]) or any(len(line) != len(timing["loads"]) for line in values):
            raise CharacterisationError(f"{cell['name']}: the {table} table does not match its index")
        out.append(f"        {table} ({template_name(cell, timing)}) {{")
        out.append(f'          index_1 ("{row(timing["slews"])}");')
        out.append(f'          index_2 ("{row(timing["loads"])}");')
        out.append("          values ( \\")
        out += [f'            "{row(line)}"' + (", \\" if k < len(values) - 1 else " \\") for k, line in enumerate(values)]
        out.append("          );")
        out.append("        }")
    return out + ["      }"]


def written_timing(timing, max_capacitance):
    """Converts to ns and pF. Pad loads end at the first at or above max_capacitance but never
    short of the kit's index."""
    loads = timing["loads"]
    keep = len(loads)
    if timing.get("pin", "pad") == "pad":
        keep = next((k + 1 for k, load in enumerate(loads) if load >= max_capacitance * (1 - 1e-9)), None)
        if keep is None:
            raise CharacterisationError(f"the timing index ends at {loads[-1]:.4g} F, below max_capacitance {max_capacitance:.4g} F")
        keep = max(keep, len(limits.specification()["timing_index"][timing["cell"]]["loads_pf"]))
    written = {key: timing[key] for key in ("related", "pin", "type", "sense") if key in timing}
    written.update(slews=[slew * 1e9 for slew in timing["slews"]], loads=[load * 1e12 for load in loads[:keep]])
    for name in measure.TABLES:
        if name in timing:
            written[name] = [[value * 1e9 for value in row[:keep]] for row in timing[name]]
    return written


def extended(timing, extension):
    if not extension:
        return timing
    if extension["slews"] != timing["slews"] or extension["loads"][0] <= timing["loads"][-1]:
        raise CharacterisationError(f"the extension of {timing['cell']} {timing['arc']} does not follow its table")
    merged = dict(timing, loads=timing["loads"] + extension["loads"])
    for name in measure.TABLES:
        if name in timing:
            merged[name] = [row + more for row, more in zip(timing[name], extension[name])]
    return merged


def capacitance_entry(found):
    return {"capacitance": (found["rise"] + found["fall"]) / 2 * 1e12, "rise": found["rise"] * 1e12, "fall": found["fall"] * 1e12}


def cell_entry(cell, figures, result, corner):
    """Every pad load is the total that a reader sums, the external load plus the pad pin capacitance."""
    shift = padcap.mean_capacitance(figures["pad_capacitance"])
    max_cap = result["max_capacitance"] + shift
    timing = {arc: written_timing(extended(figures["timing"][arc], result["timing_extension"].get(arc)), max_cap)
              for arc in measure.cell_arcs(cell)}
    return {"name": cell, "three_state": measure.three_state(cell), "inout": "p2c" in kit.ports(cell),
            "inputs": {pin: {**capacitance_entry(found), "max_transition": timing["c2p_pad"]["slews"][-1]}
                       for pin, found in figures["capacitance"].items()},
            "pad_capacitance": capacitance_entry(figures["pad_capacitance"]) if figures["pad_capacitance"] else None,
            "timing": timing, "max_capacitance_pf": max_cap * 1e12, "max_transition_ns": result["max_transition"] * 1e9,
            "em_loads_pf": [(row["load"] + shift) * 1e12 for row in result["table"]],
            "em_tables": {current_type: [item["toggle_rate"] * 1e-9 for item in column]
                          for current_type, column in result["tables"].items()},
            "em_current_types": list(limits.current_types(corner.temp)),
            "rated_toggle_rate_per_ns": result["rated_toggle_rate"] * 1e-9}
