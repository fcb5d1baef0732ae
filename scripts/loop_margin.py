#!/usr/bin/env python3
"""Loop phase margin"""

import sys

from measure import MeasurementError
from measure.loop import phase_margin, tian_loop_gain, unity_crossings
from measure.wrdata import bench_path, column, read_columns


def main(arguments):
    if len(arguments) != 1:
        print("usage: loop_margin.py DATAFILE", file=sys.stderr)
        return 2
    path = bench_path(arguments[0])
    try:
        # Read the loop gain
        columns = read_columns(path)
        names = list(columns)
        frequency = columns[names[0]]
        runs = [column(columns, name, path) for name in ("vs_voltage", "iv_current")]
        if not all(isinstance(value, complex) for run in runs for value in run):
            raise MeasurementError(f"{path}: the Tian runs are not complex")
        gain = tian_loop_gain(*runs)
        print(f"loop: {len(gain)} points from {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz")

        # Take the worst unity crossing
        crossings = unity_crossings(frequency, gain)
        margin, crossover = phase_margin(frequency, gain)
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"loop: {len(crossings)} unity crossing(s)")
    print(f"crossover_hz = {crossover:.6g}")
    print(f"pm_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
