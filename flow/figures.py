#!/usr/bin/env python3
"""Turn the flow's OpenSTA logs and detailed-route reports into the flow bench's figures."""
import argparse
import json
import math
import re
import sys

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class ReportError(Exception):
    pass


def worst_slacks(text):
    """Return (setup, hold) in ns from one OpenSTA session's log."""
    for line in text.splitlines():
        if line.startswith(("Error", "[ERROR")):
            raise ReportError(f"OpenSTA error: {line.strip()}")
        if "unconstrained endpoints" in line or "unclocked register" in line:
            raise ReportError(f"timing is incomplete: {line.strip()}")

    found = {}
    for check, value in WORST_SLACK.findall(text):
        if check in found:
            raise ReportError(f"more than one worst {check} slack")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"worst {check} slack '{value}' is not a number") from None
        if not math.isfinite(slack):
            raise ReportError(f"worst {check} slack is {value}: no path was timed")
        found[check] = slack

    missing = {"max", "min"} - set(found)
    if missing:
        raise ReportError(f"no worst {' or '.join(sorted(missing))} slack in the log")
    return found["max"], found["min"]


def route_violations(metrics_text, drc_text):
    """Detailed-route DRC count from the route step's metrics, checked against its report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"no detailed-route DRC count in the route metrics: {count!r}")

    # The router writes one entry for each violation left after its last iteration.
    listed = len(VIOLATION.findall(drc_text))
    if listed != count:
        raise ReportError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta-slow", required=True)
    parser.add_argument("--sta-fast", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--route-drc", required=True)
    args = parser.parse_args(argv)

    try:
        setup_slow, hold_slow = worst_slacks(read(args.sta_slow))
        setup_fast, hold_fast = worst_slacks(read(args.sta_fast))
        violations = route_violations(read(args.route_metrics), read(args.route_drc))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
