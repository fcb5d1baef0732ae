#!/usr/bin/env python3
"""Conveyor transfer fit"""

import sys

from measure.cli import run
from measure.fit import relative_line_fit, worst_relative_deviation
from measure.wrdata import column, read_columns


def measure(path):
    # Read electrode and capacitor currents
    columns = read_columns(path)
    ix = column(columns, "ix", path)
    iz = column(columns, "iz", path)
    print(f"transfer: {len(ix)} points from {min(ix):.3g} A to {max(ix):.3g} A")

    # Fit gain and offset, then take the worst point
    offset, gain = relative_line_fit(ix, iz)
    worst, where = worst_relative_deviation(ix, iz, offset, gain)
    return [
        ("transfer_gain", gain),
        ("transfer_offset_pa", offset * 1e12),
        ("transfer_worst_na", ix[where] * 1e9),
        ("error_pct", worst * 100),
    ]


if __name__ == "__main__":
    sys.exit(run("transfer_fit.py", measure, sys.argv[1:]))
