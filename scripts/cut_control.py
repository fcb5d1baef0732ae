#!/usr/bin/env python3
"""Routed control cut at its analog boundary"""

import argparse
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from cdl_to_control import (ConversionError, parse_cdl, parse_spef, plain_name, port_key,  # noqa: E402
                            read_cell_pins, read_text, spice_value, SUPPLY_PINS)

# nets that an analog block drives or reads
BOUNDARY = ("fire", "rst_b", "compare_clk", "fire_reset")
FILL = re.compile(r"^sky130_fd_sc_hd__(fill|decap|tapvpwrvgnd)_\d+$")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
MODULE = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)\);", re.S | re.M)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\s+(\[\d+:\d+\]\s+)?(\\\S+|\w+)\s*;", re.M)
SDF_TIMEOUT_S = 120

# d_cosim's delay on every output of the logic, in the SDF's unit of 1 ns
OUTPUT_DELAY_NS = 1.0


def net_name(text):
    """Verilog or CDL net name with escapes dropped, so that both netlists agree."""
    return text.strip().replace("\\", "")


def read_verilog(text, source="Verilog"):
    """Return the module name, its ports with direction and width, and its instances."""
    module = MODULE.search(text)
    if not module:
        raise ConversionError(f"{source}: no module header")
    if len(MODULE.findall(text)) != 1:
        raise ConversionError(f"{source}: expected one module")
    if re.search(r"^\s*assign\s", text, re.M):
        raise ConversionError(f"{source}: assign statements are not read")
    ports = {}
    for direction, width, name in DECLARATION.findall(text):
        if direction == "wire":
            continue
        bits = [name]
        if width:
            high, low = map(int, re.findall(r"\d+", width))
            bits = [f"{name}[{bit}]" for bit in range(low, high + 1)]
        for bit in bits:
            ports[bit] = direction
    if not ports:
        raise ConversionError(f"{source}: no port declaration")
    instances = []
    for cell, label, body in INSTANCE.findall(text):
        pins = {}
        for pin, net in PIN.findall(body):
            if pin in pins:
                raise ConversionError(f"{source}: {label} connects pin {pin} twice")
            pins[pin] = net_name(net) if net.strip() else None
        instances.append({"name": net_name(label), "cell": cell, "pins": pins})
    if not instances:
        raise ConversionError(f"{source}: no cell instance")
    return module.group(1), ports, instances


def placed_instances(text, source="DEF"):
    """Names and cells of the DEF's COMPONENTS, fill, decap and tap cells aside."""
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise ConversionError(f"{source}: no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), flags=re.M)
    if len(components) != int(section.group(1)):
        raise ConversionError(f"{source}: {section.group(1)} components declared, {len(components)} listed")
    return {net_name(name): cell for name, cell in components if not FILL.match(cell)}


def block(text, start):
    """Text of the brace block that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening:position + 1]
    raise ConversionError("unbalanced braces in the Liberty")


def read_liberty_pins(text, cells, source="Liberty"):
    """Map each cell to {pin: (direction, capacitance in F, clock)} from a Liberty library."""
    unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if not unit or unit.group(2).lower() not in ("ff", "pf"):
        raise ConversionError(f"{source}: no capacitive_load_unit in fF or pF")
    scale = float(unit.group(1)) * (1e-15 if unit.group(2).lower() == "ff" else 1e-12)
    found = {}
    for cell in cells:
        header = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text, re.M)
        if not header:
            raise ConversionError(f"{source}: no cell {cell}")
        body = block(text, header.end())
        pins = {}
        for pin in re.finditer(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)', body, re.M):
            contents = block(body, pin.end())
            direction = re.search(r'direction\s*:\s*"?(\w+)"?', contents)
            if not direction:
                raise ConversionError(f"{source}: pin {pin.group(1)} of {cell} has no direction")
            capacitance = re.search(r'^\s*capacitance\s*:\s*([\d.eE+-]+)', contents, re.M)
            farads = float(capacitance.group(1)) * scale if capacitance else 0.0
            clock = re.search(r'^\s*clock\s*:\s*"?true"?', contents, re.M) is not None
            pins[pin.group(1)] = (direction.group(1), farads, clock)
        found[cell] = pins
    return found


def partition(instances, ports, pins, boundary=BOUNDARY, clock="clk"):
    """Split the instances into the transistor part and the logic part.

    Every cell with a pin on a boundary net stays transistors, and so does every cell that reads
    the clock port: an adc_bridge sees a crossing only at ngspice's next time point, which on the
    bench's 5 ns clock edge can lie 2 to 3 ns late. pins maps each cell type to
    {pin: (direction, capacitance, clock)}. Returns the two lists of instance names, in the
    netlist's order.
    """
    missing = [net for net in boundary if net not in ports and not any(
        net in instance["pins"].values() for instance in instances)]
    if missing:
        raise ConversionError(f"boundary nets {missing} are not in the netlist")
    if clock not in ports:
        raise ConversionError(f"the clock port {clock} is not in the netlist")
    chosen = {instance["name"] for instance in instances
              if any(net in boundary for net in instance["pins"].values())}

    # add the cells that read the clock port
    for instance in instances:
        if any(net == clock and pins[instance["cell"]][pin][0] != "output"
               for pin, net in instance["pins"].items()):
            chosen.add(instance["name"])
    transistor = [instance["name"] for instance in instances if instance["name"] in chosen]
    logic = [instance["name"] for instance in instances if instance["name"] not in chosen]
    return transistor, logic


def clock_tree(instances, logic, pins):
    """Map each logic cell on a clock path to the logic cell that drives its clock input.

    The walk starts at the clock pin of every register or clock gate, of either part, and goes
    back through the logic cells that drive it. A cell at the root maps to None: a net that
    enters the logic drives it.
    """
    driver = {}
    for instance in instances:
        for pin, net in instance["pins"].items():
            if net is not None and pins[instance["cell"]][pin][0] == "output":
                driver[net] = instance

    def inputs(instance, clock=None):
        return [net for pin, net in instance["pins"].items() if net is not None
                and pins[instance["cell"]][pin][0] != "output"
                and (clock is None or pins[instance["cell"]][pin][2] == clock)]

    tree = {}
    for instance in instances:
        for net in inputs(instance, clock=True):
            while net in driver and driver[net]["name"] in logic and driver[net]["name"] not in tree:
                cell = driver[net]
                through = inputs(cell, clock=True) or inputs(cell)
                if len(through) != 1:
                    raise ConversionError(f"{cell['name']} on a clock path has {len(through)} inputs")
                net = through[0]
                parent = driver.get(net)
                tree[cell["name"]] = parent["name"] if parent and parent["name"] in logic else None
    return tree


def crossings(instances, ports, transistor, directions):
    """Return the nets into the logic and out of it, each sorted.

    A net enters the logic when a logic cell reads it and a transistor cell or an input port
    drives it. It leaves the logic when a logic cell drives it and a transistor cell or an
    output port reads it.
    """
    drivers = {}
    readers = {}
    for instance in instances:
        side = "transistor" if instance["name"] in transistor else "logic"
        for pin, net in instance["pins"].items():
            if net is None:
                continue
            direction = directions[instance["cell"]].get(pin)
            if direction is None:
                raise ConversionError(f"{instance['name']}: pin {pin} is not a pin of {instance['cell']}")
            if direction == "output":
                drivers.setdefault(net, []).append(side)
            else:
                readers.setdefault(net, set()).add(side)
    for port, direction in ports.items():
        if direction == "input":
            drivers.setdefault(port, []).append("transistor")
        else:
            readers.setdefault(port, set()).add("transistor")
    for net, sides in drivers.items():
        if len(sides) != 1:
            raise ConversionError(f"net {net} has {len(sides)} drivers")
    inward = sorted(net for net, sides in readers.items()
                    if "logic" in sides and drivers.get(net, ["none"])[0] == "transistor")
    outward = sorted(net for net, sides in readers.items()
                     if "transistor" in sides and drivers.get(net, ["none"])[0] == "logic")
    undriven = sorted(net for net in readers if net not in drivers)
    if undriven:
        raise ConversionError(f"nets {undriven} have no driver")
    return inward, outward


def verilog_name(net):
    return plain_name(net)


def logic_module(text, transistor, inward, outward, name="control_logic"):
    """The routed module less the transistor part, its ports the nets that cross the cut."""
    kept = []
    for match in INSTANCE.finditer(text):
        if net_name(match.group(2)) in transistor:
            continue
        body = PIN.sub(lambda pin: f".{pin.group(1)}({verilog_name(net_name(pin.group(2)))})"
                       if pin.group(2).strip() else f".{pin.group(1)}()", match.group(3))
        kept.append(f" {match.group(1)} {verilog_name(net_name(match.group(2)))} ({body});")
    nets = set()
    for line in kept:
        nets.update(re.findall(r"\.\w+\((\w+)\)", line))
    ports = [verilog_name(net) for net in inward + outward]
    wires = sorted(nets - set(ports))
    lines = [f"module {name} ("] + [f"    {port}{',' if k < len(ports) - 1 else ''}"
                                    for k, port in enumerate(ports)] + [");"]
    lines += [f" input {verilog_name(net)};" for net in inward]
    lines += [f" output {verilog_name(net)};" for net in outward]
    lines += [f" wire {wire};" for wire in wires]
    lines += [""] + kept + ["endmodule", ""]
    return "\n".join(lines)


def module_header(name, inward, outward):
    """Header of a d_cosim top: scalar inputs, then scalar outputs, in the bridges' order.

    Icarus hands d_cosim the inputs and then the outputs in the order that they are declared,
    and the instance line lists its nodes in the same order.
    """
    ports = [verilog_name(net) for net in inward + outward]
    lines = ["`timescale 1ns / 1ps", "", f"module {name} ("]
    lines += [f"    {port}{',' if k < len(ports) - 1 else ''}" for k, port in enumerate(ports)]
    lines += [");"]
    lines += [f"    input {verilog_name(net)};" for net in inward]
    lines += [f"    output {verilog_name(net)};" for net in outward]
    return lines


def cosim_instance(inward, outward, model, label="Alogic"):
    """The d_cosim instance, its digital nodes in the order of module_header."""
    digital_in = " ".join(f"logic_{plain_name(net)}" for net in inward)
    digital_out = " ".join(f"logic_{plain_name(net)}" for net in outward)
    return f"{label} [{digital_in}] [{digital_out}] {model}"


def wrapper_module(inward, outward, name="control_cut", logic="control_logic"):
    """Top of the d_cosim instance: delays from the SDF, and a watch on every cut net."""
    ports = [verilog_name(net) for net in inward + outward]
    lines = module_header(name, inward, outward)
    connections = ", ".join(f".{port}({port})" for port in ports)
    lines += [
        "",
        "    reg [8 * 512 - 1:0] delays;",
        "    reg released = 1'b0;",
        "    integer unknown_events = 0;",
        "",
        f"    {logic} routed ({connections});",
        "",
        "    // annotate the corner's cell delays",
        "    initial begin",
        "        if ($value$plusargs(\"sdf+%s\", delays)) begin",
        "            $display(\"cut: annotating %0s\", delays);",
        "            $sdf_annotate(delays, routed);",
        "        end else",
        "            $display(\"cut: error, no +sdf+ file given, the logic runs without delays\");",
        "    end",
        "",
        "    // watch the cut nets after RESET_N's release",
        "    always @(reset_n) begin",
        "        released = (reset_n === 1'b1);",
        "        if (released)",
        f"            $display(\"cut: watching {len(ports)} nets from %0.3f ns\", $realtime);",
        "    end",
        "",
    ]
    for port in ports:
        lines += [
            f"    always @({port})",
            f"        if (released && ({port} === 1'bx || {port} === 1'bz)) begin",
            "            unknown_events = unknown_events + 1;",
            f"            $display(\"cut: unknown_event {port} %b at %0.3f ns\", {port}, $realtime);",
            "        end",
        ]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def port_names(cdl_ports, order):
    """Map each CDL port to its name in the subcircuit's port order."""
    names = {}
    wanted = {port.upper(): port for port in order}
    for port in cdl_ports:
        key = port_key(port)
        if key not in wanted:
            raise ConversionError(f"CDL port {port} ({key}) is not in the port list")
        names[net_name(port)] = wanted[key]
    return names


def spice_node(net, ports_map):
    return ports_map.get(net, plain_name(net))


def cut_netlist(cdl_instances, cell_pins, verilog_instances, transistor, logic_pins, inward, outward,
                totals, order, cdl_ports, model_path, sdf_path, kit_text, subckt="control_cut"):
    """SPICE of the cut control for one corner."""
    ports_map = port_names(cdl_ports, order)

    # keep the transistor cells as the CDL lists them
    by_label = {net_name(label[1:] if label[:1] in "Xx" else label): (label, nodes, cell)
                for label, nodes, cell in cdl_instances}
    lines = []
    analog_nets = set()
    for name in transistor:
        if name not in by_label:
            raise ConversionError(f"{name} is not in the CDL")
        label, nodes, cell = by_label[name]
        if cell not in cell_pins or len(nodes) != len(cell_pins[cell]):
            raise ConversionError(f"{label}: {cell} does not match the kit's pins")
        for pin, node in zip(cell_pins[cell], nodes):
            if pin in SUPPLY_PINS and ports_map.get(net_name(node)) != SUPPLY_PINS[pin]:
                raise ConversionError(f"{label}: supply pin {pin} of {cell} is on {node}")
            if pin not in SUPPLY_PINS:
                analog_nets.add(net_name(node))
        lines.append(f"X{plain_name(name)} {' '.join(spice_node(net_name(node), ports_map) for node in nodes)} {cell}")
    analog_nets.update(net for net in ports_map if ports_map[net] not in ("VDD", "VSS"))

    # load each transistor-side net with its extracted capacitance
    # A net that the logic reads also carries the input capacitance of the logic pins on it.
    reader_load = {}
    for instance in verilog_instances:
        if instance["name"] in transistor:
            continue
        for pin, net in instance["pins"].items():
            direction, farads, _ = logic_pins[instance["cell"]][pin]
            if net in inward and direction != "output":
                reader_load[net] = reader_load.get(net, 0.0) + farads
    capacitors = []
    for net in sorted(analog_nets | set(inward) | set(outward)):
        farads = totals.get(net, 0.0) + reader_load.get(net, 0.0)
        if farads > 0:
            node = spice_node(net, ports_map)
            capacitors.append(f"C{node} {node} VSS {spice_value(farads)}")

    # bridge each cut net once
    bridges = []
    for net in inward:
        node = spice_node(net, ports_map)
        bridges.append(f"A{plain_name(net)}_in [{node}] [logic_{plain_name(net)}] cut_into_logic")
    for net in outward:
        node = spice_node(net, ports_map)
        bridges.append(f"A{plain_name(net)}_out [logic_{plain_name(net)}] [{node}] cut_out_of_logic")
    text = [
        f"* {subckt}: generated by scripts/cut_control.py from the routed control",
        "* Do not edit. Cells on the analog boundary are kit transistor cells, and the rest runs in",
        f"* Icarus as the kit's Verilog models with the delays of {sdf_path}.",
        "",
        "* Bridges switch at half the supply with near-zero delays, because XSPICE's 1 ns defaults",
        "* would shift every edge that crosses the cut. The logic's own outputs keep d_cosim's 1 ns,",
        "* because with 300 ps or less ngspice stepped back behind the logic's time after a",
        "* truncated time step (a time reversal in the Icarus shim). The logic's clock tree gives",
        "* up as much of that 1 ns as its cells' delays allow, so its outputs leave near their",
        "* routed time.",
        ".model cut_into_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        ".model cut_out_of_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}",
        "+ t_rise=50e-12 t_fall=50e-12 input_load=1e-15",
        f".model control_logic d_cosim simulation=\"ivlng\" delay={OUTPUT_DELAY_NS:g}e-9",
        f"+ sim_args=[\"{model_path}\" \"+sdf+{sdf_path}\"]",
        "",
        f".subckt {subckt} {' '.join(order)}",
    ] + lines + ["", "* bridges and logic"] + bridges + [
        cosim_instance(inward, outward, "control_logic"),
        "", "* extracted net capacitance"] + capacitors + [f".ends {subckt}", "",
        "* kit cells of the transistor part",
        "* A deck that also holds the whole control defines them twice, and ngspice keeps the",
        "* first of two identical definitions.",
        kit_text, ""]
    return "\n".join(text)


def whole_netlist(order, control, kit_text, subckt="control_cut"):
    """The whole routed control as kit transistors, under the cut control's name and ports."""
    ports = " ".join(order)
    return "\n".join([
        f"* {subckt}: generated by scripts/cut_control.py; do not edit",
        "* The whole routed control as kit transistor cells, so that a deck written for the cut",
        "* control runs unchanged with every cell as transistors.",
        "",
        f'.include "{control}"',
        "",
        f".subckt {subckt} {ports}",
        f"xwhole {ports} control",
        f".ends {subckt}",
        "",
        "* kit cells of the control",
        kit_text, ""])


def kit_subcircuits(text, cells, source="cell library"):
    """The kit's own subcircuit text of each cell, as the library holds it."""
    found = []
    for cell in sorted(cells):
        match = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b.*?$" % re.escape(cell), text, re.S | re.M | re.I)
        if not match:
            raise ConversionError(f"{source}: no subcircuit {cell}")
        found.append(match.group(0))
    return "\n\n".join(found)


def clean_sdf(text, logic, timed, source="SDF"):
    """Keep the logic cells' IOPATH delays with plain instance names.

    Every cell in timed must have an entry; a tie cell has no arc and none.

    Interconnect delays and timing checks go, because Icarus reads neither and the transistor
    side carries no wire resistance. The header's min::max triples get their typical value,
    which Icarus picks.
    """
    body = text.rstrip()
    if not body.startswith("(DELAYFILE") or not body.endswith(")"):
        raise ConversionError(f"{source}: not a DELAYFILE")
    parts = re.split(r"\n (?=\(CELL\b)", body[:-1].rstrip())
    if len(parts) < 2:
        raise ConversionError(f"{source}: no CELL entry")
    header = re.sub(r"(-?[\d.]+)::(-?[\d.]+)", r"\1:\1:\2", parts[0])
    kept = []
    for cell in parts[1:]:
        instance = re.search(r"\(INSTANCE\s*([^)]*)\)", cell)
        if not instance:
            raise ConversionError(f"{source}: CELL without INSTANCE")
        name = net_name(instance.group(1))
        if not name or name not in logic:
            continue
        cell = re.sub(r"\n\s*\(TIMINGCHECK\b.*?\n  \)(?=\n)", "", cell, flags=re.S)
        if "TIMINGCHECK" in cell or "INTERCONNECT" in cell:
            raise ConversionError(f"{source}: {name} keeps a timing check or interconnect entry")
        if "::" in cell:
            raise ConversionError(f"{source}: {name} has a delay without its typical value")
        kept.append((name, cell.replace(instance.group(0), f"(INSTANCE {verilog_name(name)})")))
    names = [name for name, _ in kept]
    missing = sorted(set(timed) - set(names))
    if missing:
        raise ConversionError(f"{source}: no delays for {missing[:5]}")
    if len(names) != len(set(names)):
        raise ConversionError(f"{source}: an instance has two CELL entries")
    return header + "\n " + "\n ".join(cell for _, cell in kept) + "\n)\n", len(kept)


def advance_clock_tree(text, tree, advance_ns, source="SDF"):
    """Take advance_ns off the logic's clock tree, root first, so its outputs leave on time.

    tree maps each cell of the tree, by its name in the SDF, to its parent or None.

    d_cosim delays every output of the logic by its own delay. Each cell of the tree gives up
    as much of the rest as its shortest arc allows, so that a rising and a falling clock edge
    move alike and no delay turns negative. A branch whose cells are too fast keeps the rest
    of the delay. Returns the SDF, the advance of each cell, and the advance from the root to
    each cell.
    """
    if "(TIMESCALE 1ns)" not in text:
        raise ConversionError(f"{source}: the clock tree is advanced in ns, and the timescale is not 1ns")
    cells = {}
    for match in re.finditer(r"\(INSTANCE\s+([^)\s]*)\)(.*?)(?=\n \(CELL\b|\Z)", text, flags=re.S):
        cells[match.group(1)] = (match.start(2), match.end(2))
    arc = re.compile(r"\(IOPATH\s+(\S+)\s+(\S+)\s+\(([^)]*)\)\s+\(([^)]*)\)\)")

    def values(body):
        found = [float(value.split(":")[0]) for match in arc.finditer(body)
                 for value in match.group(3, 4) if value]
        if not found:
            raise ConversionError(f"{source}: a cell of the clock tree has no delay")
        return found

    rest = {}
    advance = {}

    def settle(name):
        if name in rest:
            return rest[name]
        if name not in cells:
            raise ConversionError(f"{source}: {name} of the clock tree has no delays")
        parent = tree[name]
        budget = advance_ns if parent is None else settle(parent)
        start, end = cells[name]
        advance[name] = min(budget, min(values(text[start:end])))
        rest[name] = budget - advance[name]
        return rest[name]

    for name in tree:
        settle(name)

    def shorter(match, taken):
        def one(value):
            if not value:
                return value
            number = max(0.0, float(value.split(":")[0]) - taken)
            return f"{number:.3f}:{number:.3f}:{number:.3f}"
        return f"(IOPATH {match.group(1)} {match.group(2)} ({one(match.group(3))}) ({one(match.group(4))}))"

    pieces = []
    last = 0
    for name, (start, end) in sorted(cells.items(), key=lambda item: item[1]):
        if name not in advance:
            continue
        pieces.append(text[last:start])
        pieces.append(arc.sub(lambda match: shorter(match, advance[name]), text[start:end]))
        last = end
    pieces.append(text[last:])
    return "".join(pieces), advance, {name: advance_ns - left for name, left in rest.items()}


def compile_logic(work, library):
    """Compile the wrapper and the logic with the kit's timing models."""
    image = work / "control_cut.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-s", "control_cut", "-o", str(image),
               str(work / "control_cut.v"), str(work / "control_logic.v"), *library]
    print(f"cut_control: {' '.join(command)}", flush=True)
    result = run(command)
    (work / "compile.log").write_text(result)
    return image


def run(command, timeout=SDF_TIMEOUT_S):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, check=False)
    except FileNotFoundError as error:
        raise ConversionError(f"{command[0]} is missing") from error
    except subprocess.TimeoutExpired as error:
        raise ConversionError(f"{command[0]} timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise ConversionError(f"{command[0]} exited with {result.returncode}: {log[-500:]}")
    return log


def check_annotation(image, sdf):
    """Annotate the corner's SDF in a bare run of the logic; any SDF message fails."""
    log = run(["vvp", "-n", str(image), f"+sdf+{sdf}"])
    messages = [line for line in log.splitlines() if "SDF" in line]
    if not any(line.startswith("cut: annotating") for line in log.splitlines()):
        raise ConversionError(f"{image}: the wrapper did not annotate {sdf}")
    if messages:
        raise ConversionError(f"{sdf}: Icarus reported {len(messages)} SDF messages, first: {messages[0]}")
    return log


def corner_arguments(values, option):
    found = {}
    for value in values:
        corner, _, path = value.partition("=")
        if not corner or not path:
            raise ConversionError(f"{option} takes CORNER=PATH, not '{value}'")
        if corner in found:
            raise ConversionError(f"{option}: corner {corner} given twice")
        found[corner] = path
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cut the routed control at its analog boundary.")
    parser.add_argument("--verilog", required=True, help="the routed netlist, 6_final.v")
    parser.add_argument("--cdl", required=True, help="the flow's CDL of the same netlist")
    parser.add_argument("--spef", required=True)
    parser.add_argument("--def", dest="placed", required=True, help="the routed DEF")
    parser.add_argument("--cells", required=True, help="the kit's standard cell SPICE")
    parser.add_argument("--verilog-library", required=True, nargs="+", help="the kit's primitives and cells")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, VDD and VSS included")
    parser.add_argument("--liberty", required=True, action="append", help="CORNER=LIB, one a corner")
    parser.add_argument("--sdf", required=True, action="append", help="CORNER=SDF, one a corner")
    parser.add_argument("--whole", required=True, help="the whole control's SPICE, which the whole view includes")
    parser.add_argument("--out", required=True, help="folder of the cut; the whole view goes beside it")
    arguments = parser.parse_args(argv)

    try:
        return cut(arguments)
    except ConversionError as error:
        print(f"cut_control: {error}", file=sys.stderr)
        return 1


def cut(arguments):
    work = pathlib.Path(arguments.out).resolve()
    libraries = corner_arguments(arguments.liberty, "--liberty")
    delays = corner_arguments(arguments.sdf, "--sdf")
    if set(libraries) != set(delays):
        raise ConversionError(f"corners of --liberty {sorted(libraries)} and --sdf {sorted(delays)} differ")
    order = arguments.ports.split()

    # read the routed netlist in both forms
    verilog_text = read_text(arguments.verilog)
    _, ports, instances = read_verilog(verilog_text, arguments.verilog)
    _, cdl_ports, cdl_instances = parse_cdl(read_text(arguments.cdl), arguments.cdl)
    cell_text = read_text(arguments.cells)
    cell_pins = read_cell_pins(cell_text, arguments.cells)
    totals = {net_name(net): farads for net, farads in parse_spef(read_text(arguments.spef), arguments.spef).items()}
    placed = placed_instances(read_text(arguments.placed), arguments.placed)
    named = {instance["name"]: instance["cell"] for instance in instances}
    if named != placed:
        extra = sorted(set(named) - set(placed))
        missing = sorted(set(placed) - set(named))
        raise ConversionError(f"the Verilog and the DEF differ: extra {extra[:5]}, missing {missing[:5]}")
    print(f"cut_control: {len(instances)} placed cells in {arguments.verilog}")

    # split at the boundary nets
    used = sorted({instance["cell"] for instance in instances})
    pins = {corner: read_liberty_pins(read_text(path), used, path) for corner, path in libraries.items()}
    first = next(iter(pins.values()))
    transistor, logic = partition(instances, ports, first)
    directions = {cell: {pin: value[0] for pin, value in cell_pins_.items()}
                  for cell, cell_pins_ in first.items()}
    inward, outward = crossings(instances, ports, transistor, directions)
    if "reset_n" not in inward:
        raise ConversionError("RESET_N does not enter the logic, so the wrapper cannot watch its release")
    print(f"cut_control: {len(transistor)} cells stay transistors, {len(logic)} run in Icarus; "
          f"{len(inward)} nets enter the logic and {len(outward)} leave it")

    # write and compile the logic
    work.mkdir(parents=True, exist_ok=True)
    (work / "control_logic.v").write_text(
        "// control_logic: generated by scripts/cut_control.py from the routed control; do not edit\n"
        + logic_module(verilog_text, set(transistor), inward, outward))
    (work / "control_cut.v").write_text(
        "// control_cut: generated by scripts/cut_control.py; do not edit\n" + wrapper_module(inward, outward))
    image = compile_logic(work, arguments.verilog_library)

    # write each corner's delays and netlist
    kit_text = kit_subcircuits(cell_text, {named[name] for name in transistor}, arguments.cells)
    logic_cells = set(logic)
    tree = {verilog_name(name): verilog_name(parent) if parent else None
            for name, parent in clock_tree(instances, logic_cells, first).items()}
    timed = {name for name in logic
             if any(direction == "input" for direction in directions[named[name]].values())}
    for corner in sorted(delays):
        folder = work / corner
        folder.mkdir(exist_ok=True)
        sdf_text, count = clean_sdf(read_text(delays[corner]), logic_cells, timed, delays[corner])
        sdf_text, _, reach = advance_clock_tree(sdf_text, tree, OUTPUT_DELAY_NS, delays[corner])
        print(f"cut_control: {corner}: clock tree of {len(tree)} cells advanced by at most "
              f"{max(reach.values(), default=0):.3f} ns")
        sdf = folder / "control_logic.sdf"
        sdf.write_text(sdf_text)
        check_annotation(image, sdf)
        netlist = cut_netlist(cdl_instances, cell_pins, instances, transistor, pins[corner], inward,
                              outward, totals, order, cdl_ports, image, sdf, kit_text)
        (folder / "control_cut.spice").write_text(netlist)
        print(f"cut_control: {corner}: {count} cells annotated from {delays[corner]}, wrote {folder / 'control_cut.spice'}")

    # wrap the whole control under the cut's name, for runs with every cell as transistors
    whole_kit = kit_subcircuits(cell_text, {cell for _, _, cell in cdl_instances}, arguments.cells)
    for corner in sorted(delays):
        folder = work.parent / "whole" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "control_cut.spice").write_text(whole_netlist(order, pathlib.Path(arguments.whole).resolve(), whole_kit))

    # list the cut nets by their node names inside the subcircuit
    ports_map = port_names(cdl_ports, order)
    listing = [f"into_logic {spice_node(net, ports_map)}" for net in inward]
    listing += [f"out_of_logic {spice_node(net, ports_map)}" for net in outward]
    (work / "cut_nets.txt").write_text("# generated by scripts/cut_control.py: direction and node of each cut net\n"
                                       + "\n".join(listing) + "\n")

    # list the logic's cell types for the cell-equivalence check
    types = sorted({named[name] for name in logic})
    (work / "logic_cells.txt").write_text("\n".join(types) + "\n")
    print(f"cut_control: {len(types)} cell types in the logic, listed in {work / 'logic_cells.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
