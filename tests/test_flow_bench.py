# ---------------------------------------------------------------------------
# test_flow_bench.py    flow log, metrics and slack parsing
# ---------------------------------------------------------------------------

import json
import os
import pathlib
import subprocess
import sys

import pytest

import flow_bench
from flow_bench import BenchError

SCRIPT = pathlib.Path(flow_bench.__file__)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 167.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 60.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
Total wire length = 4123 um.
"""

ROUTE_METRICS = json.dumps({
    "detailedroute__route__drc_errors__iter:0": 167,
    "detailedroute__route__drc_errors__iter:3": 3,
    "detailedroute__route__drc_errors": 3,
})

SLACK_OUTPUT = """\
OpenROAD 26Q2
slack slow setup -1.4740
slack slow hold 0.4050
slack fast setup -0.4059
slack fast hold 0.1695
"""

FINAL_REPORT = json.dumps({
    "finish__design__instance__count": 540,
    "finish__design__instance__count__class:fill_cell": 621,
    "finish__design__core__area": 11837.2,
    "finish__design__instance__count__class:sequential_cell": 56,
})


def slack_text(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slack slow setup {slow_setup}\nslack fast setup {fast_setup}\n"
            f"slack slow hold {slow_hold}\nslack fast hold {fast_hold}\n")


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

def test_last_count_of_the_route_log_is_read():
    assert flow_bench.route_violations(ROUTE_LOG, None) == 3


def test_metrics_alone_give_the_count():
    assert flow_bench.route_violations(None, ROUTE_METRICS) == 3


def test_log_and_metrics_must_agree():
    assert flow_bench.route_violations(ROUTE_LOG, ROUTE_METRICS) == 3
    disagreeing = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(BenchError, match="agree|metrics 0"):
        flow_bench.route_violations(ROUTE_LOG, disagreeing)


def test_missing_route_count_fails():
    with pytest.raises(BenchError, match="no route violation count"):
        flow_bench.route_violations(None, None)
    with pytest.raises(BenchError, match="no route violation count"):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "{}")


def test_unfinished_route_fails():
    unfinished = ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(BenchError, match="did not complete"):
        flow_bench.route_violations(unfinished, None)


@pytest.mark.parametrize("value", ["", "x", "-1.", "2.5."])
def test_garbled_route_count_fails(value):
    text = ROUTE_LOG.replace("Number of violations = 3.", f"Number of violations = {value}")
    with pytest.raises(BenchError, match="garbled"):
        flow_bench.route_violations(text, None)


@pytest.mark.parametrize("text", ["not json", json.dumps({"detailedroute__route__drc_errors": "0"}),
                                  json.dumps({"detailedroute__route__drc_errors": -1})])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(BenchError):
        flow_bench.route_violations(None, text)


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_slacks_of_both_corners_are_read():
    slacks = flow_bench.read_slacks(SLACK_OUTPUT)
    assert slacks == {("slow", "setup"): -1.474, ("slow", "hold"): 0.405,
                      ("fast", "setup"): -0.4059, ("fast", "hold"): 0.1695}
    assert flow_bench.worst_slacks(slacks) == (-1.474, 0.1695)


def test_worst_corner_is_picked_in_either_order():
    first = flow_bench.read_slacks(slack_text(0.8, 0.3, 0.05, 0.2))
    second = flow_bench.read_slacks(slack_text(0.3, 0.8, 0.2, 0.05))
    assert flow_bench.worst_slacks(first) == (0.3, 0.05)
    assert flow_bench.worst_slacks(second) == (0.3, 0.05)


def test_negative_slack_keeps_its_sign():
    slacks = flow_bench.read_slacks(slack_text(-0.12, 0.4, 0.1, -0.03))
    assert flow_bench.worst_slacks(slacks) == (-0.12, -0.03)


def test_missing_corner_fails():
    text = SLACK_OUTPUT.replace("slack fast hold 0.1695\n", "")
    with pytest.raises(BenchError, match="hold slack at fast is missing"):
        flow_bench.read_slacks(text)


def test_empty_slack_output_fails():
    with pytest.raises(BenchError, match="missing"):
        flow_bench.read_slacks("")


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "1e30", "-1e30"])
def test_garbled_or_untimed_slack_fails(value):
    text = SLACK_OUTPUT.replace("0.1695", value)
    with pytest.raises(BenchError):
        flow_bench.read_slacks(text)


def test_slack_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        flow_bench.read_slacks(SLACK_OUTPUT + "slack slow setup 0.5\n")


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="unknown"):
        flow_bench.read_slacks(SLACK_OUTPUT + "slack typical setup 0.5\n")


# ---------------------------------------------------------------------------
# Flow variables and final report
# ---------------------------------------------------------------------------

def test_flow_variables_are_read():
    text = "RESULTS_DIR: /w/results/base\nLOG_DIR: /w/logs/base\nOTHER: x\n"
    values = flow_bench.read_make_variables(text, ("RESULTS_DIR", "LOG_DIR"))
    assert values == {"RESULTS_DIR": "/w/results/base", "LOG_DIR": "/w/logs/base"}


def test_empty_flow_variable_fails():
    with pytest.raises(BenchError, match="LOG_DIR"):
        flow_bench.read_make_variables("RESULTS_DIR: /w\nLOG_DIR: \n", ("RESULTS_DIR", "LOG_DIR"))


def test_design_figures_skip_fill():
    figures = flow_bench.design_figures(FINAL_REPORT)
    assert figures == {"cell_count": 540, "core_area_um2": 11837.2, "flip_flops": 56}


@pytest.mark.parametrize("text", ["", "[]", json.dumps({"finish__design__instance__count": 540})])
def test_incomplete_final_report_fails(text):
    with pytest.raises(BenchError):
        flow_bench.design_figures(text)


# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------

def run_script(tmp_path, **settings):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **settings)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=SCRIPT.parent.parent,
                          env=environment, capture_output=True, text=True)


def test_missing_flow_fails_without_figures(tmp_path):
    result = run_script(tmp_path, FLOW_HOME=str(tmp_path / "missing"))
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert " = " not in result.stdout


def test_missing_tools_fail_without_figures(tmp_path):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n")
    result = run_script(tmp_path, FLOW_HOME=str(flow_home), PATH=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "not on PATH" in result.stderr
    assert " = " not in result.stdout
