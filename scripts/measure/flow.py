"""Figures of the OpenROAD flow"""

import json
import math

from . import MeasurementError

CHECKS = ("setup", "hold")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where} {text!r} is not finite")
    return value


def read_corner_slacks(path, corners):
    """Worst slack in ns of each corner and check, from the flow's corner report.

    Each line of the report reads "CORNER CHECK SLACK ENDPOINT". Every corner named must
    have exactly one setup and one hold line, and no other line may appear.
    """
    try:
        with open(path) as report:
            lines = report.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read the corner report {path}: {error}") from error
    slacks = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[1] not in CHECKS:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        corner, check, text, _ = fields
        slack = _number(text, f"{path}:{number}: slack")
        if (corner, check) in slacks:
            raise MeasurementError(f"{path}:{number}: second {check} line for the {corner} corner")
        slacks[(corner, check)] = slack
    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise MeasurementError(f"{path}: no {check} slack for the {corner} corner")
    unknown = sorted({corner for corner, _ in slacks} - set(corners))
    if unknown:
        raise MeasurementError(f"{path}: unexpected corner {', '.join(unknown)}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over all corners, with the corner of each."""
    worst = {}
    for check in CHECKS:
        found = [(slack, corner) for (corner, kind), slack in slacks.items() if kind == check]
        if not found:
            raise MeasurementError(f"no {check} slack")
        worst[check] = min(found)
    return worst


def read_metrics(path):
    """The metrics that one stage of the flow wrote as JSON."""
    try:
        with open(path) as metrics:
            found = json.load(metrics)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the metrics {path}: {error}") from error
    if not isinstance(found, dict):
        raise MeasurementError(f"{path}: the metrics are not a table")
    return found


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: no number for {name}")
    return value


def route_violations(path):
    """Violations left by the detailed router."""
    count = metric(read_metrics(path), "detailedroute__route__drc_errors", path)
    if count < 0 or count != int(count):
        raise MeasurementError(f"{path}: {count} is not a count of violations")
    return int(count)


def check_against_metrics(worst, path, tolerance_ns=1e-3):
    """Refuse a corner report whose worst slacks differ from the final stage's own metrics."""
    metrics = read_metrics(path)
    for check in CHECKS:
        name = f"finish__timing__{check}__ws"
        expected = metric(metrics, name, path)
        slack, corner = worst[check]
        if abs(slack - expected) > tolerance_ns:
            raise MeasurementError(
                f"worst {check} slack {slack:.4f} ns ({corner}) differs from {name} = {expected:.4f} ns")


def hold_change(logs):
    """Worst hold slack after global routing and at the end, in ns.

    The hold repair runs on the estimated parasitics of global routing, so the hold margin of
    the flow must cover what the slack loses from there to the final extraction.
    """
    slacks = []
    for stage, name in (("5_1_grt.json", "globalroute__timing__hold__ws"),
                        ("6_report.json", "finish__timing__hold__ws")):
        path = f"{logs}/{stage}"
        slacks.append(metric(read_metrics(path), name, path))
    return tuple(slacks)


def _borrow_line(block, label, path, endpoint):
    found = [line for line in block if line.startswith(label)]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} '{label}' lines for {endpoint}")
    return _number(found[0][len(label):].strip(), f"{path}: {label} of {endpoint},")


def read_latch_margins(path, corners):
    """Time left to each latch's closing edge, in ns, from OpenSTA's paths into the latches.

    Each path of the report must name its endpoint and corner and carry the time borrowing
    lines, and the margin is the maximum time borrow less the actual one. Every corner named
    must hold the same endpoints, each once.
    """
    try:
        with open(path) as report:
            lines = report.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read the latch report {path}: {error}") from error

    # Split the report into paths
    blocks = []
    for number, line in enumerate(lines, 1):
        if line.startswith("Startpoint:"):
            blocks.append([])
        elif not blocks and line.strip():
            raise MeasurementError(f"{path}:{number}: text before the first path {line!r}")
        if blocks:
            blocks[-1].append(line)
    if not blocks:
        raise MeasurementError(f"{path}: no latch paths")

    # Read the endpoint, corner and borrowing of each path
    margins = {}
    for block in blocks:
        named = {}
        for key in ("Endpoint:", "Corner:"):
            found = [line[len(key):].strip() for line in block if line.startswith(key)]
            if len(found) != 1 or not found[0]:
                raise MeasurementError(f"{path}: a path with {len(found)} '{key}' lines")
            named[key] = found[0]
        endpoint, corner = named["Endpoint:"], named["Corner:"]
        if corner not in corners:
            raise MeasurementError(f"{path}: unexpected corner {corner}")
        most = _borrow_line(block, "max time borrow", path, endpoint)
        actual = _borrow_line(block, "actual time borrow", path, endpoint)
        if endpoint in margins.setdefault(corner, {}):
            raise MeasurementError(f"{path}: second path into {endpoint} at the {corner} corner")
        margins[corner][endpoint] = most - actual

    # Hold every corner to the same latches
    for corner in corners:
        if corner not in margins:
            raise MeasurementError(f"{path}: no latch paths at the {corner} corner")
    first = set(margins[corners[0]])
    for corner in corners[1:]:
        if set(margins[corner]) != first:
            raise MeasurementError(f"{path}: the {corners[0]} and {corner} corners reach different latches")
    return margins


def worst_latch_margin(margins):
    """Least margin over all corners and latches, with its corner and latch."""
    found = [(margin, corner, endpoint) for corner, latches in margins.items()
             for endpoint, margin in latches.items()]
    if not found:
        raise MeasurementError("no latch margin")
    return min(found)
