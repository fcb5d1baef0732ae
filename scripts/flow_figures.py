#!/usr/bin/env python3
"""Figures of the OpenROAD flow"""

import os
import sys

from measure import MeasurementError
from measure.flow import (check_against_metrics, hold_change, read_corner_slacks, read_latch_margins,
                          route_violations, worst_latch_margin, worst_slacks)

CORNERS = ("slow", "fast")


def measure(reports, logs):
    # Read each corner's slack and take the worst
    slacks = read_corner_slacks(os.path.join(reports, "6_corners.rpt"), CORNERS)
    for (corner, check), slack in sorted(slacks.items()):
        print(f"flow: {corner} {check} slack {slack:.4f} ns")
    worst = worst_slacks(slacks)
    check_against_metrics(worst, os.path.join(logs, "6_report.json"))

    # Read what the output latches have left before they close
    margins = read_latch_margins(os.path.join(reports, "6_latch_borrow.rpt"), CORNERS)
    for corner in CORNERS:
        margin, endpoint = min((margin, endpoint) for endpoint, margin in margins[corner].items())
        print(f"flow: {corner} latch margin {margin:.2f} ns into {endpoint}, "
              f"{len(margins[corner])} latches")
    latch_margin = worst_latch_margin(margins)

    # Count what the detailed router left
    violations = route_violations(os.path.join(logs, "5_2_route.json"))

    # Show what the hold slack lost after the last hold repair
    routed, final = hold_change(logs)
    print(f"flow: hold slack {routed:.4f} ns after global routing, {final:.4f} ns final, "
          f"change {final - routed:+.4f} ns")
    return [
        ("route_violations", violations),
        ("setup_slack_ns", worst["setup"][0]),
        ("hold_slack_ns", worst["hold"][0]),
        ("latch_margin_ns", latch_margin[0]),
    ]


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_figures.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(*arguments)
    except MeasurementError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
