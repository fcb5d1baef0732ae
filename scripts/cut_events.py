#!/usr/bin/env python3
"""Unknown states on the cut control's nets"""

import pathlib
import sys

from measure import MeasurementError
from measure.cosim import unknown_events
from measure.wrdata import bench_path


def main(arguments):
    if len(arguments) != 1:
        print("usage: cut_events.py LOG", file=sys.stderr)
        return 2
    path = pathlib.Path(bench_path(arguments[0]))
    try:
        text = path.read_text()
        events = unknown_events(text)
    except OSError as error:
        print(f"cut_events.py: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"cut_events.py: {path}: {error}", file=sys.stderr)
        return 1

    # list the first few events
    for net, state, time_ns in events[:10]:
        print(f"cut_events.py: {net} went {state} at {time_ns} ns")
    print(f"unknown_events = {len(events)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
