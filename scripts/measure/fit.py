"""Straight-line fits that minimise relative error."""

from . import MeasurementError


def relative_line_fit(x, y):
    """Fit y = intercept + slope * x with weights 1/y^2.

    The weights make every point's relative error count alike, so points with
    large y (20,000 counts, or 100 nA) do not pull the line away from the small ones.
    """
    if len(x) != len(y):
        raise MeasurementError("x and y differ in length")
    if len(x) < 3:
        raise MeasurementError(f"a line needs at least 3 points, got {len(x)}")
    if any(value == 0 for value in y):
        raise MeasurementError("a point with y = 0 has no relative error")

    weights = [1.0 / (value * value) for value in y]
    total = sum(weights)
    mean_x = sum(w * a for w, a in zip(weights, x)) / total
    mean_y = sum(w * b for w, b in zip(weights, y)) / total
    spread = sum(w * (a - mean_x) ** 2 for w, a in zip(weights, x))
    if spread == 0:
        raise MeasurementError("all x values are equal")
    slope = sum(w * (a - mean_x) * (b - mean_y) for w, a, b in zip(weights, x, y)) / spread
    intercept = mean_y - slope * mean_x
    return intercept, slope


def worst_relative_deviation(x, y, intercept, slope):
    """Return (largest |y - line| / |y|, its index)."""
    worst, where = -1.0, -1
    for index, (a, b) in enumerate(zip(x, y)):
        deviation = abs(b - (intercept + slope * a)) / abs(b)
        if deviation > worst:
            worst, where = deviation, index
    return worst, where
