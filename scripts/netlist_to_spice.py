#!/usr/bin/env python3
"""Mapped netlist to SPICE"""

import argparse
import pathlib
import re
import sys

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
FARAD_PER_UM = 0.2e-15
WIRE_LOAD = "Small"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\])?$")


class ConversionError(Exception):
    """Raised when the netlist cannot be converted as it stands."""


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def parse_net(text, widths):
    """Return the bits that a connection names, as (name, index) pairs."""
    text = text.strip()
    match = NET.match(text)
    if not match:
        raise ConversionError(f"unsupported connection '{text}'")
    name = unescape(match.group(1))
    if name not in widths:
        raise ConversionError(f"undeclared net '{name}'")
    low, high = widths[name]
    if match.group(2) is not None:
        first = int(match.group(2))
        last = first if match.group(3) is None else int(match.group(3))
        for index in (first, last):
            if low is None or not low <= index <= high:
                raise ConversionError(f"bit {index} of '{name}' is out of range")
        step = -1 if first >= last else 1
        return [(name, index) for index in range(first, last + step, step)]
    if (low, high) == (None, None):
        return [(name, None)]
    return [(name, index) for index in range(high, low - 1, -1)]


def parse_verilog(text):
    """Read a flat structural module as Yosys writes it."""
    text = strip_comments(text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise ConversionError(f"expected one module, found {len(modules)}")
    name, port_list, body = modules[0]
    ports = [unescape(port.strip()) for port in port_list.split(",") if port.strip()]

    # declarations
    widths = {}
    directions = {}
    statements = [statement.strip() for statement in body.split(";") if statement.strip()]
    instances = []
    assigns = []
    for statement in statements:
        declaration = re.match(rf"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$",
                               statement, flags=re.S)
        if declaration:
            kind, high, low, names = declaration.groups()
            for net in names.split(","):
                net = unescape(net.strip())
                if not re.fullmatch(r"\S+", net):
                    raise ConversionError(f"garbled declaration '{statement}'")
                if high is None:
                    bounds = (None, None)
                else:
                    bounds = (min(int(high), int(low)), max(int(high), int(low)))
                if net in widths and widths[net] != bounds:
                    raise ConversionError(f"'{net}' declared with two widths")
                widths[net] = bounds
                if kind != "wire":
                    directions[net] = kind
            continue
        assign = re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", statement, flags=re.S)
        if assign:
            assigns.append(assign.groups())
            continue
        instance = re.match(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", statement, flags=re.S)
        if instance:
            cell, label, connections = instance.groups()
            pins = {}
            for pin, net in re.findall(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)", connections):
                if pin in pins:
                    raise ConversionError(f"{unescape(label)}: pin {pin} connected twice")
                pins[pin] = net.strip()
            leftover = re.sub(r"\.\s*[A-Za-z_][A-Za-z0-9_]*\s*\([^()]*\)", "", connections)
            if leftover.replace(",", "").strip():
                raise ConversionError(f"{unescape(label)}: garbled connections '{leftover.strip()}'")
            instances.append((unescape(cell), unescape(label), pins))
            continue
        raise ConversionError(f"unsupported statement '{statement[:60]}'")

    for port in ports:
        if port not in directions:
            raise ConversionError(f"port '{port}' has no direction")
    return name, ports, widths, directions, instances, assigns


def read_cell_pins(text):
    """Map each subcircuit of the kit's SPICE to its pins in order."""
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise ConversionError("no subcircuit in the cell library")
    return pins


def read_wire_load(text, model=WIRE_LOAD):
    """Return the fanout lengths (um) and the slope beyond them from a Liberty wire load."""
    match = re.search(rf'wire_load\s*\(\s*"{model}"\s*\)\s*\{{(.*?)\}}', text, flags=re.S)
    if not match:
        raise ConversionError(f"no wire_load \"{model}\" in the Liberty")
    body = match.group(1)
    lengths = {int(fanout): float(length)
               for fanout, length in re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([0-9.eE+-]+)\s*\)", body)}
    slope = re.search(r"slope\s*:\s*([0-9.eE+-]+)", body)
    if not lengths or not slope:
        raise ConversionError(f"wire_load \"{model}\" has no fanout lengths or slope")
    return lengths, float(slope.group(1))


def route_length(fanout, lengths, slope):
    fanout = max(fanout, 1)
    if fanout in lengths:
        return lengths[fanout]
    last = max(lengths)
    if fanout > last:
        return lengths[last] + slope * (fanout - last)
    below = max(point for point in lengths if point < fanout)
    above = min(point for point in lengths if point > fanout)
    share = (fanout - below) / (above - below)
    return lengths[below] + share * (lengths[above] - lengths[below])


def port_node(name, index):
    return name.upper() if index is None else f"{name.upper()}_{index}"


def inner_node(name, index):
    text = name if index is None else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(verilog, cell_text, liberty_text, order, source="", subckt="control"):
    """Return the SPICE subcircuit of a mapped netlist, with the ports in the given order."""
    name, ports, widths, directions, instances, assigns = parse_verilog(verilog)
    cell_pins = read_cell_pins(cell_text)
    lengths, slope = read_wire_load(liberty_text)

    # join nets that assigns alias
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in assigns:
        if re.match(r"^\d*'[bhdo]", right.strip()) or re.match(r"^\d+$", right.strip()):
            raise ConversionError(f"constant assigned to {left.strip()}; constants must come from tie cells")
        left_bits = parse_net(left, widths)
        right_bits = parse_net(right, widths)
        if len(left_bits) != len(right_bits):
            raise ConversionError(f"assign of unequal widths to {left.strip()}")
        for a, b in zip(left_bits, right_bits):
            parent[find(a)] = find(b)

    # name each net, ports first
    node = {}
    port_bits = []
    for port in ports:
        for bit in parse_net(port, widths):
            port_bits.append(bit)
            root = find(bit)
            if root in node:
                raise ConversionError(f"ports {node[root]} and {port_node(*bit)} are joined")
            node[root] = port_node(*bit)
    signal_ports = [port for port in order if port not in ("VDD", "VSS")]
    if sorted(signal_ports) != sorted(node.values()):
        missing = sorted(set(signal_ports) - set(node.values()))
        extra = sorted(set(node.values()) - set(signal_ports))
        raise ConversionError(f"port list differs from the module: missing {missing}, extra {extra}")

    # connect the instances
    lines = []
    pins_on = {}
    used = {port.lower() for port in order}
    labels = set()
    for cell, label, pins in instances:
        if cell not in cell_pins:
            raise ConversionError(f"{label}: unknown cell {cell}")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                if pin in pins:
                    raise ConversionError(f"{label}: supply pin {pin} in the netlist")
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in pins or not pins[pin]:
                raise ConversionError(f"{label}: pin {pin} of {cell} is unconnected")
            bits = parse_net(pins[pin], widths)
            if len(bits) != 1:
                raise ConversionError(f"{label}: pin {pin} connects {len(bits)} bits")
            root = find(bits[0])
            if root not in node:
                candidate = inner_node(*root)
                if candidate.lower() in used:
                    raise ConversionError(f"net name {candidate} is taken twice")
                used.add(candidate.lower())
                node[root] = candidate
            pins_on[node[root]] = pins_on.get(node[root], 0) + 1
            nodes.append(node[root])
        for pin in pins:
            if pin not in cell_pins[cell]:
                raise ConversionError(f"{label}: {cell} has no pin {pin}")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", label)
        if instance.lower() in labels:
            raise ConversionError(f"instance name {instance} is taken twice")
        labels.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # estimate the wire loads
    loads = []
    for net in sorted(set(node.values()), key=lambda text: (text not in order, text)):
        connections = pins_on.get(net, 0) + (1 if net in order else 0)
        if connections == 0:
            continue
        length = route_length(connections - 1, lengths, slope)
        loads.append(f"Cwire_{net} {net} VSS {length * FARAD_PER_UM * 1e15:.2f}f")

    header = [
        f"* {subckt}: generated by scripts/netlist_to_spice.py from {source or 'the mapped netlist'}",
        "* Do not edit. Every cell is an instance of the kit's standard cell subcircuit.",
        f"* Wire loads are estimates: 0.2 fF/um of route, with each net's length taken from the",
        f"* fanout lengths of the kit's Liberty wire load \"{WIRE_LOAD}\".",
        "",
        f".subckt {subckt} {' '.join(order)}",
    ]
    return "\n".join(header + lines + ["", "* estimated wire loads"] + loads + [f".ends {subckt}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a mapped Verilog netlist to a SPICE subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", required=True, help="the kit's standard cell SPICE")
    parser.add_argument("--liberty", required=True, help="Liberty with the wire load model")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, VDD and VSS included")
    parser.add_argument("--name", default="control")
    arguments = parser.parse_args(argv)

    print(f"netlist_to_spice: {arguments.netlist} -> {arguments.output}")
    try:
        texts = []
        for path in (arguments.netlist, arguments.cells, arguments.liberty):
            try:
                texts.append(pathlib.Path(path).read_text())
            except OSError as error:
                raise ConversionError(f"cannot read {path}: {error.strerror}") from error
        spice = convert(*texts, arguments.ports.split(), source=arguments.netlist, subckt=arguments.name)
    except ConversionError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(spice)
    cells = sum(1 for line in spice.splitlines() if line.startswith("X"))
    print(f"netlist_to_spice: {cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
