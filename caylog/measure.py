import numpy as np

from .waves import WaveError, crossings, window_average


def rssi_line(levels_db, rssi):
    """Least-squares line of the RSSI against the input level in dB.

    Returns the slope in V/dB, the intercept in V and the largest deviation
    from the line, in dB of input."""
    levels = np.asarray(levels_db, dtype=float)
    values = np.asarray(rssi, dtype=float)
    if levels.shape != values.shape or levels.ndim != 1:
        raise WaveError("levels and RSSI values differ in shape")
    if len(levels) < 3:
        raise WaveError("a line fit needs three levels or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise WaveError("a level or RSSI value is not finite")
    if len(set(levels.tolist())) != len(levels):
        raise WaveError("levels repeat")

    slope, intercept = np.polyfit(levels, values, 1)
    if not slope > 0:
        raise WaveError(f"RSSI does not rise with the input (slope {slope:.4g} V/dB)")
    error_db = (values - (slope * levels + intercept)) / slope
    return float(slope), float(intercept), float(np.max(np.abs(error_db)))


def edges(t, v, level, start, stop):
    rising = crossings(t, v, level, 1)
    falling = crossings(t, v, level, -1)
    keep = lambda times: times[(times >= start) & (times <= stop)]
    return keep(rising), keep(falling)


def frequency(t, v, level, start, stop):
    """Mean frequency from the rising edges inside [start, stop]; 0 when fewer than two."""
    rising, _ = edges(t, v, level, start, stop)
    if len(rising) < 2:
        return 0.0
    return float((len(rising) - 1) / (rising[-1] - rising[0]))


def duty_cycle(t, v, level, start, stop):
    """High time over period, averaged over the whole periods between the first and last rising edge."""
    rising, falling = edges(t, v, level, start, stop)
    if len(rising) < 2:
        raise WaveError("fewer than two rising edges, so no whole period")
    first, last = rising[0], rising[-1]
    inside = falling[(falling > first) & (falling < last)]
    if len(inside) != len(rising) - 1:
        raise WaveError(f"{len(rising) - 1} periods but {len(inside)} falling edges inside them")
    high = np.sum(inside - rising[:-1])
    return float(high / (last - first))


def uniform(t, start, stop, points=20000):
    if not stop > start:
        raise WaveError(f"empty window {start}..{stop}")
    return np.linspace(start, stop, points)


def period_slope(t, drive, charge, start, stop):
    """Duty of drive and mean slope of charge over the whole periods of drive inside [start, stop].

    Both ends of the span are rising edges of drive, so a ripple at the drive's frequency cancels."""
    rising, _ = edges(t, drive, 0.0, start, stop)
    duty = duty_cycle(t, drive, 0.0, start, stop)
    first, last = rising[0], rising[-1]
    return duty, float((np.interp(last, t, charge) - np.interp(first, t, charge)) / (last - first))


def implied_duty(t, drive, charge, first, second):
    """Duty of drive at which the integrator's charge stands still.

    charge is the integrator's state (the differential cap voltage, or its charge), so its mean slope over
    whole periods is the mean integrator current. The two windows hold the same tone with different input
    offsets, so their duties and slopes give the current's slope against duty, whatever the integrator's
    own lag. Returns the settled duty and the first window's duty."""
    duty, slope = period_slope(t, drive, charge, *first)
    other_duty, other_slope = period_slope(t, drive, charge, *second)
    if abs(other_duty - duty) < 0.01:
        raise WaveError("the two windows do not differ in duty")
    gain = (other_slope - slope) / (other_duty - duty)
    if gain == 0:
        raise WaveError("the integrator current does not follow the duty")
    return float(np.clip(duty - slope / gain, 0.0, 1.0)), duty


def in_phase(t, first, second, first_level, second_level, start, stop):
    """True when the two waveforms sit on the same side of their levels for most of [start, stop]."""
    grid = uniform(t, start, stop)
    agree = (np.interp(grid, t, first) > first_level) == (np.interp(grid, t, second) > second_level)
    return bool(agree.mean() > 0.5)


def worst(values, centre):
    """The value farthest from centre; the first of equals."""
    values = list(values)
    if not values:
        raise WaveError("nothing to choose from")
    if not all(np.isfinite(values)):
        raise WaveError("a value is not finite")
    return max(values, key=lambda value: abs(value - centre))
