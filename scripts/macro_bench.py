#!/usr/bin/env python3
"""Extracted macro against the channel's schematic through one decision and one reset"""

import re
import sys

from extraction.runner import ROOT, corner_paths
from measure import MeasurementError
from measure.cli import guarded
from measure.fidelity import crossings, edge_differences, steps, worst
from reset_case import report, simulate

# Z's step at an edge is Z this long after the edge's crossing at half the supply less Z this
# long before it. Z ramps about 5 uV a ns at 100 nA, which the difference of the runs removes.
STEP_BEFORE_S = 2e-9
STEP_AFTER_S = 10e-9

# The reset ends by 4.0 us at every corner, and a clock later the case has seen the comparator
# clock's edges with Z back at VRST.
STOP_S = 4.6e-6

VECTORS = ["clk", "reset_n", "fire", "vrst", "vdd_source", "xchannel.rst_b", "xchannel.z", "xchannel.compare_clk"]

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def split_netlist(text, name):
    """Return (the subcircuit called name, the rest of the netlist); it must be defined exactly once."""
    inside = []
    rest = []
    found = 0
    current = None
    for line in text.splitlines(keepends=True):
        opening = SUBCKT.match(line)
        if opening and current is not None:
            raise MeasurementError(f"subcircuit {opening.group(1)} opens inside {current}")
        if opening:
            current = opening.group(1)
            found += current.lower() == name.lower()
        (inside if current is not None and current.lower() == name.lower() else rest).append(line)
        if ENDS.match(line):
            if current is None:
                raise MeasurementError("an .ends closes no subcircuit")
            current = None
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    if found != 1:
        raise MeasurementError(f"the netlist defines {name} {found} times, expected once")
    return "".join(inside), "".join(rest)


def paired_edges(name, first, second, node, half, way=None):
    """Crossings of node at half the supply in both runs, paired in order.

    Returns [(time in the first run, time in the second, direction)]. Only edges in direction
    way count, when it is given.
    """
    edges = [[edge for edge in crossings(*run[node], half) if way in (None, edge[1])] for run in (first, second)]
    try:
        edge_differences(*edges)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from error
    return [(early, late, direction) for (early, direction), (late, _) in zip(*edges)]


def clear_of(moment, others):
    """True when none of others falls within the reads of Z's step at moment."""
    return not any(moment - STEP_BEFORE_S <= other <= moment + STEP_AFTER_S for other in others)


def step_shares(first, second, pairs):
    """Z's step at each paired edge in the second run less that in the first."""
    own = [steps(*run["xchannel.z"], [pair[index] for pair in pairs], STEP_BEFORE_S, STEP_AFTER_S)
           for index, run in enumerate((first, second))]
    return [late - early for early, late in zip(*own)]


def main():
    header, netlist, folder = corner_paths()

    # Take the extracted macro apart from the leaf blocks and the control
    macro_text, blocks_text = split_netlist(netlist.read_text(), "channel")
    folder.mkdir(parents=True, exist_ok=True)
    macro_netlist = folder / "macro.spice"
    blocks = folder / "blocks.spice"
    macro_netlist.write_text(macro_text)
    blocks.write_text(blocks_text)

    # Run the macro, then the schematic on the leaf blocks' own extractions
    found = {}
    waves = {}
    for name, channel in (("macro", macro_netlist), ("schematic", ROOT / "ip/channel.spice")):
        found[name], waves[name], _ = simulate(name, VECTORS, header, blocks, channel, "channel", folder, STOP_S)
        report(name, found[name])

    # Report the reset on the macro
    print(f"rst_clocks = {found['macro']['rst_clocks']:.6g}")
    print(f"z_reset_error_mv = {found['macro']['z_reset_error_mv']:.6g}")
    print(f"reset_swing_v = {found['macro']['reset_swing_v']:.6g}")

    # Pair the RST_B releases and the comparator clock edges of the two runs
    # A clock edge whose reads take in an RST_B edge is left out: at a release the release's
    # own step holds it, and as the reset starts the switch pulls Z to VRST.
    schematic = waves["schematic"]
    macro = waves["macro"]
    half = found["macro"]["supply_v"] / 2
    releases = paired_edges("RST_B", schematic, macro, "xchannel.rst_b", half, "rise")
    clocks = paired_edges("COMPARE_CLK", schematic, macro, "xchannel.compare_clk", half)
    switch = [[moment for moment, _ in crossings(*run["xchannel.rst_b"], half)] for run in (schematic, macro)]
    kept = [pair for pair in clocks if clear_of(pair[0], switch[0]) and clear_of(pair[1], switch[1])]
    for moment, _, direction in (pair for pair in clocks if pair not in kept):
        print(f"macro: COMPARE_CLK {direction} at {moment * 1e6:.4f} us lies at an RST_B edge, left out",
              flush=True)

    # Compare Z's steps, macro less schematic
    edges = [("RST_B", pair) for pair in releases] + [("COMPARE_CLK", pair) for pair in kept]
    shares = step_shares(schematic, macro, [pair for _, pair in edges])
    for (signal, (moment, _, direction)), share in sorted(zip(edges, shares), key=lambda item: item[0][1][0]):
        print(f"macro: {signal} {direction} at {moment * 1e6:.4f} us, Z's step {share * 1e3:+.4f} mV "
              "on the macro against the schematic", flush=True)
    print(f"z_step_share_mv = {worst(shares) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(guarded("macro_bench.py", main))
