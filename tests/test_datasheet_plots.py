"""Readers of the datasheet plots"""

import math

import pytest

from measure import MeasurementError

datasheet_plots = pytest.importorskip("datasheet_plots")


def write_points(path, rows):
    path.write_text("electrode_a,count,residual_pct\n" + "".join(f"{row}\n" for row in rows))


def test_points_keep_their_order_and_values(tmp_path):
    points = tmp_path / "linearity.csv"
    write_points(points, ["1.005e-09,20327,0.12", "1.000e-07,207,-0.08"])
    assert datasheet_plots.read_points(points) == [(1.005e-9, 20327.0, 0.12), (1e-7, 207.0, -0.08)]


def test_garbled_or_missing_points_fail(tmp_path):
    points = tmp_path / "linearity.csv"
    write_points(points, ["1e-9,many,0.1"])
    with pytest.raises(MeasurementError):
        datasheet_plots.read_points(points)
    points.write_text("electrode_a,count\n1e-9,20000\n")
    with pytest.raises(MeasurementError):
        datasheet_plots.read_points(points)
    points.write_text("electrode_a,count,residual_pct\n")
    with pytest.raises(MeasurementError):
        datasheet_plots.read_points(points)
    with pytest.raises(MeasurementError):
        datasheet_plots.read_points(tmp_path / "absent.csv")


def test_loop_curve_of_an_integrator(tmp_path):
    # T = 1000 / (j f): the series run gives v = 1/(1+T) and the shunt run i = 0
    rows = []
    for frequency in (10.0, 100.0, 1000.0, 10000.0):
        loop = 1000.0 / complex(0.0, frequency)
        voltage = 1.0 / (1.0 + loop)
        rows.append(f"{frequency:e} {voltage.real:e} {voltage.imag:e} 0 0")
    data = tmp_path / "loop.dat"
    data.write_text(" frequency vs_voltage vs_voltage iv_current iv_current\n" + "\n".join(rows) + "\n")
    frequency, magnitude, phase = datasheet_plots.loop_curve(data)
    assert frequency == [10.0, 100.0, 1000.0, 10000.0]
    assert magnitude[0] == pytest.approx(40.0, abs=1e-6)
    assert magnitude[2] == pytest.approx(0.0, abs=1e-6)
    assert all(math.isclose(value, -90.0, abs_tol=0.01) for value in phase)
