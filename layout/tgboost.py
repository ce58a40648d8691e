#!/usr/bin/env python3
"""Solflip bootstrapped ka switch layout: places the devices of cells/tgboost.spice and draws its wires and
straps, writing a GDS."""

import devices
from devices import SD, TRACK_PITCH, Drawing, pins_of, tracks_and_spines

GAP = 1.0
TAP_GAP = 0.8
TAP_HEIGHT = 2.0
SPINE_X = 0.6           # the leftmost spine is x, where the capacitor's plate stack lands
X_ROWS = 5.6            # left of here: one met1 spine for each net that crosses channels
BLEEDER_X = 16.53       # left strip of the bleeders; the isolated p-well's row is placed from here
PAIR_X = BLEEDER_X + 1.6 + TAP_GAP

# ent keeps to quiet neighbours in every channel and among the spines. Between enb and xoff, as first
# drawn, it coupled 15 fF to them and fell 0.19 V below vss at fast_hot, which broke the stress row.
SPINES = ["x", "t", "g", "enb", "xoff", "en", "ent", "vrec"]

# switch straps, bottom up over the 10 um fingers, and the two buses right of the capacitor
STRAPS = [("a", 0.2, 2.3), ("b", 2.7, 4.8), ("a", 5.2, 7.3), ("b", 7.7, 9.8)]
B_BUS = (33.5, 35.8)    # met3, 1.36 um from the capacitor's plate
B_END = 35.7            # b straps and tracks end under the b bus
A_BUS = (36.0, 39.6)    # met2


def channel_room(tracks):
    return 0.5 + tracks * TRACK_PITCH + 0.5


def draw():
    d = Drawing("tgboost")

    # row 1: driver nmos, then xmgo and the thick-oxide pmos in a well at t
    ch0_y = 0.0
    ch0 = ["enb", "nand", "vss", "ent", "vrec", "xoff", "x", "t", "g"]
    y1 = ch0_y + channel_room(len(ch0))
    x = X_ROWS
    x = d.tap(x, y1, y1 + TAP_HEIGHT, "p", "vss", "down", "tie_1a") + TAP_GAP
    n_count = len(d.diffs["n"])
    x = d.fingers("xdn1", x, y1, 2.0, 0.15, ["enb", "vss"], "en", "n") + GAP
    x = d.fingers("xdn2", x, y1, 0.42, 1.0, ["ent", "vss"], "enb", "n") + GAP
    x = d.fingers("xdc", x, y1, 4.0, 4.0, ["vss", "vss"], "ent", "n") + GAP
    x = d.fingers("xdn3", x, y1, 1.0, 0.15, ["xoff", "nand"], "en", "n") + GAP
    x = d.fingers("xdn4", x, y1, 1.0, 0.15, ["nand", "vss"], "ent", "n") + GAP
    x = d.fingers("xdx", x, y1, 2.0, 2.0, ["vss", "vss"], "xoff", "n") + GAP
    x = d.fingers("xmxo", x, y1, 4.0, 0.15, ["x", "vss", "x"], "xoff", "n") + TAP_GAP
    d.implant("n", d.diffs["n"][n_count:])
    x = d.tap(x, y1, y1 + TAP_HEIGHT, "p", "vss", "down", "tie_1b")

    x += 1.23
    d.fingers("xmgo", x, y1, 4.0, 0.5, ["g", "vss"], "enb", "n")
    xmgo = d.diffs["n"][-1]
    d.implant("n", [xmgo])
    x = xmgo[2] + 1.6
    t_tap = (x, y1, x + 0.41, y1 + TAP_HEIGHT)
    x = d.tap(x, y1, y1 + TAP_HEIGHT, "n", "t", "down", "tie_t") + TAP_GAP
    p_count = len(d.diffs["p"])
    x = d.fingers("xmtc", x, y1, 2.0, 0.5, ["t", "vrec"], "g", "p") + GAP
    d.fingers("xmtg", x, y1, 4.0, 0.5, ["g", "t"], "enb", "p")
    thick_p = d.diffs["p"][p_count:]
    d.implant("p", thick_p)
    d.thick_well(thick_p + [t_tap])
    d.thick_oxide([xmgo, t_tap] + thick_p, margin=0.7)
    row_1 = ["tie_1a", "tie_1b", "tie_t", "xdn1", "xdn2", "xdc", "xdn3", "xdn4", "xdx", "xmxo", "xmgo", "xmtc",
             "xmtg"]
    row_1_top = y1 + 4.0 + 0.55

    # channel 1 also takes the capacitor's top plate stack
    ch1_y = row_1_top + 0.3
    ch1 = ["vrec", "ent", "en", "enb", "xoff", "t", "g", "x", "y", "b", "a"]
    ch1_top = ch1_y + channel_room(len(ch1))

    # row 2, in the isolated p-well at x: bleeders, the x-node pair and the switch between two taps.
    # Every gap between diffusions stays under 1.1 um, so that Magic's p-well pieces, which it grows
    # around each diffusion, merge into one body for all of them.
    y2 = ch1_top + 0.9
    n_count = len(d.diffs["n"])
    d.strips("xmb", BLEEDER_X, y2 + SD, 20.0, [(0.0, 0.5, "a", "x", "xmba"), (1.1, 0.5, "b", "x", "xmbb")], "g",
             "n", ("left",))
    x = PAIR_X
    x = d.fingers("xmsa", x, y2, 2.0, 0.15, ["y", "a"], "b", "n") + TAP_GAP
    x = d.fingers("xmsb", x, y2, 2.0, 0.15, ["y", "b"], "a", "n") + TAP_GAP
    x = d.fingers("xmsy", x, y2, 2.0, 0.15, ["y", "x"], "g", "n") + TAP_GAP
    d.implant("n", d.diffs["n"][n_count:])
    x = d.tap(x, y2, y2 + 10.0, "p", "x", "down", "tie_2a") + TAP_GAP

    # The gate pad sits right of the fingers, so the tap beyond it is 1 um away.
    nets = ["a" if i % 2 == 0 else "b" for i in range(9)]
    right, columns, _ = d.switch_fingers("xmn", x, y2, 10.0, 0.15, nets, "g", "n", flipped=True, pad="right")
    d.implant("n", [d.diffs["n"][-1]])
    d.tap(right + 1.0, y2, y2 + 10.0, "p", "x", "down", "tie_2b")
    row_2 = ["xmb", "xmsa", "xmsb", "xmsy", "xmn", "tie_2a", "tie_2b"]
    row_2_top = y2 + 20.72

    # row 3: driver pmos, gates below, in the n-well that rings the deep n-well
    ch2_y = row_2_top + 0.3
    ch2 = ["ent", "x", "g", "en", "enb", "b", "a"]
    y3 = ch2_y + channel_room(len(ch2)) + 0.6
    x = 16.0
    ring_taps = [("tie_3a", (x, y3, x + 0.41, y3 + TAP_HEIGHT), "up")]
    x += 0.41 + TAP_GAP
    p_count = len(d.diffs["p"])
    x = d.fingers("xdp1", x, y3, 4.0, 0.15, ["enb", "vrec"], "en", "p", flipped=True) + GAP
    x = d.fingers("xdp2", x, y3, 0.42, 1.0, ["ent", "vrec"], "enb", "p", flipped=True) + GAP
    x = d.fingers("xdp3", x, y3, 1.0, 0.15, ["xoff", "vrec"], "en", "p", flipped=True) + GAP
    x = d.fingers("xdp4", x, y3, 1.0, 0.15, ["xoff", "vrec"], "ent", "p", flipped=True) + TAP_GAP
    ring_taps.append(("tie_3b", (x, y3, x + 0.41, y3 + TAP_HEIGHT), "up"))
    driver_p = d.diffs["p"][p_count:]
    d.implant("p", driver_p)
    row_3 = ["tie_3a", "tie_3b", "xdp1", "xdp2", "xdp3", "xdp4"]
    row_3_top = y3 + 4.0

    # deep n-well at vrec under the isolated p-well; its ring joins the driver pmos well above
    hole = (BLEEDER_X - 0.55 - 0.6, y2 - 0.6, right + 1.41 + 0.6, row_2_top + 0.6)
    hx0, hy0, hx1, hy1 = d.deep_nwell(hole[0] - 1.1, hole[1] - 1.1, hole[2] + 1.1, hole[3] + 1.1)
    ring_taps.append(("tie_ring_a", (hx0 - 1.005, y2, hx0 - 0.595, y2 + 4.0), "down"))
    ring_taps.append(("tie_ring_b", (hx1 + 0.595, y2, hx1 + 1.005, y2 + 4.0), "down"))
    well = [box for _, box, _ in ring_taps[:2]] + driver_p
    d.well(well)
    d.rect("nwell", min(b[0] for b in well) - 0.18, hy1 + 1.4, max(b[2] for b in well) + 0.18, y3)

    # taps of the ring's n-well, the deep n-well's only tie to vrec and the driver pmos bodies
    for owner, (tx0, ty0, _, ty1), direction in ring_taps:
        d.tap(tx0, ty0, ty1, "n", "vrec", direction, owner)

    # bootstrap capacitor over row 2, plate stack on the x spine and top plate stack right of the switch
    mim_y = ch1_top + 1.94
    d.mim("xcb", SPINE_X - 0.6, mim_y, 32.0, 32.0, "t", "x")
    top_pin = [pin for pin in pins_of(d, ["xcb"], "down") if pin[3] == "t"]

    # channels
    tracks0, spans0 = d.channel(ch0_y, ch0, [], pins_of(d, row_1, "down"))
    falling = pins_of(d, row_2 + ["tie_ring_a", "tie_ring_b"], "down") + top_pin
    tracks1, spans1 = d.channel(ch1_y, ch1, pins_of(d, row_1, "up"), falling)
    rising = [pin for pin in pins_of(d, row_2, "up") if pin[4] != "xmn"]
    tracks2, spans2 = d.channel(ch2_y, ch2, rising, pins_of(d, row_3, "down"))
    ch3_y = row_3_top + 0.3
    tracks3, spans3 = d.channel(ch3_y, ["xoff", "enb", "vrec", "ent"], pins_of(d, row_3, "up"), [])
    channels = [(tracks0, spans0), (tracks1, spans1), (tracks2, spans2), (tracks3, spans3)]
    spines = tracks_and_spines(d, channels, SPINES, SPINE_X + (len(SPINES) - 1) * TRACK_PITCH)
    if abs(spines["x"] - SPINE_X) > 1e-6:
        raise SystemExit(f"tgboost layout: the x spine is at {spines['x']}, not under the plate stack")

    # switch straps: a out to the right to its met2 bus, b under the met3 bus
    for net, bottom, top in STRAPS:
        on = [xc for xc, column_net in columns if column_net == net]
        end = A_BUS[1] if net == "a" else B_END
        d.column_strap(min(on) - 0.2, y2 + bottom, end, y2 + top, on)
        if net == "b":
            d.via2_box(B_BUS[0], y2 + bottom, B_END, y2 + top)

    # buses up to the top edge, joined to the a and b tracks of the channels below and above row 2
    top_edge = max(mim_y + 32.0 + 0.14, ch3_y + channel_room(4))
    d.rect("met2", A_BUS[0], tracks1["a"] - 0.15, A_BUS[1], top_edge)
    d.rect("met3", B_BUS[0], tracks1["b"] - 0.3, B_BUS[1], top_edge)
    for tracks in (tracks1, tracks2):
        d.rect("met2", d.track_start[("a", tracks["a"])], tracks["a"] - 0.15, A_BUS[0] + 0.1, tracks["a"] + 0.15)
        d.rect("met2", d.track_start[("b", tracks["b"])], tracks["b"] - 0.15, B_END, tracks["b"] + 0.15)
        d.rect("met2", B_BUS[0], tracks["b"] - 0.3, B_END, tracks["b"] + 0.3)
        d.via2_box(B_BUS[0], tracks["b"] - 0.3, B_END, tracks["b"] + 0.3)

    # ports: supplies and en on met2 at the left edge, a and b on their straps
    for net, tracks in (("vss", tracks0), ("vrec", tracks0), ("en", tracks1)):
        d.track(net, tracks[net], 0.0, d.track_start[(net, tracks[net])] + 0.3)
        d.label(net, 0.3, tracks[net])
    d.label("a", (A_BUS[0] + A_BUS[1]) / 2, y2 + 5.0)
    d.label("b", (B_BUS[0] + B_END) / 2, y2 + 3.75)
    return d


if __name__ == "__main__":
    devices.main(draw)
