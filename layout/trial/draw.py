# Trial cells of the passives

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import passives as pv  # noqa: E402

OUTPUT = "build/passives"


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, cell):
    os.makedirs(OUTPUT, exist_ok=True)
    path = os.path.join(OUTPUT, f"{cell.name}.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"wrote {path}: {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um")


def tied_resistor(cell, origin):
    """RD with a substrate tap beside it; returns X, WE and the tap."""
    x, y = origin
    resistor = pv.poly_resistor(cell, (x, y))
    tap = pv.substrate_tap(cell, (x + 3.0, y, x + 3.5, y + 24.16))
    return resistor["ends"][1], resistor["ends"][0], tap


def mim_trial():
    layout, cell = new_cell("passive_mim")
    unit = pv.mim_unit(cell, (0.0, 0.0))
    pv.label(cell, unit["top"], "Z")
    pv.label(cell, unit["bottom"], "VSS")
    write(layout, cell)


def resistor_trial():
    layout, cell = new_cell("passive_rd")
    x, we, tap = tied_resistor(cell, (0.0, 0.0))
    pv.label(cell, x, "X")
    pv.label(cell, we, "WE")
    pv.label(cell, tap, "VSS")
    write(layout, cell)


def block_trial():
    layout, cell = new_cell("passive_block")
    array = pv.mim_array(cell, (0.0, 0.0))
    pocket = array["pockets"][0]

    # Place RD in the vacant corner, its body tied to the plate through the tap
    x, we, tap = tied_resistor(cell, (pocket[0] + 10.0, pocket[1] + 3.0))
    tap_box = tap[1]
    bar = (tap_box[0], tap_box[3] - 1.0, pocket[2] - 1.0, tap_box[3])
    pv.rect(cell, "met1", bar)
    pv.via_stack(cell, (pocket[2] - 2.0, tap_box[3] - 1.0, pocket[2] - 1.0, tap_box[3]), "met1", "met3")
    pv.rect(cell, "met3", (pocket[2] - 2.0, pocket[1], pocket[2], pocket[3]))

    pv.label(cell, array["Z"]["met3"], "Z")
    pv.label(cell, array["VSS"]["met3"], "VSS")
    pv.label(cell, x, "X")
    pv.label(cell, we, "WE")
    write(layout, cell)
    terminals = [("Z", *array["Z"]["met3"]), ("Z", *array["Z"]["met2"]),
                 ("VSS", *array["VSS"]["met3"]), ("X", *x), ("WE", *we), ("array", "", array["extent"])]
    for name, layer, box in terminals:
        print(f"  {name:5} {layer:5} " + " ".join(f"{value:.3f}" for value in box))


if __name__ == "__main__":
    mim_trial()
    resistor_trial()
    block_trial()
