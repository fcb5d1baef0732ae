#!/usr/bin/env python3
"""Power-up settling of the electrode"""

import sys

from measure import MeasurementError
from measure.settle import (check_series, largest_ripple, last_stretch, mean_over, overshoot,
                            peak_to_peak, quiet_after, settle_time, step_time, value_at)
from measure.cli import run
from measure.wrdata import column, read_columns

BAND = 1e-3
STRETCH = 0.1

# The loop rings at 1 to 3 MHz at large currents, so a 2 us window holds a few periods. The
# ripple skips the first 5 us, where G slews up and the step itself would read as ringing.
RING_WINDOW = 2e-6
RING_SWING = 10e-3
RING_SKIP = 5e-6


def measure(path):
    # Read the run and find the VSET step
    columns = read_columns(path)
    time = columns[next(iter(columns))]
    waves = {name: column(columns, name, path) for name in ("vset_v", "we_v", "g_v", "z_v")}
    for values in waves.values():
        check_series(time, values)
    start = step_time(time, waves["vset_v"])
    print(f"powerup: {len(time)} points, VSET steps at {start * 1e6:.2f} us, run ends at "
          f"{time[-1] * 1e3:.3f} ms")

    # Take the final values and the ripple over the last stretch
    first = last_stretch(time, STRETCH, start)
    we = waves["we_v"]
    final = mean_over(time, we, first)
    figures = [("we_start_mv", 1000 * value_at(time, we, start)), ("we_final_v", final)]
    for name in ("we", "g", "z"):
        ripple = 1000 * peak_to_peak(waves[f"{name}_v"], first)
        print(f"powerup: {name.upper()} moves {ripple:.4g} mV peak to peak over the last "
              f"{(time[-1] - time[first]) * 1e6:.0f} us")
        figures.append((f"{name}_ptp_mv", ripple))
    figures.append(("we_overshoot_mv", 1000 * overshoot(time, we, start, final)))

    # Time the settling, which must end before the last stretch
    settle = settle_time(time, we, start, final, BAND)
    if start + settle >= time[first]:
        raise MeasurementError(f"WE settles {settle * 1e6:.1f} us after the step, inside the last "
                               "stretch, so the run is too short to give its final value")
    figures.append(("we_settle_us", 1e6 * settle))

    # Size any ringing while Ci charges and time its end on G
    for name in ("we", "g", "z"):
        ripple = largest_ripple(time, waves[f"{name}_v"], start + RING_SKIP, RING_WINDOW)
        figures.append((f"{name}_ring_mv", 1000 * ripple))
    figures.append(("ring_end_us", 1e6 * quiet_after(time, waves["g_v"], start, RING_WINDOW, RING_SWING)))
    return figures


if __name__ == "__main__":
    sys.exit(run("powerup_settle.py", measure, sys.argv[1:]))
