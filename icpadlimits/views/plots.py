"""Plots of the toggle-rate limit against load."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib.pyplot as plt

from .. import CharacterisationError
from ..spice import kit
from ..wire import limits
from ..characterise import max_capacitance

# Fix the ids and drop the date so that the same limits give the same file.
STYLE = {"svg.hashsalt": "icpadlimits", "svg.fonttype": "none", "font.size": 8}
ACROSS_CORNERS = "sg13g2_IOPadInOut16mA"


def lowest_rates(result):
    """Loads in pF and the lowest toggle rate of each load in toggles per us."""
    loads, rates = [], []
    for k, row in enumerate(result["table"]):
        found = [column[k]["toggle_rate"] for column in result["tables"].values()] + [row["settle_toggle_rate"]]
        loads.append(row["load"] * 1e12)
        rates.append(min(found) * 1e-6)
    return loads, rates


def curve(axes, result, label):
    loads, rates = lowest_rates(result)
    line, = axes.plot(loads, rates, marker=".", linewidth=1, label=label)
    max_cap = result["max_capacitance"] * 1e12
    if not loads[0] <= max_cap <= loads[-1]:
        raise CharacterisationError(f"max_capacitance {max_cap:.4g} pF of {result['cell']} lies outside its table")
    axes.plot([max_cap], [limits.interpolate(loads, rates, max_cap)], marker="D", markersize=5,
              color=line.get_color(), linestyle="none")


def figure_text(title, results):
    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=(6.4, 4.2))
        for label, result in results:
            curve(axes, result, label)
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_xlabel("external load (pF)")
        axes.set_ylabel("toggle-rate limit (per us)")
        axes.set_title(f"{title}; a diamond marks max_capacitance", fontsize=8)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=6, loc="lower left")
        buffer = io.StringIO()
        figure.savefig(buffer, format="svg", metadata={"Date": None})
        plt.close(figure)
    return buffer.getvalue()


def corner_plot(build, cells, corner):
    return figure_text(f"Toggle-rate limit at {corner.name}",
                       [(cell.removeprefix("sg13g2_IOPad"), max_capacitance.read(build, cell, corner)) for cell in cells])


def corners_plot(build, cell, corners):
    return figure_text(f"Toggle-rate limit of {cell}", [(corner.name, max_capacitance.read(build, cell, corner)) for corner in corners])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icpadlimits.views.plots", description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", nargs="+", default=list(kit.IO_CELLS))
    parser.add_argument("--corners", nargs="+", default=list(kit.corners()))
    args = parser.parse_args(argv)
    try:
        corners = [kit.corner(name) for name in args.corners]
        folder = Path(args.build, "reports")
        folder.mkdir(parents=True, exist_ok=True)
        written = {folder / f"toggle_rate_{corner.name}.svg": corner_plot(args.build, args.cells, corner) for corner in corners}
        if ACROSS_CORNERS in args.cells:
            written[folder / "toggle_rate_corners.svg"] = corners_plot(args.build, ACROSS_CORNERS, corners)
    except CharacterisationError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path, text in written.items():
        path.write_text(text)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
