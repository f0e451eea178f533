"""The signoff configurations against their generator, and the sample against the release set."""

import re
import tomllib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import signoff_configs  # noqa: E402

from icpadlimits import config  # noqa: E402
from icpadlimits.spice import kit  # noqa: E402


def pairs(name):
    return config.signoff_pairs(ROOT / "signoff" / f"{name}.toml", kit.IO_CELLS, list(kit.corners()))


def test_committed_configurations_equal_the_generator():
    assert signoff_configs.main(["--check"]) == 0


def test_a_hand_edit_is_seen(tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    for name in signoff_configs.CONFIGURATIONS:
        (tmp_path / "signoff" / f"{name}.toml").write_text(signoff_configs.configuration(name))
    edited = tmp_path / "signoff" / "icpads_corners.toml"
    edited.write_text(edited.read_text().replace("max = 25", "max = 30"))
    monkeypatch.setattr(signoff_configs, "ROOT", tmp_path)
    assert signoff_configs.main(["--check"]) == 1
    assert "icpads_corners.toml" in capsys.readouterr().err


def test_a_configuration_that_the_generator_does_not_make_is_seen(tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    for name in signoff_configs.CONFIGURATIONS:
        (tmp_path / "signoff" / f"{name}.toml").write_text(signoff_configs.configuration(name))
    (tmp_path / "signoff" / "icpads_extra.toml").write_text("kind = \"models\"\n")
    monkeypatch.setattr(signoff_configs, "ROOT", tmp_path)
    assert signoff_configs.main(["--check"]) == 1
    assert "icpads_extra.toml" in capsys.readouterr().err


def test_the_release_holds_every_cell_at_every_corner_and_the_sample_is_part_of_it():
    release = pairs("icpads_release")
    assert len(release) == len(set(release)) == len(kit.IO_CELLS) * len(kit.corners())
    sample = [pair for name in signoff_configs.SAMPLE for pair in pairs(name)]
    assert set(sample) <= set(release) and {corner for _, corner in sample} == set(kit.corners())


def test_kit_median_rows_name_the_corners_with_kit_tables():
    text = (ROOT / "signoff" / "icpads_corners.toml").read_text()
    assert 'corners = ["ss", "ff", "tt_1p5", "ss_1p35", "ff_1p65"]' in text and "no sg13g2_io tables at sf and fs" in text
    assert not re.search(r"^corners = ", (ROOT / "signoff" / "icpads.toml").read_text(), re.M)


def test_each_sample_configuration_names_the_files_of_its_own_corners():
    for name in signoff_configs.SAMPLE:
        spec = signoff_configs.CONFIGURATIONS[name]
        entries = {(entry["committed"], entry["built"]) for entry in tomllib.loads(signoff_configs.configuration(name))["rebuilt"]}
        expected = {(f"lib/sample/sg13g2_io_pads_{corner}.lib", f"build/lib/sg13g2_io_pads_{corner}.lib") for corner in spec["corners"]}
        expected |= {(f"reports/sample/{kind}_{corner}.{ending}", f"build/reports/{kind}_{corner}.{ending}")
                     for corner in spec["corners"] for kind, ending in
                     (("limits", "md"), ("drive", "md"), ("segments_max_capacitance", "csv"))}
        if name == signoff_configs.SAMPLE[0]:
            expected |= {("reports/sample/accuracy.md", "build/reports/accuracy.md"),
                         ("reports/sample/summary.md", "build/reports/summary.md")}
        assert entries == expected
    assert "rebuilt" not in tomllib.loads(signoff_configs.configuration("icpads_release"))


def test_the_slew_sweep_row_stands_for_each_bidirectional_pad_and_no_other():
    rows = tomllib.loads(signoff_configs.configuration("icpads_release"))["spec"]
    named = {row["name"] for row in rows if row["figure"].endswith(".pad_p2c_slews_worst_use")}
    assert named == {f"untimed_p2c_slews_{cell.removeprefix('sg13g2_IOPad').lower()}" for cell in kit.IO_CELLS
                     if "p2c" in kit.ports(cell)}
    assert named and all(row["max"] == 1 for row in rows if row["name"] in named)
