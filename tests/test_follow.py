"""Tests of the progress follower of make's bench runs."""

import pytest

from virel import follow


def test_follower_prints_each_complete_progress_line_once(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    log = run / "run.log"
    log.write_text("Note: compatibility\nprogress: sizing window 1 of 25\nprogress: sizing win")
    follower = follow.LogFollower(tmp_path)
    assert follower.poll() == ["tt_sample_1: sizing window 1 of 25"]

    with open(log, "a") as handle:
        handle.write("dow 2 of 25\nother line\n")
    assert follower.poll() == ["tt_sample_1: sizing window 2 of 25"]
    assert follower.poll() == []


def test_follower_names_each_run(tmp_path):
    for run, text in (("tt_sample_2", "progress: trimming unit 3 at 900 ns\n"),
                      ("tt_sample_1", "progress: trimming unit 4 at 950 ns\n")):
        (tmp_path / run).mkdir()
        (tmp_path / run / "run.log").write_text(text)
    assert follow.LogFollower(tmp_path).poll() == ["tt_sample_1: trimming unit 4 at 950 ns",
                                                   "tt_sample_2: trimming unit 3 at 900 ns"]


def test_summary_keeps_rows_and_drops_the_figure_line():
    output = ("calibration tt mismatch: trim_error_pct=0.3..0.4, trim_code_0=3..4\n"
              "row trim_error, met on the schematic: 0.368 % (at most 0.5) at tt sample 1\n"
              "Not a sign-off. Schematic of bias_mirror\n")
    assert follow.summary(output) == ["row trim_error, met on the schematic: 0.368 % (at most 0.5) at tt sample 1",
                                      "Not a sign-off. Schematic of bias_mirror"]


def test_summary_without_a_row_fails():
    with pytest.raises(ValueError):
        follow.summary("calibration tt: crashed\n")
    with pytest.raises(ValueError):
        follow.summary("")
