#!/usr/bin/env python3
# =============================================================================
# flow.py
# Stock OpenROAD flow on aldtick_cal, with its figures
# =============================================================================

import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"

PLATFORM = "ihp-sg13g2"
DESIGN = "aldtick_cal"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
OUTPUTS = ("logs", "objects", "reports", "results")

TIME_LIMIT_S = 25 * 60
METRIC_TOLERANCE_NS = 0.001
UNCONSTRAINED_NS = 1e29


class FlowError(Exception):
    pass


# =============================================================================
# Reports
# =============================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is {value!r}, not a number")
    if kind is int and value != int(value):
        raise FlowError(f"metric {key} is {value}, not a count")
    return kind(value)


def drc_markers(text):
    """Markers in the detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"DRC report line {number} is not a marker: {line.strip()[:80]}")
    return count


def route_violations(metrics, drc_text):
    # The report and the metric describe the same markers. The larger count
    # is taken, so a disagreement between them can only raise the figure.
    markers = max(drc_markers(drc_text), metric(metrics, "detailedroute__route__drc_errors", int))
    antennas = metric(metrics, "detailedroute__antenna__violating__nets", int)
    if markers < 0 or antennas < 0:
        raise FlowError("the router reported a negative count")
    return markers + antennas


CORNER_LINE = re.compile(r"(\w+)\s+(setup|hold)\s+(\S+)")


def corner_slacks(text):
    """{(corner, check): slack in ns} from corners.tcl's report, with every corner and check present."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"corner slack line {number} is unreadable: {line.strip()[:80]}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"corner slack line {number} has no number: {line.strip()[:80]}") from None
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack at {corner} is given twice")
        if not abs(slack) < UNCONSTRAINED_NS:
            raise FlowError(f"{check} at {corner} has no constrained path")
        slacks[corner, check] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner slack report lacks {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check, metrics):
    """The worst slack over the corners, which must agree with the finish stage's own worst slack."""
    worst = min(slacks[corner, check] for corner in CORNERS)
    overall = metric(metrics, f"finish__timing__{check}__ws")
    if abs(worst - overall) > METRIC_TOLERANCE_NS:
        raise FlowError(f"worst {check} slack over the corners is {worst} ns, the finish metric {overall} ns")
    return worst


# =============================================================================
# Figures
# =============================================================================

def collect(work):
    """The printed lines and the reasons for those that could not be made."""
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    lines, failures = [], []

    try:
        count = route_violations(read_metrics(logs / "5_2_route.json"), read_text(reports / "5_route_drc.rpt"))
        lines.append(f"violations = {count}")
    except FlowError as error:
        failures.append(f"violations: {error}")

    try:
        finish = read_metrics(logs / "6_report.json")
        slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    except FlowError as error:
        failures.append(f"slack: {error}")
        return lines, failures

    for check in CHECKS:
        try:
            lines.append(f"{check}_slack_ns = {worst_slack(slacks, check, finish):.4f}")
        except FlowError as error:
            failures.append(f"{check} slack: {error}")
    return lines, failures


# =============================================================================
# Flow run
# =============================================================================

def run_flow(work):
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)

    command = ["make", "--file", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    environment = os.environ | {"OMP_NUM_THREADS": "1"}

    # make runs in the work folder, so that files the tools drop in their
    # current folder stay out of the flow's installation
    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"the flow ran past {TIME_LIMIT_S // 60} minutes; see {work / 'flow.log'}") from None
    if code != 0:
        raise FlowError(f"make ended with exit code {code}; see {work / 'flow.log'}")
    return time.monotonic() - started


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("flow bench failed: SIGNOFF_DIR is not set")
    if not os.environ.get("FLOW_HOME"):
        sys.exit("flow bench failed: FLOW_HOME is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if work in (ROOT, Path("/")) or ROOT.is_relative_to(work):
        sys.exit(f"flow bench failed: {work} can't be the work folder")
    work.mkdir(parents=True, exist_ok=True)

    try:
        wall = run_flow(work)
    except FlowError as error:
        sys.exit(f"flow bench failed: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime
    (work / "flow_time.txt").write_text(f"cpu_s {cpu:.1f}\nwall_s {wall:.1f}\n")

    lines, failures = collect(work)
    for line in lines:
        print(line)
    print(f"CPU time of the flow: {cpu:.0f} s in {wall:.0f} s")
    if failures:
        sys.exit("flow bench failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
