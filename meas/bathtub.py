"""The margin latch's bathtub and its opening at an estimated 1e-12 (dual-Dirac), two ways.

opening(): as the model program's bench job prints it (bathtub_edges_ui), and the model bench's
timing margin where no fit is reached:

    the error-free run of offsets lo..hi around offset 0 at threshold 0, its deterministic edges half
    a code beyond (left = lo - 1/2, right = hi + 1/2), converted to ps by the margin interpolator's
    table at the trained margin code; opening = right - left - alpha x RJ, alpha = 14.07.

The fitted tails are BER(x) = Q((x - left) / RJ) + Q((right - x) / RJ), the transition density taken
as 1, so that each tail crosses 1e-12 alpha/2 x RJ inside its edge. That figure is DJ from the last
error-free codes plus an assumed RJ; it fits no counted point.

fit_arms(): the model bench's timing margin (timing_margin_ui). The Q-scale fit fits each arm of a
bathtub counted with RJ on: on the left arm
BER(x) = rho Q((x - mu_l) / sigma_l), on the right arm BER(x) = rho Q((mu_r - x) / sigma_r), rho
the transition density (0.5: beyond a crossing the margin latch reads the neighbouring bit, wrong
only where the data changes). Each counted point of an arm (errors >= 1, BER <= ber_max, short of
the crossing's peak) gives q = Q^-1(BER / rho), a straight line in x; a weighted least-squares line through at least two points
of an arm gives its sigma (the fit's RJ) and mu (its Dirac). The opening at an estimated 1e-12 is
(mu_r - z sigma_r) - (mu_l + z sigma_l), z = alpha / 2 = 7.035 (the project's 14.07, so the same
alpha as the assumed-RJ figure); DJ = UI - (mu_r - mu_l), the dual-Dirac DJ of one crossing.

A scan is the firmware's CSV: offset_codes,threshold_code,errors,bits.
"""

import csv
import math
from statistics import NormalDist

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


def errors_by_offset(rows):
    """{offset: errors} of a scan's rows at one threshold that holds offset 0. ValueError otherwise."""
    thresholds = {t for _, t, _, _ in rows}
    if len(thresholds) != 1:
        raise ValueError(f"a bathtub is at one threshold, this scan at {sorted(thresholds)}")
    errors = {o: e for o, _, e, _ in rows}
    if 0 not in errors:
        raise ValueError("the bathtub holds no offset 0")
    return errors


def opening(rows, table, code_margin, rj_ps, ui_ps, alpha=ALPHA_1E12):
    """The bathtub's dual-Dirac figures: dict of lo, hi (the error-free offsets around 0), left_ps,
    right_ps (the deterministic edges from the trained code's phase), width_ps, opening_ui,
    at_end (the run reached the scan's end: a lower bound). Offset 0 with errors gives no edges
    and opening_ui = -alpha x RJ / UI, as the model prints. ValueError when the scan holds more
    than one threshold or no offset 0, or RJ or the UI is not positive."""
    if not rj_ps > 0 or not ui_ps > 0:
        raise ValueError(f"RJ {rj_ps} ps and UI {ui_ps} ps must be positive")
    errors = errors_by_offset(rows)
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


def q_inv(p):
    """Q^-1(p), 0 < p < 1: the z whose upper normal tail is p."""
    if not 0.0 < p < 1.0:
        raise ValueError(f"Q^-1 of {p}")
    return -NormalDist().inv_cdf(p)


RHO = 0.5        # transition density on the arms
BER_MAX = 0.25   # up to the crossing's centre, rho Q(0): beyond it the points lie in its body, not its tail
MIN_POINTS = 2   # counted points an arm needs for a line


def _line(points):
    """Weighted least squares q = a + b x over [(x, q, w)]; (a, b), or None when the x are one."""
    sw = sum(w for _, _, w in points)
    mx = sum(w * x for x, _, w in points) / sw
    mq = sum(w * q for _, q, w in points) / sw
    sxx = sum(w * (x - mx) ** 2 for x, _, w in points)
    if sxx <= 0.0:
        return None
    b = sum(w * (x - mx) * (q - mq) for x, q, w in points) / sxx
    return mq - b * mx, b


def arm_points(rows, table, code_margin, side, lo, hi, rho=RHO, ber_max=BER_MAX):
    """The counted points of one arm, [(offset, x_ps, errors, bits, q, weight)], walked outward from
    the error-free run lo..hi (side -1 the left arm, +1 the right) toward the crossing, whose peak
    (the point of highest BER before the errors stop or the scan ends) is left out with all beyond
    it: the peak lies in the crossing's body, which the CDR's dither flattens, and beyond it the
    errors are the neighbouring eye's. The walk ends before the first point above ber_max; points
    with no error carry no Q value and are passed over. The weight is
    the inverse of q's binomial variance, bits phi(q)^2 / (p (1 - p)), p = BER / rho."""
    by_offset = {o: (e, b) for o, _, e, b in rows}
    out = []
    o = (lo - 1) if side < 0 else (hi + 1)
    # the arm ends short of the crossing's peak: the highest BER before the errors end or the scan
    # does
    peak, k = o, o
    while k in by_offset and by_offset[k][0] > 0:
        if by_offset[k][0] / by_offset[k][1] > by_offset[peak][0] / by_offset[peak][1]:
            peak = k
        k += side
    while o in by_offset and (o - peak) * side < 0:
        e, b = by_offset[o]
        ber = e / b
        if ber > ber_max:
            break
        if e > 0:
            p = ber / rho
            if p >= 1.0:
                break
            q = q_inv(p)
            phi = math.exp(-0.5 * q * q) / math.sqrt(2.0 * math.pi)
            out.append((o, offset_ps(table, code_margin, o), e, b, q, b * phi * phi / (p * (1.0 - p))))
        o += side
    return out


def fit_arms(rows, table, code_margin, ui_ps, alpha=ALPHA_1E12, rho=RHO, ber_max=BER_MAX, min_points=MIN_POINTS):
    """Both arms of a bathtub counted with RJ on, fitted on the Q scale: dict of fitted (True when
    both arms have a line of the right slope through at least min_points counted points), reason
    (why not), lo, hi (the error-free run around offset 0), points_l, points_r (as arm_points),
    mu_l_ps, sigma_l_ps, mu_r_ps, sigma_r_ps, rj_ps (the mean of the two sigmas), dj_ps
    (UI - (mu_r - mu_l)), left_ps, right_ps (where each arm's line reaches Q = alpha/2), opening_ui.
    ValueError as opening() for a scan of more than one threshold, without offset 0, or a UI that is
    not positive."""
    if not ui_ps > 0:
        raise ValueError(f"UI {ui_ps} ps must be positive")
    if not 0.0 < rho <= 1.0 or not 0.0 < ber_max < rho:
        raise ValueError(f"transition density {rho} and BER bound {ber_max}: 0 < bound < density <= 1")
    errors = errors_by_offset(rows)
    out = {"fitted": False, "reason": "", "lo": None, "hi": None, "points_l": [], "points_r": []}
    if errors[0] > 0:
        out["reason"] = f"offset 0 counts {errors[0]} errors: no opening to fit"
        return out
    lo = hi = 0
    while errors.get(hi + 1) == 0:
        hi += 1
    while errors.get(lo - 1) == 0:
        lo -= 1
    out |= {"lo": lo, "hi": hi}
    z = alpha / 2.0
    for side, tag in ((-1, "l"), (1, "r")):
        pts = arm_points(rows, table, code_margin, side, lo, hi, rho, ber_max)
        out[f"points_{tag}"] = pts
        name = "left" if side < 0 else "right"
        if len(pts) < min_points:
            out["reason"] = (f"the {name} arm holds {len(pts)} counted point(s) between 1 error and BER "
                             f"{ber_max:g}, fewer than {min_points}")
            return out
        line = _line([(x, q, w) for _, x, _, _, q, w in pts])
        # q grows toward the eye's centre: with x on the left arm, against x on the right
        if line is None or line[1] * -side <= 0.0:
            out["reason"] = f"the {name} arm's points give no line of the arm's slope"
            return out
        a, b = line
        out[f"mu_{tag}_ps"] = -a / b
        out[f"sigma_{tag}_ps"] = abs(1.0 / b)
    out["left_ps"] = out["mu_l_ps"] + z * out["sigma_l_ps"]
    out["right_ps"] = out["mu_r_ps"] - z * out["sigma_r_ps"]
    out["rj_ps"] = 0.5 * (out["sigma_l_ps"] + out["sigma_r_ps"])
    out["dj_ps"] = ui_ps - (out["mu_r_ps"] - out["mu_l_ps"])
    out["opening_ui"] = (out["right_ps"] - out["left_ps"]) / ui_ps
    out["fitted"] = True
    return out


def ber_arms(x_ps, fit, rho=RHO):
    """The fitted bathtub at x (ps from the trained code's phase), both arms."""
    return rho * (q_tail((x_ps - fit["mu_l_ps"]) / fit["sigma_l_ps"]) + q_tail((fit["mu_r_ps"] - x_ps) / fit["sigma_r_ps"]))
