#!/usr/bin/env python3
"""CPU time of a channel slice"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

RUN = pathlib.Path("build/signoff/oripstat.sim.channel/spec/channel/typical")
SLICE = pathlib.Path("build/slice")
SLICE_SECONDS = 20e-6
CLOCK_SECONDS = 500e-9


def slice_deck(text):
    """Cut the channel deck's transient to the slice and drop what follows it."""
    lines = text.splitlines()
    out = []
    in_control = False
    found = False
    for line in lines:
        stripped = line.strip().lower()
        if stripped == ".control":
            in_control = True
        elif stripped == ".endc":
            in_control = False
        if in_control and stripped.startswith("tran "):
            fields = line.split()
            fields[2] = f"{SLICE_SECONDS:g}"
            out.append(" ".join(fields))
            out.append("quit")
            found = True
            continue
        out.append(line)
    if not found:
        raise SystemExit("time_slice: no tran line in the channel deck")
    return "\n".join(out) + "\n"


def main():
    deck = RUN / "run.sp"
    if not deck.exists():
        print(f"time_slice: {deck} is missing; run 'make channel' first", file=sys.stderr)
        return 1

    # Write the slice beside the channel's cells
    if SLICE.exists():
        shutil.rmtree(SLICE)
    SLICE.mkdir(parents=True)
    shutil.copy(RUN / "cells.spice", SLICE / "cells.spice")
    (SLICE / "slice.sp").write_text(slice_deck(deck.read_text()))

    # Run it and read the children's CPU time
    print(f"time_slice: {SLICE_SECONDS * 1e6:g} us of the channel at typical")
    before = os.times()
    result = subprocess.run(["ngspice", "-b", "slice.sp"], cwd=SLICE,
                            capture_output=True, text=True, check=False)
    after = os.times()
    (SLICE / "slice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\berror\b", result.stdout + result.stderr, re.I):
        print(f"time_slice: ngspice failed, see {SLICE / 'slice.log'}", file=sys.stderr)
        return 1
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    clocks = SLICE_SECONDS / CLOCK_SECONDS
    print(f"cpu_s = {cpu:.2f}")
    print(f"cpu_ms_per_clock = {cpu / clocks * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
