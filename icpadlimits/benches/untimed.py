"""Direct runs of the arcs that signoff does not simulate, or simulates at another load."""

import sys
from pathlib import Path

import numpy as np

from .. import CharacterisationError
from ..spice import bench_command, runs
from ..wire import limits
from ..characterise import measure
from . import reference

BOUND, FLOOR = 0.05, 2e-12
ARCS = {"three_state_disable": "disable", "pad_to_p2c": "pad_p2c"}


def middle(index, k):
    return (index[k] + index[k + 1]) / 2


def table_points(slews, loads):
    last_slew, last_load = len(slews) - 2, len(loads) - 2
    chosen = [(0, last_load), (last_slew, 0), (last_slew // 2, last_load // 2), (last_slew, last_load)]
    return [(middle(slews, i), middle(loads, j)) for i, j in dict.fromkeys(chosen)] + [(slews[1], loads[0])]


def slew_points(slews, loads):
    """The middle of every slew interval, in the first and the last load interval."""
    return [(middle(slews, i), middle(loads, j)) for i in range(len(slews) - 1) for j in dict.fromkeys((0, len(loads) - 2))]


def figure_points(arc, slews, loads):
    """Each figure's points; pad to p2c adds the slew sweep, because its delay bends across the whole slew index."""
    found = {"untimed_worst_use": table_points(slews, loads)}
    if arc == "pad_p2c":
        found["pad_p2c_slews_worst_use"] = slew_points(slews, loads)
    return found


def written_arcs(library, cell):
    """Slews and table values are in ns, loads and the pin capacitance in pF."""
    group = reference.cell_group(library, cell)
    pad = group.get_group("pin", "pad")
    shift = float(pad["capacitance"])
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type", "combinational")).strip('"')
            related = str(timing["related_pin"]).strip('"')
            arc = {"three_state_disable": "disable", "three_state_enable": "enable"}.get(kind)
            arc = arc or ("pad_p2c" if related == "pad" else "c2p_pad")
            # Skip c2p and enable arcs on a pad pin of zero capacitance, because signoff runs them at our tables' load.
            if arc in ("c2p_pad", "enable") and shift == 0:
                continue
            tables = {name: timing.get_group(name) for name in measure.TABLES if timing.get_group(name) is not None}
            first = next(iter(tables.values()))
            found[arc] = (first.get_array("index_1")[0], first.get_array("index_2")[0],
                          {name: table.get_array("values") for name, table in tables.items()},
                          0.0 if arc == "pad_p2c" else shift)
    if not found:
        raise CharacterisationError(f"{cell} carries no arc in the library that signoff leaves to us")
    return found


def use(table, simulated):
    return abs(table - simulated) / max(BOUND * abs(simulated), FLOOR)


def worst_uses(found):
    """The worst use of each figure over (figures, use) pairs, figures in the order that they first appear."""
    worst = {}
    for figures, value in found:
        for figure in figures:
            worst[figure] = max(worst.get(figure, value), value)
    if not worst:
        raise CharacterisationError("no point was run")
    return worst


def run_point(job):
    measure.simulate(job)
    return measure.measure(job.folder)


def bench(cell, corner, build, folder, netlist_source=None, header=None):
    # Arcs and netlist
    library = reference.read(Path(build, "lib", f"sg13g2_io_pads_{corner.name}.lib"))
    arcs = written_arcs(library, cell)
    netlist = str(Path(netlist_source).resolve()) if netlist_source else str(Path(build, "netlists", "sg13g2_io_pads.sp").resolve())
    models = f'.include "{Path(header).resolve()}"' if header else ""

    # Points and table values, each point run once for every figure that holds it
    chosen = {}
    for arc, (slews, loads, tables, shift) in arcs.items():
        for figure, points in figure_points(arc, slews, loads).items():
            for slew, load in points:
                chosen.setdefault((arc, slew, load), []).append(figure)
    jobs, expected, counts = [], [], {}
    for arc, slew, load in chosen:
        slews, loads, tables, shift = arcs[arc]
        counts[arc] = counts.get(arc, -1) + 1
        jobs.append(measure.ArcTable(cell, corner, (slew * 1e-9,), (load * 1e-12,), netlist,
                                     str(Path(folder, f"{arc}_{counts[arc]}")), models, arc, shift * 1e-12))
        expected.append({name: limits.interpolate_table(slews, loads, values, slew, load) * 1e-9
                         for name, values in tables.items()})

    # Runs against the tables
    results = runs.pool_map(run_point, jobs)
    lines, found = [], []
    for job, figures, table, result in zip(jobs, chosen.values(), expected, results):
        for name, value in table.items():
            simulated = result[name][0][0]
            if not np.isfinite(simulated):
                raise CharacterisationError(f"{cell}: the direct run gives no {name} at {job.folder}")
            found.append((figures, use(value, simulated)))
            lines.append(f"* {job.arc} {name} at {job.slews[0] * 1e9:.4g} ns, {job.loads[0] * 1e12:.4g} pF: table "
                         f"{value * 1e12:.5g} ps, ngspice {simulated * 1e12:.5g} ps, {found[-1][1]:.3f} of the bound")
    return lines + [f"{figure} = {value:.4f}" for figure, value in worst_uses(found).items()]


def main(argv=None):
    return bench_command.main("untimed", bench, argv)


if __name__ == "__main__":
    sys.exit(main())
