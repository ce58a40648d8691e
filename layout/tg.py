#!/usr/bin/env python3
"""Solflip plain flip switch layout: places the devices of cells/tg.spice and draws its straps, writing a GDS."""

import devices
from devices import TRACK_PITCH, VIA, Drawing, pins_of, tracks_and_spines

FINGER = 10.0
STRAP = 3.0         # a and b bands, met1 to met3
STRAP_GAP = 0.4     # band to diffusion, and band to gate bar
LAYERS = ("met1", "met2", "met3")


def column_to_strap(d, xc, y0, y1, layers):
    """Extends a switch column from y0 to y1 in each of layers."""
    for layer in layers:
        d.rect(layer, xc - 0.16, y0, xc + 0.16, y1)


def riser(d, x, y0, y1):
    """A met1 wire from a via at y0 up to y1."""
    d.rect("met1", x - 0.13, y0 - VIA / 2 - 0.085, x + 0.13, y1)
    d.via(x, y0)


def draw():
    d = Drawing("tg")
    y = STRAP + STRAP_GAP
    bar_top = y + FINGER + 0.22 + 0.33
    a_bottom = bar_top + STRAP_GAP
    top = a_bottom + STRAP

    # switch NMOS, 16 fingers of 10 um, gate pad on the right
    x = 0.8
    nets = ["a" if i % 2 == 0 else "b" for i in range(17)]
    right_n, columns_n, pad_n = d.switch_fingers("xmn", x, y, FINGER, 0.15, nets, "ent", "n", pad="right")
    d.implant("n", [d.diffs["n"][-1]])

    # substrate tie beside it
    tie_x = pad_n[0] + 0.6
    d.tap(tie_x, y, y + FINGER, "p", "vss", "down", "tie_n")

    # switch PMOS, 4 fingers of 10 um, in the well at vrec with its tie on the left
    well_tie_x = tie_x + 0.41 + 0.6 + 0.18
    d.tap(well_tie_x, y, y + FINGER, "n", "vrec", "down", "tie_w")
    x = well_tie_x + 0.41 + 0.8
    p_before = len(d.diffs["p"])
    nets = ["a" if i % 2 == 0 else "b" for i in range(5)]
    right_p, columns_p, pad_p = d.switch_fingers("xmp", x, y, FINGER, 0.35, nets, "enb", "p", pad="right")
    d.implant("p", d.diffs["p"][p_before:])

    # Only the NMOS columns get met2 (and via1 along them). The PMOS passes nothing near 0 V, and
    # keeping its columns to met1 lets the driver's tracks run over it to the pads on the left.
    for columns, layers in ((columns_n, LAYERS[:2]), (columns_p, LAYERS[:1])):
        for xc, net in columns:
            if net == "a":
                column_to_strap(d, xc, y, a_bottom + 0.5, layers)
            else:
                column_to_strap(d, xc, STRAP - 0.5, y + FINGER, layers)
            if len(layers) > 1:
                d.via_column(xc, y, y + FINGER)

    # driver beside the switch: one row between two channels
    ch1_y = y
    ch1 = ["vss", "vrec", "ent", "enb"]
    row_y = ch1_y + 0.5 + len(ch1) * TRACK_PITCH + 0.5
    x = pad_p[0] + 0.8
    p_before = len(d.diffs["p"])
    x = d.fingers("xdp1", x, row_y, 1.0, 0.15, ["vrec", "enb"], "en", "p") + 1.0
    x = d.fingers("xdp2", x, row_y, 4.0, 0.2, ["vrec", "ent"], "enb", "p")
    d.implant("p", d.diffs["p"][p_before:])
    d.well(d.diffs["p"] + [(well_tie_x, y, well_tie_x + 0.41, y + FINGER)])
    x += 0.18 + 0.6
    n_before = len(d.diffs["n"])
    x = d.tap(x, row_y, row_y + 2.0, "p", "vss", "down", "tie_d") + 0.8
    x = d.fingers("xdn2", x, row_y, 2.0, 0.15, ["vss", "ent"], "enb", "n") + 1.0
    x = d.fingers("xdn1", x, row_y, 0.5, 0.15, ["vss", "enb"], "en", "n")
    d.implant("n", d.diffs["n"][n_before:])
    right = x + 0.8
    row = ["xdp1", "xdp2", "tie_d", "xdn2", "xdn1"]
    tracks1, spans1 = d.channel(ch1_y, ch1, [], pins_of(d, row, "down"))
    ch2_y = row_y + 4.0 + 0.22 + 0.33 + 0.3
    tracks2, spans2 = d.channel(ch2_y, ["en", "enb"], pins_of(d, row, "up"), [])

    # the channel below reaches left over the PMOS to the two ties and the NMOS gate
    spans1["vss"] += [tie_x + 0.205, right - 0.3]
    spans1["vrec"] += [well_tie_x + 0.205, right - 0.3]
    spans1["ent"] += [pad_n[0]]
    spans2["en"] += [right - 0.3]
    tracks_and_spines(d, [(tracks1, spans1), (tracks2, spans2)], ["enb"], pad_p[0])
    d.via(tie_x + 0.205, tracks1["vss"])
    d.via(well_tie_x + 0.205, tracks1["vrec"])
    riser(d, pad_n[0], tracks1["ent"], pad_n[1])
    d.rect("met1", pad_p[0] - 0.13, tracks2["enb"], pad_p[0] + 0.13, pad_p[1])

    # a above, b below, the full width
    d.strap(0, 0, right, STRAP, LAYERS[-1])
    d.strap(0, a_bottom, right, top, LAYERS[-1])

    # ports: the straps at the left edge, the driver's tracks at the right
    d.label("b", 0.6, STRAP / 2)
    d.label("a", 0.6, (a_bottom + top) / 2)
    for net, tracks in (("vss", tracks1), ("vrec", tracks1), ("en", tracks2)):
        d.label(net, right - 0.6, tracks[net])
    return d


if __name__ == "__main__":
    devices.main(draw)
