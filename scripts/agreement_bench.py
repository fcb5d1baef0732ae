#!/usr/bin/env python3
"""Model against transistors at 100 nA"""

import sys

from extraction import decks, icarus
from extraction.blocks import extract, plusargs, print_parameters
from extraction.runner import bench_file, corner_paths, fixture_path, run_deck
from measure import MeasurementError
from measure.cosim import unknown_events
from measure.conversion import PERIOD_S, channel_count, read_model_output, relative_error_pct

CURRENT_A = 100e-9

# The transient stops 250 clocks after the release, past the slowest corner's count.
RELEASE_S = 1.125e-6
LONGEST_COUNT = 250


def main():
    # Extract the block figures at this corner
    header, netlist, folder = corner_paths()
    parameters = extract()
    print_parameters(parameters)

    # Convert once in the model
    work = folder / "model"
    image = icarus.compile_model(work)
    run = icarus.start(image, plusargs(parameters) + [f"+first_a={CURRENT_A:g}", "+points=1",
                                                      "+conversions=1"], work)
    points, _ = read_model_output(icarus.finish(run, work / "model.log"))
    if len(points) != 1:
        raise MeasurementError(f"the model gave {len(points)} conversions, expected 1")
    model_count = points[0][1]

    # Convert once on the transistor blocks with the cut control
    stop_s = RELEASE_S + (LONGEST_COUNT + 3) * PERIOD_S
    text = decks.CHANNEL.format(header=header, netlist=netlist, fixture=fixture_path(),
                                channel=bench_file("channel_cut.spice"), current_a=f"{CURRENT_A:g}",
                                stop_s=f"{stop_s:g}")
    found, log = run_deck("channel", text, folder, ["release_s", "assertion_s"], with_log=True)
    events = unknown_events(log)
    transistor_count = channel_count(found["release_s"], found["assertion_s"])
    print(f"agreement: model {model_count} counts, transistors {transistor_count} counts")

    print(f"model_count = {model_count}")
    print(f"transistor_count = {transistor_count}")
    print(f"unknown_events = {len(events)}")
    print(f"error_pct = {relative_error_pct(model_count, transistor_count):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"agreement_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
