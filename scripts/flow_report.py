#!/usr/bin/env python3
"""Figures of the sequencer's OpenROAD flow run."""

import json
import math
import re
import sys
from pathlib import Path

STAGE_PATH = Path("sky130hd") / "railsc_seq" / "base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def progress(message):
    print(f"flow_report: {message}", file=sys.stderr)


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {key} is not finite ({value!r}), so nothing was timed")
    return float(value)


def last_count(text, pattern, path, what):
    # Match any value so that a garbled last count fails instead of an older one being read
    counts = re.findall(pattern, text, re.M)
    if not counts:
        raise ReportError(f"{path} has no {what}")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ReportError(f"{path}: the last {what} is not a count: {counts[-1]!r}")
    return int(counts[-1])


def final_slacks(logs):
    # Check that the final session loaded both corners
    log_path = logs / "6_report.log"
    loaded = set(re.findall(r"^read_liberty -corner (\S+) ", read_text(log_path), re.M))
    missing = [corner for corner in CORNERS if corner not in loaded]
    if missing:
        raise ReportError(f"{log_path}: final timing lacks the {' and '.join(missing)} corner")

    # Take the worst slacks over both corners
    metrics_path = logs / "6_report.json"
    metrics = read_metrics(metrics_path)
    setup = metric(metrics, "finish__timing__setup__ws", metrics_path)
    hold = metric(metrics, "finish__timing__hold__ws", metrics_path)
    progress(f"final slack over {' and '.join(CORNERS)}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    return setup, hold


def violations(logs, reports):
    # Count routing violations and antenna nets after the last detailed route
    log_path = logs / "5_2_route.log"
    text = read_text(log_path)
    routing = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$",
                         log_path, "violation count from the detailed router")
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\S*) net violations\.",
                         log_path, "count from check_antennas")
    for name in ("5_route_drc.rpt", "drt_antennas.log"):
        if not (reports / name).is_file():
            raise ReportError(f"{reports / name} is missing")

    # Read the final DRC count from KLayout
    count_path = reports / "6_drc_count.rpt"
    count_text = read_text(count_path).strip()
    if not count_text.isdigit():
        raise ReportError(f"{count_path} holds no count ({count_text!r})")
    final = int(count_text)

    progress(f"routing {routing}, antenna {antenna}, final DRC {final}")
    return routing + antenna + final


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[1])
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    progress(f"reading {work}")
    try:
        setup, hold = final_slacks(logs)
        total = violations(logs, reports)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
