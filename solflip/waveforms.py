"""Waveform files written by ngspice's wrdata, and the few operations that the figures are built from."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, empty or not what the bench should have written."""


def read(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: one header line of names, then rows.

    Returns {name: array}, the first column under "time" (or its own name). Every name in required must be
    present, every row must have the header's width, and every value must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: {max(len(lines) - 1, 0)} rows, too few to measure")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: a value is not a number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        widths = sorted({len(row) for row in lines[1:]})
        raise WaveformError(f"{path}: rows of {widths} values under a header of {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: a value is not finite")
    data = {name: rows[:, index] for index, name in enumerate(names)}
    data.setdefault("time", rows[:, 0])
    if np.any(np.diff(data["time"]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    missing = [name for name in required if name.lower() not in data]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    return data


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, signal))


def crossings(time, signal, level=0.0, direction=0, start=None, stop=None):
    """Interpolated instants where signal crosses level; direction +1 rising, -1 falling, 0 either."""
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if direction and rising != (direction > 0):
            continue
        t0, t1, y0, y1 = time[index], time[index + 1], signal[index] - level, signal[index + 1] - level
        instant = t0 if y1 == y0 else t0 + (t1 - t0) * (-y0) / (y1 - y0)
        if (start is None or instant >= start) and (stop is None or instant <= stop):
            found.append(float(instant))
    return found


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, with the ends interpolated."""
    if stop < start:
        raise WaveformError(f"integral from {start:g} s back to {stop:g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise WaveformError(f"integral from {start:g} to {stop:g} s reaches outside the run ({time[0]:g} to {time[-1]:g} s)")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def negative_charge_binned(time, signal, start, stop, width):
    """Reverse charge counted bin by bin: the net charge of each bin of `width` seconds, negative bins only,
    as a positive number. Point-to-point ringing nets out inside a bin, where the negative part of the
    samples would rectify it."""
    if width <= 0:
        raise WaveformError(f"bin width {width:g} s")
    edges = np.arange(start, stop, width)
    edges = np.append(edges, stop) if edges[-1] < stop else edges
    charges = [integral(time, signal, low, high) for low, high in zip(edges, edges[1:])]
    return -float(sum(charge for charge in charges if charge < 0))


def worst(figures, larger_is_worse=True):
    """The worst of named figures, as (name, value). An empty or non-numeric set is an error."""
    if not figures:
        raise WaveformError("no figures to pick the worst of")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise WaveformError(f"figure {name} is {value!r}, not a number")
    pick = max if larger_is_worse else min
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]
