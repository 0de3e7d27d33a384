import numpy as np

from .waves import WaveError


def bits(v, threshold):
    return np.where(np.asarray(v) > threshold, 1.0, -1.0)


def decide(t, out_i, out_q, threshold, first, period, count, tones, guard=0.1, points=256):
    """Pick, for each symbol, the tone whose complex exponential best matches the I/Q bit streams.

    The I stream is taken as the real part and Q as the imaginary part, so a
    positive tone rotates counter-clockwise. A guard fraction at each end of
    the symbol is left out."""
    t = np.asarray(t, dtype=float)
    if not 0 <= guard < 0.5:
        raise WaveError("guard must lie in [0, 0.5)")
    if count < 1 or period <= 0:
        raise WaveError("no symbols to decide")
    if first < t[0] or first + count * period > t[-1]:
        raise WaveError("the symbols run past the record")
    tones = np.asarray(tones, dtype=float)
    if len(set(tones.tolist())) != len(tones):
        raise WaveError("tones repeat")

    decided = []
    for index in range(count):
        start = first + (index + guard) * period
        stop = first + (index + 1 - guard) * period
        times = np.linspace(start, stop, points, endpoint=False)
        z = bits(np.interp(times, t, out_i), threshold) + 1j * bits(np.interp(times, t, out_q), threshold)
        scores = [abs(np.sum(z * np.exp(-2j * np.pi * tone * (times - start)))) for tone in tones]
        decided.append(int(np.argmax(scores)))
    return decided


def errors(decided, sent):
    if len(decided) != len(sent):
        raise WaveError(f"{len(decided)} symbols decided, {len(sent)} sent")
    return sum(1 for a, b in zip(decided, sent) if a != b)
