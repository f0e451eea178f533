"""The committed driver waveforms, their checks and scaling, and the tool's normalization."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from icpadlimits import CharacterisationError
from icpadlimits.spice import kit, waveforms

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import driver_waveforms  # noqa: E402


def garbled(tmp_path, corner, edge, key, change):
    """A copy of the committed data with one list of one edge changed."""
    lines, section = [], None
    for line in waveforms.default_path().read_text().splitlines():
        if line.startswith("["):
            section = line.strip("[]")
        elif section == f"{corner}.{edge}" and line.startswith(f"{key} = "):
            values = json.loads(line.split(" = ", 1)[1])
            line = f"{key} = {json.dumps(change(values))}"
        lines.append(line)
    path = tmp_path / "driver_waveforms.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def swapped(values):
    values[3], values[4] = values[4], values[3]
    return values


def test_the_committed_waveforms_read():
    table = waveforms.read()
    assert list(table) == list(kit.corners())
    assert all(set(edges) == {"rise", "fall"} for edges in table.values())


@pytest.mark.parametrize("slew", [0.05e-9, 1.3e-9])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_scaled_waveform_has_the_slew_as_its_ten_to_ninety_time(slew, edge):
    times, shares = waveforms.scaled("ss", edge, slew)
    span = waveforms.interpolate(0.9, shares, times) - waveforms.interpolate(0.1, shares, times)
    assert span == pytest.approx(slew, rel=1e-12)
    assert times[0] == 0


@pytest.mark.parametrize("key, change, fault", [
    ("times", swapped, "a point out of order"),
    ("shares", swapped, "a point out of order"),
    ("shares", lambda values: values[:-1] + [1.02], "outside 0 to 1"),
    ("shares", lambda values: [-0.01] + values[1:], "outside 0 to 1"),
])
def test_a_garbled_waveform_is_refused_in_one_line(tmp_path, key, change, fault):
    path = garbled(tmp_path, "ss", "rise", key, change)
    with pytest.raises(CharacterisationError) as refused:
        waveforms.read(path)
    message = str(refused.value)
    assert "\n" not in message and str(path) in message and "ss rise" in message and fault in message


def test_a_missing_corner_is_refused(tmp_path):
    lines, section = [], None
    for line in waveforms.default_path().read_text().splitlines():
        section = line.strip("[]") if line.startswith("[") else section
        if not (section or "").startswith("ff."):
            lines.append(line)
    path = tmp_path / "driver_waveforms.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterisationError, match=r"driver_waveforms\.toml: no waveforms for the corner ff$"):
        waveforms.read(path)


def test_a_falling_source_runs_from_high_to_low():
    points = waveforms.pwl_points("tt", "fall", 0.2e-9, 1e-9, 0.0, 1.2)
    times, levels = zip(*points)
    assert times[0] == 1e-9 and levels[0] == 1.2 and levels[-1] == 0.0
    assert all(later < earlier for earlier, later in zip(levels, levels[1:]))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("corner", list(kit.corners()))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_half_a_slew_after_ten_percent_the_edge_lies_between_the_ramp_and_the_rail(corner, edge):
    found = waveforms.waveform(corner, edge)
    moment = found.time_at(0.1) + 0.5
    share = waveforms.interpolate(moment, found.times, found.shares)
    assert 0.5 < share < 1


def test_the_normalization_of_a_first_order_edge_gives_tau_ln_9():
    tau = 0.2e-9
    time = np.linspace(0, 20 * tau, 40001)
    share = 1 - np.exp(-time / tau)
    slew, times = driver_waveforms.normalize(time, share)
    assert slew == pytest.approx(tau * math.log(9), rel=0.005)
    assert times[0] == 0 and times[driver_waveforms.SHARES.index(0.9)] - times[driver_waveforms.SHARES.index(0.1)] == pytest.approx(1)
