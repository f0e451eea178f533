import math

import pytest

from icpadlimits import CharacterisationError
from icpadlimits.wire import wires


def test_lecture_wire_example():
    r_sq, c_per_um, width_um, length_um = 0.055, 0.2e-15, 0.5, 5000.0
    expected_resistance = 0.055 * 5e-3 / 0.5e-6
    expected_capacitance = 0.2e-15 / 1e-6 * 5e-3
    resistance, capacitance = wires.wire_rc(r_sq, c_per_um, width_um, length_um)
    assert resistance == pytest.approx(550.0)
    assert resistance == pytest.approx(expected_resistance)
    assert capacitance == pytest.approx(expected_capacitance)
    delay = wires.half_rc(r_sq, c_per_um, width_um, length_um)
    assert delay == pytest.approx(275e-12)
    assert delay == pytest.approx(270e-12, rel=0.02)


def test_wire_temperature_takes_the_hotter():
    assert wires.wire_temperature(-40) == 105.0
    assert wires.wire_temperature(125) == 125.0
    assert wires.wire_temperature(105) == 105.0


def test_sheet_resistance_corners_are_ordered():
    for name in wires.LAYER_NAMES:
        values = [wires.sheet_resistance(name, res, 105.0) for res in ("bcs", "typ", "wcs")]
        assert values[0] < values[1] < values[2]


def test_sheet_resistance_follows_tc1():
    assert wires.sheet_resistance("Metal1", "typ", 27.0) == pytest.approx(0.110)
    assert wires.sheet_resistance("Metal1", "typ", 127.0) == pytest.approx(0.110 * (1 + 3400e-6 * 100))
    assert wires.sheet_resistance("Metal1", "wcs", 27.0) == pytest.approx(0.135)
    with pytest.raises(CharacterisationError):
        wires.sheet_resistance("Metal1", "slow", 27.0)


def test_resistance_uses_the_effective_width():
    assert wires.effective_width_um("Metal1", 0.6) == pytest.approx(0.6 - 0.024)
    assert wires.resistance("Metal2", 0.6, 100.0, "typ", 27.0) == pytest.approx(0.088 * 100 / 0.584)
    with pytest.raises(CharacterisationError):
        wires.effective_width_um("TopMetal2", 0.1)


def test_unknown_layer_fails():
    with pytest.raises(CharacterisationError, match="no metal layer"):
        wires.em_limit_ma("Metal9", 1.0)


def test_joule_limit_from_typed_figures():
    r_sq = 0.103 * (1 + 3500e-6 * (105 - 27))
    column_m = (0.540 + 0.420 + 0.640 + 0.400) * 1e-6
    width_m = (0.6 - 0.016) * 1e-6
    expected_ma = width_m * math.sqrt(5 * 1.40 / (r_sq * column_m)) * 1e3
    assert wires.joule_limit_ma("Metal2", 0.6, 105.0) == pytest.approx(expected_ma, rel=0.005)


def test_joule_limit_uses_maximum_resistance_at_105_c():
    at_rating = wires.joule_limit_ma("Metal1", 0.6, 105.0)
    assert wires.joule_limit_ma("Metal1", 0.6, -40.0) == at_rating
    assert wires.joule_limit_ma("Metal1", 0.6, 25.0) == at_rating
    assert wires.joule_limit_ma("Metal1", 0.6, 125.0) < at_rating
    column_m = wires.oxide_column_um("Metal1") * 1e-6
    width_m = wires.effective_width_um("Metal1", 0.6) * 1e-6

    def limit(res):
        r_sq = wires.sheet_resistance("Metal1", res, 105.0)
        return width_m * math.sqrt(5 * 1.40 / (r_sq * column_m)) * 1e3

    assert at_rating == pytest.approx(limit("wcs"), rel=1e-9)
    assert at_rating < limit("typ") * 0.95


def test_joule_limit_over_active_is_higher():
    assert wires.joule_limit_ma("Metal1", 0.6, 105.0, over_field=False) > wires.joule_limit_ma("Metal1", 0.6, 105.0)


def test_em_limit_from_typed_figures():
    assert wires.em_limit_ma("Metal1", 0.6) == pytest.approx(1.0 * (0.6 - 0.024), rel=0.005)
    assert wires.em_limit_ma("Metal2", 0.6) == pytest.approx(2.0 * (0.6 - 0.016), rel=0.005)
    assert wires.em_limit_ma("TopMetal2", 10.0) == pytest.approx(16.0 * (10.0 - 0.140), rel=0.005)


@pytest.mark.parametrize("name, delta_um, fixed_ma, per_width, boundary_um, narrowest_um", [
    ("Metal1", -0.024, 0.36, 1.0, 0.36, 0.16),
    ("Metal2", -0.016, 0.6, 2.0, 0.3, 0.2),
])
def test_em_limit_changes_form_at_the_document_width(name, delta_um, fixed_ma, per_width, boundary_um,
                                                     narrowest_um):
    below = boundary_um - delta_um - 0.005
    above = boundary_um - delta_um + 0.005
    assert wires.em_limit_ma(name, below) == pytest.approx(fixed_ma)
    assert wires.em_limit_ma(name, above) == pytest.approx(per_width * (above + delta_um))
    assert wires.em_limit_ma(name, above) > wires.em_limit_ma(name, below)
    assert wires.em_limit_ma(name, narrowest_um) == pytest.approx(fixed_ma)
    with pytest.raises(CharacterisationError, match="narrowest"):
        wires.em_limit_ma(name, narrowest_um - 0.005)


@pytest.mark.parametrize("name, limit_ma, low, target, high, width_um", [
    ("Cont", 0.3, 8.0, 17.0, 22.0, 0.16),
    ("Via1", 0.4, 5.0, 9.0, 20.0, 0.19),
])
def test_cut_figures_from_the_document(name, limit_ma, low, target, high, width_um):
    assert wires.em_limit_ma(name, width_um) == pytest.approx(limit_ma)
    assert wires.em_limit_ma(name, 10 * width_um) == pytest.approx(limit_ma)
    for res, ohm in (("bcs", low), ("typ", target), ("wcs", high)):
        assert wires.resistance(name, width_um, width_um, res, 27.0) == pytest.approx(ohm)
        assert wires.resistance(name, width_um, width_um, res, 125.0) == pytest.approx(ohm)
    assert wires.capacitance(name, width_um, width_um, "wcs") == 0.0
    assert wires.is_cut(name) and not wires.is_cut("Metal1")


def test_cut_has_no_joule_bound_or_sheet_resistance():
    with pytest.raises(CharacterisationError, match="cut layer"):
        wires.joule_limit_ma("Via1", 0.19, 105.0)
    with pytest.raises(CharacterisationError, match="cut layer"):
        wires.sheet_resistance("Cont", "typ", 27.0)
    with pytest.raises(CharacterisationError, match="no resistance corner"):
        wires.resistance("Cont", 0.16, 0.16, "slow", 27.0)
