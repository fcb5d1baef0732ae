"""Structure of make check, with stand-ins for signoff and the tests"""

import os
import pathlib
import shutil
import subprocess
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Sources are older than the targets built from them, so that make builds nothing
SOURCES = ["requirements.txt", "layout/devices.py", "layout/core.py", "layout/bias.py", "layout/comparator.py",
           "layout/channel.py", "layout/control.py", "rtl/control.sv", "scripts/cdl_to_control.py", "scripts/cut_control.py",
           "scripts/logic_cells.py", "scripts/write_lef.py", "flow/sdf.tcl"]
TARGETS = ["build/venv/.installed", "build/layout/core.gds", "build/layout/bias.gds",
           "build/layout/comparator.gds", "build/control/control.spice", "build/control/cut/logic_cells.toml",
           "build/layout/channel.gds", "build/layout/channel.lef", "build/layout/control.gds"]

# Each run notes its start and end, and fails when its name is in FAIL
SIGNOFF = """#!/bin/sh
name=$(for argument in "$@"; do case $argument in *.toml) basename "$argument" .toml;; esac; done)
echo "start $name" >> "$EVENTS"
echo "stand-in signoff $*"
sleep 0.3
echo "end $name" >> "$EVENTS"
case " $FAIL " in *" $name "*) echo "SIGNOFF FAIL $name"; exit 1;; esac
echo "SIGNOFF PASS $name"
"""

PYTHON = """#!/bin/sh
echo "start tests" >> "$EVENTS"
echo "stand-in tests $*"
echo "end tests" >> "$EVENTS"
case " $FAIL " in *" tests "*) exit 1;; esac
"""


@pytest.fixture
def tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("stand-in:row  an open row\n")
    past = time.time() - 100
    for name in SOURCES + TARGETS:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        if name in SOURCES:
            os.utime(path, (past, past))
    for name, text in (("signoff_stand_in", SIGNOFF), ("build/venv/bin/python", PYTHON)):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        path.chmod(0o755)
    return tmp_path


def make(tree, arguments, fail=""):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(EVENTS=str(tree / "events"), FAIL=fail, PDK_ROOT="/nokit")
    print(f"running make {' '.join(arguments)} with FAIL={fail!r}")
    return subprocess.run(["make"] + arguments, cwd=tree, env=environment, capture_output=True, text=True,
                          timeout=120, check=False)


def events(tree):
    times = {}
    for number, line in enumerate((tree / "events").read_text().splitlines()):
        edge, name = line.split()
        times[(edge, name)] = number
    return times


def logs(output):
    found = {}
    for part in output.split("--- ")[1:]:
        name, _, text = part.partition("\n")
        found[name] = text
    return found


def test_dry_listing_shows_lanes(tree):
    result = make(tree, ["-n", "check"])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()

    def first(text):
        return next(number for number, line in enumerate(lines) if text in line)

    # The channel lane starts in the background, then the blocks lane
    assert first("check-channel FIRST=test &") < first("check-blocks; status=$?")
    assert first("wait $channel || status=1") < first('echo "--- signoff/pending"')

    # Blocks one after another on 2 cores
    assert first("signoff run -j 2 $config") > first(
        "for config in signoff/core.toml signoff/bias.toml signoff/comparator.toml; do")

    # Channel lane: tests, then oripstat beside the macro lane
    order = [first("make --no-print-directory test >"), first("make --no-print-directory check-macro & macro=$!"),
             first("wait $macro || status=1")]
    assert order == sorted(order)
    jobs = max(2, os.cpu_count() - 1)
    assert f"\nsignoff run -j {jobs} signoff/oripstat.toml > build/check/oripstat.log" in result.stdout

    # The blocks and the macro lane give way to oripstat
    for line in ("signoff run -j 2 $config", "make --no-print-directory macro >",
                 "signoff run -j 2 build/control/cut/logic_cells.toml", "signoff run -j 3 signoff/channel.toml"):
        assert f"nice -n 10 {line}" in result.stdout

    # Macro lane: macro, kit cells, then the macro's configuration
    order = [first("make --no-print-directory macro >"),
             first("signoff run -j 2 build/control/cut/logic_cells.toml --only logic"),
             first("signoff run -j 3 signoff/channel.toml > build/check/channel.log 2>&1")]
    assert order == sorted(order)


def test_signoff_target_builds_the_control_first(tree):
    result = make(tree, ["-n", "signoff"])
    assert result.returncode == 0, result.stderr
    assert "check-channel FIRST=control &" in result.stdout
    assert "make --no-print-directory control > build/check/control.log 2>&1" in result.stdout


def test_every_log_is_printed_in_order(tree):
    result = make(tree, ["check", f"SIGNOFF={tree / 'signoff_stand_in'}"])
    assert result.returncode == 0, result.stdout + result.stderr
    found = logs(result.stdout)
    assert list(found) == ["core", "bias", "comparator", "test", "macro", "cells", "oripstat", "channel",
                           "signoff/pending"]
    for name in ("core", "bias", "comparator", "channel", "oripstat"):
        assert f"SIGNOFF PASS {name}\n" in found[name]
    assert "SIGNOFF PASS logic_cells\n" in found["cells"]
    assert "stand-in tests -m pytest tests" in found["test"]
    assert "stand-in:row" in found["signoff/pending"]

    # Blocks in a row beside the channel lane, oripstat beside the macro's configuration
    times = events(tree)
    assert times[("end", "core")] < times[("start", "bias")] < times[("end", "bias")] < times[("start", "comparator")]
    assert times[("end", "tests")] < times[("start", "logic_cells")] < times[("end", "logic_cells")]
    assert times[("end", "logic_cells")] < times[("start", "channel")]
    assert times[("end", "tests")] < times[("start", "oripstat")] < times[("end", "logic_cells")]
    assert times[("start", "oripstat")] < times[("end", "channel")]
    assert times[("start", "core")] < times[("end", "logic_cells")]
    assert times[("start", "logic_cells")] < times[("end", "comparator")]


@pytest.mark.parametrize("fail, not_run", [
    ("core", []),
    ("bias", []),
    ("comparator", []),
    ("tests", ["macro", "cells", "oripstat", "channel"]),
    ("logic_cells", ["channel"]),
    ("oripstat", []),
    ("channel", []),
])
def test_a_failed_step_fails_the_target(tree, fail, not_run):
    result = make(tree, ["check", f"SIGNOFF={tree / 'signoff_stand_in'}"], fail=fail)
    assert result.returncode != 0
    found = logs(result.stdout)
    assert [name for name, text in found.items() if text == "not run\n"] == not_run
    assert "stand-in:row" in found["signoff/pending"]

    # The blocks run on past a failed block
    assert "SIGNOFF" in found["comparator"]
