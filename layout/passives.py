# Passive devices of the conveyor core

import math

import klayout.db as db

LAYERS = {
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

PIN_PURPOSE = 16

METALS = ["li", "met1", "met2", "met3", "met4"]

# Cut to the next metal up, with its size, space and enclosure
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09),
}

# Insets in capm and clearance of other metal3
MIM_VIA_INSET = 0.3
MIM_TOP_INSET = 0.2
MIM_CLEARANCE = 1.5

# Resistor head, slot and implant margins
RES_HEAD = 2.08
RES_SLOT = (0.19, 2.0)
RES_RPM = (0.29, 0.2)
RES_NPC = 0.095


def dbu(value):
    units = round(value * 1000)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


def snap(value):
    return math.floor(value * 200 + 1e-6) / 200


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def rect(cell, layer, box):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(*(dbu(v) for v in box)))


def cut_array(cell, layer, box, size, space, margin):
    width = box[2] - box[0] - 2 * margin
    height = box[3] - box[1] - 2 * margin
    columns = int((width + space) / (size + space) + 1e-6)
    rows = int((height + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} fits in {box}")
    pitch = size + space
    x0 = box[0] + margin + snap((width - columns * pitch + space) / 2)
    y0 = box[1] + margin + snap((height - rows * pitch + space) / 2)
    index = cell.layout().layer(*LAYERS[layer])
    shapes = cell.shapes(index)
    cut = db.Box(0, 0, dbu(size), dbu(size))
    for column in range(columns):
        for row in range(rows):
            shapes.insert(cut.moved(dbu(x0 + column * pitch), dbu(y0 + row * pitch)))
    return columns * rows


def via_stack(cell, box, lower, upper):
    """Draw every metal from lower to upper over box, with its cuts."""
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, box)
    for metal in METALS[first:last]:
        layer, size, space, margin = CUTS[metal]
        cut_array(cell, layer, box, size, space, margin)
    return {metal: (metal, box) for metal in METALS[first:last + 1]}


def label(cell, terminal, name):
    layer, box = terminal
    number = LAYERS[layer][0]
    index = cell.layout().layer(number, PIN_PURPOSE)
    cell.shapes(index).insert(db.Box(*(dbu(v) for v in box)))
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    text = db.Text(name, db.Trans(dbu(snap(centre[0])), dbu(snap(centre[1]))))
    cell.shapes(index).insert(text)


def mim_unit(cell, origin, size=30.0, margin=1.0, spine=1.0):
    """One cap_mim_m3_1 of size x size um; origin is the lower left of capm.

    The top plate is contacted through a cross of metal4 rather than a full sheet.
    Magic orders the MIM planes after metal4, so it counts every metal4 area over
    the bottom plate as wiring capacitance, about 80 fF for a full 30 um sheet.
    """
    x, y = origin
    capm = (x, y, x + size, y + size)
    bottom = grow(capm, margin)
    rect(cell, "capm", capm)
    rect(cell, "met3", bottom)

    # Contact the top plate along both arms of the cross
    middle_x, middle_y = x + size / 2, y + size / 2
    arms = [
        (capm[0] + MIM_TOP_INSET, middle_y - spine / 2, capm[2] - MIM_TOP_INSET, middle_y + spine / 2),
        (middle_x - spine / 2, capm[1] + MIM_TOP_INSET, middle_x + spine / 2, capm[3] - MIM_TOP_INSET),
    ]
    _, via_size, via_space, via_margin = CUTS["met3"]
    for arm in arms:
        rect(cell, "met4", arm)
    cut_array(cell, "via3", (capm[0] + MIM_VIA_INSET, arms[0][1], capm[2] - MIM_VIA_INSET, arms[0][3]),
              via_size, via_space, 0.1)
    for low, high in ((capm[1] + MIM_VIA_INSET, arms[0][1] - 0.1), (arms[0][3] + 0.1, capm[3] - MIM_VIA_INSET)):
        cut_array(cell, "via3", (arms[1][0], low, arms[1][2], high), via_size, via_space, 0.1)
    return {"top": ("met4", arms[0]), "arms": arms, "bottom": ("met3", bottom), "capm": capm}


def mim_array(cell, origin, count=11, columns=4, rows=3, size=30.0, gap=2.0,
              vacant=((0, 0),), spine=1.0, pad=4.0):
    """MIM units on one metal3 bottom plate, top plates joined on metal4.

    origin is the lower left of the bottom plate's bounding box. Z leaves at the
    left edge of row 1 on metal3 and metal2, VSS at the left edge of the top row
    on metal3.
    """
    x0, y0 = origin
    pitch = size + gap
    margin = gap / 2
    places = [(c, r) for r in range(rows) for c in range(columns) if (c, r) not in vacant]
    if len(places) != count:
        raise ValueError(f"{len(places)} places for {count} units")

    # Draw the units
    units = {}
    for column, row in places:
        corner = (x0 + margin + column * pitch, y0 + margin + row * pitch)
        units[column, row] = mim_unit(cell, corner, size, margin, spine)

    # Join the crosses across every gap
    for (column, row), unit in units.items():
        across, up = unit["arms"]
        right = units.get((column + 1, row))
        if right:
            rect(cell, "met4", (across[2], across[1], right["arms"][0][0], across[3]))
        above = units.get((column, row + 1))
        if above:
            rect(cell, "met4", (up[0], up[3], up[2], above["arms"][1][1]))

    # Bring Z out at the left edge
    # The pad keeps clear of the bottom plate by more than capm.2b and capm.11 ask.
    z_row = 1 if rows > 1 else 0
    z_arm = units[0, z_row]["arms"][0]
    z_middle = (z_arm[1] + z_arm[3]) / 2
    z_pad = (x0 - MIM_CLEARANCE - pad, z_middle - pad / 2, x0 - MIM_CLEARANCE, z_middle + pad / 2)
    rect(cell, "met4", (z_pad[2], z_arm[1], z_arm[0], z_arm[3]))
    z_pins = via_stack(cell, z_pad, "met2", "met4")

    # Bring VSS out at the left edge of the top row
    vss_bottom = units[0, rows - 1]["bottom"][1]
    vss_middle = (vss_bottom[1] + vss_bottom[3]) / 2
    vss_tab = (x0 - pad / 2, vss_middle - pad, x0, vss_middle + pad)
    rect(cell, "met3", vss_tab)

    extent = (z_pad[0], y0, x0 + columns * pitch, y0 + rows * pitch)
    pockets = [(x0 + c * pitch, y0 + r * pitch, x0 + (c + 1) * pitch, y0 + (r + 1) * pitch)
               for c, r in vacant]
    return {
        "Z": {"met3": z_pins["met3"], "met2": z_pins["met2"]},
        "VSS": {"met3": ("met3", vss_tab)},
        "units": units,
        "extent": extent,
        "pockets": pockets,
    }


def poly_resistor(cell, origin, width=0.69, length=20.0):
    """Vertical res_high_po; origin is the lower left of its poly.

    The body marker (66/13) is exactly length long, which Magic reads back as l.
    Returns the two ends on metal1, bottom first.
    """
    x, y = origin
    total = length + 2 * RES_HEAD
    poly = (x, y, x + width, y + total)
    rect(cell, "poly", poly)
    rect(cell, "polyres", (x, y + RES_HEAD, x + width, y + RES_HEAD + length))
    rpm = grow(poly, *RES_RPM)
    rect(cell, "rpm", rpm)
    rect(cell, "psdm", rpm)
    rect(cell, "npc", grow(poly, RES_NPC))

    # Contact each head through one slot
    ends = []
    slot_x = x + snap((width - RES_SLOT[0]) / 2)
    heads = [(y, y + RES_HEAD + 0.08), (y + RES_HEAD + length - 0.08, y + total)]
    slots = [y + 0.08, y + RES_HEAD + length]
    for (low, high), slot_y in zip(heads, slots):
        rect(cell, "licon", (slot_x, slot_y, slot_x + RES_SLOT[0], slot_y + RES_SLOT[1]))
        li = (x, low, x + width, high)
        rect(cell, "li", li)
        layer, size, space, _ = CUTS["li"]
        cut_array(cell, layer, li, size, space, 0.08)
        metal = (x + 0.05, low + 0.03, x + width - 0.05, high - 0.03)
        rect(cell, "met1", metal)
        ends.append(("met1", metal))
    return {"ends": ends, "extent": rpm}


def substrate_tap(cell, box):
    """P+ substrate tap strip with licon, li, mcon and metal1 over box."""
    rect(cell, "tap", box)
    rect(cell, "psdm", grow(box, 0.125))
    cut_array(cell, "licon", box, 0.17, 0.17, 0.12)
    rect(cell, "li", box)
    layer, size, space, _ = CUTS["li"]
    cut_array(cell, layer, box, size, space, 0.12)
    rect(cell, "met1", box)
    return ("met1", box)
