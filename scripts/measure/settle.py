"""Step response of a settling node."""

from . import MeasurementError


def check_series(time, values):
    if len(time) != len(values) or len(time) < 3:
        raise MeasurementError("a waveform needs three or more points, as many as its time")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError("time does not rise at every point")


def step_time(time, drive):
    """Time at which drive first crosses half of its whole change, interpolated."""
    check_series(time, drive)
    change = drive[-1] - drive[0]
    if abs(change) < 1e-6:
        raise MeasurementError(f"the drive moves by {change:.3g} only, so it has no step")
    progress = [(value - drive[0]) / change for value in drive]
    for k in range(1, len(time)):
        if progress[k] >= 0.5:
            fraction = (0.5 - progress[k - 1]) / (progress[k] - progress[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    raise MeasurementError("the drive never reaches half of its change")


def value_at(time, values, moment):
    """Linear interpolation of values at moment."""
    check_series(time, values)
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.3g} s lies outside the run")
    for k in range(1, len(time)):
        if time[k] >= moment:
            fraction = (moment - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    return values[-1]


def last_stretch(time, fraction, start):
    """Index of the first point of the last fraction of the run after start."""
    begin = time[-1] - fraction * (time[-1] - start)
    first = next(k for k, moment in enumerate(time) if moment >= begin)
    if len(time) - first < 2:
        raise MeasurementError("the last stretch holds fewer than two points")
    return first


def mean_over(time, values, first):
    """Time-weighted mean from index first to the end; ngspice's steps are uneven."""
    area = 0.0
    for k in range(first, len(time) - 1):
        area += 0.5 * (values[k] + values[k + 1]) * (time[k + 1] - time[k])
    return area / (time[-1] - time[first])


def peak_to_peak(values, first):
    stretch = values[first:]
    return max(stretch) - min(stretch)


def overshoot(time, values, start, final):
    """Worst excursion past final after start, positive when it goes beyond in the step's direction."""
    check_series(time, values)
    after = [k for k, moment in enumerate(time) if moment >= start]
    if not after:
        raise MeasurementError("no point after the step")
    direction = 1.0 if final >= values[after[0]] else -1.0
    return max(direction * (values[k] - final) for k in after)


def settle_time(time, values, start, final, band):
    """Time from start until values stay within band of final, interpolated at the band edge."""
    check_series(time, values)
    if abs(values[-1] - final) > band:
        raise MeasurementError(f"the last point is {values[-1] - final:.3g} from the final value, "
                               f"outside the band of {band:.3g}")
    outside = [k for k, moment in enumerate(time)
               if moment >= start and abs(values[k] - final) > band]
    if not outside:
        return 0.0

    # Interpolate where the last excursion re-enters the band
    k = outside[-1]
    edge = final + band if values[k] > final else final - band
    fraction = (values[k] - edge) / (values[k] - values[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k]) - start


def quiet_after(time, values, start, window, swing):
    """Time from start after which values move by less than swing within every window.

    The run after start is cut into consecutive windows. The result is the end of the last
    window whose peak-to-peak reaches swing, or 0 when none does.
    """
    check_series(time, values)
    if window <= 0 or swing <= 0:
        raise MeasurementError("the window and the swing must be positive")
    low, high = {}, {}
    for moment, value in zip(time, values):
        if moment < start:
            continue
        index = int((moment - start) / window)
        low[index] = min(low.get(index, value), value)
        high[index] = max(high.get(index, value), value)
    loud = [index for index in low if high[index] - low[index] >= swing]
    return (max(loud) + 1) * window if loud else 0.0


def windows(time, start, window):
    """Index ranges of consecutive windows of the run after start."""
    groups = {}
    for k, moment in enumerate(time):
        if moment >= start:
            groups.setdefault(int((moment - start) / window), []).append(k)
    return [(members[0], members[-1] + 1) for _, members in sorted(groups.items())]


def largest_ripple(time, values, start, window):
    """Largest peak-to-peak about a straight line fitted in each window after start.

    The line takes out the slow approach, so the figure is the ringing on top of it.
    """
    check_series(time, values)
    largest = 0.0
    for first, end in windows(time, start, window):
        if end - first < 3:
            continue
        span, part = time[first:end], values[first:end]
        mean_time = sum(span) / len(span)
        mean_value = sum(part) / len(part)
        spread = sum((moment - mean_time) ** 2 for moment in span)
        slope = sum((moment - mean_time) * (value - mean_value)
                    for moment, value in zip(span, part)) / spread
        residual = [value - mean_value - slope * (moment - mean_time) for moment, value in zip(span, part)]
        largest = max(largest, max(residual) - min(residual))
    return largest
