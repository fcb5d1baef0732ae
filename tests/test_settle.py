"""Power-up settling"""

import pathlib
import subprocess
import sys

import pytest

from measure import MeasurementError
import math

from measure.settle import largest_ripple, overshoot, quiet_after, settle_time, step_time, value_at

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "powerup_settle.py"
STEP = 10e-6


def grid(stop=1e-3, points=2001):
    return [stop * k / (points - 1) for k in range(points)]


def piecewise(time, corners):
    """Straight lines through (time, value) corners, flat after the last."""
    values = []
    for moment in time:
        value = corners[-1][1]
        for (t1, v1), (t2, v2) in zip(corners, corners[1:]):
            if t1 <= moment <= t2:
                value = v1 + (v2 - v1) * (moment - t1) / (t2 - t1)
                break
        if moment < corners[0][0]:
            value = corners[0][1]
        values.append(value)
    return values


def write_run(path, time, columns):
    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    for k, moment in enumerate(time):
        lines.append(" ".join(f"{value:.10e}" for value in [moment] + [columns[n][k] for n in columns]))
    path.write_text("\n".join(lines) + "\n")
    return path


def powerup_run(path, we_corners):
    time = grid()
    columns = {
        "vset_v": piecewise(time, [(0, 0.0), (STEP, 0.0), (STEP + 1e-6, 0.6)]),
        "we_v": piecewise(time, we_corners),
        "g_v": [0.9] * len(time),
        "z_v": [1.3] * len(time),
    }
    return write_run(path, time, columns)


def run_script(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                            check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_step_time_at_half_the_change():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert step_time(time, [0.0, 0.0, 0.2, 0.6, 0.6]) == pytest.approx(2.25)
    assert step_time(time, [0.6, 0.6, 0.5, 0.0, 0.0]) == pytest.approx(2.4)


def test_value_between_points():
    time = [0.0, 1.0, 2.0]
    assert value_at(time, [0.0, 0.4, 0.6], 1.5) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        value_at(time, [0.0, 0.4, 0.6], 2.5)


def test_known_overshoot_and_settling():
    # WE rises to 5 mV past 0.599 V at 200 us, then falls back linearly by 500 us
    time = grid()
    we = piecewise(time, [(STEP, 0.0), (200e-6, 0.604), (500e-6, 0.599)])
    assert overshoot(time, we, STEP, 0.599) == pytest.approx(5e-3, rel=1e-6)

    # It enters the 1 mV band four fifths of the way down
    expected = 200e-6 + 0.8 * 300e-6 - STEP
    assert settle_time(time, we, STEP, 0.599, 1e-3) == pytest.approx(expected, rel=1e-6)


def test_falling_step_counts_undershoot_as_positive():
    time = grid()
    we = piecewise(time, [(STEP, 0.6), (200e-6, 0.397), (400e-6, 0.4)])
    assert overshoot(time, we, STEP, 0.4) == pytest.approx(3e-3, rel=1e-6)


def test_approach_from_below_has_no_overshoot():
    time = grid()
    we = piecewise(time, [(STEP, 0.0), (300e-6, 0.6)])
    assert overshoot(time, we, STEP, 0.6) == pytest.approx(0.0, abs=1e-12)
    we_short = piecewise(time, [(STEP, 0.0), (300e-6, 0.598)])
    assert overshoot(time, we_short, STEP, 0.6) == pytest.approx(-2e-3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.605, 0.603), (0.603, 0.605)])
def test_worst_of_two_peaks_in_either_order(first, second):
    time = grid()
    we = piecewise(time, [(STEP, 0.0), (100e-6, first), (200e-6, 0.6), (300e-6, second),
                          (400e-6, 0.6)])
    assert overshoot(time, we, STEP, 0.6) == pytest.approx(5e-3, rel=1e-6)


def test_settling_takes_the_last_exit_from_the_band():
    # Inside at 150 us, out again at 250 us, inside for good from 340 us
    time = grid()
    we = piecewise(time, [(STEP, 0.0), (150e-6, 0.6), (250e-6, 0.6), (300e-6, 0.605),
                          (350e-6, 0.6)])
    assert settle_time(time, we, STEP, 0.6, 1e-3) == pytest.approx(340e-6 - STEP, rel=1e-6)


def test_excursion_before_the_step_is_ignored():
    time = grid()
    we = piecewise(time, [(0.0, 0.0), (STEP, 0.0), (200e-6, 0.6)])
    we[1] = 0.65
    assert overshoot(time, we, STEP, 0.6) == pytest.approx(0.0, abs=1e-12)


def test_unsettled_end_fails():
    time = grid()
    we = piecewise(time, [(STEP, 0.0), (200e-6, 0.6)])
    we[-1] = 0.602
    with pytest.raises(MeasurementError):
        settle_time(time, we, STEP, 0.6, 1e-3)


def burst(time, stops, amplitude=0.5, frequency=1.5e6, peak=0.0):
    """G at 0.9 V with a cosine burst between each (begin, end) pair, or (begin, end, amplitude).

    The cosine peaks at peak and every period after it. A 2 us window holds exactly three
    periods at 1.5 MHz, so a burst that peaks at the windows' centres has no slope to take out.
    """
    values = []
    for moment in time:
        value = 0.9
        for begin, end, *size in stops:
            if begin <= moment < end:
                wave = math.cos(2 * math.pi * frequency * (moment - peak))
                value += (size[0] if size else amplitude) * wave
        values.append(value)
    return values


def test_ringing_ends_with_its_last_window():
    time = grid(points=20001)
    g = burst(time, [(STEP, 300e-6)])
    assert quiet_after(time, g, STEP, 2e-6, 10e-3) == pytest.approx(290e-6, abs=2e-6)


@pytest.mark.parametrize("stops", [
    [(STEP, 100e-6, 0.5), (500e-6, 600e-6, 0.02)],
    [(STEP, 100e-6, 0.02), (500e-6, 600e-6, 0.5)],
])
def test_ringing_takes_the_last_burst_whatever_its_size(stops):
    time = grid(points=20001)
    g = burst(time, stops)
    assert quiet_after(time, g, STEP, 2e-6, 10e-3) == pytest.approx(590e-6, abs=2e-6)


def test_small_ripple_is_quiet():
    time = grid(points=20001)
    g = burst(time, [(STEP, 300e-6)], amplitude=4e-3)
    assert quiet_after(time, g, STEP, 2e-6, 10e-3) == 0.0


def test_ripple_on_a_ramp():
    # 20 mV peak to peak at 1.5 MHz on WE rising 5 mV a microsecond
    time = grid(points=20001)
    ramp = [5e3 * moment for moment in time]
    ring = burst(time, [(STEP, 300e-6, 0.01)], peak=2 * STEP + 1e-6)
    we = [r + g - 0.9 for r, g in zip(ramp, ring)]
    assert largest_ripple(time, we, 2 * STEP, 2e-6) == pytest.approx(0.02, rel=0.05)
    assert largest_ripple(time, ramp, 2 * STEP, 2e-6) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("stops", [
    [(STEP, 100e-6, 0.2), (500e-6, 600e-6, 0.05)],
    [(STEP, 100e-6, 0.05), (500e-6, 600e-6, 0.2)],
])
def test_ripple_takes_the_larger_burst_in_either_order(stops):
    time = grid(points=20001)
    ring = burst(time, stops, peak=STEP + 1e-6)
    assert largest_ripple(time, ring, STEP, 2e-6) == pytest.approx(0.4, rel=0.05)


def test_flat_drive_fails():
    with pytest.raises(MeasurementError):
        step_time([0.0, 1.0, 2.0], [0.5, 0.5, 0.5])


def test_script_figures(tmp_path):
    path = powerup_run(tmp_path / "powerup.dat", [(STEP, 0.0), (200e-6, 0.604), (500e-6, 0.599)])
    status, figures, error = run_script(path)
    assert status == 0, error
    # VSET crosses half its step at 10.5 us on this grid, 0.5 us into the rise of WE
    assert figures["we_start_mv"] == pytest.approx(604.0 * 0.5 / 190.0, rel=1e-5)
    assert figures["we_final_v"] == pytest.approx(0.599, abs=1e-9)
    assert figures["we_overshoot_mv"] == pytest.approx(5.0, rel=1e-4)
    assert figures["we_settle_us"] == pytest.approx(200.0 + 0.8 * 300.0 - 10.5, rel=1e-6)
    assert figures["we_ptp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["g_ptp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ring_end_us"] == 0.0
    assert figures["g_ring_mv"] == pytest.approx(0.0, abs=1e-6)


def test_script_ripple_in_the_last_stretch(tmp_path):
    path = powerup_run(tmp_path / "powerup.dat", [(STEP, 0.0), (200e-6, 0.6)])
    text = path.read_text().splitlines()
    # Put a 2 mV ripple on G over the last points
    rows = [line.split() for line in text[1:]]
    for k, row in enumerate(rows[-50:]):
        row[3] = f"{0.9 + (1e-3 if k % 2 else -1e-3):.10e}"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    status, figures, error = run_script(path)
    assert status == 0, error
    assert figures["g_ptp_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["z_ptp_mv"] == pytest.approx(0.0, abs=1e-6)


def test_script_fails_when_settling_reaches_the_last_stretch(tmp_path):
    path = powerup_run(tmp_path / "powerup.dat", [(STEP, 0.0), (905e-6, 0.6)])
    status, figures, error = run_script(path)
    assert status == 1
    assert not figures
    assert "last stretch" in error


@pytest.mark.parametrize("text", [
    "",
    "time vset_v we_v g_v z_v\n",
    "time vset_v we_v g_v\n0 0 0 0\n1e-6 0.6 0.1 0.9\n2e-6 0.6 0.2 0.9\n",
    "time vset_v we_v g_v z_v\n0 0 0 0 1.3\n1e-6 0.6 abc 0.9 1.3\n",
])
def test_script_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "powerup.dat"
    path.write_text(text)
    status, figures, _ = run_script(path)
    assert status == 1
    assert not figures


def test_script_refuses_missing_input(tmp_path):
    status, figures, error = run_script(tmp_path / "absent.dat")
    assert status == 1
    assert not figures
    assert "cannot read" in error
