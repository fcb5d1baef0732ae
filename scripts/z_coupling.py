#!/usr/bin/env python3
"""Coupling from Z to the logic"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from measure.coupling import read_netlist, sum_coupling  # noqa: E402

LOGIC = " ".join(["CLK", "RESET_N", "FIRE", "rst_b", "compare_clk", "fire_reset",
                  *(f"COUNT_{bit}" for bit in range(15)), "OVF", "OVR", "VALID"])
SHOWN = 10


def parse(arguments):
    parser = argparse.ArgumentParser(
        description="Sum the coupling capacitance from Z to the clock and logic nets of the extracted channel.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted SPICE netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="channel", help="subcircuit to read (default %(default)s)")
    parser.add_argument("--net", default="z", help="net whose coupling is summed (default %(default)s)")
    parser.add_argument("--logic", default=LOGIC, help="logic nets by exact name, separated by spaces")
    parser.add_argument("--prefix", default="xcontrol_",
                        help="instance prefix whose nets all count as logic, supplies aside (default %(default)s)")
    return parser.parse_args(arguments)


def measure(options):
    if not options.netlist:
        raise MeasurementError("SIGNOFF_NETLIST is not set and no --netlist was given")
    print(f"z_coupling: reading {options.cell} from {options.netlist}", flush=True)
    text = read_netlist(options.netlist)
    total, by_net = sum_coupling(text, options.cell, options.net, options.logic.split(), options.prefix)

    # list the largest contributors
    ranked = sorted(by_net.items(), key=lambda item: item[1], reverse=True)
    print(f"z_coupling: {options.net} couples to {len(ranked)} logic net(s)")
    for name, farads in ranked[:SHOWN]:
        print(f"  {name} {farads * 1e15:.3f} fF")
    if len(ranked) > SHOWN:
        rest = sum(farads for _, farads in ranked[SHOWN:])
        print(f"  {len(ranked) - SHOWN} more nets {rest * 1e15:.3f} fF")
    return total


def main(arguments):
    options = parse(arguments)
    try:
        total = measure(options)
    except MeasurementError as error:
        print(f"z_coupling.py: {error}", file=sys.stderr)
        return 1
    print(f"z_coupling_ff = {total * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
