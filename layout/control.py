# Routed control as a block of its own

import argparse

import klayout.db as db

from channel import control_pins, fail
from devices import LAYERS, Sheet, write_cell

PORTS = {"clk": "CLK", "reset_n": "RESET_N", "fire": "FIRE", "rst_b": "RST_B", "compare_clk": "COMPARE_CLK",
         "fire_reset": "FIRE_RESET", "ovf": "OVF", "ovr": "OVR", "valid": "VALID"}
PORTS.update({f"count[{bit}]": f"COUNT_{bit}" for bit in range(15)})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/control.gds")
    parser.add_argument("--control", default="build/control/6_final.gds")
    args = parser.parse_args()

    # Read the flow's GDS under another name, so that the view's top cell is the control
    layout = db.Layout()
    layout.read(args.control)
    routed = layout.cell("control")
    if routed is None:
        fail(f"{args.control} holds no cell control")
    routed.name = "control_routed"
    pins = control_pins(routed)
    sheet = Sheet(layout, "control")
    sheet.cell.insert(db.DCellInstArray(routed.cell_index(), db.DTrans()))

    # Cover each signal pin with drawing metal and label it as the schematic's port
    # The flow draws its pins on the pin purpose alone, which the extraction leaves apart from
    # the routing under them.
    missing = sorted(set(PORTS) - set(pins))
    if missing:
        fail(f"control: no pin {', '.join(missing)}")
    for name, port in PORTS.items():
        layer, box = pins[name]
        sheet.box(layer, box.left, box.bottom, box.right, box.top)
        sheet.label(layer, box.center().x, box.center().y, port)

    # Label the supply straps, VSS on those that reach the south edge as the macro feeds them
    outline = routed.dbbox()
    straps = [shape.dbbox() for shape in routed.shapes(layout.find_layer(*LAYERS["met4"])).each()]
    if not straps:
        fail("control: no metal 4 strap")
    supplies = [("VSS" if strap.bottom < outline.bottom + 3.0 else "VDD", strap) for strap in straps]
    if {net for net, _ in supplies} != {"VSS", "VDD"}:
        fail("control: the straps do not hold both supplies")
    for net, strap in supplies:
        sheet.label("met4", strap.center().x, strap.center().y, net)
    write_cell(layout, sheet, "control", args.out)


if __name__ == "__main__":
    main()
