import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic_flow"

spec = importlib.util.spec_from_file_location("logic_flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


# route violations

def test_clean_route_reads_zero():
    assert run.route_violations(CASES / "route_clean.json", CASES / "route_clean.rpt") == 0


def test_violations_counted_in_metrics_and_report():
    assert run.route_violations(CASES / "route_three.json", CASES / "route_three.rpt") == 3


def test_metric_that_disagrees_with_the_report_fails():
    with pytest.raises(run.FlowError, match="lists 3 violations"):
        run.route_violations(CASES / "route_clean.json", CASES / "route_three.rpt")
    with pytest.raises(run.FlowError, match="lists 0 violations"):
        run.route_violations(CASES / "route_three.json", CASES / "route_clean.rpt")


@pytest.mark.parametrize("metrics, report", [
    ("route_no_metric.json", "route_clean.rpt"),
    ("route_not_count.json", "route_clean.rpt"),
    ("route_truncated.json", "route_clean.rpt"),
    ("route_clean.json", "route_garbled.rpt"),
    ("absent.json", "route_clean.rpt"),
    ("route_clean.json", "absent.rpt"),
])
def test_missing_or_garbled_route_reports_fail(metrics, report):
    with pytest.raises(run.FlowError):
        run.route_violations(CASES / metrics, CASES / report)


# slack

def test_slacks_read_with_their_signs():
    assert run.timing_slacks(CASES / "timing_fast.rpt") == {
        "setup_slack_ns": 37499.1152, "hold_slack_ns": 0.0873}
    assert run.timing_slacks(CASES / "timing_hold_miss.rpt") == {
        "setup_slack_ns": 12.5, "hold_slack_ns": -0.0421}


@pytest.mark.parametrize("name", [
    "timing_no_hold.rpt", "timing_twice.rpt", "timing_nan.rpt", "timing_no_path.rpt",
    "timing_garbled.rpt", "timing_not_number.rpt", "absent.rpt",
])
def test_missing_or_garbled_timing_reports_fail(name):
    with pytest.raises(run.FlowError):
        run.timing_slacks(CASES / name)


def test_worst_over_corners_in_both_orders():
    slow = run.timing_slacks(CASES / "timing_slow.rpt")
    fast = run.timing_slacks(CASES / "timing_fast.rpt")
    expected = {"setup_slack_ns": 37498.0965, "hold_slack_ns": 0.0873}
    assert run.worst_slacks({"slow": slow, "fast": fast}) == expected
    assert run.worst_slacks({"fast": fast, "slow": slow}) == expected


def test_a_negative_slack_is_the_worst_in_both_orders():
    miss = run.timing_slacks(CASES / "timing_hold_miss.rpt")
    slow = run.timing_slacks(CASES / "timing_slow.rpt")
    expected = {"setup_slack_ns": 12.5, "hold_slack_ns": -0.0421}
    assert run.worst_slacks({"slow": slow, "fast": miss}) == expected
    assert run.worst_slacks({"fast": miss, "slow": slow}) == expected


def test_no_corner_fails():
    with pytest.raises(run.FlowError):
        run.worst_slacks({})
