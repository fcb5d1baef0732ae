#!/usr/bin/env python3
"""Model linearity and AC reading"""

import argparse
import csv
import sys

from extraction import icarus
from extraction.blocks import extract, plusargs, print_parameters
from extraction.runner import corner_paths
from measure import MeasurementError
from measure.conversion import average_reading, calibration, read_model_output, relative_error_pct

POINTS = 21
PROBE_CURRENT_A = 20e-9
PROBE_V = 0.01
PROBE_HZ = 10.0
PROBE_PERIODS = 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--last-na", type=float, default=100.0, help="top of the sweep, nA")
    parser.add_argument("--over-range", action="store_true", help="keep points that OVR flags")
    args = parser.parse_args()

    # Extract the block figures at this corner
    _, _, folder = corner_paths()
    parameters = extract()
    print_parameters(parameters)
    model_arguments = plusargs(parameters)

    # Run the sweep and the probe side by side
    work = folder / "model"
    image = icarus.compile_model(work)
    sweep = icarus.start(image, model_arguments + [f"+points={POINTS}", "+first_a=1e-9", f"+last_a={args.last_na * 1e-9:g}",
                                                   "+conversions=2"], work)
    probe = icarus.start(image, model_arguments + ["+probe", f"+first_a={PROBE_CURRENT_A:g}",
                                                   f"+probe_v={PROBE_V:g}", f"+probe_hz={PROBE_HZ:g}",
                                                   f"+periods={PROBE_PERIODS}"], work)
    points, _ = read_model_output(icarus.finish(sweep, work / "sweep.log"), args.over_range)
    _, probe_result = read_model_output(icarus.finish(probe, work / "probe.log"))
    if len(points) != POINTS:
        raise MeasurementError(f"the sweep gave {len(points)} points, expected {POINTS}")
    if probe_result is None:
        raise MeasurementError("the probe run printed no result")

    # Fit the calibration line and write the points
    charge_c, delay, worst, residuals = calibration(points)
    table = folder / "linearity.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["electrode_a", "count", "residual_pct"])
        for (_, count, electrode), residual in zip(points, residuals):
            writer.writerow([f"{electrode:.6e}", count, f"{residual * 100:.5f}"])
    print(f"model: {len(points)} points written to {table}")

    # Read the average current over whole probe periods
    transfers, window_s, electrode_c = probe_result
    mean_a = electrode_c / window_s
    reading_a = average_reading(transfers, window_s, charge_c, delay)
    print(f"model: {transfers} conversions in {window_s:g} s read {reading_a * 1e9:.4f} nA "
          f"against {mean_a * 1e9:.4f} nA")

    print(f"charge_pc = {charge_c * 1e12:.6g}")
    print(f"delay_counts = {delay:.6g}")
    print(f"count_1na = {points[0][1]}")
    print(f"count_{args.last_na:g}na = {points[-1][1]}")
    print(f"linearity_pct = {worst * 100:.6g}")
    print(f"ac_reading_na = {reading_a * 1e9:.6g}")
    print(f"ac_mean_na = {mean_a * 1e9:.6g}")
    print(f"ac_error_pct = {relative_error_pct(reading_a, mean_a):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
