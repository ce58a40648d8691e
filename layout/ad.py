#!/usr/bin/env python3
"""Solflip active diode layout: places the devices of cells/ad.spice and draws its wires, writing a GDS."""
import argparse
import math
import pathlib

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44),
}

# rule values, um
CONTACT = 0.17
LICON_SPACE = 0.17
MCON_SPACE = 0.19
SD = 0.36             # contacted source or drain between fingers
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18
STUB = 0.26           # met1 drop to a track, 0.055 each side of a via
TRACK = 0.3
TRACK_PITCH = 0.6
VIA = 0.15


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []          # (x, y, direction, net, owner)
        self.diffs = {"n": [], "p": []}
        self.track_start = {}

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))

    def squares(self, layer, x0, x1, y0, y1, space):
        """Contact squares packed and centred in a box, at least one."""
        nx = max(1, math.floor((x1 - x0 + space) / (CONTACT + space) + 1e-9))
        ny = max(1, math.floor((y1 - y0 + space) / (CONTACT + space) + 1e-9))
        sx = snap(x0 + (x1 - x0 - nx * CONTACT - (nx - 1) * space) / 2)
        sy = snap(y0 + (y1 - y0 - ny * CONTACT - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = sx + i * (CONTACT + space)
                y = sy + j * (CONTACT + space)
                self.rect(layer, x, y, x + CONTACT, y + CONTACT)
        return sx, sy, sx + nx * CONTACT + (nx - 1) * space, sy + ny * CONTACT + (ny - 1) * space

    def pin(self, x, y, direction, net, owner):
        self.pins.append((snap(x), snap(y), direction, net, owner))

    # contacted diffusion column: licons, li, mcons, met1
    def column(self, x0, x1, y0, y1, net, direction, owner, diff_margin=0.06):
        lx0, ly0, lx1, ly1 = self.squares("licon", x0 + diff_margin, x1 - diff_margin,
                                          y0 + diff_margin, y1 - diff_margin, LICON_SPACE)
        self.rect("li", lx0, min(ly0 - 0.08, y0), lx1, max(ly1 + 0.08, y1))
        mx0, my0, mx1, my1 = self.squares("mcon", lx0, lx1, ly0, ly1, MCON_SPACE)
        xc = (x0 + x1) / 2
        self.rect("met1", xc - STUB / 2, my0 - 0.06, xc + STUB / 2, my1 + 0.06)
        self.pin(xc, (my0 + my1) / 2, direction, net, owner)

    # contacted diffusion row, for horizontal gates
    def row_contact(self, x0, x1, y0, y1, net, direction, owner):
        """direction None draws the contact with no pin."""
        lx0, ly0, lx1, ly1 = self.squares("licon", x0 + 0.06, x1 - 0.06, y0, y1, LICON_SPACE)
        self.rect("li", lx0 - 0.08, ly0, lx1 + 0.08, ly1)
        mx0, my0, mx1, my1 = self.squares("mcon", lx0, lx1, ly0, ly1, MCON_SPACE)
        self.rect("met1", mx0 - 0.06, my0 - 0.03, mx1 + 0.06, my1 + 0.03)
        xc = (x0 + x1) / 2
        if direction:
            self.pin(xc, (my0 + my1) / 2, direction, net, owner)
        return xc, my0 - 0.03, my1 + 0.03

    def poly_contact(self, xc, y0, net, direction, owner):
        """Gate contact whose licon has its lower edge at y0."""
        x0 = snap(xc - CONTACT / 2)
        self.rect("licon", x0, y0, x0 + CONTACT, y0 + CONTACT)
        self.rect("poly", x0 - 0.08, y0 - 0.08, x0 + CONTACT + 0.08, y0 + CONTACT + 0.08)
        self.rect("npc", x0 - 0.1, y0 - 0.1, x0 + CONTACT + 0.1, y0 + CONTACT + 0.1)
        self.rect("li", x0 - 0.08, y0 - 0.08, x0 + CONTACT + 0.08, y0 + CONTACT + 0.08)
        self.rect("mcon", x0, y0, x0 + CONTACT, y0 + CONTACT)
        self.rect("met1", x0 - 0.06, y0 - 0.06, x0 + CONTACT + 0.06, y0 + CONTACT + 0.06)
        self.pin(xc, y0 + CONTACT / 2, direction, net, owner)

    # devices
    def fingers(self, name, x, y, w, l, nets, gate, kind, lvt=False):
        """Vertical poly fingers, w each; nets names the nf + 1 columns. Columns drop, the gate rises."""
        nf = len(nets) - 1
        width = (nf + 1) * SD + nf * l
        self.rect("diff", x, y, x + width, y + w)
        self.diffs[kind].append((x, y, x + width, y + w))
        for i, net in enumerate(nets):
            cx = x + i * (SD + l)
            self.column(cx, cx + SD, y, y + w, net, "down", name)
        bar = y + w + 0.22
        for i in range(nf):
            fx = x + SD + i * (SD + l)
            self.rect("poly", fx, y - ENDCAP, fx + l, bar + 0.33)
        self.rect("poly", x + SD, bar, x + width - SD, bar + 0.33)
        self.poly_contact(snap(x + width / 2), bar + 0.08, gate, "up", name)
        if lvt:
            self.rect("lvtn", x - LVT, y - LVT, x + width + LVT, y + w + LVT)
        return x + width

    def strips(self, name, x, y, l, strips, gate, kind, pads, lvt=False, dummy=False):
        """Horizontal gate of length l over vertical diffusion strips (x offset, w, source, drain, role).

        The source row drops and the drain row rises. A dummy has one strip, and li ties its gate
        pad to both rows, so that every terminal is on its source net."""
        for dx, w, source, drain, role in strips:
            sx = x + dx
            self.rect("diff", sx, y - SD, sx + w, y + l + SD)
            self.diffs[kind].append((sx, y - SD, sx + w, y + l + SD))
            owner = f"{name}.{role}"
            self.row_contact(sx, sx + w, y - 0.055 - CONTACT, y - 0.055, source, "down", owner)
            self.row_contact(sx, sx + w, y + l + 0.055, y + l + 0.055 + CONTACT, drain,
                             None if dummy else "up", owner)
        left = x + strips[0][0]
        right = x + strips[-1][0] + strips[-1][1]
        x0, x1 = left - ENDCAP, right + ENDCAP
        for side in pads:
            edge = left - 0.3 - CONTACT if side == "left" else right + 0.3
            if side == "left":
                x0 = edge - 0.08
            else:
                x1 = edge + CONTACT + 0.08
            self.squares("licon", edge, edge + CONTACT, y + 0.08, y + l - 0.08, LICON_SPACE)
            self.rect("npc", edge - 0.1, y, edge + CONTACT + 0.1, y + l)
            if dummy:
                self.rect("li", edge, y - 0.055 - CONTACT, edge + CONTACT, y + l + 0.055 + CONTACT)
                near, far = (edge, right) if side == "right" else (left, edge + CONTACT)
                for row in (y - 0.055 - CONTACT, y + l + 0.055):
                    self.rect("li", min(near, far) - 0.02, row, max(near, far) + 0.02, row + CONTACT)
                continue
            self.rect("li", edge, y, edge + CONTACT, y + l)
            mx0, my0, mx1, my1 = self.squares("mcon", edge, edge + CONTACT, y + 0.08, y + l - 0.08, MCON_SPACE)
            xc = edge + CONTACT / 2
            self.rect("met1", xc - STUB / 2, my0 - 0.06, xc + STUB / 2, my1 + 0.06)
            self.pin(xc, my1, "up", gate, f"{name}.pad_{side}")
        self.rect("poly", x0, y, x1, y + l)
        if lvt:
            self.rect("lvtn", left - LVT, y - LVT, right + LVT, y + l + LVT)
        return x1

    def tap(self, x, y0, y1, kind, net, direction, owner):
        """Well or substrate tie column; kind is the implant, n in a well, p in the substrate."""
        self.rect("tap", x, y0, x + 0.41, y1)
        self.rect("nsdm" if kind == "n" else "psdm", x - IMPLANT, y0 - IMPLANT, x + 0.41 + IMPLANT, y1 + IMPLANT)
        self.column(x, x + 0.41, y0, y1, net, direction, owner, diff_margin=0.12)
        return x + 0.41

    def tie_row(self, x0, x1, y, net, owner):
        """Substrate tie along a row, with drops at both ends and in the middle."""
        self.rect("tap", x0, y, x1, y + 0.41)
        self.rect("psdm", x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + 0.41 + IMPLANT)
        _, met_y0, met_y1 = self.row_contact(x0, x1, y + 0.12, y + 0.29, net, "up", owner)
        for x in (x0 + 0.5, x1 - 0.5):
            self.pin(x, (met_y0 + met_y1) / 2, "up", net, owner)

    def implant(self, kind, boxes, margin=IMPLANT):
        x0 = min(b[0] for b in boxes) - margin
        y0 = min(b[1] for b in boxes) - margin
        x1 = max(b[2] for b in boxes) + margin
        y1 = max(b[3] for b in boxes) + margin
        self.rect("nsdm" if kind == "n" else "psdm", x0, y0, x1, y1)

    def well(self, boxes):
        x0 = min(b[0] for b in boxes) - WELL
        y0 = min(b[1] for b in boxes) - WELL
        x1 = max(b[2] for b in boxes) + WELL
        y1 = max(b[3] for b in boxes) + WELL
        self.rect("nwell", x0, y0, x1, y1)

    # wiring
    def channel(self, y, nets, rising, falling):
        """Horizontal met2 tracks for nets from y up; rising pins come from the row below, falling from above."""
        tracks = {net: snap(y + 0.5 + i * TRACK_PITCH) for i, net in enumerate(nets)}
        spans = {net: [] for net in nets}
        drops = []
        vias = {net: [] for net in nets}
        for x, pin_y, _, net, owner in rising:
            ty = tracks[net]
            self.rect("met1", x - STUB / 2, pin_y, x + STUB / 2, ty + VIA / 2 + 0.085)
            drops.append((x, pin_y, ty + VIA / 2 + 0.085, net, owner))
            self.landing(x, ty, vias[net])
            spans[net].append(x)
        for x, pin_y, _, net, owner in falling:
            ty = tracks[net]
            self.rect("met1", x - STUB / 2, ty - VIA / 2 - 0.085, x + STUB / 2, pin_y)
            drops.append((x, ty - VIA / 2 - 0.085, pin_y, net, owner))
            self.landing(x, ty, vias[net])
            spans[net].append(x)
        self.check_drops(drops)
        return tracks, spans

    def check_drops(self, drops):
        for i, (xa, a0, a1, na, oa) in enumerate(drops):
            for xb, b0, b1, nb, ob in drops[i + 1:]:
                if na == nb:
                    continue
                apart_x = abs(xa - xb) >= STUB + 0.14
                apart_y = a1 + 0.14 <= b0 or b1 + 0.14 <= a0
                if not (apart_x or apart_y):
                    raise SystemExit(f"ad layout: drops of {oa} and {ob} collide at x = {xa}, {xb}")

    def landing(self, x, y, placed):
        """A via onto a track, or a met1 bridge to a via of the same net that is too close for a second."""
        near = [other for other in placed if abs(other - x) < VIA + 0.17]
        if near:
            self.rect("met1", min(x, near[0]) - STUB / 2, y - VIA / 2 - 0.085, max(x, near[0]) + STUB / 2,
                      y + VIA / 2 + 0.085)
            return
        placed.append(x)
        self.via(x, y)

    def via(self, x, y):
        self.rect("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def track(self, net, y, x0, x1):
        self.rect("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
        self.track_start[(net, y)] = x0

    def label(self, net, x, y):
        number, datatype = LAYER["met2_label"]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=datatype))
        self.rect("met2_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def pins_of(drawing, owners_prefix, direction):
    return [p for p in drawing.pins if p[2] == direction and p[4].split(".")[0] in owners_prefix]


def draw():
    d = Drawing("ad")
    x_rows = 8.0        # left of here: one met1 spine for each net that crosses channels
    y = 0.0

    # substrate tie under the mirror array
    unit_pitch = 2.6
    array_roles = ["c", "b", "c", "s", "c", "b", "r1", "r2", "b", "c", "s", "c", "b", "c"]
    array_x = x_rows + 1.5
    array_right = array_x + 2 * 2.9 + len(array_roles) * unit_pitch
    d.tie_row(array_x, array_right, y, "vss", "tie_a")
    y += 0.41

    # nmos mirror array: 14 units of 2/8 and two dummies on one gate, centroid shared per net
    ch0_y = y
    y = ch0_y + 1.0 + 1.0
    drain = {"b": "ib", "s": "bg", "c": "c", "r1": "k", "r2": "kh"}
    units = [(2.9 + i * unit_pitch, 2.0, "vss", drain[role], role) for i, role in enumerate(array_roles)]
    gate_y = y + SD
    d.strips("xarr_dummy_left", array_x, gate_y, 8.0, [(0.0, 2.0, "vss", "vss", "dummy")], "vss", "n",
             ("left",), dummy=True)
    d.strips("xarr", array_x, gate_y, 8.0, units, "ib", "n", ("left", "right"))
    d.strips("xarr_dummy_right", array_x, gate_y, 8.0,
             [(units[-1][0] + 2.0 + 0.9, 2.0, "vss", "vss", "dummy")], "vss", "n", ("right",), dummy=True)
    d.implant("n", [b for b in d.diffs["n"]])
    array_top = y + SD + 8.0 + SD
    tracks0, spans0 = d.channel(ch0_y, ["vss"], pins_of(d, ["tie_a"], "up"),
                                 pins_of(d, ["xarr", "xarr_dummy_left", "xarr_dummy_right"], "down"))

    # small nmos row
    ch1_y = array_top + 0.3
    ch1 = ["ib", "bg", "c", "k", "kh", "vss", "gd", "holdb", "condb", "cond"]
    y = ch1_y + 0.5 + len(ch1) * TRACK_PITCH + 0.5
    x = x_rows + 0.5
    x = d.tap(x, y, y + 2.0, "p", "vss", "down", "tie_b") + 0.8
    n_before = len(d.diffs["n"])
    x = d.fingers("xmn3", x, y, 0.42, 0.5, ["vss", "c"], "c", "n") + 1.0
    x = d.fingers("xmn4", x, y, 7.0, 0.5, ["vss", "gd", "vss", "gd"], "c", "n") + 1.0
    x = d.fingers("xmhi", x, y, 0.42, 0.15, ["vss", "holdb"], "hold", "n") + 1.0
    x = d.fingers("xmhn", x, y, 0.42, 0.15, ["vss", "c"], "hold", "n") + 1.0
    x = d.fingers("xmrs", x, y, 0.42, 0.15, ["kh", "k"], "condb", "n") + 1.0
    x = d.fingers("xmi1n", x, y, 0.42, 0.5, ["vss", "condb"], "k", "n") + 1.0
    x = d.fingers("xmi2n", x, y, 0.42, 0.15, ["vss", "cond"], "condb", "n") + 0.8
    d.tap(x, y, y + 2.0, "p", "vss", "down", "tie_b2")
    d.implant("n", d.diffs["n"][n_before:])
    row_b = ["tie_b", "tie_b2", "xmn3", "xmn4", "xmhi", "xmhn", "xmrs", "xmi1n", "xmi2n"]
    tracks1, spans1 = d.channel(ch1_y, ch1, pins_of(d, ["xarr"], "up"), pins_of(d, row_b, "down"))
    row_b_top = y + 7.0 + 0.22 + 0.33

    # small pmos row, well at out
    ch2_y = row_b_top + 0.3
    ch2 = ["c", "hold", "condb", "k", "out", "gd", "holdb", "cond"]
    y = ch2_y + 0.5 + len(ch2) * TRACK_PITCH + 0.5
    x = x_rows + 0.5
    p_before = len(d.diffs["p"])
    tap_x = x
    x = d.tap(x, y, y + 1.0, "n", "out", "down", "tie_c") + 0.8
    x = d.fingers("xmpd", x, y, 0.42, 0.35, ["out", "gd"], "gd", "p") + 1.0
    x = d.fingers("xmpu", x, y, 0.84, 4.0, ["out", "gd"], "bg", "p", lvt=True) + 1.0
    x = d.fingers("xmhip", x, y, 0.84, 0.15, ["out", "holdb"], "hold", "p") + 1.0
    x = d.fingers("xmhp", x, y, 1.0, 0.15, ["out", "gd"], "holdb", "p") + 1.0
    x = d.fingers("xmk", x, y, 0.42, 0.35, ["out", "k", "out", "k", "out"], "gd", "p") + 1.0
    x = d.fingers("xmi1p", x, y, 0.42, 0.5, ["out", "condb"], "k", "p", lvt=True) + 1.0
    x = d.fingers("xmi2p", x, y, 1.0, 0.2, ["out", "cond"], "condb", "p") + 0.8
    d.tap(x, y, y + 1.0, "n", "out", "down", "tie_c2")
    d.implant("p", d.diffs["p"][p_before:])
    d.well(d.diffs["p"][p_before:] + [(tap_x, y, tap_x + 0.41, y + 1.0), (x, y, x + 0.41, y + 1.0)])
    row_c = ["tie_c", "tie_c2", "xmpd", "xmpu", "xmhip", "xmhp", "xmk", "xmi1p", "xmi2p"]
    tracks2, spans2 = d.channel(ch2_y, ch2, pins_of(d, row_b, "up"), pins_of(d, row_c, "down"))
    row_c_top = y + 1.0 + 0.22 + 0.33

    # comparator: xm1a, xm2, xm1b in three equal wells, one dummy each side of each device
    ch3_y = row_c_top + 0.3
    ch3 = ["gd", "bg", "hold", "holdb", "k", "condb", "in", "out"]
    y = ch3_y + 0.5 + len(ch3) * TRACK_PITCH + 0.5 + WELL
    well_pitch = 11.0
    x0 = x_rows + 0.5
    pair = [("xm1a", "in", "c"), ("xm2", "out", "bg"), ("xm1b", "in", "c")]
    row_d = []
    for i, (name, body, drain_net) in enumerate(pair):
        wx = x0 + i * well_pitch
        p_before = len(d.diffs["p"])
        d.tap(wx, y - SD, y + 4.0 + SD, "n", body, "down", f"tie_{name}")
        d.strips(f"{name}_dummy_left", wx, y, 4.0, [(1.3, 1.0, body, body, "dummy")], body, "p",
                 ("left",), lvt=True, dummy=True)
        d.strips(name, wx, y, 4.0, [(3.2, 4.0, body, drain_net, "device")], "bg", "p", ("left", "right"), lvt=True)
        d.strips(f"{name}_dummy_right", wx, y, 4.0, [(8.1, 1.0, body, body, "dummy")], body, "p",
                 ("right",), lvt=True, dummy=True)
        d.implant("p", d.diffs["p"][p_before:])
        d.well(d.diffs["p"][p_before:] + [(wx, y - SD, wx + 0.41, y + 4.0 + SD)])
        row_d += [name, f"tie_{name}", f"{name}_dummy_left", f"{name}_dummy_right"]
    tracks3, spans3 = d.channel(ch3_y, ch3, pins_of(d, row_c, "up"), pins_of(d, row_d, "down"))
    row_d_top = y + 4.0 + SD + WELL

    # pass device, 16 fingers of 5 um, well at out
    ch4_y = row_d_top + 0.3
    ch4 = ["c", "bg", "in", "out"]
    y = ch4_y + 0.5 + len(ch4) * TRACK_PITCH + 0.5 + WELL
    x = x_rows + 0.5
    p_before = len(d.diffs["p"])
    d.tap(x, y, y + 5.0, "n", "out", "down", "tie_e")
    nets = ["out" if i % 2 == 0 else "in" for i in range(17)]
    d.fingers("xpass", x + 1.2, y, 5.0, 0.18, nets, "gd", "p")
    d.implant("p", d.diffs["p"][p_before:])
    d.well(d.diffs["p"][p_before:] + [(x, y, x + 0.41, y + 5.0)])
    row_e = ["xpass", "tie_e"]
    tracks4, spans4 = d.channel(ch4_y, ch4, pins_of(d, row_d, "up"), pins_of(d, row_e, "down"))
    row_e_top = y + 5.0 + 0.22 + 0.33

    ch5_y = row_e_top + 0.3
    tracks5, spans5 = d.channel(ch5_y, ["gd"], pins_of(d, row_e, "up"), [])

    # tracks and spines
    channels = [(tracks0, spans0), (tracks1, spans1), (tracks2, spans2), (tracks3, spans3),
                (tracks4, spans4), (tracks5, spans5)]
    crossing = {}
    for tracks, _ in channels:
        for net in tracks:
            crossing[net] = crossing.get(net, 0) + 1
    spine_nets = [net for net in ["in", "out", "bg", "c", "k", "gd", "holdb", "condb", "cond", "hold", "vss"]
                  if crossing.get(net, 0) > 1]
    spine_x = {net: x_rows - 0.6 - (len(spine_nets) - 1 - i) * TRACK_PITCH for i, net in enumerate(spine_nets)}
    right_edge = 0.0
    for tracks, spans in channels:
        for net, ty in tracks.items():
            xs = spans[net] + ([spine_x[net]] if net in spine_x else [])
            d.track(net, ty, min(xs) - 0.3, max(xs) + 0.3)
            right_edge = max(right_edge, max(xs) + 0.3)
            if net in spine_x:
                d.via(spine_x[net], ty)
    for net, sx in spine_x.items():
        ys = [tracks[net] for tracks, _ in channels if net in tracks]
        d.rect("met1", sx - STUB / 2, min(ys) - VIA / 2 - 0.085, sx + STUB / 2, max(ys) + VIA / 2 + 0.085)

    # ports on met2
    for net, tracks in [("vss", tracks1), ("ib", tracks1), ("cond", tracks1), ("hold", tracks2),
                        ("in", tracks4), ("out", tracks4)]:
        d.label(net, d.track_start[(net, tracks[net])] + 0.3, tracks[net])
    return d


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()
    drawing = draw()
    library = gdstk.Library("solflip", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()
