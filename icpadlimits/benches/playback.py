"""Direct ngspice runs at loads and rates that the toggle-rate tables never saw."""

import json
import math
import sys
from pathlib import Path

from ..spice import bench_command, netlist, raw, runs
from ..wire import limits, segments, wired
from ..characterise import measure, toggle
from . import reference

ABOVE = 1.05


def wired_from(source, corner):
    return wired.wired_text(netlist.read_with_includes(source), corner)


def playback_points(result):
    """An interval with a bound at either end is judged only for use above 1, at the lesser of its rate
    and the settling rate, because the pad does not toggle faster than that."""
    table, tables = result["table"], result["tables"]
    points = []
    for k, (low, high) in enumerate(zip(table, table[1:])):
        load = math.sqrt(low["load"] * high["load"])
        settle = limits.interpolate([low["load"], high["load"]], [low["settle_toggle_rate"], high["settle_toggle_rate"]], load)
        rates = {}
        for current_type, column in tables.items():
            ends = column[k:k + 2]
            rate = limits.interpolate([low["load"], high["load"]], [item["toggle_rate"] for item in ends], load)
            limit = all(item["source"] != "bound" for item in ends)
            rates[current_type] = (rate if limit else min(rate, settle), limit)
        points.append((load, rates, settle))
    return points


def steady_use(args):
    cell, corner, netlist_path, models, folder, load, rate, keys, tag = args
    run = toggle.ToggleRun(cell, corner, (load,), netlist_path, str(Path(folder, tag)), keys, (1 / rate,), 4, models)
    toggle.simulate(run)
    return toggle.measure_steady(raw.read(Path(run.folder, "run.raw"))[0], load, 1 / rate, corner, keys, 4)


def separate_edges(args):
    cell, corner, netlist_path, models, folder, load, keys, tag = args
    run = toggle.ToggleRun(cell, corner, (load,), netlist_path, str(Path(folder, tag)), keys, models=models)
    toggle.simulate(run)
    return toggle.measure(run.folder)["loads"][0]


def run_job(job):
    kind, args = job
    return steady_use(args) if kind == "steady" else separate_edges(args)


def transition_lines(build, cell, corner):
    """max_transition comes from a toggle run on the wired netlist and the tables from runs on the plain
    netlist, so the two are separate simulations of one figure. The toggle input ramp is straight, so its
    10% to 90% slew is 0.8 of the ramp."""
    group = reference.cell_group(reference.read(Path(build, "lib", f"sg13g2_io_pads_{corner.name}.lib")), cell)
    pad = group.get_group("pin", "pad")
    written, load = float(pad["max_transition"]), float(pad["max_capacitance"])
    slew = (measure.SLEW_HIGH - measure.SLEW_LOW) * toggle.ramp() * 1e9
    timing = next(t for t in pad.get_groups("timing") if str(t["related_pin"]).strip('"') == "c2p")
    tables = [timing.get_group(name) for name in ("rise_transition", "fall_transition")]
    expected = max(limits.interpolate_table(table.get_array("index_1")[0], table.get_array("index_2")[0],
                                            table.get_array("values"), slew, load) for table in tables)
    return [f"* max_transition {written:.4g} ns; the transition tables give {expected:.4g} ns at {slew:.3g} ns and {load:.4g} pF",
            f"max_transition_error_pct = {100 * abs(written / expected - 1):.4f}"]


def bench(cell, corner, build, folder, netlist_source=None, header=None):
    result = json.loads(Path(build, "limits", cell, f"{corner.name}.json").read_text())
    cell_segs = segments.cell_segments(cell)
    keys = segments.segment_keys(cell_segs)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist_source:
        wired_netlist = folder / "wired.sp"
        wired_netlist.write_text(wired_from(netlist_source, corner))
    else:
        wired_netlist = wired.wired_path(build, corner)
    common = (cell, corner, str(Path(wired_netlist).resolve()), header and f'.include "{Path(header).resolve()}"' or "", str(folder))
    points = playback_points(result)
    jobs, judged = [], []
    for index, (load, rates, settle) in enumerate(points):
        for current_type, (rate, limit) in rates.items():
            jobs.append(("steady", (*common, load, rate, keys, f"{current_type}_{index:02d}")))
            judged.append((load, current_type, rate, limit))
        jobs.append(("edges", (*common, load, keys, f"edges_{index:02d}")))
        judged.append((load, "settling", settle, True))
    rated, max_cap = result["rated_toggle_rate"], result["max_capacitance"]
    jobs += [("steady", (*common, load, rated, keys, f"rated_{k}")) for k, load in enumerate((max_cap, ABOVE * max_cap))]
    outcomes = runs.pool_map(run_job, jobs)
    lines, errors = [], []
    for (load, what, rate, limit), outcome in zip(judged, outcomes):
        if what == "settling":
            use, binding = max(outcome["pad_settle_rise"], outcome["pad_settle_fall"]) * rate, "pad"
        else:
            use, binding = limits.table_use(outcome, cell_segs, corner, what)
        error = abs(use - 1) if limit else max(use - 1, 0)
        errors.append(error)
        lines.append(f"* {what} at {load * 1e12:.4g} pF and {rate * 1e-6:.4g} per us: {binding} at {use:.4f} of its limit"
                     + ("" if limit else " (a bound: judged above 1 only)"))
    verdicts = [limits.meets_rated(outcome, cell_segs, corner, rated) for outcome in outcomes[len(judged):]]
    lines += [f"* max_capacitance {max_cap * 1e12:.4g} pF: {'meets every limit' if verdicts[0][0] else '; '.join(verdicts[0][1])}",
              f"* {ABOVE:.2f} times max_capacitance: {'meets every limit' if verdicts[1][0] else '; '.join(verdicts[1][1])}",
              *transition_lines(build, cell, corner),
              f"playback_worst_error_pct = {100 * max(errors):.4f}",
              f"max_capacitance_passes = {int(verdicts[0][0])}",
              f"above_max_capacitance_fails = {int(not verdicts[1][0])}"]
    return lines


def main(argv=None):
    return bench_command.main("playback", bench, argv)


if __name__ == "__main__":
    sys.exit(main())
