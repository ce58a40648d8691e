"""Solflip device drawer: shapes, contacts, ties, devices and straight metal 2 tracks in gdstk, shared by the
block scripts in layout/, and the placing of whole cells for the macro."""
import argparse
import math
import pathlib

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "polyres": (66, 13), "rpm": (86, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16), "met4_label": (71, 5), "met4_pin": (71, 16),
}
METALS = ["met1", "met2", "met3", "met4"]
LABEL_LAYERS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}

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
VIA2 = 0.2            # via2 and via3
PAD = 0.6             # landing pad of a via stack, every metal
CAPM_PLATE = 0.14     # met3 around capm
CAPM_FAR = 1.34       # capm to unrelated met3
RES_W = 0.35          # res_high_po_0p35 strip
RES_HEAD = 2.08       # contact head beyond the body, as Magic's own generator draws it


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

    def squares(self, layer, x0, x1, y0, y1, space, size=CONTACT):
        """Contact squares packed and centred in a box, at least one."""
        nx = max(1, math.floor((x1 - x0 + space) / (size + space) + 1e-9))
        ny = max(1, math.floor((y1 - y0 + space) / (size + space) + 1e-9))
        sx = snap(x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2)
        sy = snap(y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = sx + i * (size + space)
                y = sy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)
        return sx, sy, sx + nx * size + (nx - 1) * space, sy + ny * size + (ny - 1) * space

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
    def finger_row(self, name, x, y, w, l, nets, kind, flipped):
        """Diffusion, contacted columns and poly fingers of a device, without its gate bar. Returns the
        width, the column centres with their nets, and the bottom of the gate bar's place."""
        nf = len(nets) - 1
        width = (nf + 1) * SD + nf * l
        self.rect("diff", x, y, x + width, y + w)
        self.diffs[kind].append((x, y, x + width, y + w))
        columns = []
        for i, net in enumerate(nets):
            cx = x + i * (SD + l)
            self.column(cx, cx + SD, y, y + w, net, "up" if flipped else "down", name)
            columns.append((cx + SD / 2, net))
        bar = y - 0.22 - 0.33 if flipped else y + w + 0.22
        for i in range(nf):
            fx = x + SD + i * (SD + l)
            if flipped:
                self.rect("poly", fx, bar, fx + l, y + w + ENDCAP)
            else:
                self.rect("poly", fx, y - ENDCAP, fx + l, bar + 0.33)
        return width, columns, bar

    def fingers(self, name, x, y, w, l, nets, gate, kind, lvt=False, flipped=False):
        """Vertical poly fingers, w each; nets names the nf + 1 columns. Columns drop and the gate rises, or
        the other way round when flipped, with the gate bar below the diffusion."""
        width, _, bar = self.finger_row(name, x, y, w, l, nets, kind, flipped)
        self.rect("poly", x + SD, bar, x + width - SD, bar + 0.33)
        self.poly_contact(snap(x + width / 2), bar + 0.08, gate, "down" if flipped else "up", name)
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
            # licons 0.1 inside the ends of the pad's npc (licon.15)
            self.squares("licon", edge, edge + CONTACT, y + 0.1, y + l - 0.1, LICON_SPACE)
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

    def resistor(self, name, x, y, body, bottom, top):
        """Vertical res_high_po_0p35 strip, its body from y to y + body, a contact head at each end.
        The heads end in met1 pins, the bottom one dropping and the top one rising."""
        w = RES_W
        self.rect("polyres", x, y, x + w, y + body)
        self.rect("poly", x, y - RES_HEAD, x + w, y + body + RES_HEAD)
        self.rect("psdm", x - 0.11, y - RES_HEAD - 0.11, x + w + 0.11, y + body + RES_HEAD + 0.11)
        self.rect("rpm", x - 0.46, y - RES_HEAD - 0.2, x + w + 0.46, y + body + RES_HEAD + 0.2)
        self.rect("npc", x - 0.095, y - RES_HEAD - 0.095, x + w + 0.095, y + body + RES_HEAD + 0.095)
        for y0, y1, net, direction in ((y - 2.0, y, bottom, "down"), (y + body, y + body + 2.0, top, "up")):
            self.rect("licon", x + 0.08, y0, x + w - 0.08, y1)
            self.rect("li", x, y0 - 0.08, x + w, y1 + 0.08)
            _, my0, _, my1 = self.squares("mcon", x, x + w, y0 + 0.01, y1 - 0.01, MCON_SPACE)
            xc = x + w / 2
            self.rect("met1", xc - 0.125, my0 - 0.06, xc + 0.125, my1 + 0.06)
            self.pin(xc, my0 - 0.06 if direction == "down" else my1 + 0.06, direction, net, name)

    def stack(self, x, y, top):
        """Via stack centred at (x, y) from met1 up to met3 or met4, on square pads."""
        half = PAD / 2
        for layer in ("met1", "met2", "met3") + (("met4",) if top == "met4" else ()):
            self.rect(layer, x - half, y - half, x + half, y + half)
        self.rect("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.rect("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        if top == "met4":
            self.rect("via3", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)

    def mim(self, name, x, y, w, l, top, bottom):
        """MIM capacitor of w by l um of capm at (x, y), met3 plate below and met4 above. Both terminals
        come down to met1 pads under the lower edge, as pins that drop to the channel below: the plate
        near the left, the top plate through a met4 tab near the right, far enough from capm for its
        own met3."""
        self.rect("capm", x, y, x + w, y + l)
        self.rect("met3", x - CAPM_PLATE, y - CAPM_PLATE, x + w + CAPM_PLATE, y + l + CAPM_PLATE)
        self.squares("via3", x + 0.2, x + w - 0.2, y + 0.2, y + l - 0.2, 1.0, VIA2)
        self.rect("met4", x, y, x + w, y + l)

        plate_y = y - CAPM_PLATE - PAD / 2
        self.stack(x + PAD, plate_y, "met3")
        self.pin(x + PAD, plate_y - PAD / 2, "down", bottom, name)

        top_x = x + w - PAD
        top_y = y - CAPM_FAR - PAD / 2
        self.stack(top_x, top_y, "met4")
        self.rect("met4", top_x - PAD / 2, top_y, top_x + PAD / 2, y + 0.5)
        self.pin(top_x, top_y - PAD / 2, "down", top, name)
        return y - CAPM_FAR - PAD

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
                    raise SystemExit(f"{self.cell.name} layout: drops of {oa} and {ob} collide at x = {xa}, {xb}")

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

    # switches that carry milliamperes
    def switch_fingers(self, name, x, y, w, l, nets, gate, kind, flipped=False, pad="right"):
        """Vertical fingers whose columns are contacted over their whole height under met1 as wide as the
        finger pitch allows, ready for via arrays onto straps. The gate bar runs above the diffusion, or
        below when flipped, and ends in one poly contact beyond the left or right edge. Returns the right
        edge, the column centres with their nets, and the centre of the gate pad."""
        width, columns, bar = self.finger_row(name, x, y, w, l, nets, kind, flipped)
        for xc, _ in columns:
            self.rect("met1", xc - 0.16, y, xc + 0.16, y + w)
        pad_x = x + width + 0.6 if pad == "right" else x - 0.6
        self.rect("poly", min(x + SD, pad_x), bar, max(x + width - SD, pad_x), bar + 0.33)
        self.poly_contact(pad_x, bar + 0.08, gate, "down" if flipped else "up", name)
        return x + width, columns, (pad_x, bar + 0.165)

    # isolated p-well and thick oxide
    def kit_rect(self, number, datatype, x0, y0, x1, y1):
        """A rectangle on a kit layer that LAYER leaves out, such as deep n-well (64/18) or thick oxide (75/20)."""
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))

    def deep_nwell(self, x0, y0, x1, y1, inside=1.1, outside=0.5):
        """Deep n-well from (x0, y0) to (x1, y1) under an n-well ring that overlaps its edge by inside and
        outside (the kit asks for 1.03 and 0.4 um). The ring needs taps of its own. Returns the ring's hole,
        the isolated p-well."""
        self.kit_rect(64, 18, x0, y0, x1, y1)
        hx0, hy0, hx1, hy1 = x0 + inside, y0 + inside, x1 - inside, y1 - inside
        ox0, oy0, ox1, oy1 = x0 - outside, y0 - outside, x1 + outside, y1 + outside
        self.rect("nwell", ox0, oy0, ox1, hy0)
        self.rect("nwell", ox0, hy1, ox1, oy1)
        self.rect("nwell", ox0, hy0, hx0, hy1)
        self.rect("nwell", hx1, hy0, ox1, hy1)
        return hx0, hy0, hx1, hy1

    def thick_well(self, boxes, margin=0.33):
        """N-well of g5v0d10v5 pmos and their taps, which need 0.33 um of overlap."""
        self.rect("nwell", min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
                  max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)

    def thick_oxide(self, boxes, margin=0.33):
        """Thick-oxide marker (hvi, 75/20) over g5v0d10v5 devices, their taps and their wells. Magic takes
        every diffusion under it as a thick-oxide one."""
        self.kit_rect(75, 20, min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
                      max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)

    # straps that carry milliamperes
    def via_column(self, xc, y0, y1):
        """Via1 column on a 0.32 um met1 switch column centred at xc, from y0 to y1."""
        self.squares("via", xc - VIA / 2, xc + VIA / 2, y0 + 0.06, y1 - 0.06, 0.17, VIA)

    def column_strap(self, x0, y0, x1, y1, columns):
        """Met2 strap from (x0, y0) to (x1, y1) with a via1 column onto each met1 column centred at the
        given x, which must cover the strap's height."""
        self.rect("met2", x0, y0, x1, y1)
        for xc in columns:
            self.squares("via", xc - VIA / 2, xc + VIA / 2, y0 + 0.1, y1 - 0.1, 0.17, VIA)

    def via2_box(self, x0, y0, x1, y1):
        """Via2 array packed in a box where met2 and met3 both cover it."""
        self.squares("via2", x0 + 0.085, x1 - 0.085, y0 + 0.085, y1 - 0.085, VIA2, VIA2)

    def strap(self, x0, y0, x1, y1, top):
        """A wide band in met1 and every metal above it up to top, each pair joined by a full via array."""
        self.cut_box(x0, y0, x1, y1, "met1", top)

    # placed cells and the straps between their pins
    def place(self, cell, x, y, rotation=0, mirror=False, origin=False):
        """A reference to cell, mirrored about the x axis when mirror and then turned by rotation degrees,
        whose bounding box has its lower left corner at (x, y), or whose origin is there (a row cell)."""
        ref = gdstk.Reference(cell, (0, 0), rotation=math.radians(rotation), x_reflection=mirror)
        bx, by = (0, 0) if origin else ref.bounding_box()[0]
        ref.origin = (snap(x - bx), snap(y - by))
        self.cell.add(ref)
        return Placed(ref)

    def cut_box(self, x0, y0, x1, y1, bottom, top):
        """The box on every metal from bottom to top, each pair joined by a full via array."""
        cuts = {"met1": ("via", VIA, 0.17, 0.085), "met2": ("via2", VIA2, 0.2, 0.085),
                "met3": ("via3", VIA2, 0.2, 0.09)}
        metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for layer in metals:
            self.rect(layer, x0, y0, x1, y1)
        for layer in metals[:-1]:
            cut, size, space, inset = cuts[layer]
            self.squares(cut, x0 + inset, x1 - inset, y0 + inset, y1 - inset, space, size)

    def pin_box(self, net, layer, x0, y0, x1, y1):
        """A port: the metal, its pin shape and the label at its centre."""
        self.rect(layer, x0, y0, x1, y1)
        self.rect(f"{layer}_pin", x0, y0, x1, y1)
        number, datatype = LAYER[f"{layer}_label"]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number,
                                  texttype=datatype))


class Placed:
    """A placed reference with its cell's labels moved along: pins maps a net to its (x, y, metal) points."""

    def __init__(self, ref):
        self.ref = ref
        (x0, y0), (x1, y1) = ref.bounding_box()
        self.box = (snap(x0), snap(y0), snap(x1), snap(y1))
        self.pins = {}
        self.local = {}
        for label in ref.cell.labels:
            if (label.layer, label.texttype) in LABEL_LAYERS:
                layer = "li" if label.layer == 67 else METALS[label.layer - 68]
                self.pins.setdefault(label.text, []).append(self.point(*label.origin) + (layer,))
                self.local.setdefault(label.text, label.origin)

    def point(self, x, y):
        """A point of the cell where the reference puts it."""
        if self.ref.x_reflection:
            y = -y
        c, s = round(math.cos(self.ref.rotation)), round(math.sin(self.ref.rotation))
        ox, oy = self.ref.origin
        return snap(x * c - y * s + ox), snap(x * s + y * c + oy)

    def pin(self, net):
        """The point of the net's first label."""
        x, y, _ = self.pins[net][0]
        return x, y

    def along(self, net, dx):
        """The point dx along the cell's own x axis from the net's first label."""
        x, y = self.local[net]
        return self.point(x + dx, y)

    def shape(self, net, layer=None):
        """The bounding box, where the reference puts it, of the cell's polygon on layer (the label's metal by
        default) under the net's first label."""
        label_layer = self.pins[net][0][2]
        number, datatype = LAYER[layer or label_layer]
        local = self.local[net]
        for polygon in self.ref.cell.get_polygons(layer=number, datatype=datatype):
            if polygon.contain(local):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                xa, ya = self.point(x0, y0)
                xb, yb = self.point(x1, y1)
                return min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb)
        raise SystemExit(f"no {layer or label_layer} under the label {net} of {self.ref.cell.name}")


def read_cell(path, name=None):
    """The top cell of a GDS file, or the one called name."""
    library = gdstk.read_gds(str(path))
    if name is None:
        return library.top_level()[0]
    return next(cell for cell in library.cells if cell.name == name)


def pins_of(drawing, owners_prefix, direction):
    return [p for p in drawing.pins if p[2] == direction and p[4].split(".")[0] in owners_prefix]


def tracks_and_spines(drawing, channels, order, spine_right):
    """Draws each channel's tracks over their drops. A net in more than one channel also gets a met1 spine
    left of spine_right, in the given order, with a via onto each of its tracks."""
    crossing = {}
    for tracks, _ in channels:
        for net in tracks:
            crossing[net] = crossing.get(net, 0) + 1
    spine_nets = [net for net in order if crossing.get(net, 0) > 1]
    spine_x = {net: spine_right - (len(spine_nets) - 1 - i) * TRACK_PITCH for i, net in enumerate(spine_nets)}
    for tracks, spans in channels:
        for net, ty in tracks.items():
            xs = spans[net] + ([spine_x[net]] if net in spine_x else [])
            drawing.track(net, ty, min(xs) - 0.3, max(xs) + 0.3)
            if net in spine_x:
                drawing.via(spine_x[net], ty)
    for net, sx in spine_x.items():
        ys = [tracks[net] for tracks, _ in channels if net in tracks]
        drawing.rect("met1", sx - STUB / 2, min(ys) - VIA / 2 - 0.085, sx + STUB / 2, max(ys) + VIA / 2 + 0.085)
    return spine_x


def write(drawing, path):
    library = gdstk.Library("solflip", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def label_tracks(drawing, ports):
    """A port label 0.3 um into the left end of its net's track, for each (net, that channel's tracks)."""
    for net, tracks in ports:
        drawing.label(net, drawing.track_start[(net, tracks[net])] + 0.3, tracks[net])


def main(draw):
    """A block script's command line: the GDS to write."""
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    write(draw(), parser.parse_args().gds)
