#!/usr/bin/env python3
"""Routed control to SPICE"""

import argparse
import math
import pathlib
import re
import sys

CAP_UNITS = {"FF": 1e-15, "PF": 1e-12}
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
BUS_BIT = re.compile(r"^(.+)\[(\d+)\]$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ConversionError(Exception):
    """Raised when the routed netlist cannot be converted as it stands."""


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise ConversionError(f"cannot read {path}: {reason}") from error


def logical_lines(text, source):
    """Return (line number, fields) of each SPICE statement, continuations joined."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ConversionError(f"{source} line {number}: continuation without a statement")
            statements[-1][1].extend(stripped[1:].split())
            continue
        statements.append((number, stripped.split()))
    return statements


def parse_cdl(text, source="CDL"):
    """Return the name, ports and instances of the one subcircuit of a CDL."""
    subcircuits = []
    current = None
    for number, fields in logical_lines(text, source):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ConversionError(f"{source} line {number}: .SUBCKT inside {current['name']}")
            if len(fields) < 3:
                raise ConversionError(f"{source} line {number}: garbled .SUBCKT line")
            current = {"name": fields[1], "ports": fields[2:], "instances": []}
            subcircuits.append(current)
        elif keyword == ".ends":
            if current is None:
                raise ConversionError(f"{source} line {number}: .ENDS without .SUBCKT")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is not None and keyword.startswith("x") and len(fields) >= 2 \
                and not any("=" in field for field in fields):
            current["instances"].append((fields[0], fields[1:-1], fields[-1]))
        else:
            raise ConversionError(f"{source} line {number}: garbled line '{' '.join(fields)[:60]}'")

    if current is not None:
        raise ConversionError(f"{source}: .SUBCKT {current['name']} has no .ENDS")
    if len(subcircuits) != 1:
        raise ConversionError(f"{source}: expected one subcircuit, found {len(subcircuits)}")
    subcircuit = subcircuits[0]
    duplicates = sorted({port for port in subcircuit["ports"] if subcircuit["ports"].count(port) > 1})
    if duplicates:
        raise ConversionError(f"{source}: ports {duplicates} listed twice")
    return subcircuit["name"], subcircuit["ports"], subcircuit["instances"]


def read_cell_pins(text, source="cell library"):
    """Map each subcircuit of the kit's SPICE to its pins in order."""
    pins = {}
    for _, fields in logical_lines(text, source):
        if fields[0].lower() == ".subckt" and len(fields) >= 2:
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise ConversionError(f"{source}: no subcircuit")
    return pins


def parse_spef(text, source="SPEF"):
    """Return the total capacitance (F) of each D_NET, by the net's name in the SPEF."""
    unit = None
    names = {}
    totals = {}
    in_name_map = False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0]

        # read the header and name map
        if keyword == "*C_UNIT":
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[1]) or float(fields[1]) <= 0:
                raise ConversionError(f"{source} line {number}: garbled *C_UNIT '{line.strip()}'")
            if fields[2].upper() not in CAP_UNITS:
                raise ConversionError(f"{source} line {number}: unknown capacitance unit '{fields[2]}'")
            unit = float(fields[1]) * CAP_UNITS[fields[2].upper()]
            continue
        if keyword == "*NAME_MAP":
            in_name_map = True
            continue
        if in_name_map:
            if re.fullmatch(r"\*\d+", keyword) and len(fields) == 2:
                names[keyword] = fields[1]
                continue
            in_name_map = False

        # take each net's total
        if keyword == "*D_NET":
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]) or float(fields[2]) < 0:
                raise ConversionError(f"{source} line {number}: garbled *D_NET '{line.strip()}'")
            if unit is None:
                raise ConversionError(f"{source}: no *C_UNIT before the first *D_NET")
            name = fields[1]
            if re.fullmatch(r"\*\d+", name):
                if name not in names:
                    raise ConversionError(f"{source} line {number}: {name} is not in the *NAME_MAP")
                name = names[name]
            if name in totals:
                raise ConversionError(f"{source} line {number}: net {name} has two *D_NET sections")
            totals[name] = float(fields[2]) * unit

    if unit is None:
        raise ConversionError(f"{source}: no *C_UNIT")
    return totals


def port_key(name):
    bit = BUS_BIT.match(name)
    if bit:
        return f"{bit.group(1)}_{bit.group(2)}".upper()
    return name.upper()


def plain_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))


def spice_value(farads):
    if farads == 0:
        return "0"
    if farads >= 1e-12:
        return f"{farads * 1e12:.4g}p"
    return f"{farads * 1e15:.4g}f"


def convert(cdl_text, spef_text, cell_text, order, cdl_source="CDL", spef_source="SPEF",
            cell_source="cell library", subckt="control"):
    """Return the subcircuit with and without net capacitance, and its figures."""
    _, cdl_ports, instances = parse_cdl(cdl_text, cdl_source)
    cell_pins = read_cell_pins(cell_text, cell_source)
    totals = parse_spef(spef_text, spef_source)

    # map the ports by name
    wanted = {}
    for port in order:
        if port.upper() in wanted:
            raise ConversionError(f"port {port} is listed twice")
        wanted[port.upper()] = port
    node = {}
    claimed = {}
    for port in cdl_ports:
        key = port_key(port)
        if key not in wanted:
            raise ConversionError(f"CDL port {port} ({key}) is not in the port list")
        if key in claimed:
            raise ConversionError(f"CDL ports {claimed[key]} and {port} both map to {wanted[key]}")
        claimed[key] = port
        node[port] = wanted[key]
    missing = [port for port in order if port.upper() not in claimed]
    if missing:
        raise ConversionError(f"ports {missing} are not in the CDL")

    # name the inner nets
    taken = {name.lower(): name for name in order}
    for _, nodes, _ in instances:
        for net in nodes:
            if net in node:
                continue
            candidate = plain_name(net)
            # ngspice joins a node named 0 or gnd to the global ground, so refuse them
            if not candidate or candidate.lower() in ("0", "gnd"):
                raise ConversionError(f"inner net {net} cannot be named as a local node")
            if candidate.lower() in taken:
                raise ConversionError(f"inner net {net} and {taken[candidate.lower()]} both become {candidate}")
            taken[candidate.lower()] = net
            node[net] = candidate

    # check the instances against the kit
    lines = []
    labels = {}
    for label, nodes, cell in instances:
        if cell not in cell_pins:
            raise ConversionError(f"{label}: unknown cell {cell}")
        if len(nodes) != len(cell_pins[cell]):
            raise ConversionError(f"{label}: {len(nodes)} nodes on {cell}, which has {len(cell_pins[cell])} pins")
        for pin, net in zip(cell_pins[cell], nodes):
            if pin in SUPPLY_PINS and node.get(net) != SUPPLY_PINS[pin]:
                raise ConversionError(f"{label}: supply pin {pin} of {cell} is on {net}, not {SUPPLY_PINS[pin]}")
        instance = plain_name(label)
        if instance.lower() in labels:
            raise ConversionError(f"instances {label} and {labels[instance.lower()]} both become {instance}")
        labels[instance.lower()] = label
        lines.append(f"{instance} {' '.join(node[net] for net in nodes)} {cell}")

    # place the net capacitance
    capacitors = []
    for net, farads in totals.items():
        if net not in node:
            raise ConversionError(f"{spef_source}: D_NET {net} is not a net of the CDL")
        capacitors.append(f"C{node[net]} {node[net]} VSS {spice_value(farads)}")
    total = math.fsum(totals.values())

    body = [f".subckt {subckt} {' '.join(order)}"] + lines
    spice = [
        f"* {subckt}: generated by scripts/cdl_to_control.py from {cdl_source} and {spef_source}",
        "* Do not edit. Every cell is an instance of the kit's standard cell subcircuit.",
        "* Each net carries its extracted total capacitance to VSS, coupling to neighbours included.",
        "",
    ] + body + ["", "* extracted net capacitance"] + capacitors + [f".ends {subckt}", ""]
    lvs = [
        f"* {subckt}: generated by scripts/cdl_to_control.py from {cdl_source} for LVS, without net capacitance",
        "* Do not edit. Every cell is an instance of the kit's standard cell subcircuit.",
        "",
    ] + body + [f".ends {subckt}", ""]
    return "\n".join(spice), "\n".join(lvs), {
        "instances": len(lines), "capacitors": len(capacitors), "total": total}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert the routed control CDL and SPEF to a SPICE subcircuit.")
    parser.add_argument("cdl")
    parser.add_argument("spef")
    parser.add_argument("output")
    parser.add_argument("--cells", required=True, help="the kit's standard cell SPICE")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, VDD and VSS included")
    parser.add_argument("--name", default="control")
    parser.add_argument("--lvs", help="also write the subcircuit without capacitance here")
    arguments = parser.parse_args(argv)

    print(f"cdl_to_control: {arguments.cdl} -> {arguments.output}")
    try:
        texts = [read_text(path) for path in (arguments.cdl, arguments.spef, arguments.cells)]
        spice, lvs, figures = convert(*texts, arguments.ports.split(), cdl_source=arguments.cdl,
                                      spef_source=arguments.spef, cell_source=arguments.cells,
                                      subckt=arguments.name)
    except ConversionError as error:
        print(f"cdl_to_control: {error}", file=sys.stderr)
        return 1

    # write the outputs
    outputs = [(arguments.output, spice)] + ([(arguments.lvs, lvs)] if arguments.lvs else [])
    for path, text in outputs:
        try:
            pathlib.Path(path).write_text(text)
        except OSError as error:
            print(f"cdl_to_control: cannot write {path}: {error.strerror}", file=sys.stderr)
            return 1
    if arguments.lvs:
        print(f"cdl_to_control: {arguments.cdl} -> {arguments.lvs} for LVS")
    print(f"cdl_to_control: {figures['instances']} instances, {figures['capacitors']} nets with capacitance, "
          f"{figures['total'] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
