"""Pad capacitance from charge over swing against the small-signal capacitance."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import CharacterisationError
from ..spice import bench_command, kit, netlist, runs
from ..characterise import padcap


def capacitance_curve(folder, cell, corner, points):
    """Returns bias in volts and small-signal capacitance in farad."""
    log, figures = runs.logged_figures(folder, padcap.SECOND_DECK)
    found = sorted(name for name in figures if name.startswith("cap_"))
    expected = [f"cap_{index:04d}" for index in range(points)]
    if found != expected:
        raise CharacterisationError(f"{log} holds {len(found)} bias points, not the {points} of its deck")
    values = np.array([figures[name] for name in expected])
    if not np.all(values > 0):
        raise CharacterisationError(f"{cell} at {corner.name}: the small-signal pad capacitance is not positive "
                                    f"at {int(np.sum(values <= 0))} bias points")
    return padcap.bias_points(corner.iovdd, points), values


def average_capacitance(volts, values):
    return float(np.trapezoid(values, volts) / (volts[-1] - volts[0]))


def second(build, cell, corner, points=padcap.POINTS, frequency=padcap.FREQUENCY, c2p_high=False):
    """Returns the capacitance in farad, averaged over the swing."""
    folder = padcap.run_folder(build, cell, corner, padcap.SECOND_DECK)
    padcap.run_job((padcap.SECOND_DECK, cell, corner, padcap.plain_path(build), "\n".join(kit.model_lines(corner)), folder, c2p_high,
             points, frequency))
    return average_capacitance(*capacitance_curve(folder, cell, corner, points))


def error_pct(charge, second_value):
    if not second_value > 0:
        raise CharacterisationError(f"the second simulation's capacitance is not positive ({second_value:.3g} F)")
    return 100 * max(abs(charge["rise"] / second_value - 1), abs(charge["fall"] / second_value - 1))


def corner_agrees(corner, environ):
    for key, ours in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_VDDIO", corner.iovdd), ("SIGNOFF_TEMP", corner.temp)):
        given = environ.get(key, "")
        if given and not math.isclose(float(given), ours, abs_tol=1e-9):
            raise CharacterisationError(f"{key} is {given}, while corner {corner.name} has {ours}")


def bench(cell, corner, folder, build="build", netlist_source=None, header=None, points=padcap.POINTS):
    # Netlist and models
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist_source:
        source = folder / "netlist.sp"
        source.write_text(netlist.read_with_includes(netlist_source))
    else:
        source = padcap.plain_path(build)
    models = f'.include "{Path(header).resolve()}"' if header else "\n".join(kit.model_lines(corner))
    padcap.pad_ports(netlist.read_with_includes(source), cell)

    # Both simulations
    charge_folder, second_folder = folder / padcap.DECK, folder / padcap.SECOND_DECK
    runs.pool_map(padcap.run_job, [(padcap.DECK, cell, corner, source, models, charge_folder, False, 0, 0),
                            (padcap.SECOND_DECK, cell, corner, source, models, second_folder, False, points, padcap.FREQUENCY)])

    # Figures for signoff
    charge = padcap.charge_figures(charge_folder, cell, corner)
    volts, values = capacitance_curve(second_folder, cell, corner, points)
    average = average_capacitance(volts, values)
    return [f"* {cell} at {corner.name}, c2p and c2p_en low: charge over swing {charge['rise'] * 1e12:.5g} pF rising, "
            f"{charge['fall'] * 1e12:.5g} pF falling",
            f"* small-signal capacitance at {points} bias points from 0 to {corner.iovdd:g} V, {padcap.FREQUENCY:.3g} Hz: "
            f"{values.min() * 1e12:.4g} to {values.max() * 1e12:.4g} pF, {average * 1e12:.5g} pF averaged over the swing",
            f"pad_capacitance_pf = {(charge['rise'] + charge['fall']) / 2 * 1e12:.6g}",
            f"pad_capacitance_error_pct = {error_pct(charge, average):.4f}"]


def checked_bench(cell, corner, build, folder, netlist_source=None, header=None):
    corner_agrees(corner, os.environ)
    return bench(cell, corner, folder, build, netlist_source, header)


def main(argv=None):
    return bench_command.main("pad_capacitance", checked_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
