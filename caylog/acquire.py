import numpy as np

from .waves import WaveError

# the duty row's window and the tone of the acquisition benches
DUTY_LOW = 0.45
DUTY_HIGH = 0.55
TONE_PERIOD = 1 / 80e3
GOOD_PERIODS = 8


def high_times(t, v, threshold):
    """Intervals in which v lies above threshold (a waveform or a constant), edges interpolated."""
    t = np.asarray(t, dtype=float)
    margin = np.asarray(v, dtype=float) - np.broadcast_to(np.asarray(threshold, dtype=float), t.shape)
    above = margin > 0
    change = np.nonzero(above[:-1] != above[1:])[0]
    edges = t[change] - margin[change] * (t[change + 1] - t[change]) / (margin[change + 1] - margin[change])
    starts = list(edges[~above[change]])
    stops = list(edges[above[change]])
    if above[0]:
        starts.insert(0, t[0])
    if above[-1]:
        stops.append(t[-1])
    return np.array(starts), np.array(stops)


def period_duties(t, v, threshold, start, period=TONE_PERIOD):
    """High fraction of v in each whole period from start to the end of the record."""
    if not period > 0:
        raise WaveError("period must be positive")
    if start < t[0] or start >= t[-1]:
        raise WaveError(f"start {start:.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    count = int(np.floor((t[-1] - start) / period + 1e-9))
    if count < 1:
        raise WaveError("the record holds no whole period after the start")
    rises, falls = high_times(t, v, threshold)
    bounds = start + period * np.arange(count + 1)
    begin, end = bounds[:-1, None], bounds[1:, None]
    overlap = np.clip(np.minimum(falls[None, :], end) - np.maximum(rises[None, :], begin), 0.0, None)
    return overlap.sum(axis=1) / period


def settling_time(t, v, threshold, start, period=TONE_PERIOD, low=DUTY_LOW, high=DUTY_HIGH,
                  good=GOOD_PERIODS):
    """Time from start until the duty of every later whole period lies within [low, high].

    The record must hold at least `good` whole periods after the time found, so a waveform
    that settles only at its very end, or never, raises WaveError."""
    duties = period_duties(t, v, threshold, start, period)
    inside = (duties >= low) & (duties <= high)
    bad = np.nonzero(~inside)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(duties) - first < good:
        raise WaveError(f"only {len(duties) - first} good periods after the last bad one, {good} needed"
                        f" (last duty {duties[-1]:.3f})")
    return first * period, duties


def edge_time(t, v, threshold):
    """The one time at which v crosses threshold, in either direction."""
    rises, falls = high_times(t, v, threshold)
    edges = sorted(set(rises.tolist() + falls.tolist()) - {float(t[0]), float(t[-1])})
    if len(edges) != 1:
        raise WaveError(f"expected one edge, found {len(edges)}")
    return edges[0]


def supply_settled(t, vdd, fraction=0.999):
    """First time the supply reaches its final value (within fraction of it) and stays there."""
    final = vdd[-1]
    if not final > 0.5:
        raise WaveError(f"supply ends at {final:.3g} V")
    below = np.nonzero(vdd < fraction * final)[0]
    if len(below) == 0:
        raise WaveError("the supply never ramps inside the record")
    return float(t[below[-1] + 1])
