#!/usr/bin/env python3
"""Datasheet plots from sign-off run folders: the flip waveform of a window run, quiescent power over corners,
and the regulator's draw against a forced vrec."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from solflip import measure, waveforms  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def flip(run, output):
    data = waveforms.read(run / "window.txt", measure.WINDOW_COLUMNS)
    time = data["time"]
    zero = waveforms.crossings(time, data["i(vmotional)"], 0.0, -1)[0]
    shown = (time > zero - 0.2e-3) & (time < zero + 0.8e-3)
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    milliseconds = (time[shown] - zero) * 1e3
    top.plot(milliseconds, data["v(p)"][shown], label="p")
    top.plot(milliseconds, data["v(n)"][shown], label="n")
    top.plot(milliseconds, (data["v(p)"] - data["v(n)"])[shown], label="p - n", color="black", linewidth=1)
    for start, end in measure.on_intervals(time, data["v(xcore.hold_sw)"], data["v(vrec)"][0] / 2):
        top.axvspan((start - zero) * 1e3, (end - zero) * 1e3, color="grey", alpha=0.15)
    top.set_ylabel("V")
    top.legend(loc="lower left", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title("Flip at a zero crossing (grey: hold)")
    bottom.plot(milliseconds, data["i(vmotional)"][shown] * 1e6, color="tab:green")
    bottom.set_ylabel("i_motional (uA)")
    bottom.set_xlabel("time from the zero crossing (ms)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def quiescent(folder, output):
    values = []
    for corner in CORNERS:
        log = folder / "spec" / "quiescent" / corner / "run.log"
        found = re.search(r"^p_uw = (\S+)$", log.read_text(), re.M) if log.exists() else None
        if not found:
            raise SystemExit(f"plots: no p_uw in {log}")
        values.append(float(found.group(1)))
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    axis.bar(CORNERS, values, color="tab:blue")
    axis.axhline(1.0, color="tab:red", linestyle="--", linewidth=1, label="1 uW")
    for index, value in enumerate(values):
        axis.text(index, value, f"{value:.3f}", ha="center", va="bottom", fontsize=8)
    axis.set_ylabel("quiescent power (uW)")
    axis.set_title("Idle IP, excitation off")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def shunt(folder, output):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(4.6, 3.2), dpi=110)
    # the regulation rows run mismatch samples only, so every sample's curve is drawn
    for colour, corner in zip(["tab:blue", "tab:orange", "tab:green"], CORNERS):
        curves = sorted((folder / "spec" / "regulator").glob(f"{corner}_sample_*/shunt.txt"))
        if not curves:
            raise SystemExit(f"plots: no regulator curves at {corner} under {folder}")
        for index, curve in enumerate(curves):
            data = waveforms.read(curve, ["v(vrec)", "i(vdut)"])
            axis.semilogy(data["v(vrec)"], data["i(vdut)"] * 1e6, color=colour, linewidth=0.6, alpha=0.6,
                          label=f"{corner}, {len(curves)} samples" if index == 0 else None)
    axis.axvline(1.5, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("vrec (V), vref = 0.75 V")
    axis.set_ylabel("regulator current (uA)")
    axis.set_title("Shunt regulator, divider and OTA included")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


PLOTS = {"flip": flip, "quiescent": quiescent, "shunt": shunt}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder", type=Path, help="window run folder, or the sign-off output folder")
    parser.add_argument("output", type=Path)
    options = parser.parse_args()
    PLOTS[options.plot](options.folder, options.output)


if __name__ == "__main__":
    main()
