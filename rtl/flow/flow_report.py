import argparse
import json
import math
import re
import sys

SLACK = re.compile(r"worst slack (max|min) (\S+)")
ROUTE_KEY = "detailedroute__route__drc_errors"


def read_slacks(path):
    """Setup and hold slack (ns) from one corner's report_worst_slack lines."""
    with open(path) as report:
        text = report.read()
    found = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise ValueError(f"{path}: worst slack {kind} given twice")
        slack = float(value)
        if not math.isfinite(slack):
            raise ValueError(f"{path}: worst slack {kind} is {value}, nothing is constrained")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"{path}: no worst slack {kind}")
    return found["max"], found["min"]


def worst_slacks(paths):
    if not paths:
        raise ValueError("no timing report")
    slacks = [read_slacks(path) for path in paths]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def route_violations(path):
    with open(path) as metrics:
        values = json.load(metrics)
    count = values.get(ROUTE_KEY) if isinstance(values, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"{path}: no count under {ROUTE_KEY}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", nargs="+", required=True)
    parser.add_argument("--route", required=True)
    args = parser.parse_args(argv)
    try:
        setup, hold = worst_slacks(args.timing)
        violations = route_violations(args.route)
    except (OSError, ValueError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
