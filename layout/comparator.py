# StrongARM comparator layout

import argparse
import os

import klayout.db as db

from devices import Block, Group, Sheet, TRUNK, um, write_cell

KIT_CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
NOR = "sky130_fd_sc_hd__nor3_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
NOR_WIDTH = 1.84
TAP_WIDTH = 0.46
ROW_GAP = 1.5

# Pin centres of the NOR cell
# Y's via sits below its pin, because a pad centred on the pin comes within 0.14 um of the
# VPWR rail.
PIN_A = (1.615, 1.19)
PIN_B = (0.695, 1.53)
PIN_C = (0.235, 1.19)
PIN_Y = (0.235, 2.21)
Y_DROP = 0.14


def kit_cells(layout, names):
    source = db.Layout()
    source.read(KIT_CELLS)
    cells = {}
    for name in names:
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(source.cell(name))
    return cells


def centred(axis, groups):
    length = sum(g.length() for g in groups) + sum(g.space for g in groups[:-1])
    return axis - length / 2


def pin_pad(sheet, x, y, drop=0.0, via=True):
    """Contact a kit cell's li pin on metal 1 at (x, y), and on metal 2 drop below it when via."""
    sheet.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.box("met1", x - 0.16, min(y - 0.2, y - drop - 0.14), x + 0.16, y + 0.2 - min(drop, 0.085))
    if via:
        sheet.via1(x, y - drop)
        sheet.box("met2", x - 0.2, y - drop - 0.2, x + 0.2, y - drop + 0.2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/comparator.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "comparator")
    block = Block(sheet)

    # Plan the tail and input pair
    # Each side is two w=5 halves, ABBA in two mirrored diffusions between dummies, so both
    # sides share one centroid. Every drain sits at a diffusion end, because a drain shared
    # inside one diffusion has half the junction of an end one, and that imbalance alone
    # put about 10 mV of offset on the extracted layout.
    tail = Group("n", "std", 0.5, 3, [["VSS", "CLK", "tail"]])
    half = ["drain_in", "VIN", "tail", "VREF", "drain_ref"]
    dummy = ["VSS", "VSS", "VSS"]
    pair = Group("n", "lvt", 5, 1, [dummy, half, half[::-1], dummy])

    # Plan the NMOS latch and the buffers' NMOS, mirrored about the axis
    # Every island on the reference side is the mirror image of its partner with the two
    # sides' nets exchanged, and the gate tracks of the latch nodes swap places from the
    # NMOS row to the PMOS row, so both latch nodes carry the same wiring.
    buffer_n_in = Group("n", "std", 0.42, 0.15, [["VSS", "latch_in", "clear"]])
    latch_n = Group("n", "std", 1, 0.5, [["drain_in", "latch_ref", "latch_in"],
                                         ["latch_ref", "latch_in", "drain_ref"]])
    buffer_n_ref = Group("n", "std", 0.42, 0.15, [["set", "latch_ref", "VSS"]])

    # Plan the PMOS latch, precharge and buffers' PMOS, mirrored likewise
    buffer_p_in = Group("p", "std", 0.42, 0.15, [["VDD", "latch_in", "clear"]], well="VDD")
    precharge_in = Group("p", "std", 0.42, 1, [["drain_in", "CLK", "VDD", "CLK", "latch_in"]], well="VDD")
    latch_p = Group("p", "std", 1, 0.5, [["latch_in", "latch_ref", "VDD", "latch_in", "latch_ref"]], well="VDD")
    precharge_ref = Group("p", "std", 0.42, 1, [["latch_ref", "CLK", "VDD", "CLK", "drain_ref"]], well="VDD")
    buffer_p_ref = Group("p", "std", 0.42, 0.15, [["set", "latch_ref", "VDD"]], well="VDD")

    rows = [[tail], [pair], [buffer_n_in, latch_n, buffer_n_ref],
            [buffer_p_in, precharge_in, latch_p, precharge_ref, buffer_p_ref]]
    axis = 0.0
    west = min(centred(axis, groups) for groups in rows)
    east = 2 * axis - west
    sides = [("drain_in", "drain_ref"), ("latch_in", "latch_ref"), ("clear", "set")]

    # Stack the rows from south to north
    y = block.row(centred(axis, rows[0]), 0.0, rows[0]) + ROW_GAP
    first = len(block.tracks)
    y = block.row(centred(axis, rows[1]), y, rows[1], gate_order=("VIN", "VREF"),
                  sd_order=("tail", "drain_in", "drain_ref")) + ROW_GAP

    # Lengthen the drain_ref track west by the span that drain_in's outer ends add
    drains = {t[0]: t for t in block.tracks[first:] if t[0] in ("drain_in", "drain_ref")}
    span = {net: track[3] - track[2] for net, track in drains.items()}
    drains["drain_ref"][2] -= span["drain_in"] - span["drain_ref"]
    y = block.row(centred(axis, rows[2]), y, rows[2], lanes=sides,
                  gate_order=("latch_in", "latch_ref")) + ROW_GAP
    top = block.row(centred(axis, rows[3]), y, rows[3], lanes=sides,
                    gate_order=("CLK", "latch_ref", "latch_in"))

    # Place the SR latch, two NOR cells with a tap cell between them
    # The set cell is mirrored, so both A pins sit beside the axis at mirrored places and set
    # and clear carry the same wiring down to their lane.
    cells = kit_cells(layout, [NOR, TAP])
    base = top + 2.2
    clear_x = axis - (2 * NOR_WIDTH + TAP_WIDTH) / 2
    set_x = 2 * axis - clear_x
    placements = ((cells[NOR], db.Trans(um(clear_x), um(base))),
                  (cells[TAP], db.Trans(um(clear_x + NOR_WIDTH), um(base))),
                  (cells[NOR], db.Trans(db.Trans.M90, um(set_x), um(base))))
    for cell, trans in placements:
        sheet.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def clear_pin(pin):
        return clear_x + pin[0], base + pin[1]

    def set_pin(pin):
        return set_x - pin[0], base + pin[1]

    # Join fire_b on metal 1, from the set cell's Y to the clear cell's B
    y_level = base + PIN_Y[1] - Y_DROP
    set_y, clear_b = set_pin(PIN_Y), clear_pin(PIN_B)
    pin_pad(sheet, *set_y, Y_DROP, via=False)
    pin_pad(sheet, *clear_b, via=False)
    sheet.box("met1", clear_b[0] - 0.1, y_level - 0.05, set_y[0], y_level + 0.15)
    sheet.box("met1", clear_b[0] - 0.1, clear_b[1], clear_b[0] + 0.1, y_level + 0.15)

    # Join FIRE on metal 3, from the clear cell's Y to the set cell's B
    clear_y, set_b = clear_pin(PIN_Y), set_pin(PIN_B)
    pin_pad(sheet, *clear_y, Y_DROP)
    pin_pad(sheet, *set_b)
    fire_west = (clear_y[0], y_level)
    fire_east = set_b
    for x, y_via in (fire_west, fire_east):
        sheet.via2(x, y_via)
    sheet.box("met3", fire_west[0] - 0.2, fire_west[1] - 0.2, fire_east[0] + 0.2, fire_west[1] + 0.2)
    sheet.box("met3", fire_east[0] - 0.2, fire_east[1] - 0.2, fire_east[0] + 0.2, fire_west[1] + 0.2)
    sheet.label("met3", (fire_west[0] + fire_east[0]) / 2, fire_west[1], "FIRE")

    # Tie the set cell's spare input to its VGND rail
    spare = set_pin(PIN_C)
    pin_pad(sheet, *spare, via=False)
    sheet.box("met1", spare[0] - 0.16, base, spare[0] + 0.16, spare[1])

    # Bring RESET out of the clear cell's C on its own track
    reset = clear_pin(PIN_C)
    pin_pad(sheet, *reset)
    block.tracks.append(["RESET", reset[1], reset[0] - 0.3, reset[0] + 0.3])

    # Bring clear and set down to one shared lane below the cells
    lane = base - 0.9
    for net, (x, y_pin) in (("clear", clear_pin(PIN_A)), ("set", set_pin(PIN_A))):
        pin_pad(sheet, x, y_pin)
        sheet.box("met2", x - 0.14, lane, x + 0.14, y_pin)
        block.tracks.append([net, lane, x - 0.3, x + 0.3])

    # Tap the cells' rails from the west end
    rail_x = clear_x + 0.4
    for net, rail_y in (("VSS", base), ("VDD", base + 2.72)):
        sheet.via1(rail_x, rail_y)
        block.tracks.append([net, rail_y, rail_x - 0.3, rail_x + 0.3])

    # Keep each side's trunks at mirrored places next to the devices
    trunks = {}
    for k, (left, right) in enumerate(sides):
        trunks[left] = west - 0.6 - k * TRUNK
        trunks[right] = east + 0.6 + k * TRUNK
    ports = {"VDD", "VSS", "CLK", "VIN", "VREF", "RESET"}
    margin = len(sides) * TRUNK
    block.finish(west - margin, east + margin, -0.5, {"VREF"}, ports, trunk_at=trunks)

    write_cell(layout, sheet, "comparator", args.out)


if __name__ == "__main__":
    main()
