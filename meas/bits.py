"""Bit decisions from waveforms, and error counts against the bits sent."""

import numpy as np


def sample(t, v, times):
    """v(t) read at each of `times` by linear interpolation; a time outside the waveform raises ValueError."""
    t, v, times = np.asarray(t, float), np.asarray(v, float), np.atleast_1d(np.asarray(times, float))
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("a waveform needs matching time and value arrays of two or more points")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sampling times {times.min():.4g}..{times.max():.4g} s lie outside the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, v)


def decide(values, threshold=0.0):
    """1 where a sample lies above the threshold, else 0."""
    return [int(value > threshold) for value in np.asarray(values, float)]


def errors_at(received, sent, lag):
    """Errors when received[i] is compared with sent[i + lag] over every i where both exist: (errors, compared)."""
    pairs = [(bit, sent[i + lag]) for i, bit in enumerate(received) if 0 <= i + lag < len(sent)]
    return sum(a != b for a, b in pairs), len(pairs)


def align(received, sent, lags):
    """(lag, errors, compared) of the lag among `lags` with the fewest errors (ties: the earliest lag).

    The polarity is never flipped: an inverted stream counts as errors. A lag that compares fewer
    than half of the received bits is not a candidate, so a short overlap cannot look clean.
    """
    received, sent = list(received), list(sent)
    if not received:
        raise ValueError("no bits were received")
    best = None
    for lag in lags:
        errors, compared = errors_at(received, sent, lag)
        if compared * 2 < len(received):
            continue
        if best is None or errors < best[1]:
            best = (lag, errors, compared)
    if best is None:
        raise ValueError("no lag compares half of the received bits with those sent")
    return best
