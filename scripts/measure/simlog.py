"""Figures printed by a simulator log."""

import re

from . import MeasurementError


def read_figure(text, name):
    """Return the one integer that a log prints as 'name = N'."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"^\s*{re.escape(name)}\s*=", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", line)
        if not match:
            raise MeasurementError(f"garbled line '{line.strip()}'")
        values.append(int(match.group(1)))
    if not values:
        raise MeasurementError(f"no '{name} =' line in the log")
    if len(values) > 1:
        raise MeasurementError(f"'{name} =' printed {len(values)} times")
    return values[0]
