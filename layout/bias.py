# Conveyor bias layout

import argparse

import klayout.db as db

from devices import Block, Group, RES_HEAD, Sheet, poly_resistor, write_cell


def draw_mosfets(layout, name):
    sheet = Sheet(layout, name)
    block = Block(sheet)

    # Plan the NMOS strips, one series stack a strip
    # The NBIAS stack is drawn as one of the core's sink strips between dummy strips, so it sees
    # the same edges as the copies. Each four-device diode stack is folded into two strips.
    dummy = ["VSS", "VSS", "VSS", "VSS", "VSS"]
    strips = [(1, dummy),
              (1, ["VSS", "NBIAS", None, "NBIAS", "nbias_source"]),
              (1, dummy),
              (0.5, ["VSS", "NCAS", None, "NCAS", "ncas_second"]),
              (0.5, ["ncas_second", "NCAS", None, "NCAS", "NCAS"]),
              (0.5, ["VSS", "NCAS", None, "NCAS", "pcas_second"]),
              (0.5, ["pcas_second", "NCAS", None, "NCAS", "PCAS"]),
              (0.5, dummy)]

    # Plan the NMOS cascode pair between dummies
    nmos_cascode = Group("n", "std", 2, 1, [["VSS", "VSS", "VSS"],
                                            ["NBIAS", "NCAS", "nbias_source", "NCAS", "NBIAS"],
                                            ["VSS", "VSS", "VSS"]])

    # Plan the row of reference units
    # The reference and its NBIAS copy share a source in the middle, the two NCAS units sit on
    # either side, and a dummy closes each end.
    units = Group("p", "lvt", 2, 5, [["VDD", "VDD", "VDD"],
                                     ["VDD", "PBIAS", "ncas_middle"],
                                     ["reference_drain", "IBIAS", "VDD", "PBIAS", "nbias_drain"],
                                     ["ncas_middle", "PBIAS", "NCAS"],
                                     ["VDD", "VDD", "VDD"]], well="VDD")

    # Plan the PMOS cascodes and the PCAS diode
    # The cascode fingers run ABBA between dummies, as in the core.
    pmos_cascode = Group("p", "lvt", 2, 1, [["VDD", "VDD", "VDD"],
                                            ["reference_drain", "PCAS", "IBIAS"],
                                            ["NBIAS", "PCAS", "nbias_drain", "PCAS", "NBIAS"],
                                            ["IBIAS", "PCAS", "reference_drain"],
                                            ["VDD", "VDD", "VDD"]], well="VDD")
    diode = Group("p", "lvt", 0.42, 20, [["VDD", "PCAS", "PCAS"]], well="VDD")

    # Stack the rows from south to north
    y = 0.0
    for width, strip in strips:
        y = block.row(0, y, [Group("n", "std", width, 20, [strip])]) + 0.6
    y = block.row(0, y + 0.6, [nmos_cascode]) + 1.5
    y = block.row(0, y, [units]) + 1.5
    block.row(0, y, [pmos_cascode, diode])

    east = max(Group("n", "std", 1, 20, [dummy]).length(), units.length(),
               pmos_cascode.length() + pmos_cascode.space + diode.length())
    return sheet, block, east


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/bias.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    sheet, block, east = draw_mosfets(layout, "bias")
    ports = {"VDD", "VSS", "IBIAS", "PBIAS", "PCAS", "NCAS", "NBIAS"}

    # Join the rows, the pin and PBIAS on trunks east of the rows
    east += 0.3
    trunks = {"IBIAS": east + 0.6, "PBIAS": east + 1.6}
    block.finish(-0.3, east, 0.0, set(), ports, trunk_at=trunks)

    # Put XRPBIAS east of its two trunks, one end to each
    # Its lower end lies level with the pin's gate track, so that link crosses no other track.
    pin = min(t[1] for t in block.tracks if t[0] == "IBIAS")
    ends = poly_resistor(sheet, east + 3.0, pin - (RES_HEAD + 0.08) / 2, length=5.0)
    for net, end in zip(("IBIAS", "PBIAS"), ends):
        x = trunks[net]
        middle = (end[1] + end[3]) / 2
        sheet.box("met1", x - 0.3, middle - 0.3, end[2], middle + 0.3)
        sheet.box("met2", x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)
        sheet.via1(x, middle)
        sheet.via2(x, middle)
        ys = [t[1] for t in block.tracks if t[0] == net] + [middle]
        sheet.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    write_cell(layout, sheet, "bias", args.out)


if __name__ == "__main__":
    main()
