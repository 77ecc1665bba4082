"""The bathtub's dual-Dirac opening (meas/bathtub.py): known answers worked out here by hand, edges of
unequal size in both orders, and missing or garbled scans that must fail."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import bathtub  # noqa: E402

UI, RJ = 62.5, 0.5
LINEAR = [10 + c * 125 / 64 for c in range(64)]  # 1.953125 ps a code
# 1.5 ps a code on codes 0..31, 2.5 ps a code on 32..63: one period of 125 ps
UNEVEN = [1.5 * c if c <= 32 else 48 + 2.5 * (c - 32) for c in range(64)]


def scan(lo, hi, offsets=range(-32, 33), thresh=0, errors=100, bits=512):
    return [(o, thresh, 0 if lo <= o <= hi else errors, bits) for o in offsets]


def write(tmp_path, text):
    path = tmp_path / "bathtub.csv"
    path.write_text(text)
    return path


def test_known_answer_linear_table():
    # error-free -12..13: edges -12.5 and +13.5 codes, 26 codes of 1.953125 ps = 50.78125 ps;
    # less 14.07 x 0.5 = 7.035 ps: 43.74625 ps = 0.69994 UI
    fit = bathtub.opening(scan(-12, 13), LINEAR, 20, RJ, UI)
    assert (fit["lo"], fit["hi"]) == (-12, 13)
    assert fit["left_ps"] == pytest.approx(-12.5 * 1.953125)
    assert fit["right_ps"] == pytest.approx(13.5 * 1.953125)
    assert fit["opening_ui"] == pytest.approx(43.74625 / 62.5, abs=1e-9)
    assert not fit["at_end"]


def test_rj_is_taken_off_not_added():
    wide = bathtub.opening(scan(-12, 13), LINEAR, 20, 1.0, UI)
    assert wide["opening_ui"] == pytest.approx((50.78125 - 14.07) / 62.5, abs=1e-9)


def test_unequal_edges_both_orders_on_an_uneven_table():
    # trained code 32: below it 1.5 ps a code, above it 2.5 ps a code
    a = bathtub.opening(scan(-4, 10), UNEVEN, 32, RJ, UI)
    assert a["left_ps"] == pytest.approx(-4.5 * 1.5)
    assert a["right_ps"] == pytest.approx(10.5 * 2.5)
    assert a["opening_ui"] == pytest.approx((4.5 * 1.5 + 10.5 * 2.5 - 7.035) / 62.5, abs=1e-9)
    b = bathtub.opening(scan(-10, 4), UNEVEN, 32, RJ, UI)
    assert b["left_ps"] == pytest.approx(-10.5 * 1.5)
    assert b["right_ps"] == pytest.approx(4.5 * 2.5)
    assert b["opening_ui"] == pytest.approx((10.5 * 1.5 + 4.5 * 2.5 - 7.035) / 62.5, abs=1e-9)


def test_the_table_wraps_past_code_63():
    # trained code 60, error-free -2..5: the right edge at code 65.5 lies a period on, at table[1.5] + 125
    fit = bathtub.opening(scan(-2, 5), LINEAR, 60, RJ, UI)
    assert fit["right_ps"] == pytest.approx(5.5 * 1.953125)
    assert fit["left_ps"] == pytest.approx(-2.5 * 1.953125)


def test_closed_at_offset_zero():
    rows = [(o, 0, 5, 512) for o in range(-32, 33)]
    fit = bathtub.opening(rows, LINEAR, 20, RJ, UI)
    assert fit["opening_ui"] == pytest.approx(-7.035 / 62.5)
    assert fit["left_ps"] is None


def test_run_to_the_scan_end_is_a_lower_bound():
    assert bathtub.opening(scan(-32, 5), LINEAR, 20, RJ, UI)["at_end"]
    assert bathtub.opening(scan(-5, 32), LINEAR, 20, RJ, UI)["at_end"]


def test_a_missing_offset_ends_the_run():
    rows = [r for r in scan(-12, 13) if r[0] != 7]
    fit = bathtub.opening(rows, LINEAR, 20, RJ, UI)
    assert fit["hi"] == 6


def test_fit_crosses_1e12_at_the_opening():
    fit = bathtub.opening(scan(-12, 13), LINEAR, 20, RJ, UI)
    x = fit["left_ps"] + 7.035 * RJ
    assert bathtub.ber_fit(x, fit["left_ps"], fit["right_ps"], RJ) == pytest.approx(1e-12, rel=0.02)
    assert bathtub.ber_fit(fit["left_ps"], fit["left_ps"], fit["right_ps"], RJ) == pytest.approx(0.5, abs=1e-9)
    assert math.isclose(bathtub.q_tail(0.0), 0.5)


def test_two_thresholds_and_no_offset_zero_refused():
    with pytest.raises(ValueError):
        bathtub.opening(scan(-5, 5) + [(40, 3, 0, 512)], LINEAR, 20, RJ, UI)
    with pytest.raises(ValueError):
        bathtub.opening([r for r in scan(-5, 5) if r[0] != 0], LINEAR, 20, RJ, UI)


def test_read_scan(tmp_path):
    rows = bathtub.read_scan(write(tmp_path, "offset_codes,threshold_code,errors,bits\n-1,0,3,512\n0,0,0,512\n"))
    assert rows == [(-1, 0, 3, 512), (0, 0, 0, 512)]


def test_missing_scan_fails(tmp_path):
    with pytest.raises(OSError):
        bathtub.read_scan(tmp_path / "none.csv")


@pytest.mark.parametrize("text", [
    "",
    "offset,threshold,errors,bits\n0,0,0,512\n",
    "offset_codes,threshold_code,errors,bits\n",
    "offset_codes,threshold_code,errors,bits\n0,0,x,512\n",
    "offset_codes,threshold_code,errors,bits\n0,0,0\n",
    "offset_codes,threshold_code,errors,bits\n0,0,600,512\n",
    "offset_codes,threshold_code,errors,bits\n0,0,0,0\n",
    "offset_codes,threshold_code,errors,bits\n0,0,-1,512\n",
    "offset_codes,threshold_code,errors,bits\n0,0,0,512\n0,0,1,512\n",
])
def test_garbled_scan_fails(tmp_path, text):
    with pytest.raises(ValueError):
        bathtub.read_scan(write(tmp_path, text))


# ---- the Q-scale fit of counted arms (fit_arms)

def counted(mu_l, sig_l, mu_r, sig_r, bits=10**8, rho=0.5, offsets=range(-32, 33), step=125 / 64):
    """A bathtub counted with Gaussian arms of known Dirac and RJ on the LINEAR table at code 20:
    errors = round(bits x rho (Q((x - mu_l)/sig_l) + Q((mu_r - x)/sig_r)))."""
    rows = []
    for o in offsets:
        x = o * step
        ber = rho * (bathtub.q_tail((x - mu_l) / sig_l) + bathtub.q_tail((mu_r - x) / sig_r))
        rows.append((o, 0, min(bits, round(bits * ber)), bits))
    return rows


def test_fit_recovers_a_known_rj_and_dj():
    # Diracs at -30 and +28 ps (DJ 62.5 - 58 = 4.5 ps), RJ 2 ps on each arm
    fit = bathtub.fit_arms(counted(-30.0, 2.0, 28.0, 2.0), LINEAR, 20, UI)
    assert fit["fitted"], fit["reason"]
    assert len(fit["points_l"]) >= 3 and len(fit["points_r"]) >= 3
    assert fit["sigma_l_ps"] == pytest.approx(2.0, rel=0.01)
    assert fit["sigma_r_ps"] == pytest.approx(2.0, rel=0.01)
    assert fit["rj_ps"] == pytest.approx(2.0, rel=0.01)
    assert fit["mu_l_ps"] == pytest.approx(-30.0, abs=0.05)
    assert fit["mu_r_ps"] == pytest.approx(28.0, abs=0.05)
    assert fit["dj_ps"] == pytest.approx(4.5, abs=0.1)
    # at 1e-12 each arm lies 7.035 sigma inside its Dirac: 58 - 4 x 7.035 = 29.86 ps
    assert fit["left_ps"] == pytest.approx(-30.0 + 7.035 * 2.0, abs=0.1)
    assert fit["opening_ui"] == pytest.approx((58.0 - 4 * 7.035) / 62.5, abs=0.003)


def test_fit_known_answer_at_rj_half_a_ps_on_a_fine_table():
    # a table of 0.25 ps a code, so that the 0.5 ps arms hold several points
    fine = [0.25 * c for c in range(64)]
    rows = counted(-6.0, 0.5, 5.0, 0.5, offsets=range(-32, 33), step=0.25)
    fit = bathtub.fit_arms(rows, fine, 32, UI)
    assert fit["fitted"], fit["reason"]
    assert fit["rj_ps"] == pytest.approx(0.5, rel=0.02)
    assert fit["dj_ps"] == pytest.approx(62.5 - 11.0, abs=0.05)


def test_unequal_arms_in_both_orders():
    a = bathtub.fit_arms(counted(-30.0, 1.5, 28.0, 3.0), LINEAR, 20, UI)
    b = bathtub.fit_arms(counted(-28.0, 3.0, 30.0, 1.5), LINEAR, 20, UI)
    assert a["fitted"] and b["fitted"]
    assert (a["sigma_l_ps"], a["sigma_r_ps"]) == (pytest.approx(1.5, rel=0.02), pytest.approx(3.0, rel=0.02))
    assert (b["sigma_l_ps"], b["sigma_r_ps"]) == (pytest.approx(3.0, rel=0.02), pytest.approx(1.5, rel=0.02))
    assert a["mu_l_ps"] == pytest.approx(-30.0, abs=0.05) and b["mu_l_ps"] == pytest.approx(-28.0, abs=0.05)
    # mirrored arms: the same opening, each edge on its own side
    assert a["opening_ui"] == pytest.approx(b["opening_ui"], abs=1e-3)
    assert a["left_ps"] == pytest.approx(-b["right_ps"], abs=0.1)
    assert a["left_ps"] < 0 < a["right_ps"]


def test_a_swapped_arm_is_not_fitted():
    # the left arm's counts mirrored so that they fall toward the crossing: no line of the arm's slope
    rows = counted(-30.0, 2.0, 28.0, 2.0)
    good = {o: e for o, _, e, _ in rows}
    lo = bathtub.fit_arms(rows, LINEAR, 20, UI)["lo"]
    arm = [o for o in range(lo - 1, -33, -1) if 0 < good[o] <= 0.25 * 10**8]
    swapped = {o: good[arm[-1 - k]] for k, o in enumerate(arm)}
    rows = [(o, t, swapped.get(o, e), b) for o, t, e, b in rows]
    fit = bathtub.fit_arms(rows, LINEAR, 20, UI)
    assert not fit["fitted"]
    assert "left arm" in fit["reason"]


def test_the_neighbouring_eye_beyond_the_crossing_is_left_out():
    # beyond the crossing (BER rho/2 at the left Dirac, -30 ps = -15.36 codes) the errors fall again
    # (the next eye's arm, as the margin bit map compares the next bit): they change nothing
    step = 125 / 64
    one = counted(-30.0, 2.0, 28.0, 2.0)
    by = {o: e for o, _, e, _ in one}
    c = -30.0 / step
    mirrored = [(o, 0, by[o] if o >= c else round(10**8 * 0.5 * (bathtub.q_tail(((2 * c - o) * step + 30.0) / 2.0)
                + bathtub.q_tail((28.0 - (2 * c - o) * step) / 2.0))), 10**8) for o in range(-32, 33)]
    assert mirrored[0][2] < mirrored[14][2]  # the errors fall again toward offset -32
    ref = bathtub.fit_arms([r for r in one if r[0] >= c], LINEAR, 20, UI)
    fit = bathtub.fit_arms(mirrored, LINEAR, 20, UI)
    assert fit["fitted"]
    assert [p[0] for p in fit["points_l"]] == [p[0] for p in ref["points_l"]]
    assert fit["sigma_l_ps"] == pytest.approx(ref["sigma_l_ps"])
    assert fit["sigma_l_ps"] == pytest.approx(2.0, rel=0.01)


def test_an_rj_off_step_is_named_not_fitted():
    # errors from zero to half at one code: a single counted point on each arm
    rows = [(o, 0, 0 if -12 <= o <= 13 else 2048, 4096) for o in range(-32, 33)]
    rows = [(o, t, 100 if o in (-13, 14) else e, b) for o, t, e, b in rows]
    fit = bathtub.fit_arms(rows, LINEAR, 20, UI)
    assert not fit["fitted"]
    assert "fewer than 2" in fit["reason"]
    assert (fit["lo"], fit["hi"]) == (-12, 13)


def test_fit_closed_at_offset_zero_and_bad_scans():
    rows = [(o, 0, 5, 512) for o in range(-32, 33)]
    assert not bathtub.fit_arms(rows, LINEAR, 20, UI)["fitted"]
    with pytest.raises(ValueError):
        bathtub.fit_arms(counted(-30.0, 2.0, 28.0, 2.0) + [(40, 3, 0, 512)], LINEAR, 20, UI)
    with pytest.raises(ValueError):
        bathtub.fit_arms([r for r in counted(-30.0, 2.0, 28.0, 2.0) if r[0] != 0], LINEAR, 20, UI)
    with pytest.raises(ValueError):
        bathtub.fit_arms(counted(-30.0, 2.0, 28.0, 2.0), LINEAR, 20, 0.0)
    with pytest.raises(ValueError):
        bathtub.fit_arms(counted(-30.0, 2.0, 28.0, 2.0), LINEAR, 20, UI, rho=0.5, ber_max=0.6)


def test_fit_from_a_written_scan(tmp_path):
    rows = counted(-30.0, 2.0, 28.0, 2.0, bits=4096 * 1000)
    text = "offset_codes,threshold_code,errors,bits\n" + "".join(f"{o},{t},{e},{b}\n" for o, t, e, b in rows)
    fit = bathtub.fit_arms(bathtub.read_scan(write(tmp_path, text)), LINEAR, 20, UI)
    assert fit["fitted"] and fit["rj_ps"] == pytest.approx(2.0, rel=0.03)


def test_q_inv():
    assert bathtub.q_inv(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert bathtub.q_inv(0.5) == pytest.approx(0.0, abs=1e-12)
    assert bathtub.q_tail(bathtub.q_inv(1e-3)) == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(ValueError):
        bathtub.q_inv(0.0)


def test_the_crossing_peak_is_left_out_of_the_arm():
    # a crossing whose top is flat (the CDR's dither holds the margin point in it): the left arm's
    # counts stop rising at -15 (BER 0.18) and stay there, one error more at -16, its peak; the peak
    # point belongs to the crossing's body
    rows = counted(-30.0, 2.0, 28.0, 2.0)
    top = dict((o, e) for o, _, e, _ in rows)[-15]
    flat = [(o, t, top + (1 if o == -16 else 0) if o < -15 else e, b) for o, t, e, b in rows]
    fit = bathtub.fit_arms(flat, LINEAR, 20, UI)
    assert fit["fitted"]
    assert -16 not in [p[0] for p in fit["points_l"]] and -15 in [p[0] for p in fit["points_l"]]
    assert fit["sigma_l_ps"] == pytest.approx(2.0, rel=0.01)
