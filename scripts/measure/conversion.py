"""Counts, calibration and readings of the channel"""

import math
import re

from . import MeasurementError
from .fit import relative_line_fit, worst_relative_deviation

CLOCK_HZ = 2e6
PERIOD_S = 1 / CLOCK_HZ
OVR_ONLY = re.compile(r"^conversion flagged: ovf 0 ovr 1 count \d+\s*$")


def _fields(line, kind, count):
    fields = line.split()
    if len(fields) != count + 1:
        raise MeasurementError(f"{kind} line has {len(fields) - 1} fields, expected {count}: {line!r}")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise MeasurementError(f"garbled {kind} line: {line!r}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{kind} line holds a value that is not finite: {line!r}")
    return values


def read_model_output(text, over_range=False):
    """Return (points, probe) from the conversion bench's output.

    points holds (analyte current, count, electrode current) for each "point" line and probe
    is (transfers, window in s, electrode charge in C) or None. The bench must have
    printed "done", and a flagged conversion fails, except one with OVR alone when
    over_range is set.
    """
    points, probe = [], None
    finished = False
    for line in text.splitlines():
        word = line.split(maxsplit=1)[0] if line.strip() else ""
        if word == "point":
            current, count, electrode = _fields(line, "point", 3)
            if count != int(count):
                raise MeasurementError(f"count is not whole: {line!r}")
            points.append((current, int(count), electrode))
        elif word == "probe":
            if probe is not None:
                raise MeasurementError("the bench printed two probe lines")
            transfers, window, charge = _fields(line, "probe", 3)
            probe = (int(transfers), window, charge)
        elif word == "conversion":
            if not (over_range and OVR_ONLY.search(line)):
                raise MeasurementError(f"model bench: {line.strip()}")
        elif word == "done":
            finished = True
    if not finished:
        raise MeasurementError("the model bench did not finish")
    return points, probe


def calibration(points):
    """Fit count against inverse electrode current, minimising relative error.

    Returns (charge per conversion in C, delay in counts, worst relative error, residuals),
    with each residual the count's relative deviation from the line.
    """
    if len(points) < 3:
        raise MeasurementError(f"a calibration needs at least 3 points, got {len(points)}")
    if any(electrode <= 0 or count <= 0 for _, count, electrode in points):
        raise MeasurementError("a point has no positive count or electrode current")
    inverse = [1.0 / electrode for _, _, electrode in points]
    counts = [count for _, count, _ in points]
    delay, slope = relative_line_fit(inverse, counts)
    worst, _ = worst_relative_deviation(inverse, counts, delay, slope)
    residuals = [(count - (delay + slope * x)) / count for x, count in zip(inverse, counts)]
    return slope / CLOCK_HZ, delay, worst, residuals


def average_reading(transfers, window_s, charge_c, delay_counts):
    """Mean current read over a window of whole probe periods: total charge over elapsed time.

    Each conversion moves charge_c, and the reset of each (delay_counts clocks from the
    calibration) is time in which no charge is counted, so it is taken off the window.
    """
    if transfers < 1:
        raise MeasurementError("no conversion ended in the probe window")
    counted_s = window_s - transfers * delay_counts * PERIOD_S
    if counted_s <= 0:
        raise MeasurementError("the probe window is shorter than the reset time of its conversions")
    return transfers * charge_c / counted_s


def relative_error_pct(reading, reference):
    if reference == 0:
        raise MeasurementError("the reference current is zero")
    return abs(reading - reference) / abs(reference) * 100


def channel_count(release_s, assertion_s, period_s=PERIOD_S):
    """Clock periods from RST_B's release to its next assertion, plus the reset clock."""
    periods = (assertion_s - release_s) / period_s
    if periods < 1:
        raise MeasurementError("RST_B was asserted before it was released")
    if abs(periods - round(periods)) > 0.25:
        raise MeasurementError(f"RST_B edges are {periods:.3f} periods apart, not on clock edges")
    return round(periods) + 1


def register_count(value, bits=15):
    """Return COUNT as a whole number from the word that a deck read off the output pins."""
    if not math.isfinite(value) or abs(value - round(value)) > 1e-6:
        raise MeasurementError(f"COUNT read as {value!r}, not a whole word")
    if not 0 <= round(value) < 2 ** bits:
        raise MeasurementError(f"COUNT read as {value:g}, outside {bits} bits")
    return round(value)
