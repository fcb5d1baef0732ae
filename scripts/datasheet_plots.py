#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import MeasurementError  # noqa: E402
from measure.loop import tian_loop_gain, unwrapped_phase_deg  # noqa: E402
from measure.wrdata import column, read_columns  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def save(figure, axes, out):
    """Grid every panel, then write the figure as a small PNG."""
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {out}")


def loop_curve(path):
    """Return frequency, |T| in dB and phase margin curve (180 + phase) of one loop run."""
    columns = read_columns(path)
    frequency = columns[next(iter(columns))]
    gain = tian_loop_gain(column(columns, "vs_voltage", path), column(columns, "iv_current", path))
    magnitude = [20.0 * math.log10(abs(value)) for value in gain]
    phase = unwrapped_phase_deg(gain)
    return frequency, magnitude, phase


def plot_loop(runs, vset, out):
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 4.6), sharex="col")
    for column_index, current in enumerate(("1e-09", "1e-07")):
        for corner in CORNERS:
            path = runs / f"{corner}_iin_{current}_vset_{vset}" / "loop.dat"
            frequency, magnitude, phase = loop_curve(path)
            axes[0][column_index].semilogx(frequency, magnitude, color=COLOURS[corner], label=corner)
            axes[1][column_index].semilogx(frequency, phase, color=COLOURS[corner], label=corner)
        nano = float(current) * 1e9
        axes[0][column_index].set_title(f"{nano:g} nA, VSET {vset} V")
        axes[0][column_index].axhline(0.0, color="grey", linewidth=0.6)
        axes[1][column_index].axhline(-180.0, color="grey", linewidth=0.6)
        axes[1][column_index].set_xlabel("Frequency (Hz)")
    axes[0][0].set_ylabel("Loop gain (dB)")
    axes[1][0].set_ylabel("Phase (deg)")
    axes[0][0].legend(fontsize=7)
    save(figure, [axis for row in axes for axis in row], out)


def read_points(path):
    """Return (current, count, residual) rows of one model run's points file."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path} holds no points")
    try:
        return [(float(row["electrode_a"]), float(row["count"]), float(row["residual_pct"])) for row in rows]
    except (KeyError, ValueError, TypeError) as error:
        raise MeasurementError(f"{path}: unreadable point ({error})") from error


def plot_count(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        points = read_points(runs / corner / "linearity.csv")
        current = [point[0] * 1e9 for point in points]
        top.loglog(current, [point[1] for point in points], "o-", markersize=3,
                   color=COLOURS[corner], label=corner)
        bottom.semilogx(current, [point[2] for point in points], "o-", markersize=3,
                        color=COLOURS[corner], label=corner)
    top.set_ylabel("Count per conversion")
    bottom.set_ylabel("Reading error (%)")
    bottom.set_xlabel("Electrode current (nA)")
    for limit in (-1.0, 1.0):
        bottom.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
    top.legend(fontsize=7)
    save(figure, (top, bottom), out)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", type=pathlib.Path, required=True, help="folder of the loop runs")
    parser.add_argument("--model", type=pathlib.Path, required=True, help="folder of the model runs")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    parser.add_argument("--vset", default="0.6")
    options = parser.parse_args(arguments)

    try:
        plot_loop(options.loop, options.vset, options.out / "loop_gain.png")
        plot_count(options.model, options.out / "count_vs_current.png")
    except MeasurementError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
