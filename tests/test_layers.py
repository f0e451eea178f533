import dataclasses
import re
import tomllib
from types import SimpleNamespace

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit
from icpadlimits.views import reports
from icpadlimits.wire import wires

SPECIFICATION = "SG13G2 Process Specification, Rev. 1.2, section "
Z_LEVEL = re.compile(r'z\(\s*\w+\s*,\s*name:\s*"(\w+)"\s*,\s*zstart:\s*([0-9.]+)\s*,\s*height:\s*([0-9.]+)')


def kit_stack():
    text = kit.kit_path("libs.tech", "klayout", "tech", "d25", "sg13g2_beol.lyd25").read_text()
    levels = {name: (float(start), float(height)) for name, start, height in Z_LEVEL.findall(text)}
    assert {"Activ", *wires.LAYER_NAMES} <= levels.keys(), "the kit's 2.5D stack lacks a metal layer or Activ"
    return levels


@pytest.mark.parametrize("name", ["TopMetal2", "Metal2", "Metal1"])
def test_column_matches_kit_stack(name):
    levels = kit_stack()
    field_bottom, active_height = levels["Activ"]
    bottom = levels[name][0]
    assert wires.oxide_column_um(name, over_field=False) == pytest.approx(bottom - field_bottom - active_height,
                                                                          rel=0.01)
    assert wires.oxide_column_um(name, over_field=True) == pytest.approx(bottom - field_bottom, rel=0.01)


def test_column_under_top_metal2_is_the_plan_figure():
    assert wires.oxide_column_um("TopMetal2", over_field=False) == pytest.approx(10.83, rel=1e-6)
    assert wires.oxide_column_um("TopMetal2", over_field=True) == pytest.approx(11.23, rel=1e-6)


def test_column_counts_lower_metal_levels():
    layers = wires.layers()
    metal1, metal2, metal3 = layers["Metal1"], layers["Metal2"], layers["Metal3"]
    assert metal3.column_um == pytest.approx(metal3.isolator_um + metal2.thickness_um + metal2.isolator_um
                                             + metal1.thickness_um + metal1.isolator_um)


def test_every_value_has_a_source():
    table = tomllib.loads(wires.default_path().read_text())
    quantities = [(f"process.{key}", entry) for key, entry in table["process"].items()]
    quantities += [(f"layers.{name}.{key}", entry)
                   for name, layer in table["layers"].items() for key, entry in layer.items()]
    assert len(quantities) == 4 + 7 * len(wires.LAYER_NAMES)
    for where, entry in quantities:
        source = entry.get("source", "")
        assert "section" in source, where
        assert source.startswith((SPECIFICATION, "CRC Handbook of Chemistry and Physics, section 12",
                                  "icpadlimits specification, section Joule heating")), where
    for layer in wires.layers().values():
        fields = set(layer.__dataclass_fields__) - {"name", "sources"}
        assert set(layer.sources) == fields
        assert all(layer.sources.values())


def test_current_limits_are_rated_at_the_wire_temperature():
    for layer in wires.layers().values():
        assert layer.rating_temperature_c == wires.LIMIT_TEMPERATURE_C
        assert layer.sources["current_fixed_ma"].startswith(SPECIFICATION + "2.15")


def rewritten(tmp_path, old, new, count=1):
    text = wires.default_path().read_text()
    assert old in text
    path = tmp_path / "layers.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_default_file_loads_from_a_path(tmp_path):
    path = rewritten(tmp_path, "value = 5\n", "value = 5\n")
    assert wires.layers(path) == wires.layers()


def test_missing_file_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read"):
        wires.layers(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = rewritten(tmp_path, "[layers.Metal2.thickness_nm]", "[layers.Metal2.thickness_nm")
    with pytest.raises(CharacterisationError, match="not valid TOML"):
        wires.layers(path)


@pytest.mark.parametrize("old, new, message", [
    ('source = "SG13G2 Process Specification, Rev. 1.2, section 2.16 Layer Thickness Values, TMET2"\n', "",
     "lacks"),
    ("value = 490\n", 'value = "490"\n', "finite number"),
    ("[layers.TopMetal1.", "[layers.TopMetall.", "exactly"),
    ('lower_level = "Metal1"', 'lower_level = "Metal3"', "does not lead"),
    ("min = 73\ntarget = 88", "min = 90\ntarget = 88", "min <= target"),
    ("temperature_c = 105", "temperature_c = 125", "rated at"),
    ("fixed_ma = 0.36\n", "", "both fixed_ma"),
    ("min = 54\ntarget = 68", "min = 69\ntarget = 68", "area_capacitance_af_per_um2 needs min <= target"),
])
def test_wrong_entry_fails(tmp_path, old, new, message):
    with pytest.raises(CharacterisationError, match=message):
        wires.layers(rewritten(tmp_path, old, new))


@pytest.mark.parametrize("old, new, key", [
    ("fixed_ma = 0.36", "fixed_ma = -0.36", "layers.Metal1.current_limit.fixed_ma"),
    ("fixed_ma = 0.36", "fixed_ma = 0", "layers.Metal1.current_limit.fixed_ma"),
    ("min = 54\ntarget = 68", "min = -54\ntarget = 68", "layers.Metal2.area_capacitance_af_per_um2"),
    ("min = 54\ntarget = 68", "min = 0\ntarget = 68", "layers.Metal2.area_capacitance_af_per_um2"),
])
def test_a_value_at_or_below_zero_is_refused_under_its_key(tmp_path, old, new, key):
    path = rewritten(tmp_path, old, new)
    with pytest.raises(CharacterisationError) as error:
        wires.layers(path)
    assert str(error.value) == f"the layer file {path}: {key} must be positive"


def test_a_current_limit_takes_no_lifetime(tmp_path):
    path = rewritten(tmp_path, "temperature_c = 105\n", "temperature_c = 105\nlifetime_years = 11\n")
    with pytest.raises(CharacterisationError, match=r"layers.Metal1.current_limit lacks \[\] or has unknown \['lifetime_years'\]"):
        wires.layers(path)


@pytest.mark.parametrize("corner, column", [("ff", "min"), ("tt", "target"), ("ss", "max")])
def test_the_report_names_the_source_of_the_column_that_the_corner_takes(monkeypatch, corner, column):
    table = wires.layers()
    metal, cut = table["Metal2"], table["Via1"]
    metal = dataclasses.replace(metal, sources=metal.sources | {f"area_capacitance_{key}": key for key in ("min", "target", "max")})
    cut = dataclasses.replace(cut, sources=cut.sources | {f"resistance_{key}": key for key in ("min", "target", "max")})
    monkeypatch.setattr(wires, "layers", lambda: {"Metal2": metal, "Via1": cut})
    rows = reports.layer_sources([SimpleNamespace(layer="Metal2"), SimpleNamespace(layer="Via1")], kit.corner(corner))
    assert ("Metal2", "area capacitance", column) in rows and ("Via1", "resistance a cut", column) in rows


def test_every_cut_value_has_a_source():
    table = tomllib.loads(wires.default_path().read_text())
    assert tuple(table["cuts"]) == wires.CUT_NAMES
    for name in wires.CUT_NAMES:
        assert table["cuts"][name]["resistance_ohm"]["source"].startswith(SPECIFICATION + "2.14"), name
        assert table["cuts"][name]["current_limit"]["source"].startswith(SPECIFICATION + "2.15"), name
        cut = wires.layers()[name]
        assert cut.resistance_min < cut.resistance_target < cut.resistance_max


@pytest.mark.parametrize("old, new, message", [
    ("per_cut_ma = 0.3\n", 'per_cut_ma = "0.3"\n', "finite number"),
    ("per_cut_ma = 0.3\n", "per_cut_ma = 0\n", "positive"),
    ("[cuts.TopVia2.resistance_ohm]", "[cuts.TopVia3.resistance_ohm]", "cuts must hold exactly"),
    ("[cuts.Via1.current_limit]", "[cuts.Via1.tc1_ppm_per_k]\nvalue = 1\nsource = \"section\"\n\n[cuts.Via1.current_limit]",
     "must hold exactly"),
    ("min = 8\ntarget = 17", "min = 18\ntarget = 17", "min <= target"),
    ("per_cut_ma = 0.4\ntemperature_c = 105", "per_cut_ma = 0.4\ntemperature_c = 125", "rated at"),
])
def test_garbled_cut_entry_fails(tmp_path, old, new, message):
    with pytest.raises(CharacterisationError, match=message):
        wires.layers(rewritten(tmp_path, old, new))
