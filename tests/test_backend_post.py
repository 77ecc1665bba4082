"""Tests of benches/backend_post.py on synthetic word-register waveforms (cases in tests/cases/)."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import backend_post as post  # noqa: E402
import gen_backend_stim as stim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "backend_post_cases.txt")
VDDL = 1.2
T_WORD = 8e-9
T_FIRST = 6e-9           # first rising edge of wclk
RAMP = 50e-12
IVCC_EACH = 0.14e-3      # A per converter written into i(vccc)
# Tail drains written into the four v(xcv?.tl) columns: a level, and one dip to `low` inside the
# counted words for each converter (q0, q1, ck, lowcm).
TAIL_LEVEL = 0.40
TAIL_DIPS = {"q0": 0.31, "q1": 0.29, "ck": 0.35, "lowcm": 0.262}
# Stress envelopes: (level, peak at 1 ns before STRESS_FROM that must be left out, peak in the preset
# at 10 ns, peak in the run at 60 ns); the worst of the run is the larger for some, the preset's for others.
STRESS_WAVES = {"div2_vce": (1.0, 2.0, 1.31, 1.22), "div2_vcb": (-0.1, -0.9, -0.15, -0.18), "div2_lv": (1.0, 2.0, 1.1, 1.25),
                "sync_vce": (0.9, 2.0, 1.05, 1.12), "sync_vcb": (-0.05, -0.9, -0.16, -0.12), "sync_lv": (1.1, 2.0, 1.2, 1.15)}
STRESS_WANT = {"div2_vce_max": (1.31, 1.31, 1.22), "div2_vcb_min": (-0.18, -0.15, -0.18), "div2_lv_max": (1.25, 1.1, 1.25),
               "rstsync_vce_max": (1.12, 1.05, 1.12), "rstsync_vcb_min": (-0.16, -0.16, -0.12),
               "rstsync_lv_max": (1.2, 1.2, 1.15)}


def read_cases():
    cases = []
    with open(CASES) as stream:
        for line in stream:
            if not line.strip() or line.startswith("#"):
                continue
            name, lag, flips, order, invert, duty, errors = line.split()
            cases.append(dict(name=name, lag=int(lag), flips=[] if flips == "-" else [int(x) for x in flips.split(",")],
                              order=order, invert=invert == "yes", duty=float(duty), errors=errors))
    return cases


def square(times, levels):
    """(t, v) of a signal stepping to levels[k] at times[k] with linear ramps of RAMP."""
    t, v = [0.0], [levels[0]]
    for when, level in zip(times[1:], levels[1:]):
        t += [when, when + RAMP]
        v += [v[-1], level]
    return t, v


def write_waves(path, lag=0, flips=(), order="ab", invert=False, duty=50.0, words=None, columns=None, dips=None):
    """A backend.txt whose counted words carry sent[lag:] with the given faults."""
    words = stim.SKIP_WORDS + stim.COUNT_WORDS + 1 if words is None else words
    sent = stim.sent_bits()
    stream = list(sent[lag:lag + stim.COUNT_WORDS * 16])
    for k in flips:
        stream[k] ^= 1
    if invert:
        stream = [1 - b for b in stream]
    t_end = T_FIRST + words * T_WORD + 1e-9
    edges = [T_FIRST + n * T_WORD for n in range(words)]
    signals = {}
    # wclk: high for the first half of each word
    times, levels = [0.0], [0.0]
    for e in edges:
        times += [e, e + T_WORD / 2]
        levels += [VDDL, 0.0]
    signals["v(wclk)"] = square(times, levels)
    # ck1g: 1 GHz with the given high share
    times, levels = [0.0], [0.0]
    for k in range(int(t_end / 1e-9)):
        times += [0.3e-9 + k * 1e-9, 0.3e-9 + k * 1e-9 + duty / 100 * 1e-9]
        levels += [VDDL, 0.0]
    signals["v(ck1g)"] = square(times, levels)
    # word registers: after edge n (n >= SKIP) they hold counted word n - SKIP
    first, second = ("a", "b") if order == "ab" else ("b", "a")
    for k in range(8):
        for slice_, offset in ((first, 0), (second, 1)):
            levels = [0.0]
            for n in range(words):
                w = n - stim.SKIP_WORDS
                bit = stream[16 * w + 2 * k + offset] if 0 <= w < stim.COUNT_WORDS else 0
                levels.append(VDDL * bit)
            signals[f"v(q{slice_}{k})"] = square([0.0] + edges, levels)
    # tail drains: each dips once, 1 ns long, in the middle of its own counted word; before the counted
    # words every tail sits 0.2 V low (a start-up that the measurement must leave out)
    dips = TAIL_DIPS if dips is None else dips
    for k, (name, net) in enumerate(post.TAILS):
        dip_at = edges[stim.SKIP_WORDS + 1 + 2 * k] + 3e-9
        signals[net] = ([0.0, edges[stim.SKIP_WORDS] - 1e-9, edges[stim.SKIP_WORDS] - 0.5e-9, dip_at, dip_at + 0.5e-9,
                         dip_at + 1e-9, dip_at + 1.5e-9],
                        [TAIL_LEVEL - 0.2, TAIL_LEVEL - 0.2, TAIL_LEVEL, TAIL_LEVEL, dips[name], dips[name], TAIL_LEVEL])
    for net, (level, early, preset, run) in STRESS_WAVES.items():
        signals[net] = ([0.0, 0.9e-9, 1e-9, 1.1e-9, 9.9e-9, 10e-9, 10.1e-9, 59.9e-9, 60e-9, 60.1e-9],
                        [level, level, early, level, level, preset, level, level, run, level])
    grid = sorted({0.0, t_end, *(x for tt, _ in signals.values() for x in tt if x <= t_end)})
    table = {"v(vddl)": np.full(len(grid), VDDL), "i(vccc)": np.full(len(grid), -post.N_CONVERTERS * IVCC_EACH)}
    for name, (tt, vv) in signals.items():
        table[name] = np.interp(grid, tt, vv)
    names = (["v(wclk)", "v(ck1g)", "v(vddl)", "i(vccc)"] + [net for _, net in post.TAILS]
             + [f"v(q{s}{k})" for s in "ab" for k in range(8)] + list(STRESS_WAVES))
    if columns is not None:
        names = columns
    with open(path, "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for row, time in enumerate(grid):
            out.write(" ".join([f"{time:.9e}"] + [f"{table[n][row]:.6e}" for n in names]) + "\n")
    return path


@pytest.mark.parametrize("case", read_cases(), ids=lambda case: case["name"])
def test_cases(tmp_path, case):
    path = write_waves(tmp_path / "backend.txt", case["lag"], case["flips"], case["order"], case["invert"], case["duty"])
    errors, bits, duty, ivcc, tails, stresses = post.measure(str(path))
    assert tails == pytest.approx(TAIL_DIPS, abs=1e-6)
    for name, (whole, preset, run) in STRESS_WANT.items():
        assert stresses[name] == pytest.approx(whole, abs=1e-9), name
        assert stresses[name + "_preset"] == pytest.approx(preset, abs=1e-9), name
        assert stresses[name + "_run"] == pytest.approx(run, abs=1e-9), name
    assert bits == stim.COUNT_WORDS * 16
    if case["errors"] == "many":
        assert errors >= bits // 5
    else:
        assert errors == int(case["errors"])
    assert duty == pytest.approx(case["duty"], abs=0.5)
    assert ivcc == pytest.approx(IVCC_EACH * 1e3, rel=1e-3)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "backend.txt", lag=3, flips=[7])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    lines = capsys.readouterr().out.split("\n")
    assert "errors = 1" in lines
    assert f"bits = {stim.COUNT_WORDS * 16}" in lines
    assert "tail_min_v = 0.2620   (lowest cml2cmos tail drain, converter lowcm)" in lines
    assert "tail_min_v_q1 = 0.2900" in lines
    assert "div2_vce_max = 1.3100" in lines
    assert "div2_vcb_min = -0.1800" in lines
    assert "div2_vcb_min_preset = -0.1500" in lines
    assert "rstsync_lv_max_run = 1.1500" in lines


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() != 0


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main() != 0


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = write_waves(tmp_path / "backend.txt")
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() != 0


def test_missing_column_fails(tmp_path):
    names = (["v(wclk)", "v(ck1g)", "v(vddl)", "i(vccc)"] + [net for _, net in post.TAILS] + [f"v(qa{k})" for k in range(8)]
             + list(STRESS_WAVES))
    path = write_waves(tmp_path / "backend.txt", columns=names)
    with pytest.raises(ValueError):
        post.measure(str(path))


def test_missing_tail_column_fails(tmp_path):
    names = (["v(wclk)", "v(ck1g)", "v(vddl)", "i(vccc)"] + [net for _, net in post.TAILS[:3]]
             + [f"v(q{s}{k})" for s in "ab" for k in range(8)] + list(STRESS_WAVES))
    path = write_waves(tmp_path / "backend.txt", columns=names)
    with pytest.raises(ValueError):
        post.measure(str(path))


def test_worst_tail_both_orders(tmp_path, monkeypatch, capsys):
    # the lowest tail is named whichever converter holds it
    for dips, lowest in (({"q0": 0.21, "q1": 0.33, "ck": 0.35, "lowcm": 0.30}, "q0"),
                         ({"q0": 0.33, "q1": 0.35, "ck": 0.30, "lowcm": 0.21}, "lowcm")):
        write_waves(tmp_path / "backend.txt", dips=dips)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert post.main() == 0
        lines = capsys.readouterr().out.split("\n")
        assert f"tail_min_v = 0.2100   (lowest cml2cmos tail drain, converter {lowest})" in lines


def test_tail_minima_known_answer():
    # a triangle from 0.5 V down to 0.2 V at t = 2 and back: the window [1, 3] sees 0.2, the window
    # [3, 4] its end values only (0.35 at 3, 0.5 at 4), the window [0.5, 1.5] 0.275 at its end
    t = [0.0, 2.0, 4.0]
    v = [0.5, 0.2, 0.5]
    assert post.tail_minima(t, {"x": v}, 1.0, 3.0) == pytest.approx({"x": 0.2})
    assert post.tail_minima(t, {"x": v}, 3.0, 4.0) == pytest.approx({"x": 0.35})
    assert post.tail_minima(t, {"x": v}, 0.5, 1.5) == pytest.approx({"x": 0.275})
    with pytest.raises(ValueError):
        post.tail_minima(t, {"x": v}, 3.0, 5.0)
    with pytest.raises(ValueError):
        post.worst_tail({})


def test_too_few_word_clock_edges_fails(tmp_path):
    path = write_waves(tmp_path / "backend.txt", words=stim.SKIP_WORDS + stim.COUNT_WORDS - 1)
    with pytest.raises(ValueError):
        post.measure(str(path))


def test_edges_rising_and_falling_known_times():
    t = [0, 1, 2, 3, 4, 5, 6]
    v = [0, 0, 1, 1, 0, 0, 1]
    assert post.edges(t, v, 0.3, 0.7, True) == pytest.approx([1.5, 5.5])
    assert post.edges(t, v, 0.3, 0.7, False) == pytest.approx([3.5])


def test_edges_ignore_wander_about_the_middle():
    # rises to 0.55, falls back to 0.45, then goes high: one rising edge, at the last middle crossing
    t = [0, 1, 2, 3, 4, 5]
    v = [0.0, 0.0, 0.55, 0.45, 1.0, 1.0]
    assert post.edges(t, v, 0.3, 0.7, True) == pytest.approx([3 + 0.05 / 0.55])


def test_duty_known_answers_both_ways():
    for share in (30.0, 70.0):
        times, levels = [0.0], [0.0]
        for k in range(12):
            times += [k * 1.0 + 0.1, k * 1.0 + 0.1 + share / 100]
            levels += [1.0, 0.0]
        t, v = square([x * 1e-9 for x in times], levels)
        assert post.duty_pct(t, v, 0.3, 0.7, 0.5e-9, 11.5e-9) == pytest.approx(share, abs=0.2)


def test_mean_over_known_ramp():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 2.0, 4.0]
    assert post.mean_over(t, v, 0.5, 1.5) == pytest.approx(2.0)
    assert post.mean_over(t, v, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        post.mean_over(t, v, 1.0, 3.0)


def test_missing_stress_column_fails(tmp_path):
    names = (["v(wclk)", "v(ck1g)", "v(vddl)", "i(vccc)"] + [net for _, net in post.TAILS]
             + [f"v(q{s}{k})" for s in "ab" for k in range(8)] + list(STRESS_WAVES)[:-1])
    path = write_waves(tmp_path / "backend.txt", columns=names)
    with pytest.raises(ValueError):
        post.measure(str(path))


def test_worst_in_known_answer_both_orders():
    # a peak of 1.3 at t = 2 and a dip of -0.4 at t = 6 on a level of 0.5; the window [1, 3] holds the
    # peak, [3, 7] the dip, [4, 4.5] only the level; max and min pick the right one in either window
    t = [0.0, 1.9, 2.0, 2.1, 5.9, 6.0, 6.1, 8.0]
    v = [0.5, 0.5, 1.3, 0.5, 0.5, -0.4, 0.5, 0.5]
    assert post.worst_in(t, v, 1.0, 3.0, max) == pytest.approx(1.3)
    assert post.worst_in(t, v, 1.0, 3.0, min) == pytest.approx(0.5)
    assert post.worst_in(t, v, 3.0, 7.0, min) == pytest.approx(-0.4)
    assert post.worst_in(t, v, 3.0, 7.0, max) == pytest.approx(0.5)
    assert post.worst_in(t, v, 1.95, 4.5, max) == pytest.approx(1.3)
    assert post.worst_in(t, v, 4.0, 4.5, max) == pytest.approx(0.5)
    # an envelope edge inside the window: its interpolated end value counts
    assert post.worst_in(t, v, 2.05, 4.0, max) == pytest.approx(0.9)


def test_worst_in_bad_input_fails():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        post.worst_in(t, [0.0, float("nan"), 0.0], 0.0, 2.0, max)
    with pytest.raises(ValueError):
        post.worst_in(t, [0.0, 1.0, 0.0], 0.0, 3.0, max)
    with pytest.raises(ValueError):
        post.worst_in(t, [0.0, 1.0, 0.0], 0.0, 2.0, sum)


def test_stress_release_outside_run_fails():
    t = np.linspace(0, 10e-9, 11)
    envelopes = {net: np.zeros(11) for _, net, _ in post.STRESS}
    with pytest.raises(ValueError):
        post.stress(t, envelopes, 20e-9)


def test_deck_runs_as_long_as_the_stimulus_module_says():
    """The deck's .tran stop is the stimulus module's T_STOP (the words the post script needs are
    counted against it), and the stream lasts past it."""
    deck = open(os.path.join(ROOT, "benches", "backend.sp")).read()
    lines = [line.split() for line in deck.splitlines() if line.lower().startswith(".tran")]
    assert len(lines) == 1
    stop = lines[0][2].lower()
    assert stop.endswith("n") and float(stop[:-1]) * 1e-9 == pytest.approx(stim.T_STOP, abs=1e-12)
    assert stim.T_FIRST + len(stim.sent_bits()) * stim.T_BIT > stim.T_STOP
