# =============================================================================
# test_flow.py
# Flow bench figures from known reports
# =============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

DRC_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 41.28, 20.16 ) - ( 41.52, 20.58 ) on Layer Metal2
violation type: Metal2 spacing
\tsrcs: net7 _123_
\tbbox = ( 60.00, 33.60 ) - ( 60.20, 33.90 ) on Layer Metal2
"""


def corner_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow   setup {slow_setup:.4f}\n"
            f"slow   hold  {slow_hold:.4f}\n"
            f"fast   setup {fast_setup:.4f}\n"
            f"fast   hold  {fast_hold:.4f}\n")


def write_run(work, corners, setup_ws, hold_ws, drc="", drc_errors=0, antennas=0):
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc_errors,
        "detailedroute__antenna__violating__nets": antennas}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws,
        "finish__timing__hold__ws": hold_ws}))
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "6_corner_slack.rpt").write_text(corners)
    return logs, reports


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("slow, fast", [(-0.2377, 0.2695), (0.5120, 0.0963)])
def test_worst_setup_of_either_corner(slow, fast):
    slacks = flow.corner_slacks(corner_report(slow, fast, 0.3, 0.1))
    worst = flow.worst_slack(slacks, "setup", {"finish__timing__setup__ws": min(slow, fast)})
    assert worst == pytest.approx(min(slow, fast))


@pytest.mark.parametrize("slow, fast", [(0.0412, 0.3548), (0.3083, 0.0963)])
def test_worst_hold_of_either_corner(slow, fast):
    slacks = flow.corner_slacks(corner_report(7.8, 9.0, slow, fast))
    worst = flow.worst_slack(slacks, "hold", {"finish__timing__hold__ws": min(slow, fast)})
    assert worst == pytest.approx(min(slow, fast))


def test_figures_of_a_known_run(tmp_path):
    write_run(tmp_path, corner_report(7.8436, 9.0167, 0.3083, 0.0963), 7.84357, 0.0963066,
              drc=DRC_REPORT, drc_errors=2, antennas=1)
    lines, failures = flow.collect(tmp_path)
    assert failures == []
    assert lines == ["violations = 3", "setup_slack_ns = 7.8436", "hold_slack_ns = 0.0963"]


def test_metric_that_disagrees_fails():
    slacks = flow.corner_slacks(corner_report(1.0, 2.0, 0.3, 0.1))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slacks, "setup", {"finish__timing__setup__ws": 2.0})


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("slow   setup 1.0\nslow   hold  0.1\nfast   setup 2.0\n")


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(corner_report(1.0, 2.0, 0.3, 0.1).replace("0.1000", "1e+30"))


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------
def test_clean_route_counts_nothing():
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert flow.route_violations(metrics, "") == 0


def test_report_counts_when_metric_is_lower():
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert flow.route_violations(metrics, DRC_REPORT) == 2


def test_missing_route_metric_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": 0}, "")


# -----------------------------------------------------------------------------
# Missing and garbled reports
# -----------------------------------------------------------------------------
def test_missing_corner_report_prints_no_slack(tmp_path):
    _, reports = write_run(tmp_path, corner_report(1.0, 2.0, 0.3, 0.1), 1.0, 0.1)
    (reports / "6_corner_slack.rpt").unlink()
    lines, failures = flow.collect(tmp_path)
    assert lines == ["violations = 0"]
    assert len(failures) == 1 and "6_corner_slack.rpt" in failures[0]


def test_missing_route_metrics_print_no_violations(tmp_path):
    logs, _ = write_run(tmp_path, corner_report(1.0, 2.0, 0.3, 0.1), 1.0, 0.1)
    (logs / "5_2_route.json").unlink()
    lines, failures = flow.collect(tmp_path)
    assert not any(line.startswith("violations") for line in lines)
    assert len(failures) == 1


def test_empty_run_folder_prints_nothing(tmp_path):
    lines, failures = flow.collect(tmp_path)
    assert lines == []
    assert len(failures) == 2


@pytest.mark.parametrize("text", [
    "slow   setup -0.2377\nslow   hold  0.3548\nfast   setup 0.2695\nfast   hold  n/a\n",
    "slow   setup -0.2377\nworst slack max -0.24\nfast   setup 0.2695\nfast   hold  0.1146\nslow   hold  0.3548\n",
    "slow   setup -0.2377\nslow   setup -0.2377\nslow   hold  0.3548\nfast   setup 0.2695\nfast   hold  0.1146\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text", [
    "\tsrcs: net12 net40\n",
    "violation type: Short\nno marker here\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.drc_markers(text)


def test_garbled_metrics_print_no_slack(tmp_path):
    logs, _ = write_run(tmp_path, corner_report(1.0, 2.0, 0.3, 0.1), 1.0, 0.1)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": 1.0,')
    lines, failures = flow.collect(tmp_path)
    assert lines == ["violations = 0"]
    assert len(failures) == 1
