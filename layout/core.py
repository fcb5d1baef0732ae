# Conveyor core layout

import argparse

import klayout.db as db

from devices import Block, Group, Sheet, TRUNK, poly_resistor, write_cell


# Core MOSFETs

def draw_mosfets(layout, name):
    sheet = Sheet(layout, name)
    block = Block(sheet)

    # Plan the tail units and input pair
    # The tail units share one diffusion between dummies, so each sees the same edges.
    # The pair is two rows of 7.5 um fingers, ABBA over BAAB between dummies, which cancels
    # gradients in x and y. Fingers of 15 um would put the far diffusion beyond the 15 um
    # latch-up reach of the tap above the row.
    tail = Group("p", "lvt", 2, 5, [["VDD", "VDD", "VDD"],
                                    ["VDD", "PBIAS", "TAIL", "PBIAS", "VDD", "PBIAS", "TAIL"],
                                    ["VDD", "VDD", "VDD"]], well="VDD", space=3.0)
    abba = ["TAIL", "TAIL", "TAIL", "VSET", "FL", "VSET", "TAIL", "XS", "FR", "XS",
            "TAIL", "XS", "FR", "XS", "TAIL", "VSET", "FL", "VSET", "TAIL", "TAIL", "TAIL"]
    baab = [{"VSET": "XS", "XS": "VSET", "FL": "FR", "FR": "FL"}.get(n, n) for n in abba]
    pair = Group("p", "lvt", 7.5, 5, [abba], well="TAIL", at=tail.length() + tail.space)
    pair_north = Group("p", "lvt", 7.5, 5, [baab], well="TAIL", at=pair.at)
    east = pair.at + pair.length()

    # Plan the mirror load, PMOS cascodes and reset switch
    # The mirror halves are too narrow to split, so they share one source between dummies.
    # Cascode fingers of 1 um run ABBA between dummies for a common centroid.
    # The switch has its one Z drain between two sources to keep the Z junction small.
    mirror = Group("p", "std", 0.5, 12, [["VDD", "VDD", "VDD"], ["CL", "DL", "VDD", "DL", "CR"],
                                         ["VDD", "VDD", "VDD"]], well="VDD")
    cascode_x = mirror.length() + mirror.space
    pmos_cascode = Group("p", "lvt", 1, 1, [["VDD", "VDD", "VDD"], ["DL", "PCAS", "CL"],
                                            ["G", "PCAS", "CR", "PCAS", "G"], ["CL", "PCAS", "DL"],
                                            ["VDD", "VDD", "VDD"]], well="VDD", at=cascode_x)
    switch = Group("p", "lvt", 5, 0.5, [["VRST", "RST_B", "Z", "RST_B", "VRST"]], well="VDD")
    switch.at = east - switch.length()

    # Plan the NMOS cascodes and pass device
    # Cascode fingers run ABBA between dummies, under the PMOS cascodes to keep G and DL short.
    nmos_cascode = Group("n", "std", 1, 1, [["VSS", "VSS", "VSS"], ["DL", "NCAS", "FL"],
                                            ["G", "NCAS", "FR", "NCAS", "G"], ["FL", "NCAS", "DL"],
                                            ["VSS", "VSS", "VSS"]], at=cascode_x)
    pass_device = Group("n", "lvt", 2, 0.5, [["X", "G", "Z", "G", "X"]])
    pass_device.at = east - pass_device.length()

    # Plan the folding sinks, one series stack a strip
    # The strips run ABBA in y between dummy strips, so both sides share one centroid.
    sinks = [["VSS", "VSS", "VSS", "VSS", "VSS"],
             ["VSS", "NBIAS", None, "NBIAS", "FL"],
             ["VSS", "NBIAS", None, "NBIAS", "FR"],
             ["VSS", "NBIAS", None, "NBIAS", "FR"],
             ["VSS", "NBIAS", None, "NBIAS", "FL"],
             ["VSS", "VSS", "VSS", "VSS", "VSS"]]
    sink_east = Group("n", "std", 1, 20, [sinks[0]]).length()

    # Stack the rows from south to north
    y = 0.0
    for strip in sinks:
        y = block.row(0, y, [Group("n", "std", 1, 20, [strip])]) + 0.6
    y = block.row(0, y + 0.6, [nmos_cascode, pass_device]) + 1.5
    y = block.row(0, y, [tail, pair]) + 1.5
    y = block.row(0, y, [pair_north]) + 1.5
    block.row(0, y, [mirror, pmos_cascode, switch])

    # Put trunks of inner nets next to their devices to keep their wiring short
    trunks = {"DL": cascode_x - 1.25, "G": cascode_x + pmos_cascode.length() + 2.0,
              "FL": sink_east + 1.5, "FR": sink_east + 1.5 + TRUNK, "TAIL": pair.at - 1.5}
    return sheet, block, east, trunks


# Passives

MIM_SIZE = 30.0
MIM_GAP = 2.0         # bottom plate to bottom plate, above capm.2b
MIM_VIA_INSET = 0.3
MIM_TOP_INSET = 0.2
MIM_CLEARANCE = 1.5   # Z pad to bottom plate, above capm.2b and capm.11
MIM_SPINE = 1.0
MIM_PAD = 4.0         # Z pad, metal 3 to metal 4

def mim_unit(sheet, x, y, size=MIM_SIZE):
    """One cap_mim_m3_1 of size x size um with (x, y) the lower left of capm; returns its cross.

    Magic counts every metal 4 over the bottom plate as wiring capacitance, about 80 fF for a
    full 30 um sheet, so the top plate is contacted through a 1 um cross of metal 4 instead.
    """
    margin = MIM_GAP / 2
    sheet.box("capm", x, y, x + size, y + size)
    sheet.box("met3", x - margin, y - margin, x + size + margin, y + size + margin)

    # Contact the top plate along both arms
    middle_x, middle_y = x + size / 2, y + size / 2
    across = (x + MIM_TOP_INSET, middle_y - MIM_SPINE / 2, x + size - MIM_TOP_INSET, middle_y + MIM_SPINE / 2)
    up = (middle_x - MIM_SPINE / 2, y + MIM_TOP_INSET, middle_x + MIM_SPINE / 2, y + size - MIM_TOP_INSET)
    sheet.box("met4", *across)
    sheet.box("met4", *up)
    pitch = 0.4
    sheet.cuts("via3", x + MIM_VIA_INSET + 0.1, across[1] + 0.1, x + size - MIM_VIA_INSET - 0.1,
               across[3] - 0.1, 0.2, pitch)
    for low, high in ((y + MIM_VIA_INSET, across[1] - 0.1), (across[3] + 0.1, y + size - MIM_VIA_INSET)):
        sheet.cuts("via3", up[0] + 0.1, low + 0.1, up[2] - 0.1, high - 0.1, 0.2, pitch)
    return across, up


def mim_array(sheet, x0, y0, columns=4, rows=3, vacant=(0, 0)):
    """Eleven units on one metal 3 bottom plate, their crosses joined on metal 4.

    (x0, y0) is the lower left of the plate. Returns the Z pad, left of the second row.
    """
    pitch = MIM_SIZE + MIM_GAP
    margin = MIM_GAP / 2
    units = {}
    for row in range(rows):
        for column in range(columns):
            if (column, row) != vacant:
                units[column, row] = mim_unit(sheet, x0 + margin + column * pitch,
                                              y0 + margin + row * pitch)

    # Join the crosses across every gap
    for (column, row), (across, up) in units.items():
        if (column + 1, row) in units:
            sheet.box("met4", across[2], across[1], units[column + 1, row][0][0], across[3])
        if (column, row + 1) in units:
            sheet.box("met4", up[0], up[3], up[2], units[column, row + 1][1][1])

    # Bring Z out at the left edge of the second row
    across = units[0, 1][0]
    middle = (across[1] + across[3]) / 2
    pad = (x0 - MIM_CLEARANCE - MIM_PAD, middle - MIM_PAD / 2, x0 - MIM_CLEARANCE, middle + MIM_PAD / 2)
    sheet.box("met4", pad[2], across[1], across[0], across[3])
    sheet.box("met3", *pad)
    sheet.box("met4", *pad)
    sheet.cuts("via3", pad[0] + 0.09, pad[1] + 0.09, pad[2] - 0.09, pad[3] - 0.09, 0.2, 0.4)
    return pad


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/core.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    sheet, block, east, trunks = draw_mosfets(layout, "core")
    ports = {"VDD", "VSS", "VSET", "VRST", "RST_B", "Z", "X", "XS", "PBIAS", "PCAS", "NCAS", "NBIAS"}

    # Join the rows and label the ports
    trunk_x = block.finish(-0.3, east + 0.3, -0.5, {"Z", "X", "VRST", "RST_B"}, ports,
                           south_nets=("X",), trunk_at=trunks)

    # Place the capacitor east of the Z trunk, its pad level with the trunk
    z_x = trunk_x["Z"]
    plate_x = z_x + 0.2 + 1.5 + MIM_PAD + MIM_CLEARANCE
    pad = mim_array(sheet, plate_x, 0.0)
    sheet.box("met3", z_x - 0.2, pad[1], pad[0], pad[3])

    # Tie the bottom plate to the VSS trunk under the block
    vss_x = trunk_x["VSS"]
    sheet.box("met3", vss_x - 0.2, -3.5, vss_x + 0.2, 1.0)
    tab_x = plate_x + MIM_SIZE + MIM_GAP + 8.0
    sheet.box("met3", tab_x, -3.5, tab_x + 4.0, 0.5)
    sheet.box("met2", vss_x - 0.2, -3.5, tab_x + 4.0, -2.0)
    sheet.cuts("via2", vss_x - 0.1, -3.4, vss_x + 0.1, -2.1, 0.2, 0.4)
    sheet.cuts("via2", tab_x + 0.1, -3.4, tab_x + 3.9, -2.1, 0.2, 0.4)

    # Put RD in the pocket south of the pass device, two units joined at the foot
    x_x = trunk_x["X"]
    joint, x_end = poly_resistor(sheet, x_x - 4.5, 3.0)
    foot, we_end = poly_resistor(sheet, x_x - 7.0, 3.0)
    sheet.box("met1", foot[0], foot[1], joint[2], foot[1] + 0.6)

    # Take the X end up to the X trunk
    middle = (x_end[1] + x_end[3]) / 2
    sheet.box("met1", x_end[0], middle - 0.3, x_x + 0.3, middle + 0.3)
    sheet.box("met2", x_x - 0.3, middle - 0.3, x_x + 0.3, middle + 0.3)
    sheet.via1(x_x, middle)
    sheet.via2(x_x, middle)
    sheet.label("met1", (we_end[0] + we_end[2]) / 2, (we_end[1] + we_end[3]) / 2, "WE")

    # Hang the lead capacitor under the foot of the G trunk
    # The top plate is G, so the only wire on G is the short metal 4 drop from the trunk.
    g_x = trunk_x["G"]
    g_foot = min(t[1] for t in block.tracks if t[0] == "G") - 0.2
    lead_size = 8.0
    lead_x, lead_y = g_x - lead_size / 2, g_foot - 3.2 - lead_size
    _, up = mim_unit(sheet, lead_x, lead_y, lead_size)
    sheet.box("met4", g_x - 0.2, up[3] - 0.5, g_x + 0.2, g_foot + 0.5)
    sheet.cuts("via3", g_x - 0.1, g_foot + 0.1, g_x + 0.1, g_foot + 0.3, 0.2, 0.4)

    # Draw the lead resistor as five narrow units, folded
    pitch = 1.2
    first_x = 50.0
    units = [poly_resistor(sheet, first_x + k * pitch, 2.0, 0.35, 20.0, "urpm") for k in range(5)]
    for k in range(4):
        end = 0 if k % 2 == 0 else 1
        left, right = units[k][end], units[k + 1][end]
        low = left[1] if end == 0 else left[3] - 0.6
        sheet.box("met1", left[0], low, right[2], low + 0.6)

    # Join the first unit's head to the capacitor's bottom plate on metal 2
    head = units[0][1]
    head_x = (head[0] + head[2]) / 2
    rise = lead_y + lead_size / 2
    sheet.box("met1", head[0], head[1], head[2], rise + 0.3)
    sheet.box("met2", head_x - 0.3, rise - 0.3, lead_x - 0.4, rise + 0.3)
    sheet.box("met1", head_x - 0.2, rise - 0.2, head_x + 0.2, rise + 0.2)
    sheet.via1(head_x, rise)
    sheet.via2(lead_x - 0.7, rise)

    # Tie the last unit's foot to the VSS strap
    tail = units[4][0]
    tail_x = (tail[0] + tail[2]) / 2
    sheet.box("met1", tail[0], -3.3, tail[2], tail[3])
    sheet.box("met1", tail_x - 0.2, -3.3, tail_x + 0.2, -2.2)
    sheet.via1(tail_x, -2.75)

    write_cell(layout, sheet, "core", args.out)


if __name__ == "__main__":
    main()
