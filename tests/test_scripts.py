"""Bench post scripts on written data"""

import pathlib
import shutil
import subprocess
import sys

import pytest

from measure import MeasurementError
from measure.loop import phase_margin, tian_loop_gain
from measure.wrdata import read_columns

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(script, path):
    result = subprocess.run([sys.executable, str(SCRIPTS / script), str(path)],
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_reader_joins_complex_columns(tmp_path):
    path = write(tmp_path / "loop.dat", ["frequency", "t", "t"], [[1.0, 2.0, -0.5], [10.0, 0.3, -0.4]])
    columns = read_columns(path)
    assert columns["frequency"] == [1.0, 10.0]
    assert columns["t"] == [complex(2.0, -0.5), complex(0.3, -0.4)]


@pytest.mark.parametrize("text", [
    "",
    "i-sweep ix iz\n",
    "i-sweep ix iz\n1e-9 1e-9\n",
    "i-sweep ix iz\n1e-9 1e-9 abc\n",
    "i-sweep ix iz\n1e-9 nan 1e-9\n",
])
def test_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_columns(path)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.dat")


def test_transfer_reports_worst_point(tmp_path):
    # Gain 0.998, offset -3 pA, and one point 0.5% off
    currents = [1e-9 * 100 ** (k / 20) for k in range(21)]
    rows = []
    for index, current in enumerate(currents):
        into_z = 0.998 * current - 3e-12
        if index == 7:
            into_z *= 1.005
        rows.append([current, current, into_z])
    code, figures, _ = run("transfer_fit.py", write(tmp_path / "transfer.dat", ["i-sweep", "ix", "iz"], rows))
    assert code == 0
    assert 0.3 < figures["error_pct"] < 0.6
    assert figures["transfer_worst_na"] == pytest.approx(currents[7] * 1e9, rel=1e-3)
    assert figures["transfer_gain"] == pytest.approx(0.998, abs=2e-3)


def test_transfer_sign_error_shows(tmp_path):
    # A current read with the wrong sign is far from any line through the rest
    currents = [1e-9 * 100 ** (k / 20) for k in range(21)]
    rows = [[c, c, c] for c in currents]
    rows[3][2] = -rows[3][2]
    code, figures, _ = run("transfer_fit.py", write(tmp_path / "transfer.dat", ["i-sweep", "ix", "iz"], rows))
    assert code == 0
    assert figures["error_pct"] > 100.0


def test_transfer_reads_negative_currents_as_magnitudes(tmp_path):
    # Currents written with the opposite sign convention give the same deviation
    currents = [1e-9 * 100 ** (k / 20) for k in range(21)]
    rows = [[c, c, 0.998 * c * (1.004 if index == 12 else 1.0)] for index, c in enumerate(currents)]
    positive = run("transfer_fit.py", write(tmp_path / "positive.dat", ["i-sweep", "ix", "iz"], rows))
    negative_rows = [[c, -x, -z] for c, x, z in rows]
    negative = run("transfer_fit.py", write(tmp_path / "negative.dat", ["i-sweep", "ix", "iz"], negative_rows))
    assert positive[0] == 0 and negative[0] == 0
    assert negative[1]["error_pct"] > 0
    assert negative[1]["error_pct"] == pytest.approx(positive[1]["error_pct"], rel=1e-6)
    assert negative[1]["transfer_worst_na"] == pytest.approx(-positive[1]["transfer_worst_na"], rel=1e-6)


def test_transfer_fails_without_its_columns(tmp_path):
    rows = [[1e-9 * k, 1e-9 * k, 1e-9 * k] for k in range(1, 6)]
    code, figures, error = run("transfer_fit.py", write(tmp_path / "transfer.dat", ["i-sweep", "ix", "iy"], rows))
    assert code != 0
    assert "error_pct" not in figures
    assert "iz" in error


def test_loop_script_prints_margin(tmp_path):
    # T = w0 / (j w (1 + j w / w0)) crosses near 0.786 w0 with 51.8 degrees
    rows = []
    for k in range(121):
        f = 10 ** (k / 20)
        t = 1e3 / (1j * f * (1 + 1j * f / 1e3))
        closed = 1 / (1 + t)
        rows.append([f, 0.3 * closed.real, 0.3 * closed.imag, 0.7 * closed.real, 0.7 * closed.imag])
    header = ["frequency", "vs_voltage", "vs_voltage", "iv_current", "iv_current"]
    code, figures, error = run("loop_margin.py", write(tmp_path / "loop.dat", header, rows))
    assert code == 0, error
    assert figures["pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["crossover_hz"] == pytest.approx(786.0, rel=0.03)


def test_tian_probe_on_a_known_loop(tmp_path):
    # The probe as the loop bench places it, on a loop solved by hand
    shutil.copy(CASES / "tian_known_loop.spice", tmp_path / "deck.spice")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = read_columns(tmp_path / "loop.dat")
    expected = read_columns(tmp_path / "expected.dat")["t"]
    gain = tian_loop_gain(measured["vs_voltage"], measured["iv_current"])
    for got, want in zip(gain, expected):
        assert abs(got - want) <= 1e-6 * abs(want) + 1e-9
    code, figures, _ = run("loop_margin.py", tmp_path / "loop.dat")
    assert code == 0
    margin, _ = phase_margin(measured["frequency"], expected)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.01)


def test_loop_script_fails_on_missing_file(tmp_path):
    code, figures, _ = run("loop_margin.py", tmp_path / "loop.dat")
    assert code != 0
    assert "pm_deg" not in figures
