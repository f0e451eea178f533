"""The toggle-rate plots: the same limits give the same file, every line shows, and a max_capacitance off its table fails."""

import json
import xml.etree.ElementTree as ElementTree

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.characterise import max_capacitance
from icpadlimits.spice import kit
from icpadlimits.views import plots

CELL = "sg13g2_IOPadInOut16mA"
SVG = "{http://www.w3.org/2000/svg}"
HREF = "{http://www.w3.org/1999/xlink}href"


def result(max_capacitance=2.5e-12, cell=CELL, scale=1.0, rated=100e6):
    loads = [1e-12, 2e-12, 4e-12]
    return {"cell": cell, "max_capacitance": max_capacitance, "rated_toggle_rate": rated,
            "table": [{"load": load, "settle_toggle_rate": scale * 9e8 / (k + 1)} for k, load in enumerate(loads)],
            "tables": {"average": [{"toggle_rate": scale * 5e8 / (k + 1)} for k in range(3)],
                       "rms": [{"toggle_rate": scale * 7e8 / (k + 1)} for k in range(3)]}}


def test_lowest_rate_takes_the_least_of_the_tables_and_settling():
    found = result()
    found["tables"]["rms"][1]["toggle_rate"] = 1e8
    found["table"][2]["settle_toggle_rate"] = 1e7
    assert plots.lowest_rates(found) == ([1.0, 2.0, 4.0], [500.0, 100.0, 10.0])


def write(build, corner, found, cell=CELL):
    path = build / "limits" / cell / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found))


def style(text):
    return dict(part.split(": ", 1) for part in text.split("; ") if part)


def lines(svg, kind):
    """Each line's gid and its stroke colour, dash array and marker shape."""
    root = ElementTree.fromstring(svg)
    shapes = {element.get("id"): element.get("d") for element in root.iter(f"{SVG}path") if element.get("id")}
    found = {}
    for group in root.iter(f"{SVG}g"):
        if group.get("id", "").startswith(f"{kind}:"):
            stroke = style(group.find(f"{SVG}path").get("style"))
            markers = {shapes[use.get(HREF).removeprefix("#")] for use in group.iter(f"{SVG}use")}
            found[group.get("id")] = (stroke["stroke"], stroke.get("stroke-dasharray", "none"), frozenset(markers))
    return found


def members(gid):
    return frozenset(gid.split(":", 1)[1].split("+"))


def assert_every_line_shows(svg, names, together=()):
    curves = lines(svg, "curve")
    assert len(set(curves.values())) == len(curves), curves
    assert sorted(name for gid in curves for name in members(gid)) == sorted(names)
    assert {members(gid) for gid in curves if len(members(gid)) > 1} == {frozenset(group) for group in together}


@pytest.fixture(autouse=True)
def unrecorded_limits(monkeypatch):
    """Reads the limits that these tests write, which hold no record of runs that made them."""
    def read(build, cell, corner):
        path = max_capacitance.path(build, cell, corner)
        if not path.is_file():
            raise CharacterisationError(f"no limits of {cell} at {corner.name}; run the limits stage")
        return json.loads(path.read_text())
    monkeypatch.setattr(max_capacitance, "read", read)


def test_the_same_limits_give_the_same_file(tmp_path):
    for corner in ("tt", "ss"):
        write(tmp_path, corner, result())
    assert plots.main(["--build", str(tmp_path), "--cells", CELL, "--corners", "tt", "ss"]) == 0
    first = {path.name: path.read_text() for path in (tmp_path / "reports").glob("*.svg")}
    assert plots.main(["--build", str(tmp_path), "--cells", CELL, "--corners", "tt", "ss"]) == 0
    assert first == {path.name: path.read_text() for path in (tmp_path / "reports").glob("*.svg")}
    assert set(first) == {"toggle_rate_tt.svg", "toggle_rate_ss.svg", "toggle_rate_corners.svg"}
    assert "max_capacitance" in first["toggle_rate_tt.svg"] and "Date" not in first["toggle_rate_tt.svg"]
    assert "frequency" not in first["toggle_rate_tt.svg"].lower()


def test_equal_cells_share_a_line_and_the_others_each_have_a_style(tmp_path):
    rated = {"4mA": 50e6, "16mA": 100e6, "30mA": 200e6}
    scales = {"Out16mA": 2.0, "TriOut16mA": 2.0, "InOut16mA": 1.9, "Out30mA": 4.0, "TriOut30mA": 3.9, "InOut30mA": 3.8}
    for cell in kit.IO_CELLS:
        drive = next(drive for drive in rated if cell.endswith(drive))
        write(tmp_path, "tt", result(cell=cell, scale=scales.get(cell.removeprefix("sg13g2_IOPad"), 1.0), rated=rated[drive]), cell)
    svg = plots.corner_plot(tmp_path, list(kit.IO_CELLS), kit.corner("tt"))
    together = [[f"sg13g2_IOPad{kind}4mA" for kind in ("Out", "TriOut", "InOut")], ["sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut16mA"]]
    assert_every_line_shows(svg, kit.IO_CELLS, together)
    assert "Out4mA, TriOut4mA, InOut4mA" in svg and "Out16mA, TriOut16mA" in svg
    rated_lines = lines(svg, "rated")
    assert {members(gid) for gid in rated_lines} == {frozenset(cell for cell in kit.IO_CELLS if cell.endswith(drive)) for drive in rated}
    assert len({colour for colour, _, _ in rated_lines.values()}) == 3
    for value in ("50", "100", "200"):
        assert f"rated {value} per us: " in svg


@pytest.mark.parametrize("order", [1, -1])
def test_four_significant_figures_decide_the_groups(tmp_path, order):
    # Scales differ from the first in the 5th significant figure and in the 4th.
    cells = {"sg13g2_IOPadOut4mA": 1.0, "sg13g2_IOPadTriOut4mA": 1.00004, "sg13g2_IOPadInOut4mA": 1.001}
    for cell, scale in cells.items():
        write(tmp_path, "tt", result(cell=cell, scale=scale, rated=50e6), cell)
    svg = plots.corner_plot(tmp_path, list(cells)[::order], kit.corner("tt"))
    assert_every_line_shows(svg, cells, [["sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut4mA"]])
    assert "Out4mA, TriOut4mA" in svg and "rated 50 per us: Out4mA, TriOut4mA, InOut4mA" in svg


def test_each_corner_has_a_style_of_its_own(tmp_path):
    corners = [kit.corner(name) for name in kit.corners()]
    assert len(corners) == 8
    for k, corner in enumerate(corners):
        write(tmp_path, corner.name, result(scale=1 + 0.01 * k))
    svg = plots.corners_plot(tmp_path, CELL, corners)
    assert_every_line_shows(svg, [corner.name for corner in corners])
    assert set(lines(svg, "rated")) == {f"rated:{CELL}"}


@pytest.mark.parametrize("max_capacitance", [0.9e-12, 4.1e-12])
def test_max_capacitance_off_its_table_fails(tmp_path, max_capacitance):
    write(tmp_path, "tt", result(max_capacitance))
    with pytest.raises(CharacterisationError, match="lies outside its table"):
        plots.corner_plot(tmp_path, [CELL], kit.corner("tt"))


def test_missing_limits_fail(tmp_path, capsys):
    assert plots.main(["--build", str(tmp_path), "--cells", CELL, "--corners", "tt"]) == 1
    assert "run the limits stage" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["table", "tables", "rated_toggle_rate", "short column"])
def test_garbled_limits_fail_in_one_line(tmp_path, capsys, garble):
    found = result()
    if garble == "short column":
        found["tables"]["rms"].pop()
    else:
        del found[garble]
    write(tmp_path, "tt", found)
    assert plots.main(["--build", str(tmp_path), "--cells", CELL, "--corners", "tt"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("plots: ") and error.count("\n") == 1 and "garbled" in error
