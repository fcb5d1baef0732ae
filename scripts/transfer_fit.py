#!/usr/bin/env python3
"""Conveyor transfer fit"""

import sys

from measure import MeasurementError
from measure.fit import relative_line_fit, worst_relative_deviation
from measure.wrdata import bench_path, column, read_columns


def main(arguments):
    if len(arguments) != 1:
        print("usage: transfer_fit.py DATAFILE", file=sys.stderr)
        return 2
    path = bench_path(arguments[0])
    try:
        # Read electrode and capacitor currents
        columns = read_columns(path)
        ix = column(columns, "ix", path)
        iz = column(columns, "iz", path)
        print(f"transfer: {len(ix)} points from {min(ix):.3g} A to {max(ix):.3g} A")

        # Fit gain and offset, then take the worst point
        offset, gain = relative_line_fit(ix, iz)
        worst, where = worst_relative_deviation(ix, iz, offset, gain)
    except MeasurementError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    print(f"transfer_gain = {gain:.6f}")
    print(f"transfer_offset_pa = {offset * 1e12:.3f}")
    print(f"transfer_worst_na = {ix[where] * 1e9:.4g}")
    print(f"error_pct = {worst * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
