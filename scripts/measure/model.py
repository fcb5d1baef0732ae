"""Model parameters from block figures"""

from . import MeasurementError
from .fit import relative_line_fit


def ramp_average(levels, values):
    """Mean of values over evenly spaced levels, by the trapezoid rule."""
    if len(levels) != len(values) or len(levels) < 2:
        raise MeasurementError("a ramp average needs two or more levels, each with a value")
    steps = [b - a for a, b in zip(levels, levels[1:])]
    if any(step <= 0 for step in steps):
        raise MeasurementError("levels must rise")
    area = sum(step * (a + b) / 2 for step, a, b in zip(steps, values, values[1:]))
    return area / (levels[-1] - levels[0])


def capacitance(levels, values):
    """Charge per volt of Z over the ramp, from small-signal capacitances."""
    if any(value <= 0 for value in values):
        raise MeasurementError("a capacitance of Z is not positive; the AC current has the wrong sign")
    return ramp_average(levels, values)


def conveyor_line(ix, iz, leakage):
    """Return (gain, offset) of Iz against Ix, with Z's own leakage taken out of the offset.

    The line minimises relative error, as the calibration does. Currents are anodic
    electrode current and current drawn out of Z, both positive.
    """
    if any(value <= 0 for value in ix) or any(value <= 0 for value in iz):
        raise MeasurementError("a conveyor current is not positive; check the ammeter signs")
    offset, gain = relative_line_fit(ix, iz)
    return gain, offset - leakage


def reset_level(early_v, late_v, early_s, late_s):
    """Z extrapolated back to the instant the switch opens, from two points on the ramp.

    The times are counted from that instant. The line takes in the charge that the
    switch edge and the loop's recovery put on Z, so the ramp starts from this level.
    """
    if not 0 < early_s < late_s:
        raise MeasurementError("the ramp points must follow the opening in order")
    if late_v >= early_v:
        raise MeasurementError("Z does not fall after the switch opens")
    slope = (late_v - early_v) / (late_s - early_s)
    return early_v - slope * early_s


def reset_kick(currents_a, starts_v, capacitance_f):
    """Return (reset level, recovery time) from the ramp's start at two or more currents.

    Each start is Z extrapolated back to the opening at a current drawn out of Z. The
    current-free part of the start is the reset level. The part that grows with the current
    is the charge of the loop's recovery from the closing edge, given as the time of the
    current that it stands for, positive when the recovery draws less than the current.
    """
    if len(currents_a) != len(starts_v) or len(currents_a) < 2:
        raise MeasurementError("a reset kick needs two or more currents, each with a start")
    if capacitance_f <= 0:
        raise MeasurementError("the capacitance of Z is not positive")
    if any(current <= 0 for current in currents_a):
        raise MeasurementError("a current out of Z is not positive")
    mean_i = sum(currents_a) / len(currents_a)
    mean_v = sum(starts_v) / len(starts_v)
    spread = sum((current - mean_i) ** 2 for current in currents_a)
    if spread < (1e-3 * mean_i) ** 2:
        raise MeasurementError("the reset runs need two different currents")
    slope = sum((i - mean_i) * (v - mean_v) for i, v in zip(currents_a, starts_v)) / spread
    return mean_v - slope * mean_i, slope * capacitance_f


def decision_delay(fire_s, edge_s, period_s):
    """Delay from the clock's rising edge to FIRE, which must come within the high phase."""
    delay = fire_s - edge_s
    if not 0 < delay < period_s / 2:
        raise MeasurementError(f"FIRE follows its clock edge by {delay * 1e9:.1f} ns, outside the high phase")
    return delay
