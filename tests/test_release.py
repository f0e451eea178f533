"""The release report from signoff's report.json."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import release  # noqa: E402

REPORT = {"verdict": "OPEN", "checks": {
    "logic": {"status": "open", "items": [
        {"name": "cell/ss/liberty/pad", "status": "fail", "text": "ends 20% short", "pending": "tool: pull"},
        {"name": "cell/tt/liberty/pad", "status": "pass", "text": "ok"}]},
    "spec": {"status": "fail", "items": [{"name": "kit_median/ss", "status": "fail", "text": "31% over 25%"}]},
}}


def test_items_that_did_not_pass_in_check_order(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(REPORT))
    assert release.open_items(path) == [("logic", "fail", "cell/ss/liberty/pad", "ends 20% short", "tool: pull"),
                                        ("spec", "fail", "kit_median/ss", "31% over 25%", "")]


def test_report_names_the_commit_verdict_and_every_item(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(REPORT))
    text = release.release_report("abc1234", {"build": 100.0, "signoff": 50.0}, 1200.0, 8, "SIGNOFF OPEN x: 1 passed",
                                  [("logic", "open"), ("spec", "fail")], release.open_items(path))
    assert "commit abc1234" in text and "    SIGNOFF OPEN x: 1 passed" in text and "| whole run | 150 |" in text
    assert "1200 s of CPU time, 150 s over 8 cores" in text
    assert "| spec | fail | kit_median/ss | 31% over 25% |  |" in text and "Items that did not pass (2)" in text


def test_a_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN"}))
    with pytest.raises(KeyError):
        release.open_items(path)
    path.write_text("{")
    with pytest.raises(json.JSONDecodeError):
        release.open_items(path)


def test_the_sample_files_are_the_rebuilt_entries_of_ci_configurations():
    found = release.sample_files()
    assert ("lib/sg13g2_io_pads_tt.lib", "lib/sample/sg13g2_io_pads_tt.lib") in found
    assert ("reports/accuracy.md", "reports/sample/accuracy.md") in found
    assert ("reports/limits_ff_1p65.md", "reports/sample/limits_ff_1p65.md") in found
    assert ("reports/summary.md", "reports/sample/summary.md") in found
    assert len(found) == len(set(found)) == 4 * 8 + 2
    assert all(committed.startswith(("lib/sample/", "reports/sample/")) for _, committed in found)


def test_a_rebuilt_entry_outside_the_sample_build_or_none_at_all_fails(tmp_path):
    (tmp_path / "a.toml").write_text('[[rebuilt]]\ncommitted = "lib/sample/x.lib"\nbuilt = "build-release/lib/x.lib"\n')
    with pytest.raises(SystemExit, match="does not write"):
        release.sample_files(tmp_path, ["a.toml"])
    (tmp_path / "b.toml").write_text('kind = "models"\n')
    with pytest.raises(SystemExit, match="name no file"):
        release.sample_files(tmp_path, ["b.toml"])


import release_changes  # noqa: E402

LIBRARY = """library (x) {
  cell (a) {
    area : 10;
    pin (pad) {
      max_capacitance : {cap};
      timing () {
        cell_rise (t) {
          index_1 ("0.1, 1");
          index_2 ("5, 6");
          values ( \\
            "{first}, 2", \\
            "3, 4" \\
          );
        }
      }
    }
  }
}
"""


def library(cap=14.0, first=1.0):
    return LIBRARY.replace("{cap}", str(cap)).replace("{first}", str(first))


@pytest.mark.parametrize("old, new", [((14.0, 1.0), (14.07, 1.002)), ((14.07, 1.002), (14.0, 1.0))])
def test_the_largest_change_wins_in_either_order(old, new):
    worst, where, count, only = release_changes.changes(library(*old), library(*new))
    assert where[1] == "max_capacitance" and worst == pytest.approx(0.07 / old[0])
    assert count == 10 and only == []


def test_a_figure_near_zero_is_judged_against_a_share_of_its_table():
    worst, where, _, _ = release_changes.changes(library(first=0.001), library(first=0.002))
    assert where[1] == "values" and worst == pytest.approx(0.001 / (0.01 * 4))


def test_a_garbled_library_fails():
    with pytest.raises(ValueError, match="never closes"):
        release_changes.figures(library().rsplit("}", 1)[0])
    with pytest.raises(ValueError, match="never opened"):
        release_changes.figures("}\n")
    with pytest.raises(ValueError, match="never closes"):
        release_changes.figures(library().replace("          );\n", ""))


TWO_TIMINGS = """library (x) {
  cell (a) {
    pin (pad) {
      timing () {
        cell_rise (t) {
          values ("1, 2");
        }
      }
      timing () {
        cell_rise (t) {
          values ("{second}, 4");
        }
      }
    }
  }
}
"""


def test_groups_of_one_name_under_one_pin_are_told_apart():
    worst, where, count, _ = release_changes.changes(TWO_TIMINGS.replace("{second}", "3"), TWO_TIMINGS.replace("{second}", "3.3"))
    assert count == 4 and worst == pytest.approx(0.1)
    assert where == ("library(x)/cell(a)/pin(pad)/timing()#2/cell_rise(t)", "values", 0)


GROWN = """library (x) {
  cell (a) {
    pin (p2c) {
      timing () {
        cell_rise (t) {
          index_1 ({slews});
          index_2 ("0.1, 0.2");
          values ({values});
        }
      }
    }
  }
}
"""


def grown(slews, rows):
    return GROWN.replace("{slews}", f'"{", ".join(slews)}"').replace("{values}", ", ".join(f'"{row}"' for row in rows))


def test_a_table_whose_index_gains_a_slew_is_compared_at_the_slews_that_both_hold():
    old = grown(["0.1", "0.4"], ["10, 20", "30, 40"])
    new = grown(["0.1", "0.2", "0.4"], ["10, 20", "99, 99", "30, 44"])
    worst, where, count, only = release_changes.changes(old, new)
    assert worst == pytest.approx(0.1) and where[1:] == ("values", (0.4, 0.2))
    assert count == 2 + 2 + 4 and len(only) == 1 + 2
    assert release_changes.place(where).endswith("cell_rise(t) values at 0.4, 0.2")


def test_values_that_do_not_fit_their_index_fail():
    with pytest.raises(ValueError, match="do not fit"):
        release_changes.changes(grown(["0.1", "0.4"], ["10, 20"]), grown(["0.1", "0.4"], ["10, 20", "30, 40"]))


def test_libraries_that_do_not_differ_name_no_place():
    worst, where, count, only = release_changes.changes(library(), library())
    assert worst == 0 and where is None and count == 10 and only == []
    assert release_changes.place(where) == "none"

