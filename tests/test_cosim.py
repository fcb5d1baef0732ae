"""Reports of the co-simulated control"""

import pathlib
import subprocess
import sys

import pytest

from measure import MeasurementError
from measure.cosim import unknown_events

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"

LOG = """Circuit: channel
cut: annotating /tmp/typical/control_logic.sdf
cut: watching 28 nets from 1129.766 ns
cut: unknown_event run x at 2500.125 ns
Transient analysis time = 2.9
cut: unknown_event COUNT_3 z at 3000.500 ns
count = 205
"""


def test_events_are_counted_with_their_nets():
    assert unknown_events(LOG) == [("run", "x", "2500.125"), ("COUNT_3", "z", "3000.500")]


def test_a_clean_run_has_no_event():
    clean = "\n".join(line for line in LOG.splitlines() if "unknown_event" not in line)
    assert unknown_events(clean) == []


@pytest.mark.parametrize("drop", ["cut: annotating", "cut: watching"])
def test_a_log_without_the_logic_starting_fails(drop):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(drop))
    with pytest.raises(MeasurementError):
        unknown_events(text)


@pytest.mark.parametrize("line", ["cut: unknown_event run 1 at 5 ns", "cut: error, no +sdf+ file given",
                                  "cut: annotating a.sdf",
                                  "Error: time reversal (2.52738e-07->2.527324885e-07) in Icarus Shim VPI!"])
def test_a_garbled_or_repeated_line_fails(line):
    with pytest.raises(MeasurementError):
        unknown_events(LOG + line + "\n")


def run(path):
    return subprocess.run([sys.executable, str(SCRIPTS / "cut_events.py"), str(path)],
                          capture_output=True, text=True, check=False)


def test_script_prints_the_count(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run(tmp_path / "run.log")
    assert result.returncode == 0
    assert "unknown_events = 2" in result.stdout.splitlines()


def test_script_fails_on_a_missing_log(tmp_path):
    result = run(tmp_path / "run.log")
    assert result.returncode == 1
    assert "unknown_events" not in result.stdout
