"""Report reading of the sequencer flow."""

import json

import pytest

from virel import flow
from virel.measure import MeasureError

POWER = """power {section}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           7.4428e-04 2.4077e-05 2.2269e-09 7.6836e-04  38.6%
Clock                5.4475e-04 3.1143e-04 3.8076e-10 8.5618e-04  43.0%
----------------------------------------------------------------
Total                1.4092e-03 5.8269e-04 4.2729e-09 {total} 100.0%
                          70.7%      29.3%       0.0%
"""


def _timing(setup, hold, trim="1.9919e-03", idle="2.6547e-06"):
    return (f"OpenSTA 3.1.0\nworst slack max {setup}\nworst slack min {hold}\n"
            + POWER.format(section="during a trim", total=trim)
            + POWER.format(section="while idle", total=idle))


def _work(tmp_path, slow=("2.2271", "0.9268"), fast=("6.8780", "0.2862"), route=0):
    logs = tmp_path / flow.LOGS
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 428,
                                                     "detailedroute__route__drc_errors": route}))
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count": 1024,
                                                    "finish__design__instance__count__class:tap_cell": 225}))
    (tmp_path / f"timing_{flow.SLOW}.log").write_text(_timing(*slow))
    (tmp_path / f"timing_{flow.FAST}.log").write_text(_timing(*fast))
    (tmp_path / f"timing_{flow.TYPICAL}.log").write_text(_timing("5.0", "0.5"))
    return tmp_path


# Known answers
def test_figures_of_a_run(tmp_path):
    result = flow.figures(_work(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(2.2271)
    assert result["hold_slack_ns"] == pytest.approx(0.2862)
    assert result["setup_slack_fast_ns"] == pytest.approx(6.878)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.9268)
    assert result["cells"] == 799
    assert result["power_mw"] == pytest.approx(2.6547e-3)
    assert result["power_trim_mw"] == pytest.approx(1.9919)


def test_negative_slack_and_violations_pass_through(tmp_path):
    result = flow.figures(_work(tmp_path, slow=("-0.3100", "0.9"), fast=("6.8", "-0.0400"), route=3))
    assert result["setup_slack_ns"] == pytest.approx(-0.31)
    assert result["hold_slack_ns"] == pytest.approx(-0.04)
    assert result["route_violations"] == 3


def test_power_sections_are_not_swapped():
    text = _timing("1", "1", trim="2.0e-03", idle="3.0e-06")
    assert flow.total_power_mw(text, "power during a trim") == pytest.approx(2.0)
    assert flow.total_power_mw(text, "power while idle") == pytest.approx(3.0e-3)


# Worst corner, in both orders
@pytest.mark.parametrize("slow, fast, expected", [
    (("1.5", "0.4"), ("3.0", "0.2"), (1.5, 0.2)),
    (("3.0", "0.2"), ("1.5", "0.4"), (1.5, 0.2)),
])
def test_worst_corner_either_way(tmp_path, slow, fast, expected):
    result = flow.figures(_work(tmp_path, slow=slow, fast=fast))
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == pytest.approx(expected)


def test_worst_of_two():
    assert flow.worst({"a": 0.3, "b": -0.1}) == ("b", -0.1)
    assert flow.worst({"a": -0.1, "b": 0.3}) == ("a", -0.1)
    with pytest.raises(MeasureError):
        flow.worst({})


# Missing and garbled reports
def test_missing_timing_log_fails(tmp_path):
    work = _work(tmp_path)
    (work / f"timing_{flow.FAST}.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        flow.figures(work)


@pytest.mark.parametrize("text", [
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack min 0.1\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
    "Error: timing.tcl, 3 no such file\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(MeasureError):
        flow.worst_slack(text, "max")


@pytest.mark.parametrize("text", [
    "power while idle\nTotal 1e-3 2e-3\n",
    "power while idle\nTotal nan nan nan nan 100.0%\n",
    "power during a trim\n" + POWER.format(section="while idle", total="1e-6").split("\n", 1)[1],
    "power while idle\nTotal 0.0e+00 0.0e+00 0.0e+00 0.0e+00 100.0%\n",
])
def test_garbled_power_fails(text):
    with pytest.raises(MeasureError):
        flow.total_power_mw(text, "power while idle")


@pytest.mark.parametrize("content", ["{not json", "[]", '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": -1}', "{}"])
def test_garbled_route_metrics_fail(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(MeasureError):
        flow.route_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        flow.route_violations(tmp_path / "5_2_route.json")


def test_command_fails_on_a_broken_run(tmp_path, capsys):
    work = _work(tmp_path)
    (work / flow.LOGS / "6_report.json").write_text("{}")
    assert flow.main(["flow", str(work)]) == 1
    assert "route_violations" not in capsys.readouterr().out
