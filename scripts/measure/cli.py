"""Command-line frame of the bench post scripts."""

import sys

from . import MeasurementError
from .wrdata import bench_path


def run(name, measure, arguments):
    """Call measure(path) on the one data file named, and print its figures.

    measure returns (name, value) pairs. Any MeasurementError ends the script with
    exit status 1 and no figure, so a bench whose data is missing or garbled fails.
    """
    if len(arguments) != 1:
        print(f"usage: {name} DATAFILE", file=sys.stderr)
        return 2
    path = bench_path(arguments[0])
    try:
        figures = measure(path)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0


def guarded(name, main):
    """Return main()'s exit status, or 1 after printing a MeasurementError, so that no figure follows it."""
    try:
        return main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
