"""Relative line fit"""

import pytest

from measure import MeasurementError
from measure.fit import relative_line_fit, worst_relative_deviation

CLOCK_HZ = 2e6
CHARGE_C = 10e-12
DELAY_COUNTS = 2.0


def currents(points=25):
    return [1e-9 * 100 ** (k / (points - 1)) for k in range(points)]


def ordinary_line_fit(x, y):
    mean_x = sum(x) / len(x)
    mean_y = sum(y) / len(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    return mean_y - slope * mean_x, slope


def test_exact_line_gives_its_coefficients():
    x = [1.0, 2.0, 5.0, 10.0]
    y = [3.0 - 2.0 * a for a in x]
    intercept, slope = relative_line_fit(x, y)
    assert intercept == pytest.approx(3.0, rel=1e-9)
    assert slope == pytest.approx(-2.0, rel=1e-9)
    worst, _ = worst_relative_deviation(x, y, intercept, slope)
    assert worst < 1e-12


def test_count_line_gives_charge_and_delay():
    current = currents()
    counts = [CLOCK_HZ * CHARGE_C / i + DELAY_COUNTS for i in current]
    inverse = [1.0 / i for i in current]
    delay, slope = relative_line_fit(inverse, counts)
    assert slope / CLOCK_HZ == pytest.approx(CHARGE_C, rel=1e-9)
    assert delay == pytest.approx(DELAY_COUNTS, rel=1e-6)


def test_offset_current_costs_little_with_relative_weights():
    # 10 pA of offset current, as leakage and Rct together could give
    current = currents()
    counts = [CLOCK_HZ * CHARGE_C / (i + 10e-12) + DELAY_COUNTS for i in current]
    inverse = [1.0 / i for i in current]
    worst, _ = worst_relative_deviation(inverse, counts, *relative_line_fit(inverse, counts))
    assert 0.5e-2 < worst < 0.8e-2

    # An ordinary least-squares line is pulled by the 20,000-count points
    ordinary, _ = worst_relative_deviation(inverse, counts, *ordinary_line_fit(inverse, counts))
    assert ordinary > 4e-2


def test_worst_point_is_found_in_either_order():
    x = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    y = [10.0 + a for a in x]
    y[1] *= 1.01
    y[4] *= 1.03
    forward = worst_relative_deviation(x, y, 10.0, 1.0)
    backward = worst_relative_deviation(x[::-1], y[::-1], 10.0, 1.0)
    assert forward[0] == pytest.approx(0.03 / 1.03, rel=1e-9)
    assert backward[0] == pytest.approx(0.03 / 1.03, rel=1e-9)
    assert x[forward[1]] == 5.0
    assert x[::-1][backward[1]] == 5.0


@pytest.mark.parametrize("x, y", [
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, 0.0, 3.0]),
    ([2.0, 2.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
])
def test_unusable_data_fails(x, y):
    with pytest.raises(MeasurementError):
        relative_line_fit(x, y)
