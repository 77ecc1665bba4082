"""Eye width and height of a differential waveform, from the samples of a known bit grid, and the
grid itself (locate).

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


def locate(t, v, sent, ui, start, stop, lags=range(48), steps=32, least_bits=64):
    """(t0, width, height, centre) of a waveform carrying `sent`: its bit grid and the eye on it.

    Every grid t0 = (lag + s/steps) x UI is tried: the bits in [start, stop] are read at the middle
    of their intervals and counted against those sent. Among the grids with the fewest errors the
    one whose folded eye is widest (then tallest) is kept, which is the grid whose interval edges
    lie on the crossings: a grid off the centre labels the part of each interval past its edge with
    the neighbouring bit and reads the eye narrower than it is.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    found = []
    for lag in lags:
        for step in range(steps):
            t0 = (lag + step / steps) * ui
            first, last = int(np.ceil((start - t0) / ui)), int(np.floor((stop - t0) / ui)) - 1
            if last - first < least_bits or first < 0 or last >= len(sent):
                continue
            middles = t0 + (np.arange(first, last) + 0.5) * ui
            if middles[0] < t[0] or middles[-1] > t[-1]:
                continue
            got = np.interp(middles, t, v) > 0.0
            found.append((int(np.sum(got != np.asarray(sent[first:last], bool))), t0, first, last))
    if not found:
        raise ValueError("the waveform is too short for a bit grid of the bits sent")
    fewest = min(f[0] for f in found)
    best = None
    for wrong, t0, first, last in found:
        if wrong != fewest:
            continue
        # fold a uniform resampling (UI/128), so that every phase bin holds samples of every bit
        grid = np.arange(t0 + first * ui, t0 + last * ui, ui / 128)
        width, height, centre = eye(grid, np.interp(grid, t, v), t0, ui, sent, bins=64)
        if best is None or (width, height) > (best[1], best[2]):
            best = (t0, width, height, centre)
    return best


def widest(eyes):
    """The key of the widest eye in {key: (width, height, ...)}, the taller one where widths tie
    (and the smaller key where both do)."""
    if not eyes:
        raise ValueError("no eyes to choose from")
    return max(sorted(eyes), key=lambda k: (eyes[k][0], eyes[k][1]))
