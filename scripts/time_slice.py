#!/usr/bin/env python3
"""CPU time of the operating point and of a clock of a whole-channel bench

The slice is the deck that signoff writes for the bench. The script starts `signoff sim` on
the bench at one corner, copies the deck, its cells and its .spiceinit as soon as ngspice has
been started on them, and stops that run. It then cuts the transient of the deck short twice,
drops the measurements that follow it, and runs both slices side by side. The operating point
is ngspice's own account of the short slice; the cost of a clock is the difference of the two
slices' CPU time over the clocks between their ends.
"""

import argparse
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

CLOCK_SECONDS = 500e-9
SLICE = pathlib.Path("build/slice")
CONFIG = "signoff/oripstat.toml"
START_TIMEOUT_S = 600

# ngspice's `rusage all` lines that the report reads
STATISTICS = {
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "iterations": "Total iterations",
    "transient_iterations": "Transient iterations",
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
}


class SliceError(Exception):
    """Raised when the deck cannot be sliced or a slice cannot be read."""


def expand_sources(text):
    """Put each control script that the control block sources in place of its source line.

    The channel deck runs its transient from a sourced ngspice script, whose first line
    (*ng_script) marks it as commands and goes.
    """
    out = []
    in_control = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower() == ".control":
            in_control = True
        elif stripped.lower() == ".endc":
            in_control = False
        match = re.match(r"^source\s+(\S+)$", stripped, flags=re.I) if in_control else None
        if not match:
            out.append(line)
            continue
        path = pathlib.Path(match.group(1))
        try:
            sourced = path.read_text().splitlines()
        except OSError as error:
            raise SliceError(f"cannot read the sourced script {path}: {error.strerror}") from error
        if not sourced or sourced[0].strip().lower() != "*ng_script":
            raise SliceError(f"{path} does not begin with *ng_script")
        out.extend(sourced[1:])
    return "\n".join(out) + "\n"


def slice_deck(text, stop_s):
    """Cut the deck's transient at stop_s and drop the rest of its control block.

    The tran line keeps its step and any other field; `rusage all` follows it, so that the log
    carries ngspice's count of iterations and timepoints.
    """
    lines = text.splitlines()
    out = []
    in_control = False
    found = False
    skipping = False
    for line in lines:
        stripped = line.strip().lower()
        if stripped == ".control":
            in_control = True
        elif stripped == ".endc":
            in_control = False
            skipping = False
        is_tran = in_control and re.match(r"^tran\s", stripped)
        if is_tran and found:
            raise SliceError("more than one tran line in the control block")
        if skipping:
            continue
        if is_tran:
            fields = line.split()
            if len(fields) < 3:
                raise SliceError(f"tran line without a stop time: '{line.strip()}'")
            fields[2] = f"{stop_s:g}"
            out.append(" ".join(fields))
            out.append("rusage all")
            found = True
            skipping = True
            continue
        out.append(line)
    if not found:
        raise SliceError("no tran line in the deck's control block")
    return "\n".join(out) + "\n"


def read_statistics(log):
    """Return the figures of `rusage all` that STATISTICS names."""
    found = {}
    for key, label in STATISTICS.items():
        matches = re.findall(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)\s*$", log, flags=re.M)
        if len(matches) != 1:
            raise SliceError(f"the log has {len(matches)} lines of '{label}'")
        found[key] = float(matches[0])
    return found


def per_clock(short, long, short_s, long_s):
    """Return the CPU seconds a clock costs between the ends of two slices."""
    clocks = (long_s - short_s) / CLOCK_SECONDS
    if clocks <= 0:
        raise SliceError("the long slice must end after the short one")
    return (long["cpu_s"] - short["cpu_s"]) / clocks


def fetch_deck(bench, corner, folder, config=CONFIG):
    """Start signoff on the bench, copy its deck once ngspice runs on it, and stop signoff."""
    run = folder / "signoff"
    corner_folder = run / "spec" / bench / corner
    command = ["signoff", "sim", "-j", "1", "--out", str(run), str(config), bench, "--corner", corner]
    print(f"time_slice: {' '.join(command)}", flush=True)
    process = subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                               start_new_session=True)
    started = time.monotonic()
    try:
        # signoff writes the command line of ngspice once it has written the deck
        while not (corner_folder / "run.log.cmd").exists():
            if process.poll() is not None:
                raise SliceError(f"signoff ended with status {process.returncode} before it ran "
                                 f"ngspice; see {run}")
            if time.monotonic() - started > START_TIMEOUT_S:
                raise SliceError(f"signoff did not start ngspice within {START_TIMEOUT_S} s")
            time.sleep(0.5)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    return copy_deck(run, bench, corner, folder)


def copy_deck(run, bench, corner, folder):
    """Copy the deck, cells and .spiceinit of a signoff run into folder and return the deck."""
    corner_folder = run / "spec" / bench / corner
    deck = corner_folder / "run.sp"
    cells = corner_folder / "cells.spice"
    init = run / "spice" / ".spiceinit"
    for path in (deck, cells, init):
        if not path.is_file():
            raise SliceError(f"{path} is missing")
    shutil.copy(cells, folder / "cells.spice")
    shutil.copy(init, folder / ".spiceinit")
    return deck.read_text()


def start_slice(name, text, folder):
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_slice(name, process, log, folder):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    text = (folder / f"{name}.log").read_text()
    if process.returncode != 0:
        raise SliceError(f"ngspice ended {name} with status {process.returncode}; see {folder}")
    found = read_statistics(text)
    found["cpu_s"] = usage.ru_utime + usage.ru_stime
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", default="channel", help="a plain-deck bench of the whole channel")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path(CONFIG),
                        help="the signoff configuration whose deck is sliced")
    parser.add_argument("--short", type=float, default=5e-6, help="stop of the short slice (s)")
    parser.add_argument("--long", type=float, default=20e-6, help="stop of the long slice (s)")
    parser.add_argument("--out", type=pathlib.Path, default=SLICE, help="folder of the slices")
    parser.add_argument("--run", type=pathlib.Path,
                        help="a folder that signoff sim --out wrote: slice its deck of the bench")
    arguments = parser.parse_args(argv)

    folder = arguments.out / f"{arguments.bench}.{arguments.corner}"
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        if arguments.run:
            text = copy_deck(arguments.run, arguments.bench, arguments.corner, folder)
        else:
            text = fetch_deck(arguments.bench, arguments.corner, folder, arguments.config)
        text = expand_sources(text)
        (folder / "run.sp").write_text(text)

        print(f"time_slice: {arguments.bench} at {arguments.corner}, slices of "
              f"{arguments.short * 1e6:g} us and {arguments.long * 1e6:g} us", flush=True)
        runs = {}
        for name, stop in (("short", arguments.short), ("long", arguments.long)):
            runs[name] = start_slice(name, slice_deck(text, stop), folder)
        found = {name: finish_slice(name, *runs[name], folder) for name in runs}
        clock_s = per_clock(found["short"], found["long"], arguments.short, arguments.long)
    except (SliceError, OSError) as error:
        print(f"time_slice: {error}", file=sys.stderr)
        return 1

    short, long = found["short"], found["long"]
    clocks = (arguments.long - arguments.short) / CLOCK_SECONDS
    print(f"short_cpu_s = {short['cpu_s']:.2f}")
    print(f"long_cpu_s = {long['cpu_s']:.2f}")
    print(f"op_cpu_s = {short['analysis_s'] - short['transient_s']:.2f}")
    print(f"op_iterations = {short['iterations'] - short['transient_iterations']:.0f}")
    print(f"setup_cpu_s = {short['cpu_s'] - short['analysis_s']:.2f}")
    print(f"cpu_s_per_clock = {clock_s:.2f}")
    print(f"timepoints_per_clock = {(long['timepoints'] - short['timepoints']) / clocks:.0f}")
    print(f"rejected_per_clock = {(long['rejected'] - short['rejected']) / clocks:.0f}")
    print(f"iterations_per_clock = "
          f"{(long['transient_iterations'] - short['transient_iterations']) / clocks:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
