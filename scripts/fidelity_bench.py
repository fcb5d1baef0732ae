#!/usr/bin/env python3
"""Whole and cut control through one decision and one reset"""

import pathlib
import re
import resource
import sys

from extraction.runner import ROOT, corner_paths, fixture_path, run_deck
from measure import MeasurementError
from measure.cosim import unknown_events
from measure.fidelity import (crossings, edge_differences, mismatches, read_cut_nets, sample_times,
                              worst)
from measure.wrdata import column, read_columns

PERIOD_S = 500e-9
SAMPLE_DELAY_S = PERIOD_S / 4
RELEASE_S = 1.125e-6
STOP_S = 5.5e-6

# VRST's source holds Z about 2 mV above VCMP while the switch is closed. The switch opens at
# 2.5 us, and Z, falling 2.2 to 2.8 mV a clock, passes the comparator's trip level (800.9 to
# 801.5 mV alone) within about a clock. The control acts on the first comparator clock after the
# opening at slow and on the second at typical and fast, with 0.9 mV or more to spare on both
# sides. At slow FIRE already rises on the COMPARE_CLK pulse before the opening, which the
# control ignores while RST_B is low.
START_V = 0.802
VRST_V = 1.3
STEP_S = 2.6e-6
STEP_END_S = 2.7e-6

# Z just before the reset is read this long before RST_B falls, ahead of the CLK edge.
BEFORE_RESET_S = 10e-9

OUTPUTS = [f"COUNT_{bit}" for bit in range(15)] + ["OVF", "OVR", "VALID", "FIRE_RESET", "COMPARE_CLK"]

# nodes of the control's ports in the deck
CHANNEL_PORTS = ["CLK", "RESET_N", "FIRE"] + [f"COUNT_{bit}" for bit in range(15)] + ["OVF", "OVR", "VALID"]
INNER_PORTS = ["RST_B", "COMPARE_CLK", "FIRE_RESET"]

RUNS = {"whole": ("ip/channel.spice", "channel"), "cut": ("bench/channel_cut.spice", "channel_cut")}

DECK = """oripstat channel, one decision and one reset with the {label} control
.include {header}
.include {netlist}
.include {fixture}
.include {channel}
.option num_threads=1

* use KLU, as the channel bench does
.option klu

* bench levels through their source resistances
vvdd vdd_source 0 {{vdd}}
rvdd vdd_source vdd 10
vvset vset_source 0 0.5
rvset vset_source vset 1k
vvcmp vcmp_source 0 0.8
rvcmp vcmp_source vcmp 1k
xibias ibias bias_source

* VRST holds Z just above VCMP through the reset, then steps to its level once the switch is open
vvrst vrst_source 0 pwl(0 {start_v} {step_s} {start_v} {step_end_s} {vrst_v})
rvrst vrst_source vrst 10

* 2 MHz clock and reset release, 5 ns edges through 50 Ohm
vclk clk_source 0 pulse(0 {{vdd}} 250n 5n 5n 245n 500n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 {release_s} 0 {release_end_s} {{vdd}})
rreset reset_source reset_n 50

xchannel vdd 0 we vset vrst vcmp ibias clk reset_n fire
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11 count_12 count_13 count_14 ovf ovr valid {subckt}
xcell we 0 randles iana=100n

.control
set num_threads=1

* Keep ngspice's own truncation-error factor of 7, as the channel bench does
set xtrtol=7
{saves}
tran 20n {stop_s}

* Length of the reset after the decision, Z at its end and its swing
meas tran supply_level avg v(vdd_source)
let half = supply_level / 2
meas tran release when v(xchannel.rst_b)=$&half rise=1
meas tran decision when v(fire)=$&half rise=1
meas tran first_reset when v(xchannel.rst_b)=$&half fall=1
meas tran first_open when v(xchannel.rst_b)=$&half rise=2
let before_reset = first_reset - {before_reset_s}
meas tran z_before find v(xchannel.z) at=$&before_reset
meas tran z_reset find v(xchannel.z) at=$&first_open
meas tran vrst_reset find v(vrst) at=$&first_open
let rst_clocks = (first_open - first_reset) / {period_s}
let z_reset_error_mv = (z_reset - vrst_reset) * 1e3
let reset_swing_v = z_reset - z_before

* Write the waveforms for the comparison of the runs
set wr_singlescale
set wr_vecnames
{writes}

echo "supply_v = $&supply_level"
echo "release_s = $&release"
echo "decision_s = $&decision"
echo "first_reset_s = $&first_reset"
echo "rst_clocks = $&rst_clocks"
echo "z_before_v = $&z_before"
echo "z_reset_v = $&z_reset"
echo "z_reset_error_mv = $&z_reset_error_mv"
echo "reset_swing_v = $&reset_swing_v"
.endc
.end
"""

FIGURES = ["supply_v", "release_s", "decision_s", "first_reset_s", "rst_clocks", "z_before_v", "z_reset_v",
           "z_reset_error_mv", "reset_swing_v"]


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


def vector_lines(command, vectors, per_line=8):
    """One control command over many vectors, continued on lines of per_line."""
    lines = []
    for start in range(0, len(vectors), per_line):
        chunk = " ".join(f"v({vector})" for vector in vectors[start:start + per_line])
        lines.append(f"{command} {chunk}" if start == 0 else f"+ {chunk}")
    return "\n".join(lines)


def simulate(name, vectors, header, netlist, folder):
    """Run one channel and return its figures, its waveforms by node and its log."""
    channel, subckt = RUNS[name]
    data = folder / name / f"{name}.dat"
    text = DECK.format(
        label=name, header=header, netlist=netlist, fixture=fixture_path(), channel=ROOT / channel,
        subckt=subckt, start_v=START_V, step_s=f"{STEP_S:g}", step_end_s=f"{STEP_END_S:g}",
        vrst_v=VRST_V, release_s=f"{RELEASE_S:g}", release_end_s=f"{RELEASE_S + 5e-9:g}",
        stop_s=f"{STOP_S:g}", period_s=f"{PERIOD_S:g}", before_reset_s=f"{BEFORE_RESET_S:g}",
        saves=vector_lines("save", vectors), writes=vector_lines(f"wrdata {data}", vectors))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = run_deck(name, text, folder, FIGURES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"fidelity: the {name} control ran in {cpu_s:.1f} s of CPU", flush=True)

    columns = read_columns(data)
    time = column(columns, "time", str(data))
    waves = {vector: (time, column(columns, f"v({vector})", str(data))) for vector in vectors}
    log = (folder / name / f"{name}.log").read_text()
    return found, waves, log


def decision_clock(found):
    """Comparator clock after the switch opens whose decision the reset follows, counted from 1.

    The reset starts on the falling edge after that clock's rising edge, so whole clocks
    separate it from the opening.
    """
    return round((found["first_reset_s"] - found["release_s"]) / PERIOD_S)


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
    # 13 s of CPU a clock against 1 s for the cut.
    whole, whole_waves, _ = simulate("whole", vectors, header, netlist, folder)
    cut, cut_waves, cut_log = simulate("cut", vectors, header, netlist, folder)
    for name, found in (("whole", whole), ("cut", cut)):
        print(f"fidelity: {name}: FIRE first rises at {found['decision_s'] * 1e6:.4f} us, the reset follows "
              f"comparator clock {decision_clock(found)} and lasts {found['rst_clocks']:.5f} clocks, Z from "
              f"{found['z_before_v']:.5f} V to {found['z_reset_v']:.5f} V", flush=True)

    # Check the opening against VRST's step
    for name, found in (("whole", whole), ("cut", cut)):
        if not found["release_s"] < STEP_S:
            raise MeasurementError(f"the switch opened at {found['release_s']:.4g} s in the {name} run, "
                                   "after VRST's step began")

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
