# Drawing steps shared by the block layouts

import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20),
    "urpm": (79, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

SD = 0.45         # contacted source or drain length
GATE_PAD = 0.85   # poly below the diffusion that carries the gate contacts
PITCH = 0.8       # metal 2 track pitch
TRUNK = 1.0       # metal 3 trunk pitch
SHORT_GATE = 0.37 # narrowest gate contact pad


def um(value):
    # Snap to the 5 nm grid
    return int(round(value * 200)) * 5


class Sheet:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
        self.text = {key: layout.layer(*pair) for key, pair in TEXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def label(self, layer, x, y, name):
        self.cell.shapes(self.text[layer]).insert(db.Text(name, db.Trans(um(x), um(y))))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Centre an array of square cuts in a box; returns the centres."""
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2 - (nx - 1) * pitch) / 2
        y0 = (y1 + y2 - (ny - 1) * pitch) / 2
        centres = []
        for i in range(nx):
            for j in range(ny):
                cx, cy = x0 + i * pitch, y0 + j * pitch
                self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
                centres.append((cx, cy))
        return centres

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Devices and taps

def island(sheet, x, y, w, l, nets):
    """One diffusion with gates across it; nets alternate source or drain and gate."""
    length = (len(nets) // 2 + 1) * SD + len(nets) // 2 * l
    sheet.box("diff", x, y, x + length, y + w)
    stripes, gates = [], []
    cursor = x
    for index, net in enumerate(nets):
        if index % 2 == 0:
            centre = cursor + SD / 2
            if net:
                licons = sheet.cuts("licon", centre - 0.085, y + 0.1, centre + 0.085, y + w - 0.1, 0.17, 0.34)
                low = min(c[1] for c in licons) - 0.085
                high = max(c[1] for c in licons) + 0.085
                middle = (low + high) / 2
                low, high = min(low - 0.08, middle - 0.18), max(high + 0.08, middle + 0.18)
                sheet.box("li", centre - 0.085, low, centre + 0.085, high)
                mcons = sheet.cuts("mcon", centre - 0.085, low, centre + 0.085, high, 0.17, 0.36)
                stripes.append((centre, net, min(c[1] for c in mcons) - 0.145))
            cursor += SD
        else:
            sheet.box("poly", cursor, y - GATE_PAD, cursor + l, y + w + 0.13)
            pad = (cursor, cursor + l)
            if l < SHORT_GATE:
                # Widen the contact pad of a short gate to hold its licon and mcon
                middle = cursor + l / 2
                pad = (middle - SHORT_GATE / 2, middle + SHORT_GATE / 2)
                sheet.box("poly", pad[0], y - GATE_PAD, pad[1], y - 0.435)
            sheet.cuts("licon", pad[0] + 0.1, y - 0.685, pad[1] - 0.1, y - 0.515, 0.17, 0.34)
            sheet.box("li", pad[0], y - 0.765, pad[1], y - 0.435)
            centre = cursor + l / 2
            sheet.box("mcon", centre - 0.085, y - 0.685, centre + 0.085, y - 0.515)
            gates.append((centre, net, y - 0.455))
            cursor += l
    sheet.box("npc", x, y - 0.785, x + length, y - 0.415)
    return {"x1": x, "x2": x + length, "y1": y, "y2": y + w, "stripes": stripes, "gates": gates}


def tap(sheet, x1, x2, y, kind):
    """Well or substrate tap strip on metal 1, centred on y."""
    sheet.box("tap", x1, y - 0.265, x2, y + 0.265)
    sheet.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.39, x2 + 0.125, y + 0.39)
    sheet.cuts("licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.34)
    sheet.box("li", x1, y - 0.165, x2, y + 0.165)
    sheet.cuts("mcon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.36)
    sheet.box("met1", x1, y - 0.145, x2, y + 0.145)


def cover(sheet, layer, parts, margin, y2=None):
    sheet.box(layer, min(p["x1"] for p in parts) - margin,
              min(p["y1"] for p in parts) - margin,
              max(p["x2"] for p in parts) + margin,
              (max(p["y2"] for p in parts) if y2 is None else y2) + margin)


class Group:
    """Islands of one device kind that share implants, and a well when PMOS."""

    def __init__(self, kind, vt, w, l, islands, gap=0.6, space=2.5, well=None, at=None):
        self.kind, self.vt, self.w, self.l = kind, vt, w, l
        self.islands, self.gap, self.space, self.well, self.at = islands, gap, space, well, at

    def length(self):
        fingers = sum(len(nets) // 2 for nets in self.islands)
        return ((len(self.islands) + fingers) * SD + fingers * self.l
                + (len(self.islands) - 1) * self.gap)


# Placement and wiring

class Block:
    def __init__(self, sheet):
        self.sheet = sheet
        self.tracks = []   # (net, y, x1, x2)

    def row(self, x, base, groups, taps=True, lanes=(), gate_order=None, sd_order=None):
        """Place groups left to right, route terminals to metal 2 tracks, taps on top.

        Nets in one of lanes share a source and drain track, which holds only when each of
        them connects on its own side of the row. gate_order and sd_order set the tracks from
        the devices outwards.
        """
        s = self.sheet
        gate_nets = list(dict.fromkeys(n for g in groups for nets in g.islands for n in nets[1::2]))
        if gate_order:
            gate_nets = list(gate_order) + [n for n in gate_nets if n not in gate_order]
        sd_nets = list(dict.fromkeys(n for g in groups for nets in g.islands for n in nets[0::2] if n))
        if sd_order:
            sd_nets = list(sd_order) + [n for n in sd_nets if n not in sd_order]
        shared = {net: lane for lane in lanes for net in lane}
        sd_lanes = list(dict.fromkeys(shared.get(net, (net,)) for net in sd_nets))
        y = base + 0.3 + (len(gate_nets) - 1) * PITCH + 0.5 + GATE_PAD
        top = y + max(g.w for g in groups)
        sd_y = {net: top + 0.6 + k * PITCH for k, lane in enumerate(sd_lanes) for net in lane}
        gate_y = {net: y - GATE_PAD - 0.5 - k * PITCH for k, net in enumerate(gate_nets)}
        tap_y = top + 0.6 + len(sd_lanes) * PITCH + 0.3
        spans = {}

        # Route sources and drains up to their tracks, gates down to theirs
        cursor = x
        for group in groups:
            cursor = cursor if group.at is None else group.at
            parts = []
            for nets in group.islands:
                part = island(s, cursor, y, group.w, group.l, nets)
                parts.append(part)
                cursor = part["x2"] + group.gap
                tap_net = group.well or "VSS"
                for sx, net, low in part["stripes"]:
                    end = tap_y + 0.145 if taps and net == tap_net else sd_y[net] + 0.16
                    s.box("met1", sx - 0.145, low, sx + 0.145, end)
                    s.via1(sx, sd_y[net])
                    spans.setdefault((net, sd_y[net]), []).append(sx)
                for gx, net, high in part["gates"]:
                    s.box("met1", gx - 0.145, high, gx + 0.145, gate_y[net] - 0.16)
                    s.via1(gx, gate_y[net])
                    spans.setdefault((net, gate_y[net]), []).append(gx)
            cursor += group.space - group.gap
            cover(s, "psdm" if group.kind == "p" else "nsdm", parts, 0.125)
            if group.vt == "lvt":
                cover(s, "lvtn", parts, 0.18)
            group.parts = parts

        # Draw taps and wells
        wells = {}
        for group in groups:
            wells.setdefault(group.well, []).extend(group.parts)
        for well, parts in wells.items() if taps else ():
            x1, x2 = parts[0]["x1"], parts[-1]["x2"]
            tap(s, x1, x2, tap_y, "n" if well else "p")

            # Give a tap its own track only when no stripe of its net reaches it
            if not any(net == (well or "VSS") for p in parts for _, net, _ in p["stripes"]):
                for vx, _ in s.cuts("via1", x1 + 0.2, tap_y - 0.075, x2 - 0.2, tap_y + 0.075, 0.15, 1.0):
                    spans.setdefault((well or "VSS", tap_y), []).append(vx)
            if well:
                cover(s, "nwell", parts, 0.3, y2=tap_y + 0.265)

        for (net, ty), xs in spans.items():
            self.tracks.append([net, ty, min(xs) - 0.3, max(xs) + 0.3])
        return tap_y + 0.265

    def finish(self, west, east, bottom, east_nets, ports, south_nets=(), trunk_at=None):
        """Join tracks of a net by metal 3 trunks and label the ports."""
        s = self.sheet
        nets = list(dict.fromkeys(t[0] for t in self.tracks))
        count = {net: sum(1 for t in self.tracks if t[0] == net) for net in nets}
        trunked = [n for n in nets if (count[n] > 1 or n in south_nets) and n not in (trunk_at or {})]
        west_trunks = [n for n in trunked if n not in east_nets]
        east_trunks = [n for n in trunked if n in east_nets]

        # Place west trunks, east trunks and fixed ones
        trunk_x = {n: west - 0.6 - k * TRUNK for k, n in enumerate(reversed(west_trunks))}
        trunk_x.update({n: east + 0.6 + k * TRUNK for k, n in enumerate(east_trunks)})
        trunk_x.update(trunk_at or {})
        edge_w = min(trunk_x.values(), default=west) - 0.8
        edge_e = max(trunk_x.values(), default=east) + 0.8

        # Extend tracks to their trunk or to the block edge
        for net, ty, x1, x2 in self.tracks:
            if net in trunk_x:
                x1, x2 = min(x1, trunk_x[net] - 0.3), max(x2, trunk_x[net] + 0.3)
                s.via2(trunk_x[net], ty)
            elif net in ports:
                if net in east_nets:
                    x2 = edge_e
                    s.label("met2", x2 - 0.2, ty, net)
                else:
                    x1 = edge_w
                    s.label("met2", x1 + 0.2, ty, net)
            s.box("met2", x1, ty - 0.16, x2, ty + 0.16)

        # Draw trunks, X down to the south edge
        for net, tx in trunk_x.items():
            ys = [t[1] for t in self.tracks if t[0] == net]
            low = bottom if net in south_nets else min(ys) - 0.2
            s.box("met3", tx - 0.2, low, tx + 0.2, max(ys) + 0.2)
            if net in ports:
                s.label("met3", tx, low + 0.2 if net in south_nets else max(ys), net)
        return trunk_x


# Resistors

RES_HEAD = 2.08       # contact head beyond the body marker, licon.1c plus li.5
RES_SLOT = (0.19, 2.0)
RES_RPM = (0.29, 0.2)
RES_RPM_NARROW = 0.46  # implant beyond a 0.35 um strip, as the kit's own resistor cells draw it
RES_NPC = 0.095


def poly_resistor(sheet, x, y, width=0.69, length=20.0, implant="rpm"):
    """Vertical poly resistor with (x, y) the lower left of its poly; returns its two ends on metal 1.

    implant "rpm" draws res_high_po and "urpm" res_xhigh_po. The body marker is exactly
    length long, which Magic reads back as l.
    """
    total = length + 2 * RES_HEAD
    sheet.box("poly", x, y, x + width, y + total)
    sheet.box("polyres", x, y + RES_HEAD, x + width, y + RES_HEAD + length)
    side = RES_RPM_NARROW if width < 0.5 else RES_RPM[0]
    rpm = (x - side, y - RES_RPM[1], x + width + side, y + total + RES_RPM[1])
    sheet.box(implant, *rpm)
    sheet.box("psdm", *rpm)
    sheet.box("npc", x - RES_NPC, y - RES_NPC, x + width + RES_NPC, y + total + RES_NPC)

    # Contact each head through one slot
    ends = []
    slot_x = x + (width - RES_SLOT[0]) / 2
    heads = [(y, y + RES_HEAD + 0.08), (y + RES_HEAD + length - 0.08, y + total)]
    slots = [y + 0.08, y + RES_HEAD + length]
    for (low, high), slot_y in zip(heads, slots):
        sheet.box("licon", slot_x, slot_y, slot_x + RES_SLOT[0], slot_y + RES_SLOT[1])
        sheet.box("li", x, low, x + width, high)
        sheet.cuts("mcon", x + 0.08, low + 0.08, x + width - 0.08, high - 0.08, 0.17, 0.36)
        metal = (x + 0.05, low + 0.03, x + width - 0.05, high - 0.03)
        sheet.box("met1", *metal)
        ends.append(metal)
    return ends


def write_cell(layout, sheet, name, out):
    """Write the layout and report the cell outline."""
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    box = sheet.cell.dbbox()
    print(f"{name}: wrote {out}, {box.width():.1f} x {box.height():.1f} um ({box.width() * box.height():.0f} um2)")
