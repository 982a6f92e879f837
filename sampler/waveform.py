"""Reading ngspice wrdata files and finding edges in them."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or vector that cannot be measured."""


def table(path, names, lines, what):
    """Numeric rows below a header of names, as a 2-D array.

    lines are the text lines after the header; blank ones are skipped. Each
    row must have one finite number for each name, and there must be at
    least two rows (what names them in the message).
    """
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two {what}")
    return np.array(rows)


def load(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of numpy arrays keyed by vector name, with the time
    column under "time".
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first line is not a header starting with 'time'")
    data = table(path, names, lines[1:], "time points")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def vector(waves, name):
    """One vector of a loaded file, or a clear error naming what is there."""
    if name not in waves:
        raise WaveformError(f"no vector {name!r}; have {', '.join(sorted(waves))}")
    return waves[name]


def crossings(time, value, level, direction):
    """Times at which value crosses level, by linear interpolation.

    direction is "rise", "fall" or "both".
    """
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction {direction!r}")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instants):
    """Values at the given instants, which must lie inside the record."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError(
            f"instant outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, value)


def mean_between(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoidal rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((at(time, value, start), value[inside], at(time, value, stop)))
    return np.trapezoid(v, t) / (stop - start)
