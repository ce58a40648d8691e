#!/usr/bin/env python3
"""Solflip bias layout: places the devices of cells/bias.spice and draws its wires, writing a GDS."""

import devices
from devices import SD, TRACK_PITCH, Drawing, pins_of, tracks_and_spines


def draw():
    d = Drawing("bias")
    x_rows = 3.0        # left of here: met1 spines for vss, ng and pg
    y = 0.0

    # substrate tie under the nmos pair
    x = x_rows + 0.5
    pitch = 2.6
    n_right = x + 2 * 2.9 + 5 * pitch - 0.6
    d.tie_row(x, n_right, y, "vss", "tie_a")
    y += 0.41

    # nmos pair 1 : 4 on one gate, xmn1 in the middle, a tied dummy at each end
    ch0_y = y
    y = ch0_y + 1.0 + 2 * TRACK_PITCH
    gate_y = y + SD
    pair = [("xmn2a", "ns", "pg"), ("xmn2b", "ns", "pg"), ("xmn1", "vss", "ng"), ("xmn2c", "ns", "pg"),
            ("xmn2d", "ns", "pg")]
    units = [(2.9 + i * pitch, 2.0, source, drain, name) for i, (name, source, drain) in enumerate(pair)]
    d.strips("xmn_dummy_left", x, gate_y, 2.0, [(0.0, 2.0, "vss", "vss", "dummy")], "vss", "n", ("left",),
             dummy=True)
    d.strips("xmn", x, gate_y, 2.0, units, "ng", "n", ("left", "right"))
    d.strips("xmn_dummy_right", x, gate_y, 2.0, [(units[-1][0] + 2.0 + 0.9, 2.0, "vss", "vss", "dummy")], "vss",
             "n", ("right",), dummy=True)
    d.implant("n", d.diffs["n"])
    n_top = gate_y + 2.0 + SD
    row_n = ["xmn", "xmn_dummy_left", "xmn_dummy_right"]

    # pmos row in one well at vrec: the mirror and outputs on the pg line, xmo5 at the end on a
    # 16 um gate that rises from the same line, then the start-up device
    ch1_y = n_top + 0.5
    y = ch1_y + 0.5 + 3 * TRACK_PITCH + 0.3
    x = x_rows + 0.5
    p_left = x
    well_tap_y = y
    y += 0.41 + 0.6
    gate_y = y + SD
    d.tap(x, gate_y - SD, gate_y + 4.0 + SD, "n", "vrec", "down", "tie_b")
    d.strips("xmp_dummy_left", x, gate_y, 4.0, [(1.3, 2.0, "vrec", "vrec", "dummy")], "vrec", "p", ("left",),
             dummy=True)
    mirror = [("xmx", "x"), ("xmo1", "ib_adp"), ("xmo2", "ib_adn"), ("xmp1", "ng"), ("xmp2", "pg"),
              ("xmo3", "ib_ro"), ("xmo4", "ib_reg")]
    units = [(4.2 + i * pitch, 2.0, "vrec", drain, name) for i, (name, drain) in enumerate(mirror)]
    d.strips("xmp", x, gate_y, 4.0, units, "pg", "p", ("left",))
    long_x = units[-1][0] + pitch
    d.strips("xmo5", x, gate_y, 16.0, [(long_x, 2.0, "vrec", "ib_pk", "xmo5")], "pg", "p", ())
    d.rect("poly", x + units[-1][0] + 2.0, gate_y, x + long_x, gate_y + 4.0)
    d.strips("xmp_dummy_right", x, gate_y, 16.0, [(long_x + 2.0 + 0.9, 2.0, "vrec", "vrec", "dummy")], "vrec",
             "p", ("right",), dummy=True)
    start_x = long_x + 2.0 + 0.9 + 2.0 + 1.5
    d.strips("xms", x, gate_y, 4.0, [(start_x, 0.42, "vrec", "ng", "xms")], "x", "p", ("right",), lvt=True)
    tap_x = x + start_x + 0.42 + 1.4
    d.tap(tap_x, gate_y - SD, gate_y + 4.0 + SD, "n", "vrec", "down", "tie_b2")
    d.implant("p", d.diffs["p"])
    p_right = tap_x + 0.41

    # well tie along the row, since the middle of the row is more than 15 um from the end ties
    d.rect("tap", p_left + 1.0, well_tap_y, p_right - 1.0, well_tap_y + 0.41)
    d.rect("nsdm", p_left + 0.875, well_tap_y - 0.125, p_right - 0.875, well_tap_y + 0.535)
    d.row_contact(p_left + 1.0, p_right - 1.0, well_tap_y + 0.12, well_tap_y + 0.29, "vrec", "down", "tie_b3")
    d.well(d.diffs["p"] + [(p_left, well_tap_y, p_right, gate_y + 4.0 + SD)])
    row_p = ["tie_b", "tie_b2", "tie_b3", "xmp", "xmo5", "xmp_dummy_left", "xmp_dummy_right", "xms"]
    p_top = gate_y + 4.0 + SD

    tracks0, spans0 = d.channel(ch0_y, ["vss", "ns"], pins_of(d, ["tie_a"], "up"), pins_of(d, row_n, "down"))
    tracks1, spans1 = d.channel(ch1_y, ["pg", "ng", "vrec"], pins_of(d, row_n, "up"), pins_of(d, row_p, "down"))

    # start-up capacitor over the channel above the pmos row; xmo5's drain comes down into it
    ch2_y = p_top + 0.3
    ch2 = ["ib_adp", "ib_adn", "ng", "pg", "ib_ro", "ib_reg", "x", "vss", "ib_pk"]
    ch2_top = ch2_y + 0.5 + (len(ch2) - 1) * TRACK_PITCH + 0.15
    d.mim("xcx", x_rows + 1.0, ch2_top + 0.3 + 1.34 + 0.6, 8.0, 8.0, "x", "vss")
    rising = [p for p in pins_of(d, ["xmp", "xms"], "up")]
    falling = pins_of(d, ["xmo5", "xcx"], "up") + pins_of(d, ["xcx"], "down")
    tracks2, spans2 = d.channel(ch2_y, ch2, rising, falling)

    # degeneration: ten high-po segments in series from ns to vss, a dummy segment tied to vss at each end
    res_pitch = 0.8
    res_x = p_right + 2.0
    body_y = ch0_y + 0.5 + TRACK_PITCH + 0.15 + 0.5 + 2.1
    nodes = ["ns"] + [f"r{k}" for k in range(1, 10)] + ["vss"]
    for k in range(12):
        rx = res_x + k * res_pitch
        if k in (0, 11):
            name = f"xr_dummy_{'left' if k == 0 else 'right'}"
            d.resistor(name, rx, body_y, 225.0, "vss", "vss")
            ends = [p for p in d.pins if p[4] == name]
            d.rect("met1", rx + 0.05, min(p[1] for p in ends), rx + 0.3, max(p[1] for p in ends))
            continue
        low, high = nodes[k - 1], nodes[k]
        bottom, top = (low, high) if k % 2 else (high, low)
        d.resistor(f"xr{k}", rx, body_y, 225.0, bottom, top)
    array = (res_x - 0.11, body_y - 2.08 - 0.11, res_x + 11 * res_pitch + 0.46, body_y + 225.0 + 2.08 + 0.11)
    d.rect("psdm", *array)
    d.rect("npc", array[0] + 0.015, array[1] + 0.015, array[2] - 0.015, array[3] - 0.015)
    res_pins = {p[4]: p for p in d.pins if p[4].startswith("xr") and p[2] == "up"}
    for k in range(1, 10, 2):
        a, b = res_pins[f"xr{k}"], res_pins[f"xr{k + 1}"]
        d.rect("met1", a[0] - 0.125, a[1] - 0.3, b[0] + 0.125, a[1])
    res_low = {p[4]: p for p in d.pins if p[4].startswith("xr") and p[2] == "down"}
    for k in range(2, 10, 2):
        a, b = res_low[f"xr{k}"], res_low[f"xr{k + 1}"]
        d.rect("met1", a[0] - 0.125, a[1], b[0] + 0.125, a[1] + 0.3)
    ends = [res_low[name] for name in ("xr_dummy_left", "xr1", "xr10", "xr_dummy_right")]
    tracks0_res, spans0_res = d.channel(ch0_y, ["vss", "ns"], [], ends)
    for net in spans0:
        spans0[net] += spans0_res[net]

    # tracks and spines
    channels = [(tracks0, spans0), (tracks1, spans1), (tracks2, spans2)]
    tracks_and_spines(d, channels, ["vss", "ng", "pg"], x_rows - 0.6)

    # ports on met2
    devices.label_tracks(d, [("vss", tracks0), ("vrec", tracks1), ("ib_adp", tracks2), ("ib_adn", tracks2),
                             ("ib_ro", tracks2), ("ib_reg", tracks2), ("ib_pk", tracks2)])
    return d


if __name__ == "__main__":
    devices.main(draw)
