"""Models left out of the written libraries: the list, the library that leaves them out, and their benches."""

import sys
import tomllib
from pathlib import Path

import pytest

from icpadlimits import CharacterisationError, config
from icpadlimits.spice import bench_command, kit
from icpadlimits.views import liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import signoff_configs  # noqa: E402

ENTRY = {"cell": "sg13g2_IOPadOut16mA", "corner": "ss", "gate": "timed_path_out", "error_pct": 13.7, "run": "a run"}


def check(models):
    return config.check_left_out({"model": models}, Path("left_out.toml"), kit.IO_CELLS, kit.corners())


@pytest.fixture
def planted(monkeypatch):
    """Two models left out at ss, as the list held them before the driver waveforms."""
    models = check([ENTRY, dict(ENTRY, cell="sg13g2_IOPadOut30mA", error_pct=13.55)])
    monkeypatch.setattr(kit, "left_out", lambda path=None: models)
    return models


def test_the_committed_list_names_each_model_with_its_error():
    models = kit.left_out()
    assert all(entry["error_pct"] > 10 and entry["run"] for entry in models.values())
    # The driver waveforms brought both back into the ss library.
    assert ("sg13g2_IOPadOut16mA", "ss") not in models and ("sg13g2_IOPadOut30mA", "ss") not in models


def test_every_left_out_model_stands_on_the_pending_list():
    pending = (ROOT / "signoff" / "pending").read_text()
    for cell, corner in kit.left_out():
        assert f"icpadlimits:model:{cell}/{corner} " in pending


@pytest.mark.parametrize("change, message", [
    ({"cell": "sg13g2_IOPadMadeUp"}, "no cell 'sg13g2_IOPadMadeUp'"),
    ({"corner": "nokit"}, "no corner 'nokit'"),
    ({"error_pct": -1.0}, "error_pct = -1.0"),
    ({"gate": ""}, "gate = ''"),
    ({"colour": "red"}, "unknown key 'colour'"),
])
def test_a_garbled_entry_is_refused(change, message):
    with pytest.raises(CharacterisationError, match=message):
        check([dict(ENTRY, **change)])


def test_a_model_left_out_twice_is_refused():
    with pytest.raises(CharacterisationError, match="left out twice"):
        check([ENTRY, dict(ENTRY, error_pct=12.0)])


def test_a_file_of_other_tables_is_refused(tmp_path):
    path = tmp_path / "left_out.toml"
    path.write_text("[cell]\nname = 'sg13g2_IOPadOut16mA'\n")
    with pytest.raises(CharacterisationError, match="holds only"):
        kit.left_out(path)


def test_the_library_names_what_it_leaves_out_at_its_corner_only(planted):
    text = liberty.library(kit.corner("ss"), [])
    assert "Left out: sg13g2_IOPadOut16mA misses the timed_path_out accuracy gate here by 13.70%" in text
    assert "Left out: sg13g2_IOPadOut30mA misses the timed_path_out accuracy gate here by 13.55%" in text
    assert "cell (sg13g2_IOPadOut16mA)" not in text
    assert "Left out" not in liberty.library(kit.corner("ss_1p35"), [])


def test_the_committed_library_has_the_header_that_a_sample_writes():
    committed = (ROOT / "lib" / "sg13g2_io_pads_ss.lib").read_text()
    header = liberty.library(kit.corner("ss"), []).split("library (")[0]
    assert committed.startswith(header)


def test_a_bench_of_a_left_out_model_judges_nothing(tmp_path, capsys, planted):
    def run(*arguments):
        raise AssertionError("the bench ran")
    assert bench_command.main("playback", run, ["--cell", "sg13g2_IOPadOut16mA", "--corner", "ss", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "left out of the ss library" in printed and "=" not in printed


def test_the_release_configuration_leaves_the_corner_out_of_the_cell_rows_only(planted):
    table = tomllib.loads(signoff_configs.configuration("icpads_release"))
    for row in table["spec"]:
        if row["name"].endswith(("_out16ma", "_out30ma")):
            assert "ss" not in row["corners"] and "tt" in row["corners"], row["name"]
        elif row["name"].endswith("_out4ma"):
            assert "corners" not in row, row["name"]
