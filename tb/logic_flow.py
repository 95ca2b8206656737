#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_flow.py  combiner routing and slack from the stock flow
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "nyala_combiner" / "base"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# OpenSTA gives about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e6
# the flow's own worst slack is printed to 3 decimals, the corner report to 4
AGREEMENT_NS = 0.002

_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    """A flow that failed, or a report without a figure."""


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def corner_slacks(text):
    """{(corner, check): slack in ns} from 6_corner_slack.rpt."""
    lines = [line.split() for line in text.splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise FlowError("corner slack report has no header")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"corner slack report: unexpected line '{' '.join(fields)}'")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"corner slack report: {fields[0]} {fields[1]} is given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"corner slack report: '{fields[2]}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"corner slack report: {fields[0]} {fields[1]} slack {fields[2]} "
                            "means no constrained path")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner slack report: no {', '.join(missing)}")
    return slacks


def route_violations(metrics_text, log_text):
    """Detailed-route violations from the route metrics, checked against its log."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or count < 0:
        raise FlowError("route metrics have no detailedroute__route__drc_errors")
    counts = _VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("route log has no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"route log ends with {counts[-1]} violations, metrics give {count}")
    return count


def flow_worst(metrics_text):
    """The flow's own worst setup and hold slack over both corners."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    worst = {}
    for check in CHECKS:
        value = metrics.get(f"finish__timing__{check}__ws") if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"final metrics have no finish__timing__{check}__ws")
        worst[check] = float(value)
    return worst


def figures(work):
    """The five figures of a finished flow under work."""
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    texts = {}
    for name, path in (("slack", reports / "6_corner_slack.rpt"),
                       ("route_metrics", logs / "5_2_route.json"),
                       ("route_log", logs / "5_2_route.log"),
                       ("final_metrics", logs / "6_report.json")):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
        texts[name] = path.read_text()

    slacks = corner_slacks(texts["slack"])
    worst = flow_worst(texts["final_metrics"])
    for check in CHECKS:
        lowest = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(lowest - worst[check]) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {lowest:.4f} ns of the corners differs from "
                            f"the flow's {worst[check]:.4f} ns")

    result = {"route_violations": route_violations(texts["route_metrics"], texts["route_log"])}
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_flow(work, log_path):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["bash", str(FLOW_SCRIPT), str(work)], cwd=ROOT,
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"cannot start {FLOW_SCRIPT.name}: {error}") from None
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        raise FlowError(f"the flow failed with status {result.returncode}, "
                        f"see {log_path}:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--reuse", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args(argv)

    log_folder = Path(os.environ.get("SIGNOFF_DIR") or args.work.parent)
    try:
        if not args.reuse:
            log_folder.mkdir(parents=True, exist_ok=True)
            run_flow(args.work, log_folder / "logic_flow.log")
        values = figures(args.work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {values['route_violations']}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {values[f'{check}_slack_{corner}_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
