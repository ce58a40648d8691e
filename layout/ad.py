#!/usr/bin/env python3
"""Solflip active diode layout: places the devices of cells/ad.spice and draws its wires, writing a GDS."""

import devices
from devices import SD, TRACK_PITCH, WELL, Drawing, pins_of, tracks_and_spines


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
    tracks_and_spines(d, channels, ["in", "out", "bg", "c", "k", "gd", "holdb", "condb", "cond", "hold", "vss"],
                      x_rows - 0.6)

    # ports on met2
    devices.label_tracks(d, [("vss", tracks1), ("ib", tracks1), ("cond", tracks1), ("hold", tracks2),
                             ("in", tracks4), ("out", tracks4)])
    return d


if __name__ == "__main__":
    devices.main(draw)
