#!/usr/bin/env python3
"""Solflip peak detector layout: places the devices of cells/pkd.spice and draws its wires, writing a GDS."""
import math

import gdstk

import devices
from devices import SD, TRACK_PITCH, Drawing, pins_of, snap, tracks_and_spines

GAP = 1.0
TAP_GAP = 0.8
WELL_GAP = 1.6      # nmos diffusion to the edge of a well's pmos, 0.18 + 0.34 and some

# track order inside every channel, bottom up: r at the bottom with one neighbour, h on top next to vss
ORDER = ["r", "x", "y", "rise", "rb", "i1", "rh", "hold", "bn", "s", "c", "o", "a", "b", "d", "vrec", "vss", "h"]

# spine order, left to right
SPINES = ["rh", "s", "c", "o", "a", "b", "d", "bn", "hold", "vrec", "vss"]


def span(item):
    if item[0] == "tap":
        return 0.41
    if item[0] == "gap":
        return item[1]
    _, _, _, l, nets, _, _, _ = item
    return len(nets) * SD + (len(nets) - 1) * l


def place_row(d, right, y, items, tap_height):
    """Fingers and taps from left to right, ending at right; returns each owner with its x span."""
    x = right - sum(span(item) for item in items)
    placed = {}
    for item in items:
        if item[0] == "tap":
            _, kind, net, owner = item
            d.tap(x, y, y + tap_height, kind, net, "down", owner)
            placed[owner] = (x, x + 0.41)
        elif item[0] in ("fingers", "flipped"):
            _, name, w, l, nets, gate, kind, lvt = item
            d.fingers(name, x, y, w, l, nets, gate, kind, lvt, flipped=item[0] == "flipped")
            placed[name] = (x, x + span(item))
        x += span(item)
    return placed


def lane(d, y, below, above, ceiling):
    """Channel from y between two rows; the row above starts at ceiling."""
    rising = pins_of(d, below, "up")
    falling = pins_of(d, above, "down")
    present = {p[3] for p in rising + falling}
    nets = [net for net in ORDER if net in present]
    if y + 0.5 + len(nets) * TRACK_PITCH + 0.5 > ceiling + 1e-6:
        raise SystemExit(f"pkd layout: channel at {y} needs {len(nets)} tracks")
    return d.channel(y, nets, rising, falling)


def nmos(name, w, l, nets, gate, lvt=False, shape="fingers"):
    return (shape, name, w, l, nets, gate, "n", lvt)


def pmos(name, w, l, nets, gate, lvt=False):
    return ("fingers", name, w, l, nets, gate, "p", lvt)


def ptap(owner):
    return [("gap", TAP_GAP), ("tap", "p", "vss", owner), ("gap", TAP_GAP)]


def channel_room(tracks):
    return 0.5 + tracks * TRACK_PITCH + 0.5


def draw_side():
    """One pkd_side in its own nets (x y vrec vss bn hold rise), spines on the right. xmb of the top
    cell's bias sink is drawn here too, one in each side, so that the pair is mirrored with the rest.

    r is the slowest node: every fF on it delays the fall of rise by about 1.6 us at slow_cold, so it
    lives in one channel, between the charger's copies above and its sink and buffer below."""
    d = Drawing("pkd_side")
    right = 46.0
    rows = []

    # row 0: reference sink of rh, tail and bias sink on the bn line
    ch0_y = 0.0
    y = ch0_y + channel_room(4)
    rows.append(place_row(d, right, y, ptap("tie_0a")[1:] + [
        nmos("xmk2", 0.52, 20.0, ["rh", "vss"], "bn")] + ptap("tie_0b") + [
        nmos("xmtb", 1.0, 8.0, ["s", "vss", "bn"], "bn")] + ptap("tie_0c")[:-1], 1.0))
    d.implant("n", d.diffs["n"])
    n_count = len(d.diffs["n"])
    bases = [y]
    tops = [y + 1.0 + 0.55]

    # row 1: h side copy and the mirrors onto o and d
    ch1_y = tops[-1] + 0.3
    y = ch1_y + channel_room(5)
    rows.append(place_row(d, right, y, ptap("tie_1a")[1:] + [
        nmos("xm7", 0.42, 4.0, ["c", "vss", "c"], "c"), ("gap", GAP),
        nmos("xm8", 0.42, 4.0, ["o", "vss", "o", "vss"], "c")] + ptap("tie_1b") + [
        nmos("xm9", 0.42, 2.0, ["o", "vss"], "o"), ("gap", GAP),
        nmos("xm10", 0.42, 2.0, ["d", "vss", "d", "vss", "d"], "o")] + ptap("tie_1c")[:-1], 1.0))
    d.implant("n", d.diffs["n"][n_count:])
    n_count = len(d.diffs["n"])
    bases.append(y)
    tops.append(y + 1.0 + 0.55)

    # row 2: x input, hold switch, loads side by side (low Vt) and the rise output stage
    ch2_y = tops[-1] + 0.3
    y = ch2_y + channel_room(8) + 0.2
    p_count = len(d.diffs["p"])
    well_items = [("tap", "n", "vrec", "tie_2n"), ("gap", TAP_GAP),
                  pmos("xm34", 4.0, 4.0, ["a", "vrec", "c"], "a", lvt=True), ("gap", GAP),
                  pmos("xm56", 4.0, 4.0, ["b", "vrec", "o"], "b", lvt=True), ("gap", GAP),
                  pmos("xmi2p", 0.42, 0.5, ["vrec", "rise"], "rb"), ("gap", TAP_GAP),
                  ("tap", "n", "vrec", "tie_2m")]
    row = place_row(d, right, y, ptap("tie_2a")[1:] + [
        nmos("xm2", 0.42, 8.0, ["b", "s"], "x"), ("gap", GAP),
        nmos("xmoh", 0.42, 1.0, ["vss", "o"], "hold")] + ptap("tie_2b")[:-1] + [("gap", WELL_GAP)] + well_items + [
        ("gap", WELL_GAP), nmos("xmi2n", 0.42, 0.5, ["rise", "vss"], "rb")] + ptap("tie_2c")[:-1], 4.0)
    rows.append(row)
    d.implant("p", d.diffs["p"][p_count:])
    d.implant("n", d.diffs["n"][n_count:n_count + 2])
    d.implant("n", d.diffs["n"][n_count + 2:])
    d.well(d.diffs["p"][p_count:] + [(row[tie][0], y, row[tie][1], y + 4.0) for tie in ("tie_2n", "tie_2m")])
    n_count = len(d.diffs["n"])
    bases.append(y)
    tops.append(y + 4.0 + 0.55)

    # row 3: r's sink, switch and buffer gates, every r terminal rising into channel 4
    ch3_y = tops[-1] + 0.3
    y = ch3_y + channel_room(9) + 0.6
    p_count = len(d.diffs["p"])
    row = place_row(d, right, y, ptap("tie_3a")[1:] + [
        nmos("xmi1s", 1.0, 8.0, ["vss", "i1"], "bn")] + ptap("tie_3b") + [
        nmos("xmk1", 0.52, 20.0, ["vss", "r"], "bn", shape="flipped"), ("gap", GAP),
        nmos("xmks", 0.42, 0.5, ["r", "rh"], "rb", shape="flipped"), ("gap", GAP),
        nmos("xmi1n", 0.42, 1.0, ["i1", "rb"], "r")] + ptap("tie_3c")[:-1] + [
        ("gap", WELL_GAP), ("tap", "n", "vrec", "tie_3n"), ("gap", TAP_GAP),
        pmos("xmi1p", 0.42, 2.0, ["rb", "vrec"], "r", lvt=True), ("gap", 1.0)], 1.0)
    rows.append(row)
    d.implant("n", d.diffs["n"][n_count:])
    d.implant("p", d.diffs["p"][p_count:])
    d.well(d.diffs["p"][p_count:] + [(row["tie_3n"][0], y, row["tie_3n"][1], y + 1.0)])
    n_count = len(d.diffs["n"])
    bases.append(y)
    tops.append(y + 1.0 + 0.55)

    # row 4: the charger and its copies under one gate, over r's devices, then the h resets and input
    ch4_y = tops[-1] + 0.3
    y = ch4_y + channel_room(7) + 0.2
    gate_y = y + SD
    pitch = 1.44
    # the copies' r drops into channel 4; h and d rise into channel 5
    roles = [("xm13a", "r", "vrec"), ("xm13b", "r", "vrec"), ("xm11", "vrec", "d"), ("xm12", "vrec", "h"),
             ("xm13c", "r", "vrec"), ("xm13d", "r", "vrec")]
    units = [(3.2 + i * pitch, 0.84, bottom, top, name) for i, (name, bottom, top) in enumerate(roles)]
    dummy_x = units[-1][0] + 0.84 + 0.9
    charger_x = right - 0.1 - (dummy_x + 1.0 + 0.55)
    p_count = len(d.diffs["p"])
    d.tap(charger_x, gate_y - SD, gate_y + 2.0 + SD, "n", "vrec", "down", "tie_4n")
    d.strips("xmc_dummy_left", charger_x, gate_y, 2.0, [(1.3, 1.0, "vrec", "vrec", "dummy")], "vrec", "p",
             ("left",), dummy=True)
    d.strips("xmc", charger_x, gate_y, 2.0, units, "d", "p", ("left", "right"))
    d.strips("xmc_dummy_right", charger_x, gate_y, 2.0, [(dummy_x, 1.0, "vrec", "vrec", "dummy")], "vrec", "p",
             ("right",), dummy=True)
    d.implant("p", d.diffs["p"][p_count:])
    d.well(d.diffs["p"][p_count:] + [(charger_x, gate_y - SD, charger_x + 0.41, gate_y + 2.0 + SD)])

    x = charger_x - WELL_GAP - 2 * SD - 4.0
    d.fingers("xm1", x, y, 1.0, 4.0, ["a", "s"], "h", "n", lvt=True)
    x -= GAP + 0.42 + 0.13
    d.strips("xmrh", x, gate_y, 4.0, [(0.0, 0.42, "vss", "h", "device")], "hold", "n", ("left",))
    x -= 0.55 + GAP + 0.42 + 0.13
    d.strips("xmry", x, gate_y, 4.0, [(0.0, 0.42, "vss", "h", "device")], "y", "n", ("left",))
    x -= 0.55 + TAP_GAP + 0.41
    d.tap(x, y, y + 1.0, "p", "vss", "down", "tie_4p")
    d.implant("n", d.diffs["n"][n_count:])
    row4 = ["tie_4n", "xmc", "xmc_dummy_left", "xmc_dummy_right", "tie_4p", "xm1", "xmrh", "xmry"]
    row4_top = gate_y + 4.0 + SD + 0.1

    tracks0, spans0 = lane(d, ch0_y, [], list(rows[0]), bases[0])
    tracks1, spans1 = lane(d, ch1_y, list(rows[0]), list(rows[1]), bases[1])
    tracks2, spans2 = lane(d, ch2_y, list(rows[1]), list(rows[2]), bases[2] - 0.2)
    tracks3, spans3 = lane(d, ch3_y, list(rows[2]), list(rows[3]), bases[3] - 0.6)
    tracks4, spans4 = lane(d, ch4_y, list(rows[3]), row4, y - 0.2)

    # hold capacitor, h on the top plate
    ch5_y = row4_top + 0.3
    mim_y = ch5_y + channel_room(6) + 2.0
    mim_x = right - 0.6 - 44.0
    d.mim("xch", mim_x, mim_y, 44.0, 44.0, "h", "vss")
    tracks5, spans5 = lane(d, ch5_y, row4, ["xch"], mim_y - 2.0)

    channels = [(tracks0, spans0), (tracks1, spans1), (tracks2, spans2), (tracks3, spans3), (tracks4, spans4),
                (tracks5, spans5)]
    crossing = {}
    for tracks, _ in channels:
        for net in tracks:
            crossing[net] = crossing.get(net, 0) + 1
    spines = [net for net in SPINES if crossing.get(net, 0) > 1]
    missing = [net for net, count in crossing.items() if count > 1 and net not in SPINES]
    if missing:
        raise SystemExit(f"pkd layout: no spine for {missing}")
    spine_right = right + 0.6 + len(spines) * TRACK_PITCH
    spine_x = tracks_and_spines(d, channels, spines, spine_right)

    tracks = [tracks0, tracks1, tracks2, tracks3, tracks4, tracks5]
    ends = {}
    for k, (channel, spans) in enumerate(channels):
        for net in channel:
            xs = spans[net] + ([spine_x[net]] if net in spine_x else [])
            ends[(k, net)] = (min(xs) - 0.3, max(xs) + 0.3)
    return d, tracks, ends, spine_right + 0.3


def draw():
    side, tracks, ends, side_right = draw_side()
    d = Drawing("pkd")
    axis = snap(side_right + 2.5)
    d.cell.add(gdstk.Reference(side.cell, (0, 0)))
    d.cell.add(gdstk.Reference(side.cell, (2 * axis, 0), rotation=math.pi, x_reflection=True))

    # shared nets straight across the axis
    def across(channel, net):
        ty = tracks[channel][net]
        x0 = ends[(channel, net)][1]
        d.track(net, ty, x0 - 0.3, 2 * axis - x0 + 0.3)
        return ty

    vss_y = across(1, "vss")
    bn_y = across(1, "bn")
    vrec_y = across(2, "vrec")
    hold_y = across(3, "hold")

    # piezo nodes cross over: p goes from x on the left to y on the right, in met1 on the axis,
    # and n from y on the left to x on the right, in met3 over it
    x_y, y_y = tracks[3]["x"], tracks[5]["y"]
    x_end = ends[(3, "x")][1]
    y_end = ends[(5, "y")][1]
    jog = 1.5
    d.track("x", x_y, x_end - 0.3, axis + 0.3)
    d.track("y", y_y, axis - 0.3, 2 * axis - y_end + 0.3)
    d.rect("met1", axis - 0.13, x_y - 0.16, axis + 0.13, y_y + 0.16)
    d.via(axis, x_y)
    d.via(axis, y_y)
    d.track("y", y_y, y_end - 0.3, axis - jog + 0.2)
    d.track("x", x_y, axis + jog - 0.2, 2 * axis - x_end + 0.3)
    for vx, vy in ((axis - jog, y_y), (axis + jog, x_y)):
        d.rect("via2", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
        d.rect("met2", vx - 0.2, vy - 0.15, vx + 0.2, vy + 0.15)
    d.rect("met3", axis - jog - 0.2, y_y - 0.2, axis + jog + 0.2, y_y + 0.2)
    d.rect("met3", axis + jog - 0.2, x_y - 0.2, axis + jog + 0.2, y_y + 0.2)

    # ports
    rise_y = tracks[2]["rise"]
    rise_x = ends[(2, "rise")][0] + 0.3
    for net, x, y in (("vss", axis, vss_y), ("ib", axis, bn_y), ("hold", axis, hold_y), ("vrec", axis, vrec_y),
                      ("p", x_end - 0.6, x_y), ("n", y_end - 0.6, y_y), ("rise_p", rise_x, rise_y),
                      ("rise_n", 2 * axis - rise_x, rise_y)):
        d.label(net, x, y)
    d.cell.flatten()
    return d


if __name__ == "__main__":
    devices.main(draw)
