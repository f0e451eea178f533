"""The toggle-rate plots: the same limits give the same file, and a max_capacitance off its table fails."""

import json

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.characterise import max_capacitance
from icpadlimits.spice import kit
from icpadlimits.views import plots

CELL = "sg13g2_IOPadInOut16mA"


def result(max_capacitance=2.5e-12):
    loads = [1e-12, 2e-12, 4e-12]
    return {"cell": CELL, "max_capacitance": max_capacitance,
            "table": [{"load": load, "settle_toggle_rate": 9e8 / (k + 1)} for k, load in enumerate(loads)],
            "tables": {"average": [{"toggle_rate": 5e8 / (k + 1)} for k in range(3)],
                       "rms": [{"toggle_rate": 7e8 / (k + 1)} for k in range(3)]}}


def test_lowest_rate_takes_the_least_of_the_tables_and_settling():
    found = result()
    found["tables"]["rms"][1]["toggle_rate"] = 1e8
    found["table"][2]["settle_toggle_rate"] = 1e7
    assert plots.lowest_rates(found) == ([1.0, 2.0, 4.0], [500.0, 100.0, 10.0])


def write(build, corner, found):
    path = build / "limits" / CELL / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found))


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


@pytest.mark.parametrize("max_capacitance", [0.9e-12, 4.1e-12])
def test_max_capacitance_off_its_table_fails(tmp_path, max_capacitance):
    write(tmp_path, "tt", result(max_capacitance))
    with pytest.raises(CharacterisationError, match="lies outside its table"):
        plots.corner_plot(tmp_path, [CELL], kit.corner("tt"))


def test_missing_limits_fail(tmp_path, capsys):
    assert plots.main(["--build", str(tmp_path), "--cells", CELL, "--corners", "tt"]) == 1
    assert "run the limits stage" in capsys.readouterr().err
