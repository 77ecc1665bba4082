"""The margin latch's bathtub and its opening at an estimated 1e-12 (dual-Dirac), as the model
program's bench job takes it (timing_margin_ui):

    the error-free run of offsets lo..hi around offset 0 at threshold 0, its deterministic edges half
    a code beyond (left = lo - 1/2, right = hi + 1/2), converted to ps by the margin interpolator's
    table at the trained margin code; opening = right - left - alpha x RJ, alpha = 14.07.

The fitted tails are BER(x) = Q((x - left) / RJ) + Q((right - x) / RJ), the transition density taken
as 1, so that each tail crosses 1e-12 alpha/2 x RJ inside its edge.

A scan is the firmware's CSV: offset_codes,threshold_code,errors,bits.
"""

import csv
import math

ALPHA_1E12 = 14.07  # dual-Dirac: 2 x Q^-1(1e-12) = 2 x 7.034
HEADER = ["offset_codes", "threshold_code", "errors", "bits"]
PERIOD_PS = 125.0  # the interpolators' table spans one 8 GHz period


def read_scan(path):
    """[(offset, threshold, errors, bits)] of a scan CSV. OSError when it is missing; ValueError when
    the header is not the firmware's, a field is not a whole number, a count is negative, errors
    exceed bits, bits are 0, a point is repeated or there is no point."""
    rows, seen = [], set()
    with open(path, newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != HEADER:
            raise ValueError(f"{path}: header {header}, not {','.join(HEADER)}")
        for n, row in enumerate(reader, start=2):
            if len(row) != 4:
                raise ValueError(f"{path}:{n}: {len(row)} fields, not 4")
            try:
                o, t, e, b = (int(x) for x in row)
            except ValueError:
                raise ValueError(f"{path}:{n}: {row} is not four whole numbers") from None
            if e < 0 or b <= 0 or e > b:
                raise ValueError(f"{path}:{n}: {e} errors in {b} bits")
            if (o, t) in seen:
                raise ValueError(f"{path}:{n}: offset {o}, threshold {t} given twice")
            seen.add((o, t))
            rows.append((o, t, e, b))
    if not rows:
        raise ValueError(f"{path} holds no points")
    return rows


def phase_of(table, code):
    """The interpolator's crossing (ps) at a real code, linear between the table's codes and
    extended by whole periods beyond 0..63 (the model's phase_of)."""
    if len(table) != 64:
        raise ValueError(f"an interpolator table holds 64 phases, not {len(table)}")
    c = math.floor(code)
    q, r = divmod(c, 64)
    f = code - c
    p0 = table[r] + PERIOD_PS * q
    p1 = table[0] + PERIOD_PS * (q + 1) if r == 63 else table[r + 1] + PERIOD_PS * q
    return p0 + f * (p1 - p0)


def offset_ps(table, code_margin, offset):
    """The phase of margin offset `offset` (codes, real) from the trained margin code, ps."""
    return phase_of(table, code_margin + offset) - phase_of(table, code_margin)


def opening(rows, table, code_margin, rj_ps, ui_ps, alpha=ALPHA_1E12):
    """The bathtub's dual-Dirac figures: dict of lo, hi (the error-free offsets around 0), left_ps,
    right_ps (the deterministic edges from the trained code's phase), width_ps, opening_ui,
    at_end (the run reached the scan's end: a lower bound). Offset 0 with errors gives no edges
    and opening_ui = -alpha x RJ / UI, as the model prints. ValueError when the scan holds more
    than one threshold or no offset 0, or RJ or the UI is not positive."""
    if not rj_ps > 0 or not ui_ps > 0:
        raise ValueError(f"RJ {rj_ps} ps and UI {ui_ps} ps must be positive")
    thresholds = {t for _, t, _, _ in rows}
    if len(thresholds) != 1:
        raise ValueError(f"a bathtub is at one threshold, this scan at {sorted(thresholds)}")
    errors = {o: e for o, _, e, _ in rows}
    if 0 not in errors:
        raise ValueError("the bathtub holds no offset 0")
    if errors[0] > 0:
        return {"lo": None, "hi": None, "left_ps": None, "right_ps": None, "width_ps": 0.0,
                "opening_ui": -alpha * rj_ps / ui_ps, "at_end": False}
    lo = hi = 0
    while errors.get(hi + 1) == 0:
        hi += 1
    while errors.get(lo - 1) == 0:
        lo -= 1
    left = offset_ps(table, code_margin, lo - 0.5)
    right = offset_ps(table, code_margin, hi + 0.5)
    return {"lo": lo, "hi": hi, "left_ps": left, "right_ps": right, "width_ps": right - left,
            "opening_ui": (right - left - alpha * rj_ps) / ui_ps,
            "at_end": hi + 1 not in errors or lo - 1 not in errors}


def q_tail(z):
    """Q(z): the normal distribution's upper tail."""
    return 0.5 * math.erfc(z / math.sqrt(2.0))


def ber_fit(x_ps, left_ps, right_ps, rj_ps):
    """The dual-Dirac bathtub at x (ps from the trained code's phase), both tails."""
    return q_tail((x_ps - left_ps) / rj_ps) + q_tail((right_ps - x_ps) / rj_ps)
