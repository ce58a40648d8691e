#!/usr/bin/env python3
"""Solflip shunt regulator layout: places the devices of cells/reg.spice and draws its wires, writing a GDS."""

import devices
from devices import SD, TRACK_PITCH, WELL, Drawing, pins_of, tracks_and_spines


def draw():
    d = Drawing("reg")
    x_rows = 4.0        # left of here: one met1 spine for each net that crosses channels

    # nmos row over a substrate tie, then the pmos bias in its own well at vrec
    ch0_y = 0.41
    ch0 = ["vss", "vrec"]
    y = ch0_y + 0.5 + len(ch0) * TRACK_PITCH + 0.5
    gate_y = y + SD
    x = x_rows + 0.5
    x = d.tap(x, y, y + 2.0, "p", "vss", "down", "tie_b") + 0.8
    n_before = len(d.diffs["n"])

    # The shunt carries up to 60 uA, so four 5 um fingers, each of its five columns with its own drop.
    x = d.fingers("xms", x, y, 5.0, 0.5, ["vss", "vrec", "vss", "vrec", "vss"], "gate", "n") + 1.0

    bias_units = [(0.6, 1.0, "vss", "ib", "xmb1a"), (2.2, 1.0, "vss", "ib", "xmb1b"),
                  (3.8, 1.0, "vss", "pb", "xmb2")]
    x = d.strips("xmb", x, gate_y, 4.0, bias_units, "ib", "n", ("left",)) + 1.0

    d.strips("xml_dummy_left", x, gate_y, 8.0, [(0.6, 1.0, "vss", "vss", "dummy")], "vss", "n",
             ("left",), dummy=True)
    load = [(2.7, 1.0, "vss", "da", "xml1"), (4.3, 1.0, "vss", "gate", "xml2")]
    d.strips("xml", x, gate_y, 8.0, load, "da", "n", ("left", "right"))
    x = d.strips("xml_dummy_right", x, gate_y, 8.0, [(6.7, 1.0, "vss", "vss", "dummy")], "vss", "n",
                 ("right",), dummy=True) + 0.8
    x = d.tap(x, y, y + 2.0, "p", "vss", "down", "tie_b2") + 1.2
    d.implant("n", d.diffs["n"][n_before:])

    p_before = len(d.diffs["p"])
    tap_x = x
    d.tap(x, y, y + 4.0 + 2 * SD, "n", "vrec", "down", "tie_w")
    sources = [(1.3, 1.0, "vrec", "pb", "xmb3"), (2.9, 1.0, "vrec", "tail", "xmt1"),
               (4.5, 1.0, "vrec", "tail", "xmt2")]
    row_right = d.strips("xmp", x, gate_y, 4.0, sources, "pb", "p", ("left",))
    d.implant("p", d.diffs["p"][p_before:])
    d.well(d.diffs["p"][p_before:] + [(tap_x, y, tap_x + 0.41, y + 4.0 + 2 * SD)])
    d.tie_row(x_rows + 0.5, row_right, 0.0, "vss", "tie_a")
    row_b = ["tie_b", "tie_b2", "tie_w", "xms", "xmb", "xml", "xml_dummy_left", "xml_dummy_right", "xmp"]
    tracks0, spans0 = d.channel(ch0_y, ch0, pins_of(d, ["tie_a"], "up"), pins_of(d, row_b, "down"))
    row_b_top = y + 8.0 + 2 * SD

    # input pair, halves in ABBA under one well at tail, a dummy at each end
    ch1_y = row_b_top + 0.3
    ch1 = ["gate", "ib", "pb", "da", "tail"]
    y = ch1_y + 0.5 + len(ch1) * TRACK_PITCH + 0.5 + WELL + SD
    wx = x_rows + 0.5
    half_pitch = 5.2
    p_before = len(d.diffs["p"])
    d.tap(wx, y - SD, y + 2.0 + SD, "n", "tail", "down", "tie_c")
    d.strips("xmi_dummy_left", wx, y, 2.0, [(1.3, 1.0, "tail", "tail", "dummy")], "tail", "p",
             ("left",), lvt=True, dummy=True)
    halves = [("xmi1a", "mid", "da"), ("xmi2a", "vref", "gate"), ("xmi2b", "vref", "gate"), ("xmi1b", "mid", "da")]
    for i, (name, gate, drain) in enumerate(halves):
        d.strips(name, wx, y, 2.0, [(3.2 + i * half_pitch, 4.0, "tail", drain, "half")], gate, "p",
                 ("left",), lvt=True)
    right = d.strips("xmi_dummy_right", wx, y, 2.0, [(3.2 + 4 * half_pitch, 1.0, "tail", "tail", "dummy")],
                     "tail", "p", ("left",), lvt=True, dummy=True)
    d.tap(right + 0.8, y - SD, y + 2.0 + SD, "n", "tail", "down", "tie_c2")
    d.implant("p", d.diffs["p"][p_before:])
    d.well(d.diffs["p"][p_before:] + [(wx, y - SD, wx + 0.41, y + 2.0 + SD),
                                      (right + 0.8, y - SD, right + 1.21, y + 2.0 + SD)])
    row_c = ["tie_c", "tie_c2", "xmi_dummy_left", "xmi_dummy_right"] + [name for name, _, _ in halves]
    tracks1, spans1 = d.channel(ch1_y, ch1, pins_of(d, row_b, "up"), pins_of(d, row_c, "down"))
    row_c_top = y + 2.0 + SD + WELL

    # divider: xmd1 and xmd2 in two equal wells, each tied to its own source
    ch2_y = row_c_top + 0.3
    ch2 = ["da", "gate", "vref", "mid", "vrec"]
    y = ch2_y + 0.5 + len(ch2) * TRACK_PITCH + 0.5 + WELL + SD
    well_pitch = 8.0
    divider = [("xmd1", "vrec", "mid"), ("xmd2", "mid", "vss")]
    row_d = []
    for i, (name, body, drain) in enumerate(divider):
        wx = x_rows + 0.5 + i * well_pitch
        p_before = len(d.diffs["p"])
        d.tap(wx, y - SD, y + 20.0 + SD, "n", body, "down", f"tie_{name}")
        d.strips(name, wx, y, 20.0, [(1.3, 4.0, body, drain, "device")], drain, "p", ("left",))
        d.implant("p", d.diffs["p"][p_before:])
        d.well(d.diffs["p"][p_before:] + [(wx, y - SD, wx + 0.41, y + 20.0 + SD)])
        row_d += [name, f"tie_{name}"]
    tracks2, spans2 = d.channel(ch2_y, ch2, pins_of(d, row_c, "up"), pins_of(d, row_d, "down"))
    row_d_top = y + 20.0 + SD + WELL

    # capacitors side by side, both plates dropping to the channel below
    ch3_y = row_d_top + 0.3
    ch3 = ["mid", "vss", "vrec"]
    # each top plate's via stack hangs 1.94 um below its capacitor
    y = ch3_y + 0.5 + len(ch3) * TRACK_PITCH + 0.5 + 1.94
    cap_x = x_rows + 0.64
    d.mim("xcdt", cap_x, y, 15.0, 15.0, "vrec", "mid")
    d.mim("xcdb", cap_x + 17.0, y, 15.0, 15.0, "mid", "vss")
    tracks3, spans3 = d.channel(ch3_y, ch3, pins_of(d, row_d, "up"), pins_of(d, ["xcdt", "xcdb"], "down"))

    # tracks and spines
    channels = [(tracks0, spans0), (tracks1, spans1), (tracks2, spans2), (tracks3, spans3)]
    spine_x = tracks_and_spines(d, channels, ["vss", "vrec", "mid", "da", "gate"], x_rows - 0.6)

    # ports on met2 at the left edge
    left = min(spine_x.values()) - 0.3
    for net, tracks in [("vrec", tracks0), ("vss", tracks0), ("ib", tracks1), ("vref", tracks2)]:
        d.track(net, tracks[net], left, d.track_start[(net, tracks[net])] + 0.3)
        d.label(net, left + 0.3, tracks[net])
    return d


if __name__ == "__main__":
    devices.main(draw)
