"""Phase margin"""

import math

import pytest

from measure import MeasurementError
from measure.loop import phase_margin, unity_crossings


def sweep(points_per_decade=40, start=1.0, stop=1e8):
    decades = math.log10(stop / start)
    count = int(decades * points_per_decade) + 1
    return [start * 10 ** (k / points_per_decade) for k in range(count)]


def integrator_with_pole(crossover_hz, pole_hz, dc_pole_hz=0.1):
    """A two-pole loop whose crossover and margin are known in closed form."""
    frequency = sweep()

    def shape(f):
        return 1.0 / ((1 + 1j * f / dc_pole_hz) * (1 + 1j * f / pole_hz))

    scale = 1.0 / abs(shape(crossover_hz))
    return frequency, [scale * shape(f) for f in frequency]


def test_margin_of_a_known_loop():
    # Crossover at the second pole leaves 45 degrees
    frequency, gain = integrator_with_pole(1e4, 1e4)
    margin, crossover = phase_margin(frequency, gain)
    expected = 180.0 - math.degrees(math.atan(1e4 / 0.1)) - 45.0
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(1e4, rel=0.02)


def test_margin_with_distant_pole():
    frequency, gain = integrator_with_pole(1e3, 1e5)
    margin, _ = phase_margin(frequency, gain)
    assert margin == pytest.approx(90.0 - math.degrees(math.atan(0.01)), abs=0.3)


def test_positive_feedback_sign_fails():
    frequency, gain = integrator_with_pole(1e4, 1e5)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, [-value for value in gain])


def polar(magnitude, degrees):
    return magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


@pytest.mark.parametrize("first_phase, last_phase, expected", [
    (-160.0, -100.0, 20.0),
    (-100.0, -160.0, 20.0),
])
def test_worst_crossing_is_taken_in_either_order(first_phase, last_phase, expected):
    # |T| falls below 1, rises above it and falls again: three crossings
    frequency = [1.0, 10.0, 100.0, 1000.0, 10000.0, 100000.0]
    gain = [
        polar(10.0, 0.0),
        polar(10.0, first_phase),
        polar(0.1, first_phase),
        polar(10.0, -120.0),
        polar(10.0, last_phase),
        polar(0.1, last_phase),
    ]
    crossings = unity_crossings(frequency, gain)
    assert len(crossings) == 3
    margin, crossover = phase_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=1e-6)
    assert crossover == pytest.approx(min(crossings, key=lambda c: c[1])[0])


def test_no_crossing_fails():
    frequency = [1.0, 10.0, 100.0]
    gain = [0.5 + 0j, 0.4 - 0.1j, 0.3 - 0.2j]
    with pytest.raises(MeasurementError):
        phase_margin(frequency, gain)


def test_short_or_empty_sweep_fails():
    with pytest.raises(MeasurementError):
        phase_margin([1.0], [2.0 + 0j])
    with pytest.raises(MeasurementError):
        phase_margin([1.0, 0.0], [2.0 + 0j, 0.5 + 0j])
