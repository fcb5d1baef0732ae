"""Reports of the co-simulated control in an ngspice log"""

import re

from . import MeasurementError

ANNOTATING = re.compile(r"^cut: annotating (\S+)\s*$")
WATCHING = re.compile(r"^cut: watching (\d+) nets from (-?[\d.]+) ns\s*$")
UNKNOWN = re.compile(r"^cut: unknown_event (\w+) ([xXzZ]) at (-?[\d.]+) ns\s*$")


def unknown_events(text):
    """Count the unknown or floating states that the wrapper saw on cut nets after release.

    The log must show the delays annotated and the watch started once, so that a run whose
    logic never started cannot read as zero events.
    """
    annotated = 0
    watching = 0
    events = []
    for line in text.splitlines():
        if "Icarus Shim" in line or "Icarus shim" in line:
            raise MeasurementError(f"the co-simulation reported: '{line.strip()}'")
        if not line.startswith("cut:"):
            continue
        if ANNOTATING.match(line):
            annotated += 1
        elif WATCHING.match(line):
            watching += 1
        elif UNKNOWN.match(line):
            events.append(UNKNOWN.match(line).groups())
        else:
            raise MeasurementError(f"unread line of the cut control: '{line.strip()}'")
    if annotated != 1:
        raise MeasurementError(f"the cut control's delays were annotated {annotated} times, expected once")
    if watching < 1:
        raise MeasurementError("the cut control never saw RESET_N released")
    return events
