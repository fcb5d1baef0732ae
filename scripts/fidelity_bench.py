#!/usr/bin/env python3
"""Whole and cut control through one decision and one reset"""

import pathlib
import re
import sys

from extraction.runner import corner_paths
from measure import MeasurementError
from measure.cosim import unknown_events
from measure.fidelity import (crossings, edge_differences, mismatches, read_cut_nets, sample_times,
                              worst)
from reset_case import PERIOD_S, decision_clock, report, simulate

SAMPLE_DELAY_S = PERIOD_S / 4

OUTPUTS = [f"COUNT_{bit}" for bit in range(15)] + ["OVF", "OVR", "VALID", "FIRE_RESET", "COMPARE_CLK"]

# nodes of the control's ports in the deck
CHANNEL_PORTS = ["CLK", "RESET_N", "FIRE"] + [f"COUNT_{bit}" for bit in range(15)] + ["OVF", "OVR", "VALID"]
INNER_PORTS = ["RST_B", "COMPARE_CLK", "FIRE_RESET"]

RUNS = {"whole": ("ip/channel.spice", "channel"), "cut": ("bench/channel_cut.spice", "channel_cut")}


def deck_node(node):
    """Node of a control net in the deck: a port by its channel net, an inner net inside xcontrol."""
    if node in CHANNEL_PORTS:
        return node.lower()
    if node in INNER_PORTS:
        return f"xchannel.{node.lower()}"
    return f"xchannel.xcontrol.{node.lower()}"


def cut_listing(netlist):
    """The cut's listing of its nets, beside the corner folder of the control_cut netlist."""
    text = netlist.read_text()
    included = re.findall(r'^\.include\s+"?([^"\s]*control_cut\.spice)"?\s*$', text, flags=re.M | re.I)
    if len(included) != 1:
        raise MeasurementError(f"{netlist} includes {len(included)} control_cut netlists, expected one")
    path = pathlib.Path(included[0]).parent.parent / "cut_nets.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist; make control writes it with the cut")
    return read_cut_nets(path.read_text(), str(path))


def main():
    header, netlist, folder = corner_paths()

    # Pick the signals to compare
    nets = cut_listing(netlist)
    signals = list(OUTPUTS)
    signals += [node for _, node in nets if node not in signals]
    print(f"fidelity: comparing {len(OUTPUTS)} outputs and {len(nets)} cut nets, "
          f"{len(signals)} signals in all", flush=True)
    nodes = {signal: deck_node(signal) for signal in signals}
    vectors = sorted(set(nodes.values()) | {"clk", "reset_n", "fire", "vrst", "vdd_source",
                                            "xchannel.rst_b", "xchannel.z"})

    # Run the whole control as transistors, then the cut control
    # The two channels run in decks of their own, one after the other, on one core. In one deck
    # the cut channel would take every time step of the transistor control, which costs about
    # 11 s of CPU a clock against 0.7 s for the cut (make slice).
    whole, whole_waves, _ = simulate("whole", vectors, header, netlist, *RUNS["whole"], folder)
    cut, cut_waves, cut_log = simulate("cut", vectors, header, netlist, *RUNS["cut"], folder)
    for name, found in (("whole", whole), ("cut", cut)):
        report(name, found)

    # Report the reset on transistors
    print(f"rst_clocks = {whole['rst_clocks']:.6g}")
    print(f"z_reset_error_mv = {whole['z_reset_error_mv']:.6g}")
    print(f"reset_swing_v = {whole['reset_swing_v']:.6g}")
    print(f"decision_clock = {decision_clock(whole)}")

    # Sample both runs a quarter clock after each CLK edge from RESET_N's release
    half = whole["supply_v"] / 2
    releases = [moment for moment, way in crossings(*whole_waves["reset_n"], half) if way == "rise"]
    if len(releases) != 1:
        raise MeasurementError(f"RESET_N rose {len(releases)} times in the whole run, expected once")
    stop = min(whole_waves["clk"][0][-1], cut_waves["clk"][0][-1])
    times = sample_times(*whole_waves["clk"], half, releases[0], stop, SAMPLE_DELAY_S)
    first = {signal: whole_waves[nodes[signal]] for signal in signals}
    second = {signal: cut_waves[nodes[signal]] for signal in signals}
    found = mismatches(first, second, signals, times, half)
    for signal, moment, high_whole, high_cut in found[:10]:
        print(f"fidelity: {signal} at {moment * 1e6:.4f} us reads {int(high_whole)} on transistors "
              f"and {int(high_cut)} cut", flush=True)
    print(f"fidelity: {len(signals)} signals at {len(times)} samples, {len(found)} mismatches", flush=True)
    print(f"mismatches = {len(found)}")

    # Count unknown states in the cut logic
    events = unknown_events(cut_log)
    for net, state, moment in events[:10]:
        print(f"fidelity: {net} went {state} at {moment} ns", flush=True)
    print(f"unknown_events = {len(events)}")

    # Compare RST_B's edges
    edges_whole = crossings(*whole_waves["xchannel.rst_b"], half)
    edges_cut = crossings(*cut_waves["xchannel.rst_b"], half)
    differences = edge_differences(edges_whole, edges_cut)
    for (moment, way), difference in zip(edges_whole, differences):
        print(f"fidelity: RST_B {way} at {moment * 1e6:.4f} us, cut {difference * 1e9:+.3f} ns", flush=True)
    print(f"rst_b_edge_ns = {worst(differences) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"fidelity_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
