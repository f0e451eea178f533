"""The progress lines of a pool: time left from the cost of the jobs left, and reused jobs counted apart."""

import pytest

from icpadlimits.spice import runs


def label(job):
    return "job", job["name"], "tt"


def cost(job):
    return job["cost"]


def lines(capsys):
    return capsys.readouterr().err.splitlines()


@pytest.mark.parametrize("costs, left", [((10, 1), 1.0), ((1, 10), 10.0)])
def test_time_left_follows_the_cost_of_the_jobs_still_to_run(costs, left, capsys, monkeypatch):
    monkeypatch.setattr(runs, "STAGE", "simulate")
    jobs = [{"name": f"job{k}", "cost": value} for k, value in enumerate(costs)]
    progress = runs.Progress(jobs, label, cost, 1)
    progress.finished(jobs[0], float(costs[0]), True)
    assert progress.left_seconds() == pytest.approx(left)
    assert lines(capsys) == [f"[simulate 1/2] job job0 tt {costs[0]:.1f} s, about {left / 60:.1f} min left in this batch"]


def test_time_left_shares_the_cost_left_among_the_workers():
    jobs = [{"name": f"job{k}", "cost": 3} for k in range(5)]
    progress = runs.Progress(jobs, label, cost, 4)
    progress.finished(jobs[0], 6.0, True)
    assert progress.left_seconds() == pytest.approx(12 * 2 / 4)


def test_reused_jobs_print_no_line_and_are_counted_apart(capsys, monkeypatch):
    monkeypatch.setattr(runs, "STAGE", "measure")
    jobs = [{"name": f"job{k}", "cost": 1} for k in range(3)]
    progress = runs.Progress(jobs, label, cost, 1)
    progress.finished(jobs[0], 0.0, False)
    assert progress.left_seconds() is None and lines(capsys) == []
    progress.finished(jobs[1], 2.0, True)
    progress.finished(jobs[2], 0.0, False)
    progress.close()
    assert lines(capsys) == ["[measure 2/3] job job1 tt 2.0 s, about 0.0 min left in this batch",
                             "[measure] 2 of 3 jobs reused finished runs"]


def test_the_pool_tells_a_job_that_ran_from_one_that_reused(capsys, monkeypatch):
    monkeypatch.setattr(runs, "PROGRESS", True)
    monkeypatch.setattr(runs, "STAGE", "simulate")

    def work(job):
        if job["name"] == "ran":
            runs.STARTED[0] += 1
        return job["name"]

    jobs = [{"name": "reused", "cost": 1}, {"name": "ran", "cost": 1}]
    assert runs.pool_map(work, jobs, label, workers=1, cost=cost) == ["reused", "ran"]
    assert lines(capsys) == ["[simulate 2/2] job ran tt 0.0 s, about 0.0 min left in this batch",
                             "[simulate] 1 of 2 jobs reused finished runs"]


def test_a_run_ends_with_the_files_it_wrote(tmp_path, monkeypatch, capsys):
    from icpadlimits import cli, flow
    monkeypatch.setattr(flow, "run_pairs", lambda build, pairs, stages: {"write": 1.25})
    monkeypatch.setattr(runs, "WORKERS", runs.WORKERS)
    monkeypatch.setattr(runs, "PROGRESS", runs.PROGRESS)
    assert cli.main(["run", "--build", str(tmp_path), "--cells", "sg13g2_IOPadOut4mA", "--corners", "tt", "ss",
                     "--stages", "write"]) == 0
    stage, written = capsys.readouterr().out.splitlines()
    assert stage == "write: 1.2 s"
    assert written == (f"written under {tmp_path}: lib/sg13g2_io_pads_tt.lib, reports/limits_tt.md, reports/drive_tt.md, "
                       "reports/segments_tt.csv, reports/segments_max_capacitance_tt.csv, lib/sg13g2_io_pads_ss.lib, "
                       "reports/limits_ss.md, reports/drive_ss.md, reports/segments_ss.csv, "
                       "reports/segments_max_capacitance_ss.csv, reports/accuracy.md, reports/summary.md")
