import math

import numpy as np


class WaveError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows)
    table = {name: data[:, header.index(name)] for name in [header[0]] + list(columns)}
    table["scale"] = data[:, 0]
    if np.any(np.diff(table["scale"]) < 0):
        raise WaveError(f"{path}: scale column is not monotonic")
    return table


def window_average(t, v, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        raise WaveError(f"empty window {start}..{stop}")
    if start < t[0] or stop > t[-1]:
        raise WaveError(f"window {start}..{stop} lies outside the record {t[0]}..{t[-1]}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start))


def crossings(t, v, level, direction):
    """Linearly interpolated times at which v crosses level; direction is +1 (rising) or -1."""
    if direction not in (1, -1):
        raise WaveError("direction must be +1 or -1")
    above = v > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])
