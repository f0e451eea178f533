"""Plots of the lowest toggle rate of the three limits against load."""

import argparse
import io
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib.pyplot as plt

from .. import CharacterisationError
from ..spice import kit
from ..wire import limits
from ..characterise import max_capacitance

# Fix the ids and drop the date so that the same limits give the same file.
STYLE = {"svg.hashsalt": "icpadlimits", "svg.fonttype": "none", "font.size": 8}
ACROSS_CORNERS = "sg13g2_IOPadInOut16mA"
PREFIX = "sg13g2_IOPad"
SIGNIFICANT_FIGURES = 4
DRIVE_COLOURS = {"4mA": "tab:blue", "16mA": "tab:orange", "30mA": "tab:green"}
KIND_STYLES = {"Out": ("-", "o"), "TriOut": ("--", "s"), "InOut": (":", "^")}
CORNER_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink", "tab:gray",
                  "tab:olive", "tab:cyan")
CORNER_LINES = ("-", "--", ":")
CORNER_MARKERS = ("o", "s", "^", "v", "<", ">", "p", "h")
# Draw circles larger so that the other hollow markers show inside them where curves meet.
MARKER_SIZES = {"o": 6}
RATED_LINE = "-."
SUBTITLE = ("(average-current electromigration, RMS Joule heating, settling);\n"
            "a diamond marks max_capacitance, a dash-dot line the rated toggle rate")


@dataclass(frozen=True)
class Curve:
    name: str
    label: str
    cell: str
    loads: tuple
    rates: tuple
    max_capacitance: float
    rated: float
    style: tuple

    # Compare the figures as printed rather than within a tolerance, so that the groups do not hang on the order of cells.
    def key(self):
        return self.loads, rounded(self.rates), rounded([self.max_capacitance])


def rounded(values):
    return tuple(f"{value:.{SIGNIFICANT_FIGURES}g}" for value in values)


def lowest_rates(result):
    """Loads in pF and the lowest toggle rate of each load in toggles per us."""
    loads, rates = [], []
    for k, row in enumerate(result["table"]):
        found = [column[k]["toggle_rate"] for column in result["tables"].values()] + [row["settle_toggle_rate"]]
        loads.append(row["load"] * 1e12)
        rates.append(min(found) * 1e-6)
    return loads, rates


def short(cell):
    return cell.removeprefix(PREFIX)


def cell_style(cell):
    if cell not in kit.IO_CELLS:
        raise CharacterisationError(f"{cell} is not one of the output, three-state and bidirectional pads")
    kind, drive = re.fullmatch(rf"{PREFIX}([A-Za-z]+)(\d+mA)", cell).groups()
    return (DRIVE_COLOURS[drive], *KIND_STYLES[kind])


def corner_style(index):
    return (CORNER_COLOURS[index % len(CORNER_COLOURS)], CORNER_LINES[index % len(CORNER_LINES)],
            CORNER_MARKERS[index % len(CORNER_MARKERS)])


def read_curve(build, cell, corner, name, label, style):
    result = max_capacitance.read(build, cell, corner)
    try:
        loads, rates = lowest_rates(result)
        max_cap, rated = result["max_capacitance"] * 1e12, result["rated_toggle_rate"] * 1e-6
        inside = loads[0] <= max_cap <= loads[-1]
    except (KeyError, TypeError, IndexError, AttributeError) as error:
        raise CharacterisationError(f"the limits of {cell} at {corner.name} are garbled ({type(error).__name__} {error}); "
                                    "run the limits stage again") from None
    if not inside:
        raise CharacterisationError(f"max_capacitance {max_cap:.4g} pF of {cell} at {corner.name} lies outside its table")
    return Curve(name, label, cell, tuple(loads), tuple(rates), max_cap, rated, style)


def groups(curves):
    found = {}
    for curve in curves:
        found.setdefault(curve.key(), []).append(curve)
    return list(found.values())


def draw(axes, group):
    first = group[0]
    colour, line_style, marker = first.style
    names = "+".join(curve.name for curve in group)
    line, = axes.plot(first.loads, first.rates, color=colour, linestyle=line_style, linewidth=1, marker=marker,
                      markersize=MARKER_SIZES.get(marker, 4), markerfacecolor="none",
                      label=", ".join(curve.label for curve in group))
    line.set_gid(f"curve:{names}")
    diamond, = axes.plot([first.max_capacitance], [limits.interpolate(first.loads, first.rates, first.max_capacitance)],
                         marker="D", markersize=5, color=colour, linestyle="none")
    diamond.set_gid(f"max_capacitance:{names}")


def draw_rated(axes, curves):
    rated = {}
    for curve in curves:
        rated.setdefault(f"{curve.rated:.{SIGNIFICANT_FIGURES}g}", []).append(curve)
    for value, group in rated.items():
        cells = list(dict.fromkeys(curve.cell for curve in group))
        colours = {curve.style[0] for curve in group}
        line = axes.axhline(group[0].rated, color=colours.pop() if len(colours) == 1 else "0.3", linestyle=RATED_LINE,
                            linewidth=0.6, label=f"rated {value} per us: {', '.join(short(cell) for cell in cells)}")
        line.set_gid("rated:" + "+".join(cells))


def figure_text(title, curves):
    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=(7.6, 4.4))
        for group in groups(curves):
            draw(axes, group)
        draw_rated(axes, curves)
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_xlabel("external load (pF)")
        axes.set_ylabel("lowest toggle rate of the three limits (toggles per us)")
        axes.set_title(f"{title}\n{SUBTITLE}", fontsize=7)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1), borderaxespad=0)
        buffer = io.StringIO()
        figure.savefig(buffer, format="svg", bbox_inches="tight", metadata={"Date": None})
        plt.close(figure)
    return buffer.getvalue()


def corner_plot(build, cells, corner):
    styles = {cell: cell_style(cell) for cell in cells}
    curves = [read_curve(build, cell, corner, cell, short(cell), styles[cell]) for cell in sorted(styles, key=kit.IO_CELLS.index)]
    return figure_text(f"Lowest toggle rate of the three limits at {corner.name}", curves)


def corners_plot(build, cell, corners):
    curves = [read_curve(build, cell, corner, corner.name, corner.name, corner_style(k)) for k, corner in enumerate(corners)]
    return figure_text(f"Lowest toggle rate of the three limits of {cell}", curves)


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
