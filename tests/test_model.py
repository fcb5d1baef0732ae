"""Model extraction and conversion figures"""

import math

import pytest

from measure import MeasurementError
from measure.conversion import (average_reading, calibration, channel_count, read_model_output,
                                register_count, relative_error_pct)
from measure.model import capacitance, conveyor_line, decision_delay, ramp_average, reset_kick, reset_level
from measure.spice import figures

CLOCK_HZ = 2e6


def currents(points=21):
    return [1e-9 * 100 ** (k / (points - 1)) for k in range(points)]


def counts_for(charge_c, delay, offset_a=0.0):
    return [(i, round(CLOCK_HZ * charge_c / (i + offset_a) + delay), i) for i in currents()]


# ngspice output

def test_figures_are_read_by_name():
    log = "Circuit: test\nz_early_v = 1.29807\nopen_s = 1.00078E-06\nother = 3\n"
    found = figures(log, ["z_early_v", "open_s"])
    assert found == {"z_early_v": 1.29807, "open_s": 1.00078e-06}


@pytest.mark.parametrize("log", [
    "z_early_v = 1.2\n",
    "z_early_v = 1.2\nopen_s = nan\n",
    "z_early_v = 1.2\nopen_s = abc\n",
    "z_early_v = 1.2\nopen_s = 1\nopen_s = 2\n",
    "Error: no such vector v(z)\nz_early_v = 1.2\nopen_s = 1\n",
    "z_early_v = 1.2\nopen_s = 1\ndoAnalyses: TRAN:  Timestep too small\n",
    "",
])
def test_figures_refuse_missing_garbled_or_failed_logs(log):
    with pytest.raises(MeasurementError):
        figures(log, ["z_early_v", "open_s"])


# Block figures

def test_ramp_average_of_a_line_is_its_middle():
    assert ramp_average([0.8, 1.05, 1.3], [1.0, 2.0, 3.0]) == pytest.approx(2.0)
    assert ramp_average([0.8, 0.9, 1.3], [0.0, 1.0, 5.0]) == pytest.approx(
        (0.1 * 0.5 + 0.4 * 3.0) / 0.5)


def test_ramp_average_refuses_bad_levels():
    with pytest.raises(MeasurementError):
        ramp_average([1.3, 0.8], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        ramp_average([0.8], [1.0])
    with pytest.raises(MeasurementError):
        ramp_average([0.8, 1.3], [1.0])


def test_capacitance_refuses_a_wrong_sign():
    assert capacitance([0.8, 1.3], [20e-12, 20.2e-12]) == pytest.approx(20.1e-12)
    with pytest.raises(MeasurementError):
        capacitance([0.8, 1.3], [-20e-12, -20.2e-12])


def test_reset_kick_splits_level_and_recovery():
    # 1.3 V reset level, and a recovery worth 150 ns of the current on 20 pF: the start sits
    # 0.75 mV higher at 100 nA and 0.075 mV at 10 nA
    level, recovery = reset_kick([100e-9, 10e-9], [1.30075, 1.300075], 20e-12)
    assert level == pytest.approx(1.3, abs=1e-7)
    assert recovery == pytest.approx(150e-9, rel=1e-3)

    # The same runs in the other order, and a recovery that draws more than the current
    level, recovery = reset_kick([10e-9, 100e-9], [1.299925, 1.29925], 20e-12)
    assert level == pytest.approx(1.3, abs=1e-7)
    assert recovery == pytest.approx(-150e-9, rel=1e-3)


def test_reset_kick_refuses_bad_runs():
    with pytest.raises(MeasurementError):
        reset_kick([100e-9, 100e-9], [1.3, 1.3001], 20e-12)
    with pytest.raises(MeasurementError):
        reset_kick([100e-9], [1.3], 20e-12)
    with pytest.raises(MeasurementError):
        reset_kick([100e-9, 10e-9], [1.3], 20e-12)
    with pytest.raises(MeasurementError):
        reset_kick([100e-9, -10e-9], [1.3, 1.3], 20e-12)
    with pytest.raises(MeasurementError):
        reset_kick([100e-9, 10e-9], [1.3, 1.3], 0.0)


def test_conveyor_line_takes_leakage_out_of_the_offset():
    ix = currents(11)
    iz = [0.995 * i + 3e-12 for i in ix]
    gain, offset = conveyor_line(ix, iz, 1e-12)
    assert gain == pytest.approx(0.995, rel=1e-6)
    assert offset == pytest.approx(2e-12, rel=1e-3)


def test_conveyor_line_refuses_swapped_signs():
    ix = currents(11)
    with pytest.raises(MeasurementError):
        conveyor_line(ix, [-i for i in ix], 0.0)


def test_reset_level_extrapolates_to_the_opening():
    # 5 mV/us falling from 1.3004 V
    level = reset_level(1.3004 - 2.5e-3, 1.3004 - 7.5e-3, 0.5e-6, 1.5e-6)
    assert level == pytest.approx(1.3004, abs=1e-7)


def test_reset_level_refuses_swapped_points():
    with pytest.raises(MeasurementError):
        reset_level(1.2925, 1.2975, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        reset_level(1.2975, 1.2925, 1.5e-6, 0.5e-6)


def test_decision_delay_must_fall_in_the_high_phase():
    assert decision_delay(27.2612e-6, 27.2525e-6, 500e-9) == pytest.approx(8.7e-9, rel=1e-3)
    with pytest.raises(MeasurementError):
        decision_delay(27.2525e-6, 27.2612e-6, 500e-9)
    with pytest.raises(MeasurementError):
        decision_delay(27.6e-6, 27.2525e-6, 500e-9)


# Model output and calibration

def model_text(points, probe=None, done=True):
    lines = [f"point {i:.9e} {count} {e:.9e}" for i, count, e in points]
    if probe:
        lines.append("probe %d %.9e %.9e" % probe)
    if done:
        lines.append("done")
    return "\n".join(lines) + "\n"


def test_model_output_is_read():
    text = model_text([(1e-9, 19902, 1.005e-9), (1e-7, 202, 1.00005e-7)], (399, 0.2, 4.001e-9))
    points, probe = read_model_output(text)
    assert points == [(1e-9, 19902, 1.005e-9), (1e-7, 202, 1.00005e-7)]
    assert probe == (399, 0.2, 4.001e-9)


@pytest.mark.parametrize("text", [
    model_text([(1e-9, 19902, 1.005e-9)], done=False),
    "point 1e-9 19902\ndone\n",
    "point 1e-9 x 1e-9\ndone\n",
    "point 1e-9 19902.5 1e-9\ndone\n",
    "point 1e-9 19902 nan\ndone\n",
    "conversion flagged: ovf 1 ovr 0 count 32767\ndone\n",
    "probe 1 0.2 1e-9\nprobe 1 0.2 1e-9\ndone\n",
])
def test_model_output_refuses_garbled_or_flagged_runs(text):
    with pytest.raises(MeasurementError):
        read_model_output(text)


def test_model_output_keeps_over_range_points_only_when_asked():
    flagged = "conversion flagged: ovf 0 ovr 1 count 137\n"
    text = flagged + model_text([(1.5e-7, 137, 1.5e-7)], None)
    with pytest.raises(MeasurementError):
        read_model_output(text)
    points, _ = read_model_output(text, over_range=True)
    assert points == [(1.5e-7, 137, 1.5e-7)]


@pytest.mark.parametrize("line", [
    "conversion flagged: ovf 1 ovr 0 count 32767",
    "conversion flagged: ovf 1 ovr 1 count 3",
    "conversion flagged: ovf 0 ovr 1 count x",
])
def test_over_range_still_refuses_overflow_and_garbled_flags(line):
    with pytest.raises(MeasurementError):
        read_model_output(line + "\n" + model_text([(1e-9, 19902, 1e-9)], None), over_range=True)


def test_calibration_gives_charge_and_delay():
    charge, delay, worst, residuals = calibration(counts_for(10e-12, 2.0))
    assert charge == pytest.approx(10e-12, rel=1e-3)
    assert delay == pytest.approx(2.0, abs=0.3)
    assert worst < 0.3e-2
    assert len(residuals) == 21


def test_calibration_with_offset_current_stays_near_its_known_error():
    # 10 pA of offset current costs about 0.6% with relative weights, not 6.7%
    _, _, worst, _ = calibration(counts_for(10e-12, 2.0, offset_a=10e-12))
    assert 0.5e-2 < worst < 0.8e-2


def test_calibration_worst_point_in_either_order():
    points = counts_for(10e-12, 2.0)
    bent = list(points)
    i, count, e = bent[5]
    bent[5] = (i, round(count * 1.02), e)
    forward = calibration(bent)[2]
    backward = calibration(list(reversed(bent)))[2]
    assert forward == pytest.approx(backward, rel=1e-9)
    assert 1.5e-2 < forward < 2.1e-2


def test_calibration_refuses_too_few_or_negative_points():
    with pytest.raises(MeasurementError):
        calibration(counts_for(10e-12, 2.0)[:2])
    points = counts_for(10e-12, 2.0)
    points[3] = (points[3][0], points[3][1], -points[3][2])
    with pytest.raises(MeasurementError):
        calibration(points)


def test_average_reading_counts_charge_over_time():
    # 20 nA for 0.2 s with 10 pC and 2 clocks of reset per conversion
    conversion_s = 10e-12 / 20e-9 + 2 / CLOCK_HZ
    transfers = math.floor(0.2 / conversion_s)
    reading = average_reading(transfers, transfers * conversion_s, 10e-12, 2.0)
    assert reading == pytest.approx(20e-9, rel=1e-9)
    assert average_reading(transfers, 0.2, 10e-12, 0.0) == pytest.approx(20e-9, rel=3e-3)


def test_average_reading_refuses_an_empty_window():
    with pytest.raises(MeasurementError):
        average_reading(0, 0.2, 10e-12, 2.0)
    with pytest.raises(MeasurementError):
        average_reading(1000, 1e-3, 10e-12, 2.0)


def test_relative_error_is_a_magnitude_in_either_order():
    assert relative_error_pct(205, 200) == pytest.approx(2.5)
    assert relative_error_pct(195, 200) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        relative_error_pct(1.0, 0.0)


def test_channel_count_adds_the_reset_clock():
    release = 2.2528e-6
    assert channel_count(release, release + 205 * 500e-9) == 206


def test_channel_count_refuses_swapped_or_stray_edges():
    with pytest.raises(MeasurementError):
        channel_count(100e-6, 2e-6)
    with pytest.raises(MeasurementError):
        channel_count(2e-6, 2e-6 + 205.5 * 500e-9)


def test_register_count_reads_a_whole_word():
    assert register_count(2030.0) == 2030
    assert register_count(32767) == 32767
    assert register_count(0.0) == 0


@pytest.mark.parametrize("value", [2030.5, 1015.0001, -1.0, 32768.0, math.nan, math.inf])
def test_register_count_refuses_a_garbled_word(value):
    with pytest.raises(MeasurementError):
        register_count(value)
