#!/usr/bin/env python3
"""Analog block LEF"""

import argparse
import pathlib
import sys

import klayout.db as db

# GDS layer numbers of the routing layers in SKY130
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING = 20
PIN = 16
LABEL = 5


class LefError(Exception):
    """Raised when the layout cannot be written as a LEF macro."""


def microns(value, dbu):
    text = f"{round(value * dbu, 3):.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rect(box, dbu):
    corners = " ".join(microns(value, dbu) for value in (box.left, box.bottom, box.right, box.top))
    return f"RECT {corners} ;"


def boxes(region, what):
    """Return the rectangles that make up a Manhattan region."""
    pieces = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise LefError(f"{what} is not made of rectangles")
        pieces.append(polygon.bbox())
    return sorted(pieces, key=lambda box: (box.bottom, box.left))


def find_pins(layout, top):
    """Return {name: (metal, merged shape)} of the labels in the top cell."""
    pins = {}
    for metal, number in METALS.items():
        drawn = db.Region(top.shapes(layout.layer(number, DRAWING))).merged()
        for shape in top.shapes(layout.layer(number, LABEL)).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            if name in pins:
                raise LefError(f"pin {name} is labelled twice ({pins[name][0]} and {metal})")
            point = shape.text.trans.disp.to_p()
            under = [polygon for polygon in drawn.each() if polygon.inside(point)]
            if not under:
                raise LefError(f"pin {name} has no {metal} drawn under its label")
            pins[name] = (metal, db.Region(under[0]))
    return pins


def metal_layers(layout, top):
    used = []
    for metal, number in METALS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING)))
        pins = db.Region(top.begin_shapes_rec(layout.layer(number, PIN)))
        if not (drawn.is_empty() and pins.is_empty()):
            used.append(metal)
    return used


def pin_use(name, arguments):
    if name == arguments.power:
        return "INOUT", "POWER"
    if name == arguments.ground:
        return "INOUT", "GROUND"
    if name in arguments.outputs.split():
        return "OUTPUT", "SIGNAL"
    if name in arguments.inouts.split():
        return "INOUT", "ANALOG"
    return "INPUT", "SIGNAL"


def write_macro(arguments):
    # Read the layout
    if not pathlib.Path(arguments.gds).is_file():
        raise LefError(f"cannot read {arguments.gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        raise LefError(f"cannot read {arguments.gds}: {error}") from error
    top = layout.cell(arguments.cell)
    if top is None:
        raise LefError(f"{arguments.gds} has no cell {arguments.cell}")

    # Check the outline
    dbu = layout.dbu
    outline = top.bbox()
    if outline.empty():
        raise LefError(f"cell {arguments.cell} is empty")
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"cell {arguments.cell} has its lower-left corner at "
                       f"({microns(outline.left, dbu)}, {microns(outline.bottom, dbu)}), not at 0 0")

    # Find the pins and check that each reaches the edge
    pins = find_pins(layout, top)
    for name, (metal, shape) in pins.items():
        extent = shape.bbox()
        if (extent.left > outline.left and extent.bottom > outline.bottom
                and extent.right < outline.right and extent.top < outline.top):
            raise LefError(f"pin {name} on {metal} does not reach the edge of the cell")
    named = arguments.outputs.split() + arguments.inouts.split()
    named += [name for name in (arguments.power, arguments.ground) if name]
    for name in named:
        if name not in pins:
            raise LefError(f"pin {name} is named on the command line but has no label")

    # Write the header and the pins
    width, height = microns(outline.width(), dbu), microns(outline.height(), dbu)
    cell = arguments.cell
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {cell}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {width} BY {height} ;", "  SYMMETRY X Y ;"]
    for name in sorted(pins):
        metal, shape = pins[name]
        direction, use = pin_use(name, arguments)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                  "    PORT", f"      LAYER {metal} ;"]
        lines += [f"        {rect(box, dbu)}" for box in boxes(shape, f"pin {name}")]
        lines += ["    END", f"  END {name}"]

    # Cover every used metal except its pins
    used = metal_layers(layout, top)
    if used:
        lines.append("  OBS")
    for metal in used:
        pin_shapes = db.Region()
        for pin_metal, shape in pins.values():
            if pin_metal == metal:
                pin_shapes += shape
        lines.append(f"    LAYER {metal} ;")
        cover = boxes(db.Region(outline) - pin_shapes, f"obstruction on {metal}")
        lines += [f"      {rect(box, dbu)}" for box in cover]
    if used:
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]

    # Write the file
    out = pathlib.Path(arguments.lef)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"write_lef: {cell} {round(outline.width() * dbu, 3)} x {round(outline.height() * dbu, 3)} um, "
          f"{len(pins)} pins, obstructions on {' '.join(used) or 'no layer'} -> {out}")


def main():
    parser = argparse.ArgumentParser(description="Write a LEF macro from the GDS of an analog block.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--outputs", default="")
    parser.add_argument("--inouts", default="")
    parser.add_argument("--power")
    parser.add_argument("--ground")
    arguments = parser.parse_args()
    try:
        write_macro(arguments)
    except LefError as error:
        print(f"write_lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
