#!/usr/bin/env python3
"""Loop phase margin"""

import sys

from measure import MeasurementError
from measure.cli import run
from measure.loop import phase_margin, tian_loop_gain, unity_crossings
from measure.wrdata import column, read_columns


def measure(path):
    # Read the two Tian runs
    columns = read_columns(path)
    frequency = columns[next(iter(columns))]
    runs = [column(columns, name, path) for name in ("vs_voltage", "iv_current")]
    if not all(isinstance(value, complex) for values in runs for value in values):
        raise MeasurementError(f"{path}: the Tian runs are not complex")
    print(f"loop: {len(frequency)} points from {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz")

    # Take the worst unity crossing
    gain = tian_loop_gain(*runs)
    crossings = unity_crossings(frequency, gain)
    margin, crossover = phase_margin(frequency, gain)
    print(f"loop: {len(crossings)} unity crossing(s)")
    return [("crossover_hz", crossover), ("pm_deg", margin)]


if __name__ == "__main__":
    sys.exit(run("loop_margin.py", measure, sys.argv[1:]))
