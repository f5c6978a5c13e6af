"""Routing and timing of devrix_ctrl from the stock OpenROAD flow, run in the run folder.

The figures come from the flow's own reports: the count of violations left by detailed routing, and
the worst setup and hold slack of each corner on the final extracted parasitics, written by the
final report's hook. The worst of both corners is printed. The final constraints must still hold
the 5% derates, and the worst slack must agree with the flow's own metrics.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys

from devrix import spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "logic_flow.sh")
STAGE = os.path.join("sky130hd", "devrix_ctrl", "base")
CORNERS = ("slow", "fast")
DERATES = (("-early", 0.95), ("-late", 1.05))
AGREEMENT_NS = 1e-3
TIME_LIMIT = 3600


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise spectrum.MeasurementError(f"cannot read {path}: {error}") from error


def route_violations(route_log, drc_report):
    """Violations left after the last iteration, which the log counts and the report lists."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise spectrum.MeasurementError("the route log counts no violations")
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise spectrum.MeasurementError(
            f"the route log ends with {counts[-1]} violations and the DRC report lists {listed}")
    return listed


def corner_slacks(report):
    """(setup, hold) slack in ns of each corner, from lines 'CORNER setup_ns S hold_ns H'."""
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) setup_ns (\S+) hold_ns (\S+)\s*", line)
        if not match:
            raise spectrum.MeasurementError(f"unread line in the corner report: {line.strip()!r}")
        corner = match.group(1)
        if corner in slacks:
            raise spectrum.MeasurementError(f"corner {corner} is reported twice")
        try:
            values = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            values = (math.nan,)
        if not all(math.isfinite(value) for value in values):
            raise spectrum.MeasurementError(f"corner {corner} has a slack that is not a number")
        # an unconstrained corner reads as a huge slack
        if not all(abs(value) < 1e6 for value in values):
            raise spectrum.MeasurementError(f"corner {corner} has no constrained path")
        slacks[corner] = values
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise spectrum.MeasurementError(f"the corner report has no line for {', '.join(missing)}")
    return slacks


def check_derates(constraints):
    for flag, value in DERATES:
        match = re.search(rf"^set_timing_derate\s+{flag}\s+(\S+)\s*$", constraints, re.MULTILINE)
        if not match or abs(float(match.group(1)) - value) > 1e-6:
            raise spectrum.MeasurementError(f"the final constraints lack set_timing_derate {flag} {value}")


def check_metrics(metrics, setup, hold):
    """The flow's own worst slack, over all corners, must be the worst of the corner report."""
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if key not in metrics:
            raise spectrum.MeasurementError(f"the final metrics have no {key}")
        if abs(float(metrics[key]) - value) > AGREEMENT_NS:
            raise spectrum.MeasurementError(f"{key} is {metrics[key]} ns against {value} ns from the corners")


def figures(work):
    logs = os.path.join(work, "logs", STAGE)
    reports = os.path.join(work, "reports", STAGE)
    results = os.path.join(work, "results", STAGE)
    violations = route_violations(read(os.path.join(logs, "5_2_route.log")),
                                  read(os.path.join(reports, "5_route_drc.rpt")))
    check_derates(read(os.path.join(results, "6_final.sdc")))
    slacks = corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt")))
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    try:
        metrics = json.loads(read(os.path.join(logs, "6_report.json")))
    except json.JSONDecodeError as error:
        raise spectrum.MeasurementError("the final metrics are not JSON") from error
    check_metrics(metrics, setup, hold)
    rows = [("route_violations", violations), ("setup_slack_ns", setup), ("hold_slack_ns", hold)]
    for corner in CORNERS:
        rows.append((f"setup_slack_{corner}_ns", slacks[corner][0]))
        rows.append((f"hold_slack_{corner}_ns", slacks[corner][1]))
    return rows


def run_flow(folder):
    work = os.path.join(folder, "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "logic_flow.log"), "w") as log:
        try:
            result = subprocess.run(["bash", SCRIPT, work], stdout=log, stderr=subprocess.STDOUT,
                                    timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired as error:
            raise spectrum.MeasurementError(f"the flow did not end in {TIME_LIMIT} s") from error
    if result.returncode != 0:
        raise spectrum.MeasurementError(
            f"the flow exited with {result.returncode}, see {os.path.join(folder, 'logic_flow.log')}")
    return figures(work)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_flow")
    return spectrum.report("logic_flow", lambda: run_flow(os.path.abspath(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
