"""Tests of the lane bench's own helpers (benches/lane.py): code choice and netlist preparation."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402

PERIOD = 125e-12
SOME_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 4]  # code_for reads any codes measured, linear between


def _phases(offset, slope=PERIOD / 64):
    return {c: (offset + c * slope) % PERIOD for c in SOME_CODES}


def test_code_for_known_answer():
    phase = _phases(10e-12)
    # code c crosses at 10 ps + c x 1.953 ps: 40 ps is code 15.36 -> 15
    code, miss = lane.code_for(phase, 40e-12)
    assert code == 15 and miss < 1.0e-12
    # a target just below the crossing of code 0 wraps to the top codes
    code, miss = lane.code_for(phase, 9e-12)
    assert code in (63, 0) and miss < 1.0e-12


def test_code_for_is_not_fooled_by_direction():
    # an interpolator whose phase falls with the code: the map follows it
    phase = {c: (100e-12 - c * PERIOD / 64) % PERIOD for c in SOME_CODES}
    code, miss = lane.code_for(phase, 100e-12 - 20 * PERIOD / 64)
    assert code == 20 and miss < 1.0e-12


def test_code_for_rejects_a_stuck_interpolator():
    with pytest.raises(lane.BenchFailure):
        lane.code_for({c: 5e-12 for c in SOME_CODES}, 40e-12)


def test_without_self_heating():
    text = "xq1 c b e 0 npn13G2 Nx=2\nxq2 c b\n+ e 0 npn13G2\nxm1 d g s b sg13_lv_nmos w=1u\nxr a b 0 rppd w=1u\nxq3 c b e 0 npn13G2 selft=0"
    out = lane.without_self_heating(text).split("\n")
    assert out[0].endswith("selft=0") and out[1].endswith("selft=0")
    assert "selft" not in out[2] and "selft" not in out[3]
    assert out[4].count("selft") == 1


def test_trim_lines_sign_and_magnitude():
    assert lane.trim_lines(0) == [0, 0, 0, 0, 0, 0]
    assert lane.trim_lines(5) == [1, 0, 1, 0, 0, 0]
    assert lane.trim_lines(-5) == [1, 0, 1, 0, 0, 1]
    assert lane.trim_lines(-31) == [1, 1, 1, 1, 1, 1]
    for bad in (32, -32, 2.5):
        with pytest.raises(lane.BenchFailure):
            lane.trim_lines(bad)


MODEL_TRAIN = """- model/sagmar_model.sv:10: Verilog $finish
# RJ 0.5 ps rms, seed 1
training_us = 21.5
boost = 3
code_data = 17
code_margin = 23
skew_codes = 6
trim_d0 = -2
trim_d1 = 0
trim_e0 = 1
trim_e1 = 0
trim_m = 3
status = ok
"""
CODES = "boost 3\ncode_data 17\ncode_margin 23\nskew_codes 6\ntrim_d0 -2\ntrim_d1 0\ntrim_e0 1\ntrim_e1 0\ntrim_m 3\n"


def test_read_model_output_and_codes():
    figures, notes = lane.read_model_output(MODEL_TRAIN)
    assert notes == ["RJ 0.5 ps rms, seed 1"] and figures["status"] == "ok"
    assert lane.number(figures, "training_us") == 21.5
    codes = lane.read_codes(CODES, figures)
    assert codes["code_data"] == 17 and codes["trim_d0"] == -2 and codes["trim_m"] == 3 and codes["skew_codes"] == 6


def test_model_output_missing_or_garbled_fails():
    figures, _ = lane.read_model_output(MODEL_TRAIN)
    with pytest.raises(ValueError):
        lane.number(figures, "timing_margin_ui")
    with pytest.raises(ValueError):
        lane.number({"jtol_1mhz_uipp": "1.2x"}, "jtol_1mhz_uipp")
    with pytest.raises(ValueError):
        lane.number({"jtol_1mhz_uipp": "nan"}, "jtol_1mhz_uipp")
    with pytest.raises(ValueError):
        lane.read_model_output("boost = 3\nboost = 4\n")
    # the codes file must hold every code, whole, in range, and agree with what was printed
    with pytest.raises(ValueError):
        lane.read_codes(CODES.replace("trim_m 3\n", ""), figures)
    with pytest.raises(ValueError):
        lane.read_codes(CODES.replace("code_data 17", "code_data 17.5"), {})
    with pytest.raises(ValueError):
        lane.read_codes(CODES.replace("code_data 17", "code_data 18"), figures)
    with pytest.raises(ValueError):
        lane.read_codes(CODES.replace("boost 3", "boost 9"), {})
    with pytest.raises(ValueError):
        lane.read_codes(CODES + "garbled line here\n", {})


def test_error_pct_both_orders():
    assert lane.error_pct(0.8, 1.0) == pytest.approx(20.0)
    assert lane.error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert lane.error_pct(1.0, 0.8) == pytest.approx(25.0)
    with pytest.raises(lane.BenchFailure):
        lane.error_pct(0.5, 0.0)


def test_transistor_eye_known_answer(tmp_path):
    """A CTLE output that is the bits sent, +-100 mV, with 40 ps linear edges: the sampler's eye is
    the grid's eye less the band vertically, and narrower horizontally by the time the edges take
    through the band and by the aperture."""
    from meas import prbs
    ui, edge = lane.UI, 40e-12
    sent = prbs.prbs7(lane.N_BITS)
    t = np.arange(0.0, lane.LANE_STOP, 0.5e-12)
    t0 = 40e-12
    levels = np.array([0.1 if b else -0.1 for b in sent])
    k = np.clip(np.floor((t - t0) / ui).astype(int), 0, len(sent) - 1)
    phase = (t - t0) % ui
    prev = levels[np.clip(k - 1, 0, len(sent) - 1)]
    nxt = levels[np.clip(k + 1, 0, len(sent) - 1)]
    v = levels[k].copy()
    early, late = phase < edge / 2, phase > ui - edge / 2
    v[early] = (prev + (levels[k] - prev) * (phase + edge / 2) / edge)[early]
    v[late] = (levels[k] + (nxt - levels[k]) * (phase - ui + edge / 2) / edge)[late]
    w = {"time": t, "v(xl.ct_p)": v / 2, "v(xl.ct_n)": -v / 2}
    log = open(tmp_path / "log.txt", "w")
    width, height = lane.transistor_eye(w, sent, t0, 20.0, 1.0, log)
    # +-10 mV of a 200 mV edge of 40 ps: 2 ps each side of the crossing; bins of UI/64
    assert width == pytest.approx((ui - 4e-12) / ui - 1.0 / 62.5, abs=1.5 / 64)
    assert height == pytest.approx(200.0 - 20.0, abs=1.0)
    wider, _ = lane.transistor_eye(w, sent, t0, 20.0, 0.0, log)
    assert wider - width == pytest.approx(1.0 / 62.5, abs=1e-9)
    # twice the band costs twice the edge time
    narrower, lower = lane.transistor_eye(w, sent, t0, 40.0, 1.0, log)
    assert width - narrower == pytest.approx(4e-12 / ui, abs=1.5 / 64) and height - lower == pytest.approx(20.0, abs=0.5)


def test_whole_lane_energy_known_answer():
    """Every block counted once at its supply: 10 mA at 2.5 V and 1 mA at 1.2 V alone give
    (25 + 1.2) mW / 16 Gb/s; each scaled block adds its count times its current."""
    zero_last = {"stage": 0.0, "demux": lane.REFERENCE, "conv_vcc": 0.0, "conv_vddl": 0.0}
    zero_rest = {"demux2g": 0.0, "slice": 0.0, "div8": 0.0}
    base = lane.whole_lane_pj(2.5, 1.2, {"vcc": 10e-3, "vddl": 1e-3, "side": 0.0}, zero_last, zero_rest)
    assert base == pytest.approx((25e-3 + 1.2e-3) / 16e9 * 1e12)
    one = lane.whole_lane_pj(2.5, 1.2, {"vcc": 0.0, "vddl": 0.0, "side": 0.0}, zero_last, zero_rest | {"slice": 1e-3})
    assert one == pytest.approx(lane.SLICES * 1.2e-3 / 16e9 * 1e12)
    conv = lane.whole_lane_pj(2.5, 1.2, {"vcc": 0.0, "vddl": 0.0, "side": 0.0}, zero_last | {"conv_vcc": 17e-3}, zero_rest)
    assert conv == pytest.approx(lane.CONVERTERS * 2.5e-3 / 16e9 * 1e12)
    # the last stage's eight demux12 stand for the side trees' 1 GHz level, less the reference
    dm = lane.whole_lane_pj(2.5, 1.2, {"vcc": 0.0, "vddl": 0.0, "side": 0.0},
                            zero_last | {"demux": 8e-3 + lane.REFERENCE}, zero_rest)
    assert dm == pytest.approx(lane.SIDE_DEMUX_1G * 1e-3 * 2.5 / 16e9 * 1e12)
    # a supply current with its sign not turned fails
    with pytest.raises(ValueError):
        lane.whole_lane_pj(2.5, 1.2, {"vcc": 10e-3, "vddl": -1e-3, "side": 0.0}, zero_last, zero_rest)


def test_latch_deck_text_adds_two_figures():
    deck = (lane.ROOT / "benches" / "latch.sp").read_text()
    text = lane.latch_deck_text(deck, "/h/header.spice", "/n/cells.spice")
    lines = text.split("\n")
    assert lines[1] == '.include "/h/header.spice"' and lines[2] == '.include "/n/cells.spice"'
    assert text.count("echo margin_trip_trimmed_mv = $&v") == 1 and text.count("echo data_trip_trimmed_mv = $&v") == 1
    assert text.index("echo margin_trip_trimmed_mv") < text.rindex("\nquit 0\n") < text.rindex(".endc")
    assert text.index("echo data_trip_trimmed_mv") < text.rindex("\nquit 0\n")
    assert text.index("let v = 1000*mvt") < text.index("echo margin_trip_trimmed_mv") < text.index("let v = 1000*dvt")
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"] and lines[-2] == ".end"
    assert deck.split("\n")[0] not in text
    with pytest.raises(lane.BenchFailure):
        lane.latch_deck_text(deck.replace("\nquit 0\n", "\nquit 1\n"), "h", "n")


def test_latch_deck_text_runs_the_model_tasks_only():
    deck = (lane.ROOT / "benches" / "latch.sp").read_text()
    text = lane.latch_deck_text(deck, "/h/header.spice", "/n/cells.spice")
    for line in ("let dlast = 7", "let mlast = 7", "let untrim = 1", "let budget = 0"):
        assert text.count(line + "\n") == 1
    assert "let dlast = 8" not in text and "let budget = 1" not in text
    # a deck that does not set a task variable, or sets one twice, fails
    with pytest.raises(lane.BenchFailure):
        lane.latch_deck_text(deck.replace("let untrim = 1\n", ""), "h", "n")
    with pytest.raises(lane.BenchFailure):
        lane.latch_deck_text(deck.replace("let mlast = 8\n", "let mlast = 8\nlet mlast = 8\n"), "h", "n")


def _counted(start, stop, period, phase):
    """Bits that meas.bits.read_stream reads from an alternating stream of `period` bits whose
    edges sit at `phase` (mod period), over [start, stop]."""
    from meas import bits as mbits
    t = np.arange(0.0, stop + 1e-9, 0.5e-12)
    v = np.where(np.floor((t - phase) / period) % 2 == 0, 0.1, -0.1)
    times, got = mbits.read_stream(t, v, period, start, stop)
    assert got == [int(x > 0) for x in np.interp(times, t, v)]
    return len(got)


def test_lane_run_windows_hold_their_bits_at_any_phase():
    """The lane run's counted windows at any phase of its outputs: each 2 Gb/s output at least 16
    bits (128 of the eight, the specification's 127 and one), the margin latch at least 24 at its
    code and 32 half a UI away; a run of 192 bits would give some output 15."""
    ui, period = lane.UI, 2 * lane.UI
    for phase in np.arange(0.0, 8 * ui, 8 * ui / 40):
        assert _counted(lane.SETTLE, lane.COUNT_STOP, 8 * ui, phase) in (16, 17)
    for phase in np.arange(0.0, period, period / 10):
        assert _counted(lane.SETTLE, lane.MARGIN_STEP_AT, period, phase) == 24
        assert _counted(lane.MARGIN_STEP_AT + lane.MARGIN_SETTLE, lane.COUNT_STOP, period, phase) in (32, 33)
    short = [_counted(lane.SETTLE, 192 * ui - 20e-12, 8 * ui, phase) for phase in np.arange(0.0, 8 * ui, 8 * ui / 40)]
    assert min(short) == 15 and max(short) == 16


def test_vernier_start_places_the_slide():
    bit = PERIOD + lane.VERNIER_SLIP
    for phase in (0.0, 36e-12, 120e-12):
        start = lane.vernier_start(phase)
        assert 1.0e-9 <= start < 1.0e-9 + PERIOD
        # the second bit's edge sits 30 ps before a clock crossing (VERNIER_FROM), not after it
        off = (start + 2 * bit - phase) % PERIOD
        assert abs(off - (PERIOD + lane.VERNIER_FROM)) < 1e-15
    # a later clock moves the start later by the same amount
    assert abs((lane.vernier_start(46e-12) - lane.vernier_start(36e-12)) - 10e-12) < 1e-15


def _samples(bits, margin, e0, e1):
    rows = ["k,bit,margin_half,e0,e1"] + [f"{k},{b},{m},{x},{y}" for k, (b, m, x, y) in enumerate(zip(bits, margin, e0, e1))]
    return "\n".join(rows) + "\n"


def test_model_bit_counts_known_answer():
    period = [1, 0, 0, 1, 1, 0, 1]
    sent = period * 3  # the lane's bits repeat with the pattern's period
    margin = [1, 1, -1, 1, 1, 0, 1]  # right at 0, 3, 4, 5, 6; wrong at 1; inside the band at 2
    e0 = [1, 0, 1, 1, 0, 1, 0]  # after bit k: = bit k (early) at 0, 1, 3; = bit k+1 (late) at 2, 4, 5, 6
    e1 = [0, -1, 0, 0, 1, 0, 1]  # late at 0, the band at 1, early at 2, ...
    text = _samples(period, margin, e0, e1)
    # margin bits 1, 2, 8 (= 1 mod 7), 9: errors at 1, 2 (band), 8, 9 (2 again): 4; bits 0, 3: none
    assert lane.model_bit_counts(text, sent, [0, 1, 2, 3, 8, 9], [])[0] == 4
    # votes: e0 after 0 (1 -> 0, e0 reads 1 = sent[0]: early), e0 after 2 (0 -> 1, reads 1: late),
    # e1 after 7 (= 0 mod 7: reads 0 = sent[8]: late), e1 after 8 (= 1: band)
    errors, early, late, band = lane.model_bit_counts(text, sent, [], [("e0", 0), ("e0", 2), ("e1", 7), ("e1", 8)])
    assert (errors, early, late, band) == (0, 1, 2, 1)
    # the latches swapped read otherwise: e1 after 0 reads 0 (late), e1 after 2 reads 0 (early)
    assert lane.model_bit_counts(text, sent, [], [("e1", 0), ("e1", 2)])[1:] == (1, 1, 0)


def test_model_bit_counts_rejects_garbled():
    period = [1, 0, 0, 1, 1, 0, 1]
    good = _samples(period, [1] * 7, [1] * 7, [1] * 7)
    with pytest.raises(ValueError):  # no header
        lane.model_bit_counts(good.split("\n", 1)[1], period, [], [])
    with pytest.raises(ValueError):  # a bit missing
        lane.model_bit_counts(good.replace("3,1,1,1,1\n", ""), period, [], [])
    with pytest.raises(ValueError):  # a value that is no decision
        lane.model_bit_counts(good.replace("3,1,1,1,1", "3,1,2,1,1"), period, [], [])
    with pytest.raises(ValueError):  # a word that is no number
        lane.model_bit_counts(good.replace("3,1,1,1,1", "3,1,x,1,1"), period, [], [])
    with pytest.raises(ValueError):  # not the lane's bits
        lane.model_bit_counts(good, [0] + period[1:], [], [])
    with pytest.raises(ValueError):
        lane.model_bit_counts("", period, [], [])


def test_pi_sweeps_cover_every_code_once_and_hold_quadrant_steps():
    codes = [c for sweep in lane.PI_SWEEPS for c in sweep]
    assert sorted(codes) == list(range(64))
    d, f = lane.PI_DWELL, lane.PI_FROM
    ends = lane.pi_sweep_ends([14, 15, 16, 17])
    assert np.allclose(ends, [f, f + d, f + 3 * d, f + 4 * d])  # code 16 held two dwells
    assert lane.PI_READ <= lane.PI_DWELL - 2 * lane.LINE_EDGE  # read after the line has moved and settled
