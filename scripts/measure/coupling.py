"""Coupling capacitance in an extracted netlist"""

import re

from . import MeasurementError, spice

SUPPLIES = ("vdd", "vss", "vpwr", "vgnd", "vpb", "vnb")
VALUE_KEYS = ("c", "value")


def read_netlist(path):
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def net_key(name):
    """Return the name as it is compared, so Z, z and xcontrol/_12_ match their other spellings."""
    return name.replace("/", "_").lower()


def statements(text):
    """Return (line number, fields) of each SPICE statement, continuations joined."""
    found = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        # drop inline comments and the spaces around "="
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line or line.startswith("*"):
            continue

        if line.startswith("+"):
            if not found:
                raise MeasurementError(f"netlist line {line_number}: continuation without a statement")
            found[-1][1].extend(line[1:].split())
        else:
            found.append((line_number, line.split()))
    return found


def subcircuit(text, cell):
    """Return the ports and the element statements of the named subcircuit.

    Statements of a subcircuit defined inside it are left out.
    """
    wanted = cell.lower()
    open_cells = []
    ports = None
    elements = []
    for line_number, fields in statements(text):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise MeasurementError(f"netlist line {line_number}: .subckt without a name")
            open_cells.append(fields[1].lower())
            if open_cells[-1] == wanted:
                if ports is not None:
                    raise MeasurementError(f"netlist line {line_number}: {cell} is defined twice")
                ports = [field for field in fields[2:] if "=" not in field]
        elif keyword == ".ends":
            if not open_cells:
                raise MeasurementError(f"netlist line {line_number}: .ends without .subckt")
            open_cells.pop()
        elif open_cells and open_cells[-1] == wanted and not keyword.startswith("."):
            elements.append((line_number, fields))

    if open_cells:
        raise MeasurementError(f"netlist ends inside {open_cells[-1]} before its .ends")
    if ports is None:
        raise MeasurementError(f"netlist holds no subcircuit {cell}")
    return ports, elements


def capacitance(line_number, fields):
    """Return the nodes and the value in farads of a capacitor statement."""
    if len(fields) < 4:
        raise MeasurementError(f"netlist line {line_number}: capacitor {fields[0]} has no value")
    key, equals, text = fields[3].rpartition("=")
    if equals and key.lower() not in VALUE_KEYS:
        raise MeasurementError(f"netlist line {line_number}: capacitor {fields[0]} has {fields[3]} "
                               f"where its value should be")

    # refuse a multiplier, which would scale the value unseen
    for field in fields[4:]:
        if field.lower().startswith(("m=", "mult=")):
            raise MeasurementError(f"netlist line {line_number}: capacitor {fields[0]} has a multiplier {field}")

    try:
        value = spice.number(text)
    except MeasurementError as error:
        raise MeasurementError(f"netlist line {line_number}: capacitor {fields[0]}: {error}") from error
    return fields[1], fields[2], value


def sum_coupling(text, cell, net, logic, prefix):
    """Return the capacitance in farads from net to the logic nets of cell, and {logic net: farads}.

    The logic nets are the exact names in logic, compared without case, and every net whose
    name begins with prefix, except the supplies of that instance.
    """
    ports, elements = subcircuit(text, cell)
    target = net_key(net)
    exact = {net_key(name) for name in logic}
    start = net_key(prefix)
    supplies = {start + supply for supply in SUPPLIES}

    # check the names before summing
    seen = {net_key(field) for _, fields in elements for field in fields[1:] if "=" not in field}
    if target not in seen:
        raise MeasurementError(f"{net} is on no element of {cell}")
    known = seen | {net_key(port) for port in ports}
    missing = [name for name in logic if net_key(name) not in known]
    if missing:
        raise MeasurementError(f"the logic names no longer match {cell}, which has no net {', '.join(missing)}")

    def is_logic(key):
        if key == target or key in supplies:
            return False
        return key in exact or (bool(start) and key.startswith(start) and key != start)

    # sum the capacitors between the net and a logic net
    capacitors = 0
    names = {}
    totals = {}
    for line_number, fields in elements:
        if not fields[0].lower().startswith("c"):
            continue
        first, second, value = capacitance(line_number, fields)
        capacitors += 1
        keys = (net_key(first), net_key(second))
        if keys[0] == target and is_logic(keys[1]):
            other = second
        elif keys[1] == target and is_logic(keys[0]):
            other = first
        else:
            continue
        key = net_key(other)
        names.setdefault(key, other)
        totals[key] = totals.get(key, 0.0) + value

    if not capacitors:
        raise MeasurementError(f"{cell} holds no capacitor, so its parasitics are missing")
    if start and not any(key.startswith(start) and key not in supplies for key in seen):
        raise MeasurementError(f"{cell} has no net of the instance {prefix}, so its nets would go uncounted")
    by_net = {names[key]: value for key, value in totals.items()}
    return sum(by_net.values()), by_net
