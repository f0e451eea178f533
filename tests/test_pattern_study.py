"""The pattern study's note on whether each pattern takes the pad to within 10% of both rails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pattern_study  # noqa: E402


def rows(low, high):
    return [("square wave", "average", "p_c0_r0_pad_m2", 1e-3, 2e-3, 0.9, 0.04, 3.2),
            ("half periods of 0.5 and 1.5 times", "average", "p_c0_r0_pad_m2", 1e-3, 2e-3, 0.7, low, high)]


@pytest.mark.parametrize("high, short", [(2.969, True), (2.971, False)])
def test_a_pattern_just_short_of_ninety_percent_is_named(high, short):
    text = pattern_study.swing_notes(rows(0.0, high), 3.3)[0]
    assert ("With the half periods of 0.5 and 1.5 times, the pad stays between 0.000 V and" in text) == short
    assert "With the square wave, the pad comes to within 10% of both rails" in text


@pytest.mark.parametrize("low, short", [(0.331, True), (0.329, False)])
def test_a_pattern_just_short_of_the_low_rail_is_named(low, short):
    assert ("the pad stays between" in pattern_study.swing_notes(rows(low, 3.2), 3.3)[0]) == short
