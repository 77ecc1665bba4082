"""Eye width and height of a differential waveform, from the samples of a known bit grid.

The eye is folded on the unit interval: each sample's phase is (t - t0) mod UI. A bit's value is the
sign the waveform should have in the bit (from the bits sent, already aligned to the waveform by
the caller through the bit times). For each phase bin the eye opening is the lowest level of the
bits sent as 1 less the highest level of the bits sent as 0 (in volts, differential). The eye
height is the greatest opening over the bins; the eye width is the longest run of bins, on the
wrapped phase, whose opening stays above a level (default: zero, the decision threshold), in UI.
"""

import numpy as np


def fold(t, v, t0, ui, bits, bins=64):
    """(phases in UI, lowest 1 level per bin, highest 0 level per bin).

    bits[k] is the bit sent in the interval [t0 + k*UI, t0 + (k+1)*UI). Samples outside those
    intervals are not used. A bin that holds no sample of either value raises ValueError.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("an eye needs matching time and value arrays")
    if ui <= 0 or bins < 4:
        raise ValueError("an eye needs a positive UI and four or more bins")
    index = np.floor((t - t0) / ui).astype(int)
    inside = (index >= 0) & (index < len(bits))
    if not inside.any():
        raise ValueError("no sample falls within the bits given")
    sent = np.asarray(bits, int)[index[inside]]
    phase = ((t[inside] - t0) / ui) % 1.0
    which = np.minimum((phase * bins).astype(int), bins - 1)
    values = v[inside]
    low1, high0 = np.full(bins, np.inf), np.full(bins, -np.inf)
    np.minimum.at(low1, which[sent == 1], values[sent == 1])
    np.maximum.at(high0, which[sent == 0], values[sent == 0])
    if not (np.isfinite(low1).all() and np.isfinite(high0).all()):
        raise ValueError("some phase of the eye holds no sample of a 1 or of a 0: the run is too short or too coarse")
    return (np.arange(bins) + 0.5) / bins, low1, high0


def eye(t, v, t0, ui, bits, bins=64, level=0.0):
    """(width in UI, height in V, centre phase in UI) of the folded eye.

    The width is the longest wrapped run of bins where every 1 lies above +level and every 0 below
    -level (level >= 0, volts); the centre is the middle of that run.
    """
    phases, low1, high0 = fold(t, v, t0, ui, bits, bins)
    opening = low1 - high0
    height = float(max(opening.max(), 0.0))
    good = (low1 > level) & (high0 < -level)
    if good.all():
        return 1.0, height, float(phases[int(np.argmax(opening))])
    # Longest run of good bins on the circle: start from a bad bin so that runs don't wrap.
    start = int(np.argmin(good))
    best, run, best_end = 0, 0, start
    for step in range(1, bins + 1):
        k = (start + step) % bins
        run = run + 1 if good[k] else 0
        if run > best:
            best, best_end = run, k
    centre = ((best_end - (best - 1) / 2.0) % bins + 0.5) / bins if best else float(phases[int(np.argmax(opening))])
    return best / bins, height, float(centre)
