#!/usr/bin/env python3
"""Model against transistors at 100 nA, and at 10 nA at typical"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from extraction import decks, icarus
from extraction.blocks import extract, plusargs, print_parameters
from extraction.runner import bench_file, corner_paths, fill_deck, fixture_path, run_deck
from measure import MeasurementError
from measure.cosim import unknown_events
from measure.conversion import (PERIOD_S, channel_count, read_model_output, register_count,
                                relative_error_pct)

CURRENT_A = 100e-9

# The 100 nA transient stops 250 clocks after the release, past the slowest corner's count.
RELEASE_S = 1.125e-6
LONGEST_COUNT = 250

# The 10 nA conversion uses the counter's and the output register's upper bits. It runs at
# typical only, and its transient stops 2,300 clocks after the release at the latest, about 13%
# past the model's count, so that it can start before the model has run.
LOW_CURRENT_A = 10e-9
LOW_CORNER = "typical"
LOW_LONGEST_COUNT = 2300


def model_counts(parameters, folder, currents):
    """Convert each current once in the model, side by side, and return the counts."""
    work = folder / "model"
    image = icarus.compile_model(work)
    runs = []
    for current_a in currents:
        arguments = plusargs(parameters) + [f"+first_a={current_a:g}", "+points=1", "+conversions=1"]
        runs.append((current_a, icarus.start(image, arguments, work)))
    counts = []
    for current_a, run in runs:
        points, _ = read_model_output(icarus.finish(run, work / f"model_{current_a * 1e9:g}na.log"))
        if len(points) != 1:
            raise MeasurementError(f"the model gave {len(points)} conversions at {current_a:g} A, expected 1")
        counts.append(points[0][1])
    return counts


def transistor_conversion(header, netlist, folder, current_a, stop_s):
    """Run one conversion of the channel deck and return its figures and unknown events."""
    values = {"header": header, "netlist": netlist, "fixture": fixture_path(),
              "channel": bench_file("channel_cut.spice"),
              "first_conversion": bench_file("first_conversion.control"),
              "current_a": f"{current_a:g}", "stop_s": f"{stop_s:g}"}
    text = fill_deck(bench_file(decks.CHANNEL), values)
    name = f"channel_{current_a * 1e9:g}na"
    found, log = run_deck(name, text, folder, ["release_s", "assertion_s", "count_word"], with_log=True)
    return found, unknown_events(log)


def main():
    header, netlist, folder = corner_paths()
    low = os.environ.get("SIGNOFF_CORNER") == LOW_CORNER

    # Start the 10 nA conversion first, because it is the longest run of the bench
    # Each conversion is one single-threaded ngspice beside the block decks.
    pool = ThreadPoolExecutor(max_workers=1)
    low_job = None
    if low:
        stop_s = RELEASE_S + (LOW_LONGEST_COUNT + 3) * PERIOD_S
        low_job = pool.submit(transistor_conversion, header, netlist, folder, LOW_CURRENT_A, stop_s)

    # Extract the block figures at this corner and convert in the model
    parameters = extract()
    print_parameters(parameters)
    currents = [CURRENT_A, LOW_CURRENT_A] if low else [CURRENT_A]
    model = model_counts(parameters, folder, currents)

    # Convert 100 nA on the transistor blocks with the cut control
    stop_s = RELEASE_S + (LONGEST_COUNT + 3) * PERIOD_S
    found, events = transistor_conversion(header, netlist, folder, CURRENT_A, stop_s)

    # Judge 100 nA by RST_B's edges
    transistor_count = channel_count(found["release_s"], found["assertion_s"])
    print(f"agreement: model {model[0]} counts, transistors {transistor_count} counts")
    print(f"model_count = {model[0]}")
    print(f"transistor_count = {transistor_count}")
    print(f"unknown_events = {len(events)}")
    print(f"error_pct = {relative_error_pct(model[0], transistor_count):.6g}")

    # Judge 10 nA by COUNT as the output register holds it
    if low_job:
        found, events = low_job.result()
        word = register_count(found["count_word"])
        edges = channel_count(found["release_s"], found["assertion_s"])
        print(f"agreement: 10 nA, model {model[1]} counts, COUNT {word}, RST_B's edges {edges} clocks")
        print(f"model_count_10na = {model[1]}")
        print(f"transistor_count_10na = {word}")
        print(f"edge_count_10na = {edges}")
        print(f"unknown_events_10na = {len(events)}")
        print(f"error_10na_pct = {relative_error_pct(word, model[1]):.6g}")
    pool.shutdown()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"agreement_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
