#!/usr/bin/env python3
"""Solflip ring oscillator layout: places the devices of cells/ro.spice and draws its wires, writing a GDS."""

import devices
from devices import SD, TRACK_PITCH, Drawing, pins_of, tracks_and_spines

SPINES = ["vss", "pb", "vrec"]
# ring stages by column: every hop spans one or two columns
RING = [3, 4, 2, 5, 1]
DRAIN_SHIFT = 0.4
# ring lengths as in cells/ro.spice: the switches (the n ones low-Vt) and the p sources
RING_L = {"n": 0.5, "p": 1.0}
RING_P_SOURCE_L = 3.0
SWITCH_ROW_L = 1.0      # the tallest gate in either switch row (the Schmitt's)


def packed_channel(d, y, order, rising, falling, spine_x, reach=None, above=None):
    """A channel whose nets share a track row where their spans are apart. reach lengthens a net's track
    to at least that many um, to the left; above puts a net's row over another's, where a rising and a
    falling drop share a column."""
    reach = reach or {}
    above = above or {}
    pins = rising + falling
    span = {}
    for net in order:
        xs = [p[0] for p in pins if p[3] == net] + ([spine_x[net]] if net in spine_x else [])
        low, high = min(xs), max(xs)
        if high - low < reach.get(net, 0.0):
            low = high - reach[net]
        span[net] = (low, high)

    rows = []
    row_of = {}
    for net in order:
        low, high = span[net]
        floor = row_of[above[net]] + 1 if net in above else 0
        for i, taken in enumerate(rows):
            if i >= floor and all(high + 0.8 <= a or b + 0.8 <= low for a, b in taken):
                taken.append((low, high))
                row_of[net] = i
                break
        else:
            while len(rows) < floor:
                rows.append([])
            rows.append([(low, high)])
            row_of[net] = len(rows) - 1

    tracks, spans, drops = {}, {}, []
    for net in order:
        net_rising = [p for p in rising if p[3] == net]
        net_falling = [p for p in falling if p[3] == net]
        got, got_spans = d.channel(y + row_of[net] * TRACK_PITCH, [net], net_rising, net_falling)
        ty = got[net]
        tracks[net] = ty
        spans[net] = got_spans[net] + ([span[net][0]] if net in reach else [])
        drops += [(p[0], p[1], ty + 0.16, net, p[4]) for p in net_rising]
        drops += [(p[0], ty - 0.16, p[1], net, p[4]) for p in net_falling]
    d.check_drops(drops)
    return tracks, spans, y + 0.5 + (len(rows) - 1) * TRACK_PITCH + 0.15


def pads(d, owners):
    return [p for p in d.pins if p[4].split(".")[0] in owners and ".pad_" in p[4]]


def terminals(d, owners, direction):
    return [p for p in pins_of(d, owners, direction) if ".pad_" not in p[4]]


def draw():
    d = Drawing("ro")
    x_rows = 3.0        # left of here: met1 spines for vss, pb and vrec
    spine_x = {net: x_rows - 0.6 - (len(SPINES) - 1 - i) * TRACK_PITCH for i, net in enumerate(SPINES)}
    pitch = 2.0
    x0 = x_rows + 3.5

    def col(i):
        return x0 + i * pitch

    stage_col = {stage: 3 + i for i, stage in enumerate(RING)}
    driver_left = col(12) + 1.0
    driver_mid = driver_left + 5.0
    y = 0.0

    # substrate tie
    d.tie_row(col(-1) - 0.5, driver_left + 12.4, y, "vss", "tie_a")
    y += 0.41
    ch0_y = y
    y = ch0_y + 1.0 + TRACK_PITCH

    # nmos current sources on one ib line: bias mirror, ring, schmitt, driver
    gate_y = y + SD
    sources = [(col(0), 1.0, "vss", "ib", "xmb1a"), (col(1), 1.0, "vss", "ib", "xmb1b"),
               (col(2), 1.0, "vss", "pb", "xmb2")]
    sources += [(col(8), 1.0, "vss", "san", "xsna1"), (col(9), 1.0, "vss", "san", "xsna2"),
                (col(10), 1.0, "vss", "sbn", "xsnb1"), (col(11), 1.0, "vss", "sbn", "xsnb2"),
                (col(12), 1.0, "vss", "skn", "xsnk")]
    sources = [(x - 0.5, w, s, dr, role) for x, w, s, dr, role in sources]
    sources += [(col(stage_col[k]) - 0.21, 0.42, "vss", f"sn{k}", f"xsn{k}") for k in range(1, 6)]
    sources = sorted(sources) + [(driver_left, 10.0, "vss", "scn", "xsnc")]
    d.strips("xn_dummy_left", 0.0, gate_y, 4.0, [(col(-1) - 0.5, 1.0, "vss", "vss", "dummy")], "vss", "n",
             ("left",), dummy=True)
    d.strips("xn", 0.0, gate_y, 4.0, sources, "ib", "n", ("left",))
    d.strips("xn_dummy_right", 0.0, gate_y, 4.0, [(driver_left + 10.9, 1.0, "vss", "vss", "dummy")], "vss",
             "n", ("right",), dummy=True)
    row1 = ["xn", "xn_dummy_left", "xn_dummy_right"]
    row1_top = gate_y + 4.0 + SD
    n_before = len(d.diffs["n"])
    d.implant("n", d.diffs["n"])

    tracks0, spans0 = d.channel(ch0_y, ["vss"], pins_of(d, ["tie_a"], "up"), pins_of(d, row1, "down"))

    # nmos switches, every ring stage the same and gated from the left
    ch_a_y = row1_top + 0.3
    switches_n = [(f"xin{k}", col(stage_col[k]), RING_L["n"], f"sn{k}", f"r{k}", f"r{(k - 2) % 5 + 1}")
                  for k in range(1, 6)]
    switches_n += [("xina", col(8), 1.0, "san", "a", "r5"), ("xinb", col(10.5), 1.0, "sbn", "b", "a"),
                   ("xink", col(12), 1.0, "skn", "a", "b"), ("xinc", driver_mid, 1.0, "scn", "c", "b"),
                   ("xno", driver_mid + 4.0, 0.5, "vss", "clk", "c")]
    switches_p = [(f"xip{k}", col(stage_col[k]), RING_L["p"], f"r{k}", f"sp{k}", f"r{(k - 2) % 5 + 1}")
                  for k in range(1, 6)]
    switches_p += [("xipa", col(8), 1.0, "a", "sap", "r5"), ("xipb", col(10.5), 1.0, "b", "sbp", "a"),
                   ("xipk", col(12), 1.0, "a", "skp", "b"), ("xipc", driver_mid, 1.0, "c", "scp", "b"),
                   ("xpo", driver_mid + 4.0, 0.5, "clk", "vrec", "c")]
    ring_ends = [col(2)]

    def switch_row(gate_y, devices, kind, dummy_net):
        for name, x, l, bottom, top, gate in devices:
            ring = name[3:].isdigit()
            d.strips(name, 0.0, gate_y, l, [(x - 0.21, 0.42, bottom, top, name)], gate, kind, ("left",),
                     lvt=ring and kind == "n")
            if ring:
                # the ring output leaves halfway between its own gate pad and the next column's
                facing = "up" if kind == "n" else "down"
                y0 = gate_y + l + 0.025 if kind == "n" else gate_y - 0.255
                d.rect("met1", x - 0.145, y0, x + DRAIN_SHIFT + 0.13, y0 + 0.23)
                d.pins = [(p[0] + DRAIN_SHIFT,) + p[1:] if p[4] == f"{name}.{name}" and p[2] == facing else p
                          for p in d.pins]
        for i, x in enumerate(ring_ends):
            name = f"x{kind}_ring_dummy{i}"
            # 1 um wide, since the drawer's gate tie does not reach the contacts of a 0.42 um strip
            d.strips(name, 0.0, gate_y, RING_L[kind], [(x - 0.5, 1.0, dummy_net, dummy_net, "dummy")], dummy_net,
                     kind, ("left",), lvt=kind == "n", dummy=True)
            if kind == "p":
                d.pin(x, gate_y + RING_L[kind] + 0.14, "up", dummy_net, f"{name}.top")
        return [name for name, *_ in devices], [f"x{kind}_ring_dummy{i}" for i in range(len(ring_ends))]

    # channel a: sources of the nmos switches, at most three rows
    n_rows = 3
    y = ch_a_y + 0.5 + n_rows * TRACK_PITCH + 0.3
    gate_y = y + SD
    row2, row2_dummies = switch_row(gate_y, switches_n, "n", "vss")
    d.implant("n", d.diffs["n"][n_before:])
    row2_top = gate_y + SWITCH_ROW_L + SD
    order_a = ["ib", "sn1", "sn2", "sn3", "sn4", "sn5", "san", "sbn", "skn", "scn", "pb", "vss"]
    tracks_a, spans_a, top_a = packed_channel(
        d, ch_a_y, order_a, terminals(d, ["xn"], "up") + pads(d, ["xn"]),
        terminals(d, row2 + row2_dummies, "down"), spine_x)
    assert top_a <= ch_a_y + 0.5 + (n_rows - 1) * TRACK_PITCH + 0.15

    # channel b: ring nodes, schmitt nodes, then c and clk beside the driver; every ring track as long as the longest
    ch_b_y = row2_top
    b_rows = 4
    well_bottom = ch_b_y + 0.5 + (b_rows - 1) * TRACK_PITCH + 0.45
    gate_y = well_bottom + SD
    p_before = len(d.diffs["p"])
    row3, row3_dummies = switch_row(gate_y, switches_p, "p", "vrec")
    row3_top = gate_y + SWITCH_ROW_L + SD
    ring = [f"r{k}" for k in range(1, 6)]
    rising_b = terminals(d, row2, "up") + pads(d, row2)
    falling_b = terminals(d, row3, "down") + pads(d, row3)
    natural = {}
    for net in ring:
        xs = [p[0] for p in rising_b if p[3] == net]
        natural[net] = max(xs) - min(xs)
    longest = max(natural.values())
    order_b = ring + ["a", "b", "c", "clk"]
    tracks_b, spans_b, top_b = packed_channel(d, ch_b_y, order_b, rising_b, falling_b, spine_x,
                                              {net: longest for net in ring})
    assert top_b <= ch_b_y + 0.5 + (b_rows - 1) * TRACK_PITCH + 0.15

    # pmos current sources on one pb line
    ch_c_y = row3_top + 0.3
    c_rows = 3
    y = ch_c_y + 0.5 + c_rows * TRACK_PITCH + 0.3
    gate_y = y + SD
    # the ring's sources are shorter than the rest, so they get a gate of their own between the bias diode's
    # and the Schmitt's
    ring_sources = sorted((col(stage_col[k]) - 0.21, 0.42, f"sp{k}", "vrec", f"xsp{k}") for k in range(1, 6))
    sources = [(col(8), 1.0, "sap", "vrec", "xspa1"), (col(9), 1.0, "sap", "vrec", "xspa2"),
               (col(10), 1.0, "sbp", "vrec", "xspb1"), (col(11), 1.0, "sbp", "vrec", "xspb2"),
               (col(12), 1.0, "skp", "vrec", "xspk")]
    sources = [(x - 0.5, w, s, dr, role) for x, w, s, dr, role in sources]
    sources.append((driver_left, 10.0, "scp", "vrec", "xspc"))
    d.strips("xp_dummy_left", 0.0, gate_y, 4.0, [(col(1) - 0.5, 1.0, "vrec", "vrec", "dummy")], "vrec", "p",
             ("left",), dummy=True)
    d.strips("xp_bias", 0.0, gate_y, 4.0, [(col(2) - 0.5, 1.0, "pb", "vrec", "xmb3")], "pb", "p", ("left",))
    d.strips("xp_ring", 0.0, gate_y, RING_P_SOURCE_L, ring_sources, "pb", "p", ("left",))
    d.strips("xp", 0.0, gate_y, 4.0, sources, "pb", "p", ("left",))
    d.strips("xp_dummy_right", 0.0, gate_y, 4.0, [(driver_left + 10.9, 1.0, "vrec", "vrec", "dummy")], "vrec",
             "p", ("right",), dummy=True)
    row4 = ["xp", "xp_bias", "xp_ring", "xp_dummy_left", "xp_dummy_right"]
    row4_top = gate_y + 4.0 + SD
    order_c = ["sp1", "sp2", "sp3", "sp4", "sp5", "sap", "sbp", "skp", "scp", "vrec", "pb"]
    tracks_c, spans_c, top_c = packed_channel(
        d, ch_c_y, order_c, terminals(d, row3 + row3_dummies, "up"),
        terminals(d, row4, "down") + pads(d, ["xp", "xp_bias", "xp_ring"]), spine_x, above={"pb": "vrec"})
    assert top_c <= ch_c_y + 0.5 + (c_rows - 1) * TRACK_PITCH + 0.15

    # well tie above the pmos sources, then the vrec channel
    ch_d_y = row4_top + 0.3
    tie_y = ch_d_y + 0.5 + TRACK_PITCH + 0.3
    tie_left, tie_right = col(1) - 0.5, driver_left + 11.9
    d.rect("tap", tie_left, tie_y, tie_right, tie_y + 0.41)
    d.rect("nsdm", tie_left - 0.125, tie_y - 0.125, tie_right + 0.125, tie_y + 0.535)
    d.row_contact(tie_left, tie_right, tie_y + 0.12, tie_y + 0.29, "vrec", "down", "tie_b")
    d.implant("p", d.diffs["p"][p_before:])
    d.well(d.diffs["p"][p_before:] + [(tie_left, tie_y, tie_right, tie_y + 0.41)])
    tracks_d, spans_d = d.channel(ch_d_y, ["vrec"], terminals(d, ["xp", "xp_bias", "xp_ring"], "up"),
                                  pins_of(d, ["tie_b"], "down"))

    # tracks and spines
    channels = [(tracks0, spans0), (tracks_a, spans_a), (tracks_b, spans_b), (tracks_c, spans_c),
                (tracks_d, spans_d)]
    tracks_and_spines(d, channels, SPINES, x_rows - 0.6)

    # ports on met2
    devices.label_tracks(d, [("vss", tracks0), ("ib", tracks_a), ("clk", tracks_b), ("vrec", tracks_d)])
    return d


if __name__ == "__main__":
    devices.main(draw)
