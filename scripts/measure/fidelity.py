"""Logic levels and edges of two runs of the channel"""

import bisect
import re

from . import MeasurementError

DIRECTIONS = ("into_logic", "out_of_logic")
NODE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def read_cut_nets(text, source="cut nets"):
    """Return [(direction, node)] from the cut's listing, one net a line, '#' starting a comment."""
    nets = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        fields = body.split()
        if len(fields) != 2 or fields[0] not in DIRECTIONS or not NODE.match(fields[1]):
            raise MeasurementError(f"{source}:{number}: garbled line '{line.strip()}'")
        nets.append((fields[0], fields[1]))
    if not nets:
        raise MeasurementError(f"{source} lists no net")
    nodes = [node for _, node in nets]
    repeated = sorted({node for node in nodes if nodes.count(node) > 1})
    if repeated:
        raise MeasurementError(f"{source} lists {', '.join(repeated)} more than once")
    return nets


def check_series(time, values, name="waveform"):
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError(f"{name} needs two or more points, as many as its time")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"the time of {name} does not rise at every point")


def value_at(time, values, moment):
    """Linear interpolation of values at moment, which must lie within the run."""
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    k = bisect.bisect_left(time, moment)
    if time[k] == moment:
        return values[k]
    fraction = (moment - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + fraction * (values[k] - values[k - 1])


def crossings(time, values, level):
    """Every crossing of level as (time, 'rise' or 'fall'), interpolated between points.

    A point that sits on the level counts with the side that it leaves for.
    """
    check_series(time, values)
    found = []
    above = values[0] > level
    for k in range(1, len(time)):
        now = values[k] > level
        if now == above:
            continue
        fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
        found.append((time[k - 1] + fraction * (time[k] - time[k - 1]), "rise" if now else "fall"))
        above = now
    return found


def sample_times(clock_time, clock, level, start, stop, delay):
    """delay after each clock edge, rising and falling, from start, while the sample lies before stop."""
    if delay <= 0:
        raise MeasurementError(f"a sample delay of {delay:.3g} s does not follow its edge")
    times = [moment + delay for moment, _ in crossings(clock_time, clock, level) if moment >= start]
    times = [moment for moment in times if moment <= stop]
    if not times:
        raise MeasurementError(f"no clock edge between {start:.4g} and {stop:.4g} s")
    return times


def mismatches(first, second, names, times, level):
    """Samples at which the two runs read a signal at different logic levels.

    first and second map a name to (time, values). Returns [(name, time, first high, second high)].
    """
    found = []
    for name in names:
        for run in (first, second):
            if name not in run:
                raise MeasurementError(f"a run holds no waveform of {name}")
            check_series(*run[name], name)
        for moment in times:
            high_first = value_at(*first[name], moment) > level
            high_second = value_at(*second[name], moment) > level
            if high_first != high_second:
                found.append((name, moment, high_first, high_second))
    return found


def edge_differences(first, second):
    """Time of each edge of second less that of first, in order.

    Both lists hold (time, direction). Unequal counts or directions are a disagreement that
    no time difference can describe, so they fail.
    """
    if len(first) != len(second):
        raise MeasurementError(f"the runs have {len(first)} and {len(second)} edges")
    if not first:
        raise MeasurementError("neither run has an edge")
    differences = []
    for number, ((time_first, way_first), (time_second, way_second)) in enumerate(zip(first, second), start=1):
        if way_first != way_second:
            raise MeasurementError(f"edge {number} is a {way_first} in one run and a {way_second} in the other")
        differences.append(time_second - time_first)
    return differences


def worst(differences):
    """The difference of largest magnitude, returned as that magnitude."""
    if not differences:
        raise MeasurementError("no difference to judge")
    return max(abs(difference) for difference in differences)


def steps(time, values, moments, before, after):
    """Step of a node at each moment: its value after the moment less its value before it.

    The two reads bracket the edge closely, so that a slow ramp of the node adds little.
    """
    if before <= 0 or after <= 0:
        raise MeasurementError(f"reads {before:.3g} s before and {after:.3g} s after an edge do not bracket it")
    check_series(time, values)
    return [value_at(time, values, moment + after) - value_at(time, values, moment - before)
            for moment in moments]
