"""The limit, drive and Liberty texts that a user reads: their headings, units and definitions."""

import re

import pytest

from icpadlimits.spice import kit
from icpadlimits.views import liberty, reports
from icpadlimits.wire import segments
from icpadlimits.characterise import figures

CELL = "sg13g2_IOPadOut16mA"


def result(cell=CELL):
    names = [segment.name for segment in segments.cell_segments(cell)]
    point = {"load": 5e-12, "segments": {name: {"average": 1e-4, "rms": 1e-4, "peak": 1e-3, "reverse_share": 0.0} for name in names},
             "pad_settle_rise": 1e-9, "pad_settle_fall": 1e-9}
    return {"table": [{"load": 5e-12, "settle_toggle_rate": 3e8}],
            "tables": {"average": [{"toggle_rate": 4e8, "binding": names[1], "source": "settled edges"}],
                       "rms": [{"toggle_rate": 2e8, "binding": names[0], "source": "bound"}]},
            "rated_toggle_rate": 1e8, "max_capacitance": 5e-12, "max_capacitance_reason": "test",
            "max_transition": 1e-9, "design_point": point}


def test_the_limit_report_speaks_of_toggle_rates_with_units():
    text = "\n".join(reports.limit_header(kit.corner("tt")) + reports.limit_report(CELL, kit.corner("tt"), result()))
    assert "requency" not in text.replace("square wave of frequency f", "")
    assert "### Toggle rate against load" in text
    assert ("| Load (pF) | Average limit (toggles per us) | Binding | Source | RMS limit (toggles per us) | Binding | Source "
            "| Settling limit (toggles per us) | Lowest (toggles per us) | Binding |") in text
    assert "| rated toggle rate | 100 toggles per us |" in text
    assert "toggles per ns in the Liberty" in text
    assert "| 5 | 400 | " in text and "| 200 | " in text and "| 200 | " + segments.cell_segments(CELL)[0].name + " |" in text


def test_the_terms_define_what_the_tables_use():
    terms = dict(reports.TERMS)
    for term in ("segment name", "use", "bound", "settled edges", "direct runs", "binding", "toggle rate"):
        assert term in terms
    assert "safe side" in terms["bound"] and "below the true limit" in terms["bound"]
    assert "RMS current over the Joule bound" in terms["use"]


def test_every_segment_name_reads_as_the_terms_define_it():
    pattern = re.compile(r"(pad_bar_m2|[pn]_(c|s)\d+(_r\d+)?_(pad|iovdd|iovss)_(cont|m1|via1|m2|m2_below|via2))")
    names = {segment.name for cell in kit.IO_CELLS for segment in segments.cell_segments(cell)}
    assert names and not sorted(name for name in names if not pattern.fullmatch(name))


def test_a_left_out_cell_says_so_and_a_kept_one_does_not(monkeypatch):
    entry = {"gate": "timed_path_out", "error_pct": 13.7, "run": "a run"}
    monkeypatch.setattr(kit, "left_out", lambda path=None: {(CELL, "ss"): entry})
    text = "\n".join(reports.limit_report(CELL, kit.corner("ss"), result()))
    assert "The ss library leaves this cell out, because it misses the timed_path_out accuracy gate here by 13.70%" in text
    kept = "\n".join(reports.limit_report("sg13g2_IOPadOut4mA", kit.corner("ss"), result("sg13g2_IOPadOut4mA")))
    assert "leaves this cell out" not in kept
    assert "leaves this cell out" not in "\n".join(reports.limit_report(CELL, kit.corner("tt"), result()))


def test_the_drive_report_defines_the_rating(monkeypatch):
    drives = {"sg13g2_IOPadOut4mA": {"low_sink": 1.675e-3, "low_short": 4.002e-3, "high_source": 1.381e-3, "high_short": 3.996e-3},
              CELL: {"low_sink": 6.699e-3, "low_short": 16.01e-3, "high_source": 5.524e-3, "high_short": 15.98e-3}}
    monkeypatch.setattr(figures, "read", lambda build, cell, corner: {"drive": drives[cell]})
    text = "\n".join(reports.drive_report("build", list(drives), kit.corner("tt")))
    assert "The rating is the current in the cell's name" in text
    # 1.675 mA of a 4 mA rating
    assert "Out4mA sinks 1.675 mA there, 42% of its rating" in text
    assert "| sg13g2_IOPadOut16mA | 16 | 6.699 | 16.01 | 5.524 | 15.98 |" in text


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_liberty_header_names_every_kind_of_pad(corner):
    text = liberty.library(kit.corner(corner), [])
    assert "output, three-state and bidirectional pads" in text.split("*/")[0]
