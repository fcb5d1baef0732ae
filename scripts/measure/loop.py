"""Phase margin from a complex loop gain."""

import cmath
import math

from . import MeasurementError


def tian_loop_gain(series_voltage, shunt_current):
    """Loop gain from the two runs of Tian's method.

    series_voltage is the voltage at the sense side of the break (XS) with 1 V in
    the series source, and shunt_current the current through the series source,
    from X to XS, with 1 A in the shunt source. Middlebrook's identity
    1/(1+T) = 1/(1+Tv) + 1/(1+Ti) then reduces to T = 1/(v + i) - 1.
    """
    if len(series_voltage) != len(shunt_current):
        raise MeasurementError("the two Tian runs differ in length")
    gain = []
    for voltage, current in zip(series_voltage, shunt_current):
        total = voltage + current
        if total == 0:
            raise MeasurementError("the Tian runs sum to zero")
        gain.append(1.0 / total - 1.0)
    return gain


def unwrapped_phase_deg(values):
    """Phase in degrees, continuous from the first point."""
    phases = []
    previous = None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase - previous > 180.0:
                phase -= 360.0
            while phase - previous < -180.0:
                phase += 360.0
        phases.append(phase)
        previous = phase
    return phases


def unity_crossings(frequency, gain):
    """Every crossing of |T| = 1 as (frequency, phase margin in degrees).

    T is the loop gain with the sign of a negative-feedback loop, real and
    positive at low frequency (or an integrator there). The margin is 180 degrees plus its phase,
    interpolated in log frequency and log magnitude.
    """
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasurementError("loop gain needs two or more points of frequency and gain")
    if any(f <= 0 for f in frequency) or any(abs(t) == 0 for t in gain):
        raise MeasurementError("loop gain has a zero frequency or a zero magnitude")
    # An integrator starts at -90 degrees, an inverted loop near +90 or 180
    start = math.degrees(cmath.phase(gain[0]))
    if not -135.0 < start < 45.0:
        raise MeasurementError(
            f"loop gain starts at phase {start:.1f} deg, so its sign is not that of negative feedback")

    phase = unwrapped_phase_deg(gain)
    level = [math.log10(abs(t)) for t in gain]
    crossings = []
    for index in range(len(gain) - 1):
        a, b = level[index], level[index + 1]
        if (a > 0) == (b > 0) or a == b:
            continue
        share = a / (a - b)
        log_f = math.log10(frequency[index]) + share * (
            math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((10.0 ** log_f, 180.0 + crossing_phase))
    return crossings


def phase_margin(frequency, gain):
    """Return (worst margin in degrees, its frequency) over all unity crossings."""
    crossings = unity_crossings(frequency, gain)
    if not crossings:
        raise MeasurementError("|T| never crosses 1 in the swept range")
    frequency_at, margin = min(crossings, key=lambda crossing: crossing[1])
    return margin, frequency_at
