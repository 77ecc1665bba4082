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
