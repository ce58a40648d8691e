"""Figures of the Solflip benches, computed from the waveforms that the decks write.

Run as `python3 -m solflip.measure BENCH [folder]`; the folder defaults to $SIGNOFF_DIR. Figures are printed
as "name = number". A missing, empty or garbled waveform stops with a non-zero exit and no figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import waveforms
from .waveforms import WaveformError

# Switch pairs that close together: s0 alone, then (ka, kb) of each capacitor in each polarity.
PAIRS = [(0,)] + [(index, index + 1) for index in range(1, 17, 2)]
SHARE_P = [(1, 2), (5, 6), (9, 10), (13, 14)]
RETURN_P = [(15, 16), (11, 12), (7, 8), (3, 4)]
SHARE_N = [(3, 4), (7, 8), (11, 12), (15, 16)]
RETURN_N = [(13, 14), (9, 10), (5, 6), (1, 2)]
WINDOW_S = 2e-3
# Switching edges couple spikes of tens of uA into the pass devices for a nanosecond or so, so both rules
# use charge or an average rather than a single sample.
HELD_OFF_C = 0.1e-9
MIN_CLOCK_CYCLES = 500
# The ro bench ramps its supplies over the first 10 us, while the sequencer would still be in reset.
RO_SETTLED_S = 20e-6
WINDOW_CLOCK_CYCLES = 100
C_PEH = 100e-9
ONSET_A = 1e-6
ONSET_AVERAGE_S = 10e-6
# The sense currents into C_L ring point to point under the trapezoidal rule, so reverse charge is netted
# over bins of a few time steps before its negative part is taken.
REVERSE_BIN_S = 10e-6


def expected_sequence(p_was_high, sshc=True):
    share, back = (SHARE_P, RETURN_P) if p_was_high else (SHARE_N, RETURN_N)
    return (share + [(0,)] + back) if sshc else [(0,)]


def on_intervals(time, level, threshold):
    """(start, end) of each stretch where level is above threshold; a stretch open at an end is closed there."""
    rises = waveforms.crossings(time, level, threshold, +1)
    falls = waveforms.crossings(time, level, threshold, -1)
    if level[0] > threshold:
        rises = [float(time[0])] + rises
    if level[-1] > threshold:
        falls = falls + [float(time[-1])]
    return list(zip(rises, falls))


def switch_groups(time, switches, threshold, tolerance):
    """Closed stretches of the switches, merged into groups that close together: [(start, end, pairs)]."""
    events = sorted((start, end, index) for index, level in switches.items()
                    for start, end in on_intervals(time, level, threshold))
    groups = []
    for start, end, index in events:
        if groups and abs(start - groups[-1][0]) <= tolerance and abs(end - groups[-1][1]) <= tolerance:
            groups[-1][2].add(index)
        else:
            groups.append([start, end, {index}])
    return [(start, end, tuple(sorted(members))) for start, end, members in groups]


def overlaps(time, switches, threshold):
    """Separate stretches of time in which switches of two different pairs conduct together."""
    pair_of = {index: number for number, pair in enumerate(PAIRS) for index in pair}
    closed = np.zeros((len(PAIRS), len(time)), dtype=bool)
    for index, level in switches.items():
        closed[pair_of[index]] |= level > threshold
    together = closed.sum(axis=0) > 1
    return int(np.count_nonzero(together[1:] & ~together[:-1]) + together[0])


def sustained_onset(time, current, start):
    """First instant after start where the current, averaged over the next ONSET_AVERAGE_S, exceeds ONSET_A."""
    for instant in waveforms.crossings(time, current, ONSET_A, +1, start):
        if instant + ONSET_AVERAGE_S > time[-1]:
            break
        if waveforms.integral(time, current, instant, instant + ONSET_AVERAGE_S) > ONSET_A * ONSET_AVERAGE_S:
            return [instant]
    return []


def flip_efficiency(before, after, motional_charge, c_peh=C_PEH):
    """|V_after|/|V_before| in percent, as measured and with the motional charge that flowed into p during
    the flip taken off V_after as if it had all stayed on C_peh (the switch network alone)."""
    net = after - motional_charge / c_peh
    return 100 * abs(after) / abs(before), 100 * abs(net) / abs(before)


def idle_triggers(flips, conducting):
    """Flips that no conduction preceded: a flip counts when no interval of conducting (either diode's cond)
    overlaps the time since the end of the previous flip, or since the start of the run for the first."""
    count, since = 0, float("-inf")
    for start, end in flips:
        if not any(rise < start and fall > since for rise, fall in conducting):
            count += 1
        since = end
    return count


def _zero_crossing(t, motional):
    """The falling zero crossing of the motional current that ends the p-side conduction."""
    falling = waveforms.crossings(t, motional, 0.0, -1)
    if not falling:
        raise WaveformError("the motional current never crosses zero falling")
    return falling[0]


def _flip(data, vdd, zero, figures):
    """Figures of the first flip after the crossing: efficiency, timing and sequence. Returns the flip's
    (start, end, V_before), or None where there is no flip."""
    t = data["time"]
    v_pn = data["v(p)"] - data["v(n)"]
    threshold = vdd / 2
    switches = {index: data[f"v(xcore.sw{index})"] for index in range(17)}
    current_p, current_n = data["i_adp"], data["i_adn"]
    motional = data["i(vmotional)"]

    figures["overlaps"] = overlaps(t, switches, threshold)
    cycles, median, short, partial = clock_runts(t, data["v(clk)"], vdd, WINDOW_CLOCK_CYCLES)
    figures["clock_runts"] = short + partial

    flips = on_intervals(t, data["v(xcore.hold_sw)"], threshold)
    figures["flips"] = len(flips)
    conducting = on_intervals(t, data["v(cond_p)"], threshold) + on_intervals(t, data["v(cond_n)"], threshold)
    figures["idle_triggers"] = idle_triggers(flips, conducting)
    if not flips:
        figures["sequence_ok"] = 0
        return None
    start, end = flips[0]
    before, after = waveforms.value_at(t, v_pn, start), waveforms.value_at(t, v_pn, end)
    figures["v_before_v"], figures["v_after_v"] = before, after
    figures["flip_eff_pct"], figures["flip_eff_net_pct"] = flip_efficiency(
        before, after, waveforms.integral(t, motional, start, end))
    figures["trigger_lag_us"] = (start - zero) * 1e6
    figures["vrec_flip_v"] = waveforms.value_at(t, data["v(vrec)"], start)

    # sequence, with the pass devices held off
    clock = waveforms.crossings(t, data["v(clk)"], threshold, +1, start - 100e-6, end)
    period = float(np.median(np.diff(clock))) if len(clock) > 2 else float("nan")
    groups = switch_groups(t, switches, threshold, tolerance=period / 8 if period == period else 1e-6)
    inside = [group for group in groups if group[0] >= start and group[1] <= end]
    outside = [group for group in groups if group not in inside]
    wanted = expected_sequence(before > 0)
    timing_ok = len(inside) == len(wanted) and all(
        2.5 * period <= group_end - group_start <= 3.5 * period for group_start, group_end, _ in inside) and all(
        3.5 * period <= later[0] - earlier[0] <= 4.5 * period for earlier, later in zip(inside, inside[1:]))
    held_off = all(waveforms.integral(t, current, start, end) < HELD_OFF_C for current in (current_p, current_n))
    in_order = [members for _, _, members in inside] == wanted
    figures["clock_khz"] = 1e-3 / period if period == period else 0.0
    figures["sequence_ok"] = int(in_order and timing_ok and held_off and not outside)
    figures["held_off"] = int(held_off)
    return start, end, before


def _reverse_charge(data, zero, until, figures):
    """Each diode's reverse charge from the crossing on, and the larger of the two."""
    t = data["time"]
    reverse = {"adp": waveforms.negative_charge_binned(t, data["i_adp"], zero, until, REVERSE_BIN_S) * 1e9,
               "adn": waveforms.negative_charge_binned(t, data["i_adn"], zero, until, REVERSE_BIN_S) * 1e9}
    figures["q_rev_p_nc"], figures["q_rev_n_nc"] = reverse["adp"], reverse["adn"]
    figures["q_rev_nc"] = waveforms.worst(reverse)[1]


def window(data, vdd):
    """Figures of one flip at a zero crossing; see doc/benches.rst for each rule."""
    t = data["time"]
    zero = _zero_crossing(t, data["i(vmotional)"])
    if zero + WINDOW_S > t[-1]:
        raise WaveformError(f"the run ends {t[-1] - zero:g} s after the zero crossing, short of {WINDOW_S:g} s")

    figures = {"q_cl_nc": waveforms.integral(t, data["i(vcl)"], zero, zero + WINDOW_S) * 1e9,
               "q_reg_nc": waveforms.integral(t, data["i_reg"], float(t[0]), float(t[-1])) * 1e9}
    _reverse_charge(data, zero, zero + WINDOW_S, figures)
    flip = _flip(data, vdd, zero, figures)
    if flip is None:
        figures["works"] = 0
        return figures
    start, end, before = flip

    # conduction through the other diode after the flip
    other = data["i_adn"] if before > 0 else data["i_adp"]
    onset = sustained_onset(t, other, end)
    reversed_polarity = figures["v_after_v"] * before < 0
    if onset:
        figures["onset_ms"] = (onset[0] - zero) * 1e3
        figures["vrec_onset_v"] = waveforms.value_at(t, data["v(vrec)"], onset[0])
    net = waveforms.integral(t, data["i(vcl)"], zero, float(t[-1])) * 1e9
    figures["q_window_nc"] = net
    figures["works"] = int(figures["flips"] == 1 and figures["sequence_ok"] == 1 and reversed_polarity and bool(onset)
                           and net > 0)
    return figures


def flip_alone(data, vdd):
    """Figures of one flip on a run that stops shortly after it: the flip's own figures, and reverse charge
    from the crossing to the run's end. A flip still running at the end gives no efficiency."""
    t = data["time"]
    zero = _zero_crossing(t, data["i(vmotional)"])
    figures = {}
    _reverse_charge(data, zero, float(t[-1]), figures)
    figures["run_after_zero_us"] = (float(t[-1]) - zero) * 1e6
    flip = _flip(data, vdd, zero, figures)
    if flip is None:
        return figures
    start, end, _ = flip
    if end >= float(t[-1]):
        raise WaveformError(f"the flip from {start * 1e6:.1f} us is still running when the run ends")
    figures["run_after_flip_us"] = (float(t[-1]) - end) * 1e6
    return figures


def idle_start(data, vdd):
    """Figures of a start from the open-circuit state: the first flip, and the conduction that it brings."""
    t = data["time"]
    v_pn = data["v(p)"] - data["v(n)"]
    threshold = vdd / 2
    flips = on_intervals(t, data["v(xcore.hold_sw)"], threshold)
    figures = {"flips": len(flips)}
    cycles, median, short, partial = clock_runts(t, data["v(clk)"], vdd, WINDOW_CLOCK_CYCLES)
    figures["clock_runts"] = short + partial
    if not flips:
        figures["works"] = 0
        return figures
    first_start, first_end = flips[0]
    figures["first_flip_ms"] = first_start * 1e3
    before = waveforms.value_at(t, v_pn, first_start)
    after = waveforms.value_at(t, v_pn, first_end)
    figures["v_before_v"], figures["v_after_v"] = before, after
    figures["flip_eff_pct"] = 100 * abs(after) / abs(before)
    peak = t[:np.searchsorted(t, first_start)]
    if len(peak):
        extreme = np.argmax(np.abs(v_pn[:len(peak)]))
        figures["flip_after_peak_us"] = (first_start - t[extreme]) * 1e6

    other = data["i_adn"] if before > 0 else data["i_adp"]
    onset = sustained_onset(t, other, first_end)
    later = [flip for flip in flips[1:] if not onset or flip[0] < onset[0]]
    figures["flips_before_onset"] = 1 + len(later)
    if onset:
        figures["onset_ms"] = onset[0] * 1e3
        figures["q_cl_nc"] = waveforms.integral(t, data["i(vcl)"], onset[0], float(t[-1])) * 1e9
    figures["works"] = int(after * before < 0 and bool(onset) and not later and figures.get("q_cl_nc", 0) > 0)
    return figures


def clock_runts(time, level, vdd, min_cycles=MIN_CLOCK_CYCLES):
    """Count the runts of a clock: phases between successive crossings of vdd/2 shorter than a quarter of
    the median phase, and excursions that leave a quarter of the swing from one rail and come back to it
    without reaching three quarters. Returns (cycles, median period, short phases, partial pulses)."""
    rising = waveforms.crossings(time, level, vdd / 2, +1)
    if len(rising) < min_cycles + 1:
        raise WaveformError(f"{max(len(rising) - 1, 0)} clock cycles, fewer than {min_cycles}")
    median = float(np.median(np.diff(rising)))
    phases = np.diff(waveforms.crossings(time, level, vdd / 2))
    short = int(np.count_nonzero(phases < float(np.median(phases)) / 4))

    low, high = 0.25 * vdd, 0.75 * vdd
    partial, rail, away = 0, None, False
    for value in level:
        here = "low" if value <= low else ("high" if value >= high else None)
        if here is None:
            away = rail is not None
        else:
            partial += int(away and here == rail)
            rail, away = here, False
    return len(rising) - 1, median, short, partial


def ro(data, vdd):
    """Clock at the sequencer's input once the supplies are up: frequency from the median period, and its
    runts."""
    settled = data["time"] >= RO_SETTLED_S
    cycles, median, short, partial = clock_runts(data["time"][settled], data["v(clkb)"][settled], vdd)
    return {"cycles": cycles, "f_median_khz": 1e-3 / median, "short_phases": short, "partial_pulses": partial,
            "runts": short + partial}


WINDOW_COLUMNS = ["v(p)", "v(n)", "v(vrec)", "i(vcl)", "i(vmotional)", "i_adp", "i_adn", "i_reg", "v(xcore.hold_sw)",
                  "v(clk)", "v(cond_p)", "v(cond_n)"] + [f"v(xcore.sw{index})" for index in range(17)]


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m solflip.measure {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except (WaveformError, KeyError, ValueError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise WaveformError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    return float(value)


def _window(folder):
    return window(waveforms.read(folder / "window.txt", WINDOW_COLUMNS), _vdd())


def _ro(folder):
    return ro(waveforms.read(folder / "ro.txt", ["v(clkb)"]), _vdd())


START_COLUMNS = ["v(p)", "v(n)", "v(vrec)", "i(vcl)", "i_adp", "i_adn", "v(xcore.hold_sw)", "v(clk)"]


def _start(folder):
    return idle_start(waveforms.read(folder / "start.txt", START_COLUMNS), _vdd())


BENCHES = {"window": _window, "ro": _ro, "start": _start}

if __name__ == "__main__":
    sys.exit(main(sys.argv))
