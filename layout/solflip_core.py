#!/usr/bin/env python3
"""Solflip analog core layout: places the leaf blocks and the kit's buffers and draws the straps between their
pins, writing a GDS."""
import math
import os
import pathlib

import gdstk

import devices
from devices import METALS, Drawing, read_cell

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_GDS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
LEAVES = ["ad", "reg", "bias", "pkd", "ro", "tg", "tgboost", "nvc"]
BUFFER = "sky130_fd_sc_hd__buf_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# rotation in degrees after an optional mirror about the x axis
TURN = {"R0": (0, False), "R90": (90, False), "R180": (180, False), "MX": (0, True), "MY": (180, True),
        "MXR90": (90, True)}

# switch bank, left to right, each switch (instance, a, b, en): a tgboost pair with its a buses face to face,
# then a column of two tg, the lower one first; groups 3 and 4 are mirror images of 1 and 2
GROUPS = [
    [("xs1", "c1a", "p", "sw1"), ("xs3", "c1a", "n", "sw3"), ("xs2", "c1b", "n", "sw2"), ("xs4", "c1b", "p", "sw4")],
    [("xs5", "c2a", "p", "sw5"), ("xs7", "c2a", "n", "sw7"), ("xs6", "c2b", "n", "sw6"), ("xs8", "c2b", "p", "sw8")],
    [("xs11", "c3a", "n", "sw11"), ("xs9", "c3a", "p", "sw9"), ("xs10", "c3b", "n", "sw10"),
     ("xs12", "c3b", "p", "sw12")],
    [("xs15", "c4a", "n", "sw15"), ("xs13", "c4a", "p", "sw13"), ("xs14", "c4b", "n", "sw14"),
     ("xs16", "c4b", "p", "sw16")],
]
SHORT = ("xs0", "p", "n", "sw0")

# quiet row, left to right, centred on the peak detector; the diodes are mirror images about its axis.
# The inner row along the top edge starts at the left.
QUIET = [("xreg", "reg", "R0"), ("xadp", "ad", "MY"), ("xpkd", "pkd", "R0"), ("xadn", "ad", "R0"),
         ("xro", "ro", "R0")]
INNER = [("xbias", "bias", "R90")]

# buffer row, left to right: (instance, input, output); the five whose output is a pin sit at the right end
BUFFERS = ([("xbuf_hold", "hold", "hold_sw")] + [(f"xbuf_s{i}", f"s{i}", f"sw{i}") for i in range(17)]
           + [("xbuf_clk", "clk_ro", "clk"), ("xbuf_cond_p", "cond_p_ad", "cond_p"),
              ("xbuf_cond_n", "cond_n_ad", "cond_n"), ("xbuf_rise_p", "rise_p_pk", "rise_p"),
              ("xbuf_rise_n", "rise_n_pk", "rise_n")])
SENSED = {"clk_ro", "cond_p_ad", "cond_n_ad", "rise_p_pk", "rise_n_pk"}
TAP_EVERY = 4
SITE = 0.46
BUFFER_WIDTH = 1.38

# floorplan, um
PIN = 1.0               # pin boxes reach this far in from the edge
PLANE = (1.5, 13.5)     # n in met3 and p in met4, one over the other, along the bank
BANK_Y = 14.0
SIDE = 10.8             # left of the bank: the side straps and the vref line
PAIR_GAP = 1.0          # between the two tgboost of a group
GAP = 2.0               # between other cells, over 1.34 from a neighbour's capacitor
TG_GAP = 1.5            # between the two tg of a column
TRACK = 0.3
PITCH = 0.6
SUPPLY = 2.0            # driver vss and vrec tracks
WIRE = 0.4              # met3 and met4 signal wires, as wide as their via pads
RAIL = 1.0              # quiet supply lines in met4

# Side straps in met3, (net, x0, x1), the right ones from the bank's edge. Both sides keep 1.34 um from the
# capacitors of the end tgboosts. qvss and qvrec feed the quiet blocks, dvss and dvrec the drivers and
# buffers, and the two meet only in the pin bars.
LEFT = [("vrec_p", 0.0, 1.0), ("vrec_reg", 1.4, 2.4), ("vref", 2.8, 3.3), ("qvss", 3.7, 5.2),
        ("dvss", 5.6, 7.6), ("ring", 8.0, 8.8)]
RIGHT = [("dvrec", 1.6, 3.6), ("qvrec", 4.0, 5.5), ("vrec_n", 5.9, 6.9), ("dvss_up", 7.3, 8.8)]
PINS = [("vss", "qvss", "ring"), ("vrec", "dvrec", "qvrec"), ("vrec_p", "vrec_p", "vrec_p"),
        ("vrec_reg", "vrec_reg", "vrec_reg"), ("vrec_n", "vrec_n", "vrec_n")]

# met4 lines over the quiet row, heights above its base
ROW_LINES = {"qvss": 2.5, "qvrec": 4.5, "vrec_reg": 4.5, "p": 30.0, "n": 30.0, "vrec_p": 40.0, "vrec_n": 40.0}
LANE = ["hold_sw", "cond_p_ad", "rise_p_pk", "rise_n_pk", "cond_n_ad", "clk_ro"]
LANE_Y = 32.0
LINE_STRAPS = {"qvss": "qvss", "qvss_up": "qvss", "vrec_reg": "vrec_reg", "vrec_p": "vrec_p", "qvrec": "qvrec",
               "qvrec_up": "qvrec", "vrec_n": "vrec_n"}

# pins of the quiet leaves: (instance, pin, step along its track from the label, net)
ROW_PINS = [
    ("xadp", "in", 1.6, "p"), ("xadp", "out", 2.5, "vrec_p"), ("xadp", "hold", 0.7, "hold_sw"),
    ("xadp", "cond", 2.8, "cond_p_ad"), ("xadp", "ib", 0.5, "ib_adp"), ("xadp", "vss", 7.6, "qvss"),
    ("xadn", "in", 1.6, "n"), ("xadn", "out", 2.5, "vrec_n"), ("xadn", "hold", 0.7, "hold_sw"),
    ("xadn", "cond", 2.8, "cond_n_ad"), ("xadn", "ib", 0.5, "ib_adn"), ("xadn", "vss", 7.6, "qvss"),
    ("xreg", "vrec", 0.15, "vrec_reg"), ("xreg", "vss", 5.0, "qvss"), ("xreg", "ib", 1.8, "ib_reg"),
    ("xro", "vss", 1.8, "qvss"), ("xro", "vrec", 2.6, "qvrec"), ("xro", "ib", 1.5, "ib_ro"),
    ("xro", "clk", 0.0, "clk_ro"), ("xbias", "vss", 0.8, "qvss_up"), ("xbias", "vrec", 0.8, "qvrec_up"),
    ("xpkd", "p", 42.02, "p"), ("xpkd", "hold", -3.0, "hold_sw"), ("xpkd", "vss", -2.0, "qvss"),
    ("xpkd", "vrec", 2.5, "qvrec"), ("xpkd", "ib", 4.0, "ib_pk"),
]
# The peak detector is tapped where met3 can rise between its two capacitors. n is taken on the right half's
# track, the mirror image of the p tap about the cell's axis, and each rise output first turns along its track
# in met3 to the gap: (pin, step to the via, step to the turn).
PKD_RISE = [("rise_p", 1.42, 6.42, "rise_p_pk"), ("rise_n", -1.42, -7.42, "rise_n_pk")]
# The bias's outputs sit 0.6 um apart in a column, so each line first steps this far along the column to
# clear the pads that it passes on its way out.
BIAS_STEPS = {"ib_adp": 0.0, "ib_adn": 0.34, "ib_ro": 0.0, "ib_reg": 0.34, "ib_pk": -0.56}


def load():
    cells = {name: read_cell(ROOT / "build" / "gds" / f"{name}.gds") for name in LEAVES}
    for name in (BUFFER, TAP):
        cells[name] = read_cell(KIT_GDS, name)
    return cells


def size(cell, turn):
    rotation, mirror = TURN[turn]
    (x0, y0), (x1, y1) = gdstk.Reference(cell, rotation=math.radians(rotation), x_reflection=mirror).bounding_box()
    return x1 - x0, y1 - y0


def vline(d, layer, x, y0, y1, width=WIRE):
    d.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def hline(d, layer, y, x0, x1, width=WIRE):
    d.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def cuts(d, x, y, bottom, top):
    """Via cuts from bottom up to top at (x, y), with a pad on every metal; a pad alone on a middle metal is
    0.5 um square for its minimum area."""
    metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower in metals[:-1]:
        cut, side = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}[lower]
        d.rect(cut, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    for layer in metals:
        pad = WIRE if layer in (bottom, top) else 0.5
        d.rect(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def pin_stack(d, x, y, top):
    """mcon, via and pads from a kit cell's li pin up to met2, or on to met3."""
    d.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("met1", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    d.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    if top == "met3":
        cuts(d, x, y, "met2", "met3")


def draw():
    cells = load()
    d = Drawing("solflip_core")
    placed = {}

    def put(name, cell, turn, x, y):
        rotation, mirror = TURN[turn]
        placed[name] = d.place(cells[cell], x, y, rotation, mirror, origin=cell in (BUFFER, TAP))
        return placed[name]

    # band 2: the bank, with the short between groups 2 and 3 and the NMOS pair above it
    tg_width, tg_height = size(cells["tg"], "R90")
    columns = []
    x = SIDE
    for index, group in enumerate(GROUPS):
        boost_left, boost_right, lower, upper = group
        if index >= 2:
            columns.append((lower, upper, "MXR90", x))
            x += tg_width + GAP
        x = put(boost_left[0], "tgboost", "MX", x, BANK_Y).box[2] + PAIR_GAP
        x = put(boost_right[0], "tgboost", "R180", x, BANK_Y).box[2] + GAP
        if index < 2:
            columns.append((lower, upper, "R90", x))
            x += tg_width + GAP
        if index == 1:
            short = put(SHORT[0], "tg", "R90", x, BANK_Y)
            x += tg_width + GAP
    for lower, upper, turn, column_x in columns:
        put(lower[0], "tg", turn, column_x, BANK_Y)
        put(upper[0], "tg", turn, column_x, BANK_Y + tg_height + TG_GAP)
    bank_left, bank_right = SIDE, x - GAP
    bank_top = max(p.box[3] for p in placed.values())
    axis = (short.box[0] + short.box[2]) / 2
    nvc = put("xnvc", "nvc", "MXR90", axis - size(cells["nvc"], "MXR90")[0] / 2, short.box[3] + 2.0)

    # driver channel: the two supplies, then one track a switch
    dvss_y = bank_top + 0.6 + SUPPLY / 2
    dvrec_y = dvss_y + SUPPLY + 0.5
    track_y = {f"sw{i}": dvrec_y + SUPPLY / 2 + 0.75 + i * PITCH for i in range(17)}

    # bands 3 and 4 inside the tie ring: the quiet row, then the inner row over the lines that feed it
    ring_y = track_y["sw16"] + 1.4
    row_y = ring_y + 2.0
    widths = [size(cells[cell], turn)[0] for _, cell, turn in QUIET]
    centre = [name for name, _, _ in QUIET].index("xpkd")
    x = axis - sum(widths[:centre]) - GAP * centre - widths[centre] / 2
    for (name, cell, turn), cell_width in zip(QUIET, widths):
        put(name, cell, turn, x, row_y)
        x += cell_width + GAP
    row_top = max(placed[name].box[3] for name, _, _ in QUIET)
    upper_y = {net: row_top + 1.0 + i * 0.9 for i, net in enumerate(["ib_pk", "ib_adp", "ib_adn", "ib_reg", "ib_ro"])}
    upper_y["qvrec_up"] = upper_y["ib_ro"] + 1.2
    upper_y["qvss_up"] = upper_y["qvrec_up"] + 1.4
    x = SIDE + 2.0
    for name, cell, turn in INNER:
        x = put(name, cell, turn, x, upper_y["qvss_up"] + 1.5).box[2] + GAP
    ring_right = placed[QUIET[-1][0]].box[2] + 1.5
    ring_top = max(placed[name].box[3] for name, _, _ in INNER) + 1.0
    height = ring_top + 0.41 + 1.5

    # band 5: buffers and taps in one row at the inner edge, right of the ring. A tap also comes before the
    # first buffer whose input comes from below, so that its input wire clears the last output.
    buffer_y = height - PIN - 0.6 - 2.96
    row = []
    for index, (name, net_in, _) in enumerate(BUFFERS):
        if index % TAP_EVERY == 0 or net_in in SENSED and BUFFERS[index - 1][1] not in SENSED:
            row.append(None)
        row.append(name)
    row.append(None)
    x = bank_right - 3.0 - SITE * row.count(None) - BUFFER_WIDTH * len(BUFFERS)
    for index, name in enumerate(row):
        put(name or f"xtap{index}", BUFFER if name else TAP, "R0", x, buffer_y)
        x += BUFFER_WIDTH if name else SITE
    row_right = x

    # side straps from the pad edge, and the supply pins
    left = {net: (x0, x1) for net, x0, x1 in LEFT}
    right = {net: (bank_right + x0, bank_right + x1) for net, x0, x1 in RIGHT}
    straps = dict(left, **right)
    line_y = {net: row_y + y for net, y in ROW_LINES.items()}
    line_y.update({net: row_y + LANE_Y + i * 0.9 for i, net in enumerate(LANE)})
    line_y.update(upper_y)
    tops = {"vrec_p": line_y["vrec_p"], "vrec_reg": line_y["vrec_reg"], "qvss": line_y["qvss_up"],
            "dvss": dvss_y + SUPPLY / 2 - 0.5, "ring": ring_y + 0.4, "dvrec": buffer_y + 2.72,
            "qvrec": line_y["qvrec_up"], "vrec_n": line_y["vrec_n"]}
    for net, top in tops.items():
        d.rect("met3", straps[net][0], 0, straps[net][1], top + 0.5)
    for net, first, last in PINS:
        d.pin_box(net, "met3", straps[first][0], 0, straps[last][1], PIN)

    # substrate tie ring round the quiet and inner rows, joined to its own strap at the lower left corner
    ring_left = SIDE - 0.2
    for x0, y0, x1, y1 in ((ring_left, ring_y, ring_right, ring_y + 0.41),
                           (ring_left, ring_top, ring_right, ring_top + 0.41),
                           (ring_left, ring_y, ring_left + 0.41, ring_top + 0.41),
                           (ring_right - 0.41, ring_y, ring_right, ring_top + 0.41)):
        d.rect("tap", x0, y0, x1, y1)
        d.rect("psdm", x0 - devices.IMPLANT, y0 - devices.IMPLANT, x1 + devices.IMPLANT, y1 + devices.IMPLANT)
    for y in (ring_y, ring_top):
        d.tie_row(ring_left + 1.0, ring_right - 1.0, y, "vss", "ring")
    for x in (ring_left, ring_right - 0.41):
        d.tap(x, ring_y + 1.0, ring_top - 0.6, "p", "vss", "up", "ring")
    d.rect("met1", left["ring"][0], ring_y + 0.05, ring_left + 2.0, ring_y + 0.36)
    d.cut_box(left["ring"][0], ring_y - 0.2, left["ring"][1], ring_y + 0.6, "met1", "met3")

    # band 1 and the planes: n in met3 and p in met4 along the bank, their pins under the short
    d.rect("met3", bank_left, PLANE[0], bank_right, PLANE[1])
    d.rect("met4", bank_left, PLANE[0], bank_right, PLANE[1])
    p_strap, n_strap = short.shape("a"), short.shape("b")
    d.rect("met4", p_strap[0], 0, p_strap[2], PLANE[0] + 0.5)
    d.rect("met3", n_strap[0], 0, n_strap[2], PLANE[0] + 0.5)
    d.pin_box("p", "met4", p_strap[0], 0, p_strap[2], PIN)
    d.pin_box("n", "met3", n_strap[0], 0, n_strap[2], PIN)

    # each switch's b into its plane: n straight down in met3, p through a via3 array onto met4
    def to_plane(box, net, top=None):
        x0, _, x1, _ = box
        if net == "n":
            d.rect("met3", x0, PLANE[1] - 0.5, x1, BANK_Y + 0.5)
        else:
            d.cut_box(x0, BANK_Y + 0.5, x1, top, "met3", "met4")
            d.rect("met4", x0, PLANE[1] - 0.5, x1, top)

    # capacitor pins: met1 and met2 under the planes, from a group's a straps to the edge; met1 also joins a
    # tg's strap, which has it, so that the junction does not carry the share current in met2 alone
    def capacitor(net, x0, x1, strap, layers=("met2",)):
        for layer in layers:
            d.rect(layer, strap[0], 0 if layer == "met2" else BANK_Y - 1.0, strap[2], BANK_Y + 0.5)
        d.cut_box(x0, PIN + 0.4, x1, BANK_Y - 0.5, "met1", "met2")
        d.rect("met2", x0, 0, x1, BANK_Y - 0.5)
        d.pin_box(net, "met2", x0, 0, x1, PIN)

    for group in GROUPS:
        (boost_left, a_net, left_b, _), (boost_right, _, right_b, _), lower, upper = group
        for name, net in ((boost_left, left_b), (boost_right, right_b)):
            to_plane(placed[name].shape("b", "met3"), net, BANK_Y + 4.0)
        a_left, a_right = placed[boost_left].shape("a"), placed[boost_right].shape("a")
        d.rect("met2", a_left[2], BANK_Y, a_right[0], min(a_left[3], a_right[3]))
        capacitor(a_net, a_left[0], a_right[2], (a_left[0], 0, a_right[2], 0))

        # tg column: a straps bridged over the gap, the lower b into n, the upper b down over the lower tg
        low, up = placed[lower[0]], placed[upper[0]]
        a_low, a_up, b_up = low.shape("a"), up.shape("a"), up.shape("b")
        for layer in ("met1", "met2", "met3"):
            d.rect(layer, a_low[0], a_low[3] - 0.5, a_low[2], a_up[1] + 0.5)
        capacitor(lower[1], low.box[0], low.box[2], a_low, ("met1", "met2"))
        to_plane(low.shape("b"), "n")
        d.cut_box(b_up[0], b_up[1] + 0.5, b_up[2], b_up[3] - 0.5, "met3", "met4")
        sheet = (a_low[2] + 0.5, b_up[2]) if a_low[0] < b_up[0] else (b_up[0], a_low[0] - 0.5)
        d.rect("met4", sheet[0], PLANE[1] - 0.5, sheet[1], b_up[1] + 1.0)
    to_plane(p_strap, "p", BANK_Y + 6.0)
    to_plane(n_strap, "n")

    # Switch drivers up to the channel: a met3 line from each pin, but a tg's vss rises in met2 where no cell
    # lies above it. The lower tg of a column and the short have a cell above, so their en and vss jog
    # sideways in met2 in the gap first, and vrec rises through the upper tg's own vrec pin.
    spans = {net: [] for net in ["dvss", "dvrec"] + list(track_y)}

    def rise(x, y, net):
        cuts(d, x, y, "met2", "met3")
        if net in track_y:
            vline(d, "met3", x, y, track_y[net])
            cuts(d, x, track_y[net], "met2", "met3")
        else:
            top = (dvss_y if net == "dvss" else dvrec_y) + SUPPLY / 2 - 0.25
            vline(d, "met3", x, y, top)
            d.squares("via2", x - 0.1, x + 0.1, top - SUPPLY + 0.6, top - 0.1, 0.2, 0.2)
        spans[net].append(x)

    lowers = {group[2][0] for group in GROUPS} | {SHORT[0]}
    for name, _, _, en in [switch for group in GROUPS for switch in group] + [SHORT]:
        switch = placed[name]
        if switch.ref.cell.name == "tgboost":
            for pin, step, net in (("en", 0.0, en), ("vrec", 0.9, "dvrec"), ("vss", 1.8, "dvss")):
                rise(*switch.along(pin, step), net)
            continue
        centre = (switch.box[0] + switch.box[2]) / 2
        (en_x, en_y), (vss_x, vss_y) = switch.pin("en"), switch.pin("vss")
        rise(*switch.pin("vrec"), "dvrec")
        if name in lowers:
            gap_y = switch.box[3] + (TG_GAP if name != SHORT[0] else 2.0) / 2
            for x, y, step, net in ((en_x, en_y, 1.2, en), (vss_x, vss_y, 1.8, "dvss")):
                jog = x + math.copysign(step, centre - x)
                vline(d, "met2", x, y, gap_y, TRACK)
                hline(d, "met2", gap_y, x, jog, TRACK)
                rise(jog, gap_y, net)
        else:
            rise(en_x, en_y, en)
            vline(d, "met2", vss_x, vss_y, dvss_y, TRACK)

    # channel supplies in met2: dvss from its left strap to the buffer row's strap, dvrec to its right strap
    dvss_up, dvrec_strap = right["dvss_up"], right["dvrec"]
    d.rect("met2", left["dvss"][0], dvss_y - SUPPLY / 2, dvss_up[1], dvss_y + SUPPLY / 2)
    d.via2_box(left["dvss"][0], dvss_y - SUPPLY / 2, left["dvss"][1], dvss_y + SUPPLY / 2)
    d.cut_box(dvss_up[0], dvss_y - SUPPLY / 2, dvss_up[1], dvss_y + SUPPLY / 2, "met2", "met4")
    d.rect("met4", dvss_up[0], dvss_y - SUPPLY / 2, dvss_up[1], buffer_y + 0.24)
    d.rect("met2", min(spans["dvrec"]) - 0.5, dvrec_y - SUPPLY / 2, dvrec_strap[1], dvrec_y + SUPPLY / 2)
    d.via2_box(dvrec_strap[0], dvrec_y - SUPPLY / 2, dvrec_strap[1], dvrec_y + SUPPLY / 2)

    # the short's straps carry p and n on up, onto the NMOS pair's straps and then in met3 to the quiet row;
    # the short's vss line drops onto the pair's vss strap on its way
    nvc_p, nvc_vss, nvc_n = nvc.shape("p"), nvc.shape("vss"), nvc.shape("n")
    pkd = placed["xpkd"]
    p_tap = next(pkd.along(pin, step) for name, pin, step, _ in ROW_PINS if name == "xpkd" and pin == "p")
    n_tap = (pkd.box[0] + pkd.box[2] - p_tap[0], p_tap[1])
    for strap, pair, (riser_x, _), net in ((p_strap, nvc_p, p_tap, "p"), (n_strap, nvc_n, n_tap, "n")):
        d.rect("met3", strap[0], strap[3] - 0.5, strap[2], pair[3])
        d.via2_box(max(strap[0], pair[0]), pair[1], min(strap[2], pair[2]), pair[3])
        d.rect("met3", riser_x - 0.4, pair[3] - 0.5, riser_x + 0.4, line_y[net] + 0.4)
    vss_x = min(x for x in spans["dvss"] if nvc_vss[0] < x < nvc_vss[2])
    d.squares("via2", vss_x - 0.1, vss_x + 0.1, nvc_vss[1] + 0.3, nvc_vss[3] - 0.3, 0.2, 0.2)

    # quiet and inner rows: met3 from each pin to the met4 line of its net
    ends = {net: [] for net in line_y}

    def drop(point, net, bottom="met2"):
        x, y = point
        cuts(d, x, y, bottom, "met3")
        vline(d, "met3", x, y, line_y[net])
        cuts(d, x, line_y[net], "met3", "met4")
        ends[net].append(x)

    for name, pin, step, net in ROW_PINS:
        drop(placed[name].along(pin, step), net)
    drop(n_tap, "n")
    for pin, step, turn, net in PKD_RISE:
        start, corner = pkd.along(pin, step), pkd.along(pin, turn)
        cuts(d, *start, "met2", "met3")
        hline(d, "met3", start[1], start[0], corner[0])
        drop(corner, net, "met3")
    bias = placed["xbias"]
    for pin, step in BIAS_STEPS.items():
        local_x, local_y = bias.local[pin]
        start, corner = bias.pin(pin), bias.point(local_x, local_y + step)
        cuts(d, *start, "met2", "met3")
        hline(d, "met3", start[1], start[0], corner[0])
        drop(corner, pin, "met3")

    # vref from its pin on the inner edge down its strap and across to the regulator
    x, y = placed["xreg"].along("vref", 8.0)
    vref_x = sum(left["vref"]) / 2
    cuts(d, x, y, "met2", "met4")
    hline(d, "met4", y, x, vref_x)
    cuts(d, vref_x, y, "met3", "met4")
    d.rect("met3", left["vref"][0], y - 0.5, left["vref"][1], height - 0.3)
    cuts(d, vref_x, height - PIN / 2, "met2", "met3")
    d.pin_box("vref", "met2", vref_x - 0.5, height - PIN, vref_x + 0.5, height)

    # Buffers: a stack from each li pin up to met2 or met3, on X's middle label, clear of both rails. The input
    # of a sequencer output and the output of a sensed net go up in met2 to a pin on the inner edge; the
    # others go down in met3, an output to its channel track and the rest to their lines.
    for name, net_in, net_out in BUFFERS:
        buffer = placed[name]
        out_x, out_y, _ = sorted(buffer.pins["X"], key=lambda pin: pin[1])[1]
        up = net_out if net_in in SENSED else net_in
        for net, x, y in ((net_in, *buffer.pin("A")), (net_out, out_x, out_y)):
            if net == up:
                pin_stack(d, x, y, "met2")
                vline(d, "met2", x, y, height - PIN, 0.2)
                d.pin_box(net, "met2", x - 0.5, height - PIN, x + 0.5, height)
            elif net in track_y:
                pin_stack(d, x, y, "met3")
                vline(d, "met3", x, y, track_y[net])
                cuts(d, x, track_y[net], "met2", "met3")
                spans[net].append(x)
            else:
                pin_stack(d, x, y, "met3")
                vline(d, "met3", x, y, line_y[net])
                cuts(d, x, line_y[net], "met3", "met4")
                ends[net].append(x)

    # the row's rails reach the driver straps at the right edge
    d.rect("met1", row_right - 0.5, buffer_y - 0.24, dvss_up[1], buffer_y + 0.24)
    d.cut_box(dvss_up[0], buffer_y - 0.24, dvss_up[1], buffer_y + 0.24, "met1", "met4")
    d.rect("met1", row_right - 0.5, buffer_y + 2.48, dvrec_strap[1], buffer_y + 2.96)
    d.cut_box(dvrec_strap[0], buffer_y + 2.48, dvrec_strap[1], buffer_y + 2.96, "met1", "met3")

    # met4 lines, reaching their side straps, and the switch tracks, with the schematic's names on the drives
    for net, strap_net in LINE_STRAPS.items():
        strap, y = straps[strap_net], line_y[net]
        wide = RAIL if net.startswith("q") else WIRE
        d.cut_box(strap[0], y - wide / 2, strap[1], y + wide / 2, "met3", "met4")
        ends[net].append(sum(strap) / 2)
    for net, xs in ends.items():
        hline(d, "met4", line_y[net], min(xs), max(xs), RAIL if net.startswith("q") else WIRE)
    for net, y in track_y.items():
        hline(d, "met2", y, min(spans[net]) - 0.15, max(spans[net]) + 0.15, TRACK)
        d.cell.add(gdstk.Label(net, (devices.snap(max(spans[net])), y), layer=69, texttype=5))
    d.cell.add(gdstk.Label("hold_sw", (devices.snap(max(ends["hold_sw"])), line_y["hold_sw"]), layer=71, texttype=5))
    return d


if __name__ == "__main__":
    devices.main(draw)
