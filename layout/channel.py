# Channel macro layout

import argparse
import sys

import klayout.db as db

from devices import LAYERS, TEXT, Sheet, write_cell

PIN = {"met2": (69, 16), "met3": (70, 16)}

# Sides of the control's pins, as flow/pins.tcl constrains them
CONTROL_WEST = ("fire", "compare_clk", "fire_reset")
CONTROL_SOUTH = ("rst_b",)
CONTROL_NORTH = ("clk", "reset_n", "ovf", "ovr", "valid") + tuple(f"count[{bit}]" for bit in range(15))

WIRE = {"met2": 0.3, "met3": 0.4, "met4": 0.4}
STRAP = 3.0  # supply strap width, far above the reset current of at most 0.38 mA peak


def fail(message):
    sys.exit(f"channel: {message}")


# Reading the blocks

def read_block(layout, path, name):
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} holds no cell {name}")
    return cell


def labelled(cell, name, layer):
    """Label point of one port and the merged metal under it, in database units."""
    layout = cell.layout()
    text = layout.find_layer(*TEXT[layer])
    metal = db.Region(cell.shapes(layout.find_layer(*LAYERS[layer]))).merged()
    for shape in cell.shapes(text).each() if text is not None else ():
        if shape.is_text() and shape.text.string == name:
            point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
            hit = metal.interacting(db.Region(db.Box(point, point).enlarged(1)))
            if hit.is_empty():
                fail(f"{cell.name}: label {name} has no {layer} under it")
            return point, hit
    fail(f"{cell.name}: no {name} label on {layer}")


def port(cell, name, layer):
    """Label point and outline of the labelled metal of one port, in the block's own um."""
    point, hit = labelled(cell, name, layer)
    dbu = cell.layout().dbu
    return point.to_dtype(dbu), hit.bbox().to_dtype(dbu)


def tracks(cell, name):
    """Metal 2 tracks that reach the metal 3 trunk of a net through a via."""
    layout = cell.layout()
    _, trunk = labelled(cell, name, "met3")
    cuts = db.Region(cell.shapes(layout.find_layer(*LAYERS["via2"]))) & trunk
    metal = db.Region(cell.shapes(layout.find_layer(*LAYERS["met2"]))).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in metal.interacting(cuts).each()),
                  key=lambda box: box.center().y)


def track_at(cell, name, y):
    """The net's track nearest to y."""
    found = tracks(cell, name)
    if not found:
        fail(f"{cell.name}: no track reaches the {name} trunk")
    return min(found, key=lambda box: abs(box.center().y - y))


def control_pins(cell):
    """Pin boxes of the routed control by name, with the side each touches."""
    layout = cell.layout()
    outline = cell.dbbox()
    pins = {}
    for layer in PIN:
        text = layout.find_layer(*TEXT[layer])
        shapes = layout.find_layer(*PIN[layer])
        if text is None or shapes is None:
            continue
        boxes = [s.dbbox() for s in cell.shapes(shapes).each()]
        for shape in cell.shapes(text).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp.to_dtype(layout.dbu)
            box = next((b for b in boxes if b.contains(point)), None)
            if box is None:
                fail(f"control: label {shape.text.string} has no pin shape under it")
            sides = [side for side, touches in (
                ("west", box.left <= outline.left), ("east", box.right >= outline.right),
                ("south", box.bottom <= outline.bottom), ("north", box.top >= outline.top)) if touches]
            pins[shape.text.string] = (layer, box, sides)
    expected = [(n, "west") for n in CONTROL_WEST] + [(n, "south") for n in CONTROL_SOUTH] + \
        [(n, "north") for n in CONTROL_NORTH]
    for name, side in expected:
        if name not in pins:
            fail(f"control: pin {name} is missing")
        if side not in pins[name][2]:
            fail(f"control: pin {name} is on the {'/'.join(pins[name][2]) or 'inside'}, not the {side}")
    return {name: (layer, box) for name, (layer, box, _) in pins.items()}


# Wiring

class Wiring:
    def __init__(self, sheet):
        self.sheet = sheet

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """Horizontal or vertical wire between two points, carried past each end by half its width."""
        half = (width or WIRE[layer]) / 2
        if y1 == y2:
            self.sheet.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif x1 == x2:
            self.sheet.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            fail(f"wire on {layer} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")

    def path(self, layer, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(layer, x1, y1, x2, y2)

    def via(self, x, y, low, high):
        """Stack of cuts with their landing pads from one metal to a higher one."""
        s = self.sheet
        levels = ["met1", "met2", "met3", "met4"]
        pads = {"met1": 0.32, "met2": 0.4, "met3": 0.5, "met4": 0.5}
        for level in range(levels.index(low), levels.index(high)):
            cut = 0.15 if level == 0 else 0.2
            s.box(f"via{level + 1}", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            for metal in levels[level:level + 2]:
                size = pads[metal] / 2
                s.box(metal, x - size, y - size, x + size, y + size)

    def pin(self, layer, box, name, side):
        """Port label at the middle of a pin wire's outer end."""
        inset = 0.1
        x, y = {"west": (box.left + inset, box.center().y), "east": (box.right - inset, box.center().y),
                "south": (box.center().x, box.bottom + inset), "north": (box.center().x, box.top - inset)}[side]
        self.sheet.label(layer, x, y, name)


def place(top, cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/channel.gds")
    parser.add_argument("--core", default="build/layout/core.gds")
    parser.add_argument("--bias", default="build/layout/bias.gds")
    parser.add_argument("--comparator", default="build/layout/comparator.gds")
    parser.add_argument("--control", default="build/control/6_final.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "channel")
    top = sheet.cell
    core = read_block(layout, args.core, "core")
    bias = read_block(layout, args.bias, "bias")
    comparator = read_block(layout, args.comparator, "comparator")
    control = read_block(layout, args.control, "control")
    pins = control_pins(control)
    w = Wiring(sheet)

    # Place the core at the origin and the bias west of it, mirrored
    # Mirroring puts the bias's cascode and sink trunks on its east side, facing the core's
    # bias inputs, and its current input on the macro's west edge.
    place(top, core, db.DTrans())
    core_box = core.dbbox()
    bias_box = bias.dbbox()
    gap = 15.3
    bias_at = db.DTrans(db.DTrans.M90, db.DVector(core_box.left - gap + bias_box.left, 0))
    place(top, bias, bias_at)
    placed_bias = bias_at * bias_box

    # Place the comparator over the core's Z trunk and the control east of it
    # Z leaves the core at the top of its trunk. The comparator's input row sits level with
    # the end of a short rise, and the control goes to the north-east corner, the far side
    # from the conveyor's input pair.
    z_point, z_trunk = port(core, "Z", "met3")
    _, vin_track = port(comparator, "VIN", "met2")
    comparator_box = comparator.dbbox()
    row = 105.0
    comparator_at = db.DTrans(db.DVector(z_point.x + 3.0 - comparator_box.left, row))
    place(top, comparator, comparator_at)
    placed_comparator = comparator_at * comparator_box
    control_at = db.DTrans(db.DVector(placed_comparator.right + 6.9, row + 1.0))
    place(top, control, control_at)
    placed_control = control_at * control.dbbox()

    # Set the macro's outline
    west = placed_bias.left - 1.2
    south = core_box.bottom - 2.5
    east = core_box.right + 6.65
    north = placed_control.top + 5.44

    # Supply straps
    # VSS runs under the core and up the east side to a strap between the two rows, and
    # VDD runs over the top row and down the west gap. Neither crosses the capacitor array.
    south_strap = (south + 1.0, south + 1.0 + STRAP)
    middle_strap = (row - 4.0, row - 1.0)
    north_strap = (north - 1.0 - STRAP, north - 1.0)
    east_strap = (east - 1.5 - STRAP, east - 1.5)
    west_strap = (core_box.left - 7.3 - STRAP, core_box.left - 7.3)
    sheet.box("met4", west, south_strap[0], east_strap[1], south_strap[1])
    sheet.box("met4", east_strap[0], south_strap[0], east_strap[1], middle_strap[1])
    sheet.box("met4", z_point.x - 2.15, middle_strap[0], east_strap[1], middle_strap[1])
    sheet.box("met4", west, north_strap[0], placed_control.right, north_strap[1])
    w.pin("met4", db.DBox(west, *south_strap[:1], west + 1, south_strap[1]), "VSS", "west")
    w.pin("met4", db.DBox(west, north_strap[0], west + 1, north_strap[1]), "VDD", "west")

    # Tie the core's VSS to the south strap
    strap_y = (south_strap[0] + south_strap[1]) / 2
    vss_point, vss_trunk = port(core, "VSS", "met3")
    sheet.cuts("via3", vss_trunk.left + 0.1, vss_trunk.bottom + 0.07, vss_trunk.right - 0.1,
               south_strap[1] - 0.1, 0.2, 0.4)
    ground = next(b for b in tracks(core, "VSS") if b.width() > 100)
    for x in (10.0, 30.0, 50.0, 100.0, 120.0):
        w.via(x, ground.center().y, "met2", "met4")
    strip = db.Region(ground.to_itype(layout.dbu))
    metal3 = db.Region(core.shapes(layout.find_layer(*LAYERS["met3"]))).merged() & strip
    tab = next(p.bbox().to_dtype(layout.dbu) for p in metal3.each() if p.bbox().width() > 3000)
    sheet.cuts("via3", tab.left + 0.1, tab.bottom + 0.07, tab.right - 0.1, ground.top - 0.1, 0.2, 0.4)

    # Tie the capacitor's bottom plate to the east strap
    plate_east = core_box.right
    sheet.box("met3", plate_east - 0.5, 2.0, east_strap[1], 94.0)
    sheet.cuts("via3", east_strap[0] + 0.1, 2.2, east_strap[1] - 0.1, 93.8, 0.2, 0.8)

    # Tie the bias's VSS trunk down to the south strap
    point, trunk = port(bias, "VSS", "met3")
    trunk = bias_at * trunk
    sheet.box("met3", trunk.left, south_strap[0] + 0.2, trunk.right, trunk.bottom + 0.5)
    sheet.cuts("via3", trunk.left + 0.1, south_strap[0] + 0.3, trunk.right - 0.1, south_strap[1] - 0.1, 0.2, 0.4)

    # Join the bias's and the core's VDD trunks on one track, and rise to the west strap
    bias_vdd = bias_at * track_at(bias, "VDD", 59.0)
    y = bias_vdd.center().y
    _, core_vdd = port(core, "VDD", "met3")
    if not core_vdd.bottom < y < core_vdd.top:
        fail("the bias's VDD track misses the core's VDD trunk")
    sheet.box("met2", bias_vdd.left, bias_vdd.bottom, core_vdd.center().x + 0.3, bias_vdd.top)
    sheet.via2(core_vdd.center().x, y)
    sheet.box("met4", west_strap[0], y - 0.5, west_strap[1], north_strap[1])
    for x in (west_strap[0] + 0.75, west_strap[1] - 0.75):
        w.via(x, y, "met2", "met4")

    # Join NBIAS on the row that both blocks' trunks share
    bias_nbias = bias_at * track_at(bias, "NBIAS", 5.5)
    core_nbias = track_at(core, "NBIAS", bias_nbias.center().y)
    if abs(core_nbias.center().y - bias_nbias.center().y) > 0.001:
        fail("the NBIAS tracks of the bias and the core are not level")
    sheet.box("met2", bias_nbias.left, bias_nbias.bottom, core_nbias.right, bias_nbias.top)

    # Join the cascode lines through the west gap
    # PBIAS leaves the bias on its far side, so it climbs over the bias to the outer column.
    columns = {"PBIAS": placed_bias.right + 2.0, "PCAS": placed_bias.right + 3.2, "NCAS": placed_bias.right + 4.4}
    for name, bias_y in (("PCAS", 74.3), ("NCAS", 33.3)):
        start = bias_at * track_at(bias, name, bias_y)
        _, end = port(core, name, "met2")
        x = columns[name]
        sheet.box("met2", start.left, start.bottom, x + 0.2, start.top)
        sheet.box("met2", x - 0.2, end.bottom, end.left + 0.3, end.top)
        w.wire("met3", x, start.center().y, x, end.center().y)
        sheet.via2(x, start.center().y)
        sheet.via2(x, end.center().y)
    _, pbias = port(bias, "PBIAS", "met3")
    pbias = bias_at * pbias
    _, end = port(core, "PBIAS", "met2")
    over = placed_bias.top + 4.0
    x = columns["PBIAS"]
    w.path("met3", (pbias.center().x, pbias.top - 0.2), (pbias.center().x, over), (x, over), (x, end.center().y))
    sheet.box("met2", x - 0.2, end.bottom, end.left + 0.3, end.top)
    sheet.via2(x, end.center().y)

    # Bring IBIAS out on its upper track to the west edge
    ibias = bias_at * track_at(bias, "IBIAS", 72.0)
    sheet.box("met2", west, ibias.bottom, ibias.right, ibias.top)
    w.pin("met2", db.DBox(west, ibias.bottom, west + 1, ibias.top), "IBIAS", "west")

    # Bring VSET up its trunk and over the bias to the west edge
    _, vset = port(core, "VSET", "met3")
    vset_y = row + 7.0
    w.path("met3", (vset.center().x, vset.top - 0.2), (vset.center().x, vset_y), (west + 0.2, vset_y))
    sheet.box("met3", west, vset_y - 0.2, west + 0.2, vset_y + 0.2)
    w.pin("met3", db.DBox(west, vset_y - 0.2, west + 1, vset_y + 0.2), "VSET", "west")

    # Join the pair's sense input XS to X on metal 4 across the core
    _, xs = port(core, "XS", "met3")
    _, x_trunk = port(core, "X", "met3")
    xs_y = xs.bottom + 0.6
    x_y = x_trunk.top - 0.3
    w.via(xs.center().x, xs_y, "met3", "met4")
    w.via(x_trunk.center().x, x_y, "met3", "met4")
    w.path("met4", (xs.center().x, xs_y), (x_trunk.center().x, xs_y), (x_trunk.center().x, x_y))

    # Bring WE down to the south edge, across the core's ground strap on metal 3
    _, we_end = port(core, "WE", "met1")
    we_x = we_end.center().x
    low = ground.top + 1.0
    w.via(we_x, we_end.center().y, "met1", "met2")
    w.wire("met2", we_x, we_end.center().y, we_x, low)
    w.via(we_x, low, "met2", "met3")
    sheet.box("met3", we_x - 0.2, south, we_x + 0.2, low)
    w.pin("met3", db.DBox(we_x - 0.2, south, we_x + 0.2, south + 1), "WE", "south")

    # Run Z up from the core's trunk into the comparator's input row
    # Z is shielded by VSS on metal 3 at both sides and on metal 2 below its rise, and the
    # middle strap crosses over it. The one via on Z between the blocks is the turn to metal 2.
    vin = comparator_at * vin_track
    rise_x = z_point.x
    w.wire("met3", rise_x, z_trunk.top - 0.2, rise_x, vin.center().y)
    w.via(rise_x, vin.center().y, "met2", "met3")
    sheet.box("met2", rise_x - 0.2, vin.bottom, vin.left + 0.1, vin.top)
    shield_low = z_trunk.top + 0.7
    for x, top_y in ((rise_x - 1.2, vin.top + 1.0), (rise_x + 1.0, vin.bottom - 0.5)):
        sheet.box("met3", x - 0.2, shield_low, x + 0.2, top_y)
        sheet.cuts("via3", x - 0.1, middle_strap[0] + 0.3, x + 0.1, middle_strap[1] - 0.3, 0.2, 0.4)
        sheet.cuts("via2", x - 0.1, shield_low + 0.3, x + 0.1, vin.bottom - 1.0, 0.2, 2.0)
    sheet.box("met2", rise_x - 1.4, shield_low, rise_x + 1.2, vin.bottom - 0.6)
    sheet.box("met2", rise_x - 1.4, vin.top + 0.45, vin.left - 0.4, vin.top + 0.75)
    sheet.via2(rise_x - 1.2, vin.top + 0.6)

    # Take VRST east above the capacitor array to the east edge
    _, vrst = port(core, "VRST", "met2")
    turn_x = vrst.right + 3.0
    vrst_y = middle_strap[0] - 2.0
    sheet.box("met2", vrst.right - 0.3, vrst.bottom, turn_x + 0.15, vrst.top)
    w.wire("met2", turn_x, vrst.center().y, turn_x, vrst_y)
    w.via(turn_x, vrst_y, "met2", "met3")
    w.wire("met3", turn_x, vrst_y, east - 0.2, vrst_y)
    sheet.box("met3", east - 0.5, vrst_y - 0.2, east, vrst_y + 0.2)
    w.pin("met3", db.DBox(east - 1, vrst_y - 0.2, east, vrst_y + 0.2), "VRST", "east")

    # Take VCMP from the comparator's reference input down to the same channel
    _, vref = port(comparator, "VREF", "met2")
    vref = comparator_at * vref
    vcmp_x = vref.right + 1.4
    vcmp_y = vrst_y + 1.2
    sheet.box("met2", vref.right - 0.3, vref.bottom, vcmp_x + 0.2, vref.top)
    w.via(vcmp_x, vref.center().y, "met2", "met3")
    w.path("met3", (vcmp_x, vref.center().y), (vcmp_x, vcmp_y), (east - 0.2, vcmp_y))
    sheet.box("met3", east - 0.5, vcmp_y - 0.2, east, vcmp_y + 0.2)
    w.pin("met3", db.DBox(east - 1, vcmp_y - 0.2, east, vcmp_y + 0.2), "VCMP", "east")

    # Feed the comparator from both straps
    _, vss = port(comparator, "VSS", "met3")
    vss = comparator_at * vss
    sheet.box("met3", vss.left, middle_strap[0] + 0.2, vss.right, vss.bottom + 0.5)
    sheet.cuts("via3", vss.left + 0.1, middle_strap[0] + 0.3, vss.right - 0.1, middle_strap[1] - 0.3, 0.2, 0.4)
    _, vdd = port(comparator, "VDD", "met3")
    vdd = comparator_at * vdd
    w.via(vdd.center().x, vdd.top - 0.25, "met3", "met4")
    w.wire("met4", vdd.center().x, vdd.top - 0.25, vdd.center().x, north_strap[1] - 0.2)

    # Feed the control's straps, VSS from below and VDD from above
    for shape in control.shapes(layout.find_layer(*LAYERS["met4"])).each():
        strap = control_at * shape.dbbox()
        if strap.bottom < placed_control.bottom + 3.0:
            sheet.box("met4", strap.left, middle_strap[0] + 0.5, strap.right, strap.bottom + 0.5)
        else:
            sheet.box("met4", strap.left, strap.top - 0.5, strap.right, north_strap[1] - 0.5)

    # Join the comparator's clock, reset and FIRE to the control's west pins
    # Each leaves the comparator on metal 4 and drops to metal 3 beyond its east edge, then
    # takes its own metal 4 column to the level of its control pin.
    _, clock = port(comparator, "CLK", "met3")
    clock = comparator_at * clock
    _, reset = port(comparator, "RESET", "met2")
    reset = comparator_at * reset
    fire_point, _ = port(comparator, "FIRE", "met3")
    fire_at = comparator_at.trans(fire_point)
    drop_x = placed_comparator.right + 0.7
    starts = {
        "compare_clk": (clock.center().x, clock.top - 0.35),
        "fire_reset": (reset.left - 1.0, reset.center().y),
        "fire": (fire_at.x, fire_at.y),
    }
    sheet.box("met2", reset.left - 1.3, reset.bottom, reset.left + 0.3, reset.top)
    w.via(reset.left - 1.0, reset.center().y, "met2", "met4")
    w.via(clock.center().x, clock.top - 0.35, "met3", "met4")
    w.via(fire_at.x, fire_at.y, "met3", "met4")
    for index, name in enumerate(("compare_clk", "fire_reset", "fire")):
        x, y = starts[name]
        column = drop_x + 1.9 + 1.2 * index
        layer, box = pins[name]
        pin = control_at * box
        w.wire("met4", x, y, drop_x, y)
        w.via(drop_x, y, "met3", "met4")
        w.wire("met3", drop_x, y, column, y)
        w.via(column, y, "met3", "met4")
        w.wire("met4", column, y, column, pin.center().y)
        w.via(column, pin.center().y, "met3", "met4")
        sheet.box("met3", column, pin.bottom, pin.right, pin.top)
        if pin.left - column < 0.6:
            fail(f"no room for the {name} column west of the control")
        if name == "fire":
            fire_top = max(y, pin.center().y)
            w.via(column, fire_top, "met2", "met4")
            sheet.box("met2", column - 0.15, fire_top, column + 0.15, north)
            w.pin("met2", db.DBox(column - 0.15, north - 1, column + 0.15, north), "FIRE", "north")

    # Run the switch line under the capacitor's bottom plate
    # RST_B drops from the control on metal 2 and meets the core's switch track, so the
    # grounded plate lies between it and the top plate on Z.
    _, rst_b = port(core, "RST_B", "met2")
    layer, box = pins["rst_b"]
    pin = control_at * box
    line_x = pin.center().x
    sheet.box("met2", pin.left, pin.bottom, pin.right, pin.top)
    sheet.box("met2", line_x - 0.15, rst_b.bottom, line_x + 0.15, pin.bottom + 0.1)
    sheet.box("met2", rst_b.right - 0.3, rst_b.bottom, line_x + 0.15, rst_b.top)

    # Bring the control's outputs, clock and reset straight up to the north edge
    names = {"clk": "CLK", "reset_n": "RESET_N", "ovf": "OVF", "ovr": "OVR", "valid": "VALID"}
    names.update({f"count[{bit}]": f"COUNT_{bit}" for bit in range(15)})
    for name, port_name in names.items():
        layer, box = pins[name]
        pin = control_at * box
        sheet.box(layer, pin.left, pin.bottom, pin.right, north)
        w.pin(layer, db.DBox(pin.left, north - 1, pin.right, north), port_name, "north")

    # Move the outline's lower left to the origin
    outline = top.dbbox()
    drawn = (outline.left, outline.bottom, outline.right, outline.top)
    if any(abs(a - b) > 0.001 for a, b in zip(drawn, (west, south, east, north))):
        fail(f"the drawing {outline} is not the outline {db.DBox(west, south, east, north)}")
    top.transform(db.DTrans(db.DVector(-west, -south)))
    write_cell(layout, sheet, "channel", args.out)


if __name__ == "__main__":
    main()
