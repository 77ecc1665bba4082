"""Energy per bit from supply currents."""

import numpy as np


def average(t, i, start, stop):
    """The time average of i(t) over [start, stop] by the trapezoid rule; the window must lie inside the run."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t.shape != i.shape or t.size < 2:
        raise ValueError("a current needs matching time and value arrays")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"the window {start:.4g}..{stop:.4g} s is not inside the run {t[0]:.4g}..{t[-1]:.4g} s")
    inner = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inner], [stop]])
    ii = np.concatenate([[np.interp(start, t, i)], i[inner], [np.interp(stop, t, i)]])
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2.0 / (stop - start))


def pj_per_bit(supplies, rate):
    """Energy per bit in pJ from [(volts, mean amps drawn), ...] at `rate` bit/s.

    A supply's current is the current it delivers (positive); a negative one means the sign of the
    measured branch current was not turned, and raises ValueError.
    """
    if rate <= 0:
        raise ValueError("the bit rate must be positive")
    total = 0.0
    for volts, amps in supplies:
        if volts <= 0 or amps < 0:
            raise ValueError(f"a supply of {volts} V delivering {amps} A: give volts > 0 and the delivered current >= 0")
        total += volts * amps
    return total / rate * 1e12
