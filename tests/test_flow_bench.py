"""Tests of bench/flow.py, the reader of the flow's timing and routing reports."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_worst_slack_over_both_corners():
    # setup is worst at slow, hold at fast: each figure must come from its own corner
    assert flow.parse_sta(case("flow_sta_ok.log")) == (19.9844, 0.1144)


def test_negative_slack_keeps_its_sign_and_corner():
    # setup worst at slow (-1.25), hold worst at fast (-0.05): the other order of corners
    assert flow.parse_sta(case("flow_sta_neg.log")) == (-1.25, -0.05)


def test_worst_in_either_line_order():
    lines = case("flow_sta_neg.log").splitlines()
    body, end = lines[:-1], lines[-1]
    assert flow.parse_sta("\n".join(list(reversed(body)) + [end])) == (-1.25, -0.05)


@pytest.mark.parametrize("name", [
    "flow_sta_missing_corner.log", "flow_sta_garbled.log", "flow_sta_no_end.log",
    "flow_sta_inf.log"])
def test_incomplete_or_garbled_timing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(case(name))


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_sta("")


def test_clean_route_counts_zero():
    assert flow.drc_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.json")) == 0


def test_violations_add_router_and_antenna_counts():
    assert flow.count_drc_report(case("flow_drc_three.rpt")) == 3
    assert flow.drc_violations(case("flow_drc_three.rpt"), case("flow_route_three.json")) == 5


def test_report_and_metrics_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("flow_drc_clean.rpt"), case("flow_route_three.json"))


@pytest.mark.parametrize("name", ["flow_route_no_drc.json", "flow_route_truncated.json"])
def test_missing_or_garbled_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("flow_drc_clean.rpt"), case(name))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc_report(case("flow_drc_garbled.rpt"))


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")
