"""Tests of sagmar's measurement code (meas/): known answers, both orders, broken inputs."""

import math

import numpy as np
import pytest

from meas import bits, energy, eye, prbs, wave


def test_prbs7_period_and_balance():
    seq = prbs7 = prbs.prbs7(254)
    assert seq[:127] == seq[127:]
    assert sum(prbs7[:127]) == 64  # a maximal-length sequence holds 2^(n-1) ones
    # no shorter period
    assert all(seq[:127] != seq[p:p + 127] for p in range(1, 127))


def test_prbs7_known_start():
    # From 0x7f the register feeds b6^b5 = 0 six times, then ones appear.
    assert prbs.prbs7(8) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, state=0)


def _write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_good(tmp_path):
    f = _write(tmp_path / "w.txt", "time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    names, data = wave.read_wrdata(f)
    assert names == ["time", "v(a)", "v(b)"]
    assert list(wave.column(names, data, "V(B)")) == [2, 4, 6]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "0 1\n1 2\n2 3\n", "time v(a)\n0 1\n1 2 3\n2 3\n",
                                  "time v(a)\n0 1\n1 x\n2 3\n", "time v(a)\n0 1\n2 2\n1 3\n", "time v(a)\n0 1\n1 nan\n2 3\n"])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        wave.read_wrdata(_write(tmp_path / "w.txt", text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        wave.read_wrdata(tmp_path / "absent.txt")


def test_column_missing():
    with pytest.raises(ValueError):
        wave.column(["time", "v(a)"], np.zeros((3, 2)), "v(b)")


def test_sample_and_decide():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([-1.0, 1.0, 3.0])
    assert list(bits.sample(t, v, [0.5, 1.5])) == [0.0, 2.0]
    assert bits.decide([-0.1, 0.1, 0.0]) == [0, 1, 0]
    assert bits.decide([0.2, 0.4], threshold=0.3) == [0, 1]
    with pytest.raises(ValueError):
        bits.sample(t, v, [2.5])


def test_align_finds_lag_and_counts_one_error():
    sent = prbs.prbs7(200)
    received = sent[17:150]
    lag, errors, compared = bits.align(received, sent, range(0, 40))
    assert (lag, errors, compared) == (17, 0, 133)
    received[40] ^= 1
    assert bits.align(received, sent, range(0, 40))[:2] == (17, 1)


def test_align_inverted_stream_is_all_errors():
    sent = prbs.prbs7(200)
    received = [1 - b for b in sent[5:150]]
    lag, errors, compared = bits.align(received, sent, [5])
    assert errors == compared == 145


def test_align_needs_overlap_and_bits():
    with pytest.raises(ValueError):
        bits.align([], [1, 0], [0])
    with pytest.raises(ValueError):
        bits.align([1] * 10, [1] * 10, [8])  # only 2 of 10 compared


def _nrz(sent, ui, t0, amp, rise, step):
    """A differential NRZ waveform with linear edges of `rise` centred on the bit boundaries."""
    t = np.arange(0.0, t0 + len(sent) * ui, step)
    levels = np.array([amp if b else -amp for b in sent])
    k = np.clip(np.floor((t - t0) / ui).astype(int), 0, len(sent) - 1)
    v = levels[k].copy()
    for n in range(1, len(sent)):
        edge = t0 + n * ui
        near = np.abs(t - edge) < rise / 2
        v[near] = levels[n - 1] + (levels[n] - levels[n - 1]) * ((t[near] - edge) / rise + 0.5)
    return t, v


def test_eye_known_answer():
    ui, sent = 62.5e-12, prbs.prbs7(127)
    t, v = _nrz(sent, ui, 0.0, 0.2, 25e-12, 0.25e-12)
    width, height, centre = eye.eye(t, v, 0.0, ui, sent, bins=125)
    # linear edges of 25 ps cross zero at the boundary: the eye is open at 0 V everywhere but the
    # crossing bins, so the width is nearly 1 UI; the height is the full 0.4 V at mid-bit.
    assert 0.95 <= width <= 1.0
    assert height == pytest.approx(0.4, rel=1e-3)
    assert abs(centre - 0.5) < 0.05


def test_eye_width_at_level_and_shifted_grid():
    ui, sent = 62.5e-12, prbs.prbs7(127)
    t, v = _nrz(sent, ui, 10e-12, 0.2, 50e-12, 0.25e-12)
    # at +-0.1 V a 0.4 V swing with 50 ps edges is closed for 25 ps around each boundary: 37.5/62.5
    width, height, centre = eye.eye(t, v, 10e-12, ui, sent, bins=250, level=0.1)
    assert width == pytest.approx(0.6, abs=0.02)
    assert abs(centre - 0.5) < 0.02
    # a grid moved by half a UI labels the second half of each interval with the wrong bit:
    # only the first half of the eye (0.3 UI at +-0.1 V) is seen
    width2, height2, centre2 = eye.eye(t, v, 10e-12 + ui / 2, ui, sent, bins=250, level=0.1)
    assert width2 == pytest.approx(0.3, abs=0.02)
    # bits labelled one UI late belong to other intervals: the eye closes
    width3, height3, _ = eye.eye(t, v, 10e-12 + ui, ui, sent, bins=250)
    assert height3 == 0.0 and width3 < 0.1


def test_eye_swapped_bits_close_it():
    ui, sent = 62.5e-12, prbs.prbs7(127)
    t, v = _nrz(sent, ui, 0.0, 0.2, 25e-12, 0.25e-12)
    width, height, _ = eye.eye(t, -v, 0.0, ui, sent, bins=64)
    assert width == 0.0 and height == 0.0


def test_eye_rejects_empty_bins():
    with pytest.raises(ValueError):
        eye.eye(np.array([0.0, 1e-12]), np.array([0.1, 0.1]), 0.0, 62.5e-12, [1, 0], bins=64)


def test_energy_average_and_pj():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, 0.010, 0.030)
    assert energy.average(t, i, 0.0, 10e-9) == pytest.approx(0.020, rel=1e-3)
    assert energy.average(t, i, 6e-9, 9e-9) == pytest.approx(0.030, rel=1e-6)
    # 2.5 V x 80 mA + 1.2 V x 10 mA at 16 Gb/s = 212 mW / 16e9 = 13.25 pJ/bit
    assert energy.pj_per_bit([(2.5, 0.080), (1.2, 0.010)], 16e9) == pytest.approx(13.25)
    assert energy.pj_per_bit([(1.2, 0.010), (2.5, 0.080)], 16e9) == pytest.approx(13.25)


def test_energy_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.average(t, np.ones(11), 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        energy.pj_per_bit([(2.5, -0.08)], 16e9)
    with pytest.raises(ValueError):
        energy.pj_per_bit([(2.5, 0.08)], 0)


def _stream(sent, j, stride, period, t_first, count, edge=20e-12, step=1e-12, amp=0.2):
    """A waveform holding bits sent[j], sent[j+stride], ... each `period` long, whose i-th bit is
    centred at t_first + i*period."""
    chosen = [sent[j + stride * i] for i in range(count)]
    start = t_first - period / 2
    t = np.arange(0.0, start + count * period, step)
    k = np.clip(np.floor((t - start) / period).astype(int), 0, count - 1)
    v = np.where(np.array(chosen)[k] == 1, amp, -amp).astype(float)
    return t, v


def test_read_and_match_stream_known_answer():
    ui, sent = 62.5e-12, prbs.prbs7(320)
    # a 2 Gb/s output stream (every 8th bit) holding bits 21, 29, ... read 1.3 ns after they were sent
    period = 8 * ui
    t_first = (21 + 0.5) * ui + 1.3e-9
    t, v = _stream(sent, 21, 8, period, t_first, 30)
    times, got = bits.read_stream(t, v, period, 2.4e-9, t[-1])
    assert abs(((times[0] - t_first) / period) - round((times[0] - t_first) / period)) < 0.02
    i0 = int(round((times[0] - t_first) / period))
    j, errors, compared, lat = bits.match_stream(got, times[0], sent, 8, ui, (0.0, 4e-9))
    assert (j, errors) == (21 + 8 * i0, 0) and compared == len(got)
    assert lat == pytest.approx(1.3e-9, abs=2e-12)
    got[3] ^= 1
    assert bits.match_stream(got, times[0], sent, 8, ui, (0.0, 4e-9))[1] == 1


def test_match_stream_picks_latency_window_not_period_alias():
    ui, sent = 62.5e-12, prbs.prbs7(320)
    # PRBS-7 repeats every 127 bits, so bits j and j+127 read alike: the latency window decides
    got = [sent[3 + 2 * i] for i in range(40)]
    t_first = (3 + 0.5) * ui + 0.5e-9
    assert bits.match_stream(got, t_first, sent, 2, ui, (0.0, 4e-9))[0] == 3
    t_late = t_first + 127 * ui
    assert bits.match_stream(got, t_late, sent, 2, ui, (0.0, 4e-9))[0] == 130


def test_match_stream_inverted_and_empty():
    ui, sent = 62.5e-12, prbs.prbs7(320)
    got = [1 - sent[5 + 2 * i] for i in range(40)]
    j, errors, compared, lat = bits.match_stream(got, (5.5) * ui + 0.2e-9, sent, 2, ui, (0.0, 0.3e-9))
    assert errors > 10
    with pytest.raises(ValueError):
        bits.match_stream(got, 0.0, sent, 2, ui, (1.0, 2.0))


def test_read_stream_needs_transitions():
    t = np.linspace(0, 5e-9, 5001)
    with pytest.raises(ValueError):
        bits.read_stream(t, np.full_like(t, 0.2), 125e-12, 1e-9, 4e-9)


def _jittered(sent, ui, delay, amp, jitter, step=0.25e-12, rise=1e-12):
    """NRZ whose n-th boundary sits at delay + n*UI + jitter[n % len(jitter)], with fast linear edges."""
    t = np.arange(0.0, delay + (len(sent) + 1) * ui, step)
    v = np.full(t.shape, amp if sent[0] else -amp)
    for n in range(1, len(sent)):
        if sent[n] == sent[n - 1]:
            continue
        edge = delay + n * ui + jitter[n % len(jitter)]
        sign = 1.0 if sent[n] else -1.0
        ramp = np.clip((t - edge) / rise + 0.5, 0.0, 1.0)
        after = t >= edge - rise / 2
        v[after] = -sign * amp + 2 * sign * amp * ramp[after]
    return t, v


def test_locate_open_eye_is_whole():
    # 1 ps edges: the eye is open but for the crossings; a grid taken off centre (the first
    # error-free one) would read it near half a UI
    ui, sent = 62.5e-12, prbs.prbs7(200)
    t, v = _jittered(sent, ui, 0.83e-9, 0.2, [0.0])
    t0, width, height, centre = eye.locate(t, v, sent, ui, 1.0e-9, 11e-9)
    assert width >= 0.95
    assert height == pytest.approx(0.4, rel=0.02)
    # the grid's bit 0 starts at the first boundary, 0.83 ns (mod UI) after the waveform's start
    assert abs(((t0 - 0.83e-9) / ui + 0.5) % 1.0 - 0.5) < 0.05


def test_locate_partial_eye_known_width_and_centre():
    # boundaries moved by -0.15, 0, +0.15 UI in turn: at 0 V the eye is 1 - 0.30 = 0.70 UI wide,
    # centred half a UI after the mean boundary
    ui, sent = 62.5e-12, prbs.prbs7(200)
    delay = 0.41e-9
    t, v = _jittered(sent, ui, delay, 0.2, [-0.15 * ui, 0.0, 0.15 * ui])
    t0, width, height, centre = eye.locate(t, v, sent, ui, 1.0e-9, 11e-9)
    assert width == pytest.approx(0.70, abs=0.02)
    mid = t0 + centre * ui  # a bit's centre
    assert abs(((mid - delay) / ui - 0.5 + 0.5) % 1.0 - 0.5) < 0.02
    # the same eye with its sign turned reads no bits back: no eye
    _, width_inv, height_inv, _ = eye.locate(t, -v, sent, ui, 1.0e-9, 11e-9)
    assert width_inv == 0.0 and height_inv == 0.0


def test_locate_rejects_a_short_waveform():
    ui, sent = 62.5e-12, prbs.prbs7(200)
    t, v = _jittered(sent[:20], ui, 0.2e-9, 0.2, [0.0])
    with pytest.raises(ValueError):
        eye.locate(t, v, sent, ui, 0.3e-9, t[-1])


def test_widest_both_orders_and_ties():
    a, b = (0.62, 0.150), (0.55, 0.300)
    assert eye.widest({3: a, 6: b}) == 3
    assert eye.widest({3: b, 6: a}) == 6
    # equal widths: the taller
    assert eye.widest({2: (0.6, 0.1), 5: (0.6, 0.2)}) == 5
    assert eye.widest({2: (0.6, 0.2), 5: (0.6, 0.1)}) == 2
    with pytest.raises(ValueError):
        eye.widest({})


ORDER8 = [0, 4, 2, 6, 1, 5, 3, 7]


def _word_streams(sent, w, order, ui, t_first, count, late=None, swap=None):
    """Output k's bits sent[w + order[k] + 8i]; `late` = an output one word behind, `swap` = two
    outputs exchanged."""
    streams = [(t_first, [sent[w + order[k] + 8 * i] for i in range(count)]) for k in range(8)]
    if late is not None:
        streams[late] = (t_first, [sent[w + order[late] + 8 * (i - 1)] for i in range(count)])
    if swap is not None:
        a, b = swap
        streams[a], streams[b] = streams[b], streams[a]
    return streams


def test_match_word_known_answer():
    ui, sent = 62.5e-12, prbs.prbs7(320)
    w = 24
    t_first = (w + 0.5) * ui + 1.6e-9
    streams = _word_streams(sent, w, ORDER8, ui, t_first, 30)
    got_w, errors, compared, by_output = bits.match_word(streams, sent, ORDER8, ui, (0.0, 5e-9))
    assert (got_w, errors, compared) == (w, 0, 240) and by_output == [0] * 8
    # an output whose first sample is a word later holds bits a word later: still in place
    shifted = list(streams)
    shifted[5] = (t_first + 8 * ui, [sent[w + 5 + 8 * (i + 1)] for i in range(30)])
    assert bits.match_word(shifted, sent, ORDER8, ui, (0.0, 5e-9))[1] == 0


def test_match_word_counts_swapped_and_slipped_outputs():
    ui, sent = 62.5e-12, prbs.prbs7(320)
    w, t_first = 24, (24 + 0.5) * ui + 1.6e-9
    # o2 and o3 swapped: every matched stream alone reads clean, the word does not
    _, errors, _, by_output = bits.match_word(_word_streams(sent, w, ORDER8, ui, t_first, 30, swap=(2, 3)),
                                              sent, ORDER8, ui, (0.0, 5e-9))
    assert errors >= 20 and by_output[2] > 0 and by_output[3] > 0
    # o5 a word late
    _, errors, _, by_output = bits.match_word(_word_streams(sent, w, ORDER8, ui, t_first, 30, late=5),
                                              sent, ORDER8, ui, (0.0, 5e-9))
    assert errors >= 10 and by_output[5] == errors


def test_match_word_tie_takes_the_shorter_latency():
    # PRBS-7 repeats every 127 bits: starts 127 apart read alike, the shorter latency wins
    ui, sent = 62.5e-12, prbs.prbs7(400)
    w = 24
    t_first = (w + 127 + 0.5) * ui + 1.0e-9
    streams = _word_streams(sent, w, ORDER8, ui, t_first, 20)
    got_w, errors, _, _ = bits.match_word(streams, sent, ORDER8, ui, (0.0, 10e-9))
    assert (got_w, errors) == (w + 127, 0)


def test_match_word_rejects_bad_input():
    ui, sent = 62.5e-12, prbs.prbs7(320)
    streams = _word_streams(sent, 24, ORDER8, ui, (24.5) * ui + 1.6e-9, 30)
    with pytest.raises(ValueError):
        bits.match_word(streams[:7], sent, ORDER8, ui, (0.0, 5e-9))
    with pytest.raises(ValueError):
        bits.match_word(streams, sent, [0, 1, 2, 3, 4, 5, 6, 6], ui, (0.0, 5e-9))
    with pytest.raises(ValueError):
        bits.match_word(streams, sent, ORDER8, ui, (8e-9, 9e-9))
    empty = list(streams)
    empty[3] = (streams[3][0], [])
    with pytest.raises(ValueError):
        bits.match_word(empty, sent, ORDER8, ui, (0.0, 5e-9))


RAW = """Title: * test
Date: Sun Dec 20 05:01:10  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(vx)\tcurrent
Values:
 0\t1.0e-09
\t4.5e-01
\t-2.0e-03
 1\t2.0e-09
\t4.6e-01
\t-1.5e-03
"""


def test_read_raw_known_answer(tmp_path):
    names, data = wave.read_raw(_write(tmp_path / "r.raw", RAW))
    assert names == ["time", "v(a)", "i(vx)"]
    assert data.shape == (2, 3)
    assert list(data[:, 1]) == [0.45, 0.46] and list(data[1]) == [2e-9, 0.46, -1.5e-3]
    assert list(wave.column(names, data, "V(A)")) == [0.45, 0.46]


@pytest.mark.parametrize("change", [("No. Points: 2", "No. Points: 3"), ("Flags: real", "Flags: complex"),
                                    ("\t4.6e-01", "\tnan"), ("\t4.6e-01", "\tx"), (" 1\t2.0e-09", " 2\t2.0e-09"),
                                    ("\t1\tv(a)\tvoltage", "\tv(a)"), ("Values:", "Binary:"), ("No. Variables: 3", "")])
def test_read_raw_garbled(tmp_path, change):
    with pytest.raises(ValueError):
        wave.read_raw(_write(tmp_path / "r.raw", RAW.replace(*change)))


def test_read_raw_missing(tmp_path):
    with pytest.raises(ValueError):
        wave.read_raw(tmp_path / "absent.raw")
