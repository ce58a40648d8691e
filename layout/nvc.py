#!/usr/bin/env python3
"""Solflip NMOS pair layout: places the two switches of cells/nvc.spice and draws their straps, writing a GDS."""

import devices
from devices import VIA, Drawing

FINGER = 5.0
LENGTH = 0.15
FINGERS = 20
MARGIN = 1.2        # device edge to cell edge, room for the gate riser
STRAP_OUT = 1.5     # drain strap beyond the diffusion
GAP = 0.3           # between two straps, over 0.28 for met2 wider than 3 um


def draw():
    d = Drawing("nvc")
    x = MARGIN
    nets = ["vss" if i % 2 == 0 else "drain" for i in range(FINGERS + 1)]

    # xmp, drain p on its lower half, vss on its upper half, gate pad on the right
    y_p = STRAP_OUT
    split_p = y_p + FINGER / 2
    xmp_nets = ["p" if net == "drain" else net for net in nets]
    right, columns_p, pad_p = d.switch_fingers("xmp", x, y_p, FINGER, LENGTH, xmp_nets, "n", "n", pad="right")
    d.implant("n", [d.diffs["n"][-1]])

    # substrate tie between the two gate bars
    tie_y = y_p + FINGER + 0.22 + 0.33 + 0.3
    d.tie_row(x, right, tie_y, "vss", "tie")
    d.rect("met1", x + 0.1, tie_y + 0.05, right - 0.1, tie_y + 0.36)
    d.squares("via", x + 0.2, right - 0.2, tie_y + 0.13, tie_y + 0.28, 0.17, VIA)

    # xmn, the same turned over: gate bar below, vss on its lower half, drain n above, gate pad on the left
    y_n = tie_y + 0.41 + 0.3 + 0.33 + 0.22
    split_n = y_n + FINGER / 2
    xmn_nets = ["n" if net == "drain" else net for net in nets]
    _, columns_n, pad_n = d.switch_fingers("xmn", x, y_n, FINGER, LENGTH, xmn_nets, "p", "n", flipped=True,
                                           pad="left")
    d.implant("n", [d.diffs["n"][-1]])

    # straps: p below, vss across the middle, n above, each the full cell width
    width = right + MARGIN
    p_top = split_p - GAP / 2
    vss_bottom, vss_top = split_p + GAP / 2, split_n - GAP / 2
    n_bottom = split_n + GAP / 2
    top = y_n + FINGER + STRAP_OUT
    d.rect("met2", 0, 0, width, p_top)
    d.rect("met2", 0, vss_bottom, width, vss_top)
    d.rect("met2", 0, n_bottom, width, top)

    # each column drops onto its own strap, over the half of the diffusion that faces it
    for xc, net in columns_p:
        if net == "p":
            d.via_column(xc, y_p, p_top)
        else:
            d.via_column(xc, vss_bottom, y_p + FINGER)
    for xc, net in columns_n:
        if net == "n":
            d.via_column(xc, n_bottom, y_n + FINGER)
        else:
            d.via_column(xc, y_n, vss_top)

    # cross-coupled gates: p rises on the left to the pad of xmn, n falls on the right to the pad of xmp
    riser_p = pad_n[0]
    d.rect("met1", riser_p - 0.16, y_p, riser_p + 0.16, pad_n[1] + 0.145)
    d.via_column(riser_p, y_p, p_top)
    riser_n = pad_p[0]
    d.rect("met1", riser_n - 0.16, pad_p[1] - 0.145, riser_n + 0.16, y_n + FINGER)
    d.via_column(riser_n, n_bottom, y_n + FINGER)

    # ports on the straps at the left edge
    d.label("p", 0.3, p_top / 2)
    d.label("vss", 0.3, (vss_bottom + vss_top) / 2)
    d.label("n", 0.3, (n_bottom + top) / 2)
    return d


if __name__ == "__main__":
    devices.main(draw)
