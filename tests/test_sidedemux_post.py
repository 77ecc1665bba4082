"""Tests of benches/sidedemux_post.py on synthetic waveform files.

The cases are listed in tests/cases/sidedemux_post_cases.txt; each is written into pytest's
temporary folder, so a run leaves no file behind. The synthetic run is what a correct bench gives,
built from the bench's own stimulus module: ideal 1 GHz and 2 GHz clocks, every 1 Gb/s output
carrying its stream's bits at a fixed latency, first-level outputs paired edge with data, the margin
divider in the data divider's phase, the reset pin released at the stimulus's RST_PIN and the
data chain's preset line falling PRESET_FALL later, and known ammeter currents.
"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import gen_sidedemux_stim as stim  # noqa: E402
import sidedemux_post as post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "sidedemux_post_cases.txt")
NS, PS = 1e-9, 1e-12
STEP = 5 * PS
T1 = 1.0 * NS             # 1 GHz clock period; its falling crossings at T1_FALL0 + n * T1
T1_FALL0 = 0.5 * NS
T2_CROSS0 = 0.05 * NS     # 2 GHz clock crossings every 250 ps from here
LAT_1G = 1.5 * NS         # output latency used by the synthetic run
LAT_4G = 0.4 * NS
PRESET_FALL = 390 * PS    # the preset line's fall after the pin's release in the synthetic run
# ammeter currents (A) of the synthetic run and the figures (mA a cell) they must give
CURRENTS = {"i_d4": 3.0e-3, "i_t2": 2.9e-3, "i_t3": 3.08e-3, "i_v8": 3.02e-3, "i_v4": 1.49e-3, "i_v2": 0.72e-3}
FIGURES_MA = {"idemux_4g_ma": 3.0, "idemux_2g_ma": 1.45, "idemux_1g_ma": 0.77,
              "idiv_8g_ma": 3.02, "idiv_4g_ma": 1.49, "idiv_2g_ma": 0.72}


def read_cases():
    cases = []
    with open(CASES) as stream:
        for line in stream:
            if line.startswith("#") or not line.strip():
                continue
            name, fault, code, expect = line.split(None, 3)
            cases.append(dict(name=name, fault=fault, exit=int(code), expect=expect.strip()))
    return cases


def _index_at(edges, read, latency):
    """The stream index whose clock edge lies `latency` (or just less) before `read`."""
    return int(np.searchsorted(edges, read - latency, side="right")) - 1


def synth(t, flip=None, invert=None, shift_pair=0, margin_apart=False, lat4g=LAT_4G, l2_shift=0.0):
    """Columns of a correct run on time grid t, with optional faults. l2_shift (s) moves the E0
    tree's first-level outputs later against the 2 GHz clock."""
    cols = {}
    streams = stim.streams()
    cols["c1"] = np.where(((t - T1_FALL0) % T1) < T1 / 2, -0.2, 0.2)     # falls at T1_FALL0 + n*T1
    cols["c2"] = np.where(((t - T2_CROSS0) % (0.5 * NS)) < 0.25 * NS, 0.2, -0.2)
    reads = T1_FALL0 + np.arange(0, 20) * T1 + post.SAMPLE_DELAY
    for tree, name in post.TREES.items():
        bits, edges = streams[name]
        k0 = _index_at(np.array(edges), reads[4], LAT_1G) - 32
        for j in range(8):
            wave = np.zeros_like(t)
            for n, r in enumerate(reads):
                k = k0 + post.REVERSED[j] + 8 * n
                value = bits[k] if 0 <= k < len(bits) else 0
                if flip == (tree, j, n):
                    value = 1 - value
                if invert == (tree, j):
                    value = 1 - value
                wave[(t >= r - 0.5 * NS) & (t < r + 0.5 * NS)] = 0.2 if value else -0.2
            cols[f"{tree}o{j}"] = wave
    reads2 = T2_CROSS0 + np.arange(0, 50) * 0.25 * NS
    for edge_col, edge_stream, data_col, data_stream in post.PAIRS:
        start = _index_at(np.array(streams[data_stream][1]), reads2[8], lat4g) - 16
        for col, name, extra in ((data_col, data_stream, 0), (edge_col, edge_stream, shift_pair)):
            bits = streams[name][0]
            wave = np.zeros_like(t)
            moved = l2_shift if edge_stream == "e0" and col == edge_col else 0.0
            for n, r in enumerate(reads2 + moved):
                k = start + extra + 2 * n
                value = bits[k] if 0 <= k < len(bits) else 0
                wave[(t >= r - 0.125 * NS) & (t < r + 0.125 * NS)] = 0.2 if value else -0.2
            cols[col] = wave
    rising = np.array(stim.ck_d_rising())
    fall_phase = ((t - rising[0] - stim.T_CK / 2 - 11 * PS) % (2 * stim.T_CK)) < stim.T_CK
    rise_phase = ((t - rising[0] - 13 * PS) % (2 * stim.T_CK)) < stim.T_CK
    dm = np.where(fall_phase, 0.2, -0.2)
    ds = np.where(rise_phase, 0.2, -0.2)
    sign = -1 if margin_apart else 1
    cols.update(dm=dm, ds=ds, mm=sign * dm, ms=sign * ds)
    cols["v(rst_n)"] = np.where(t < stim.RST_PIN, 0.0, 1.2)
    cols["v(pre_d)"] = np.where(t < stim.RST_PIN + PRESET_FALL, 2.5, 2.1)
    for name in ("ce0", "ce1", "ma", "mb"):
        cols[name] = 0.2 * np.sin(2 * np.pi * 4e9 * t)
    cols["v(vddl)"] = np.full_like(t, 1.2)
    for name, amps in CURRENTS.items():
        # the presets draw more before the span that the post script averages over
        cols[name] = np.where(t < post.CURRENT_SPAN[0] - 0.1 * NS, 3 * amps, amps)
    return cols


def write_run(folder, **faults):
    t = np.arange(0, stim.T_END + STEP / 2, STEP)
    cols = synth(t, **faults)
    with open(os.path.join(folder, "sidedemux.txt"), "w") as stream:
        stream.write(" ".join(["time", *cols]) + "\n")
        np.savetxt(stream, np.column_stack([t, *cols.values()]), fmt="%.6e")


def build_case(folder, fault):
    """Write the waveform file of one case's fault into folder."""
    kind, _, arg = fault.partition("=")
    path = os.path.join(folder, "sidedemux.txt")
    if kind == "-":
        write_run(folder)
    elif kind == "flip":
        tree, j, n = arg.split(":")
        write_run(folder, flip=(tree, int(j), int(n)))
    elif kind == "invert":
        tree, j = arg.split(":")
        write_run(folder, invert=(tree, int(j)))
    elif kind == "shift":
        write_run(folder, shift_pair=int(arg))
    elif kind == "lat4g":
        write_run(folder, lat4g=float(arg) * PS)
    elif kind == "margin":
        write_run(folder, margin_apart=(arg == "apart"))
    elif kind == "missing":
        pass
    elif kind == "garble":
        write_run(folder)
        lines = open(path).read().split("\n")
        lines[int(arg)] = lines[int(arg)].replace("e", "x", 1)
        open(path, "w").write("\n".join(lines))
    elif kind == "rename":
        old, new = arg.split(":")
        write_run(folder)
        lines = open(path).read().split("\n")
        names = lines[0].split()
        lines[0] = " ".join(new if name == old else name for name in names)
        open(path, "w").write("\n".join(lines))
    else:
        raise ValueError(f"unknown fault {fault}")


def figures_of(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.mark.parametrize("case", read_cases(), ids=lambda case: case["name"])
def test_cases(tmp_path, capsys, case):
    build_case(str(tmp_path), case["fault"])
    assert post.main([str(tmp_path)]) == case["exit"]
    expect = case["expect"]
    if case["exit"] != 0:
        assert expect in capsys.readouterr().err
        return
    fig = figures_of(capsys)
    assert fig["bits"] >= 128
    assert fig["bits"] == fig["bits_te0"] + fig["bits_te1"] + fig["bits_tm"]
    for name, value in FIGURES_MA.items():
        assert fig[name] == pytest.approx(value, abs=1e-4), name
    if expect == "errors=bits_te0+bits_te1":
        assert fig["edge_pairing_mismatches"] == 4
        assert fig["errors"] == fig["bits_te0"] + fig["bits_te1"]
    elif expect.startswith("preset>="):
        assert fig["preset_mismatches"] >= int(expect[len("preset>="):])
        assert fig["errors"] == fig["preset_mismatches"]
    elif expect.startswith("errors>="):
        least, tree = expect[len("errors>="):].split(":")
        assert fig[f"errors_{tree}"] >= int(least) and fig["errors"] == fig[f"errors_{tree}"]
    else:
        assert expect.startswith("errors=")
        assert fig["errors"] == int(expect[len("errors="):])
        if fig["errors"] == 0:
            assert fig["edge_pairing_mismatches"] == 0 and fig["preset_mismatches"] == 0
            assert min(fig["bits_margin_m32"], fig["bits_margin_0"], fig["bits_margin_p32"]) >= post.MIN_MARGIN_BITS


def test_crossings_known_times_and_edges():
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * np.pi * 2e9 * t - 0.1)     # rises through 0 at t = 0.1/(2 pi 2e9) + n*500 ps
    up = post.crossings(t, v, rising=True)
    down = post.crossings(t, v, rising=False)
    first = 0.1 / (2 * np.pi * 2e9)
    assert np.allclose(up, [first, first + 500e-12], atol=0.2e-12)
    assert np.allclose(down, [first + 250e-12, first + 750e-12], atol=0.2e-12)


@pytest.mark.parametrize("phase", [0, 7])
def test_align_stream_finds_index_in_either_order(phase):
    bits = stim.streams()["e0"][0]
    edges = [k * 125e-12 for k in range(len(bits))]
    k0 = 8 + phase
    got = [bits[k0 + 8 * i] for i in range(8)]
    read0 = edges[k0] + 1e-9
    assert post.align_stream(got, [read0], bits, edges, 8, (0.5e-9, 1.5e-9)) == (k0, 0, 8)
    got[4] = 1 - got[4]
    assert post.align_stream(got, [read0], bits, edges, 8, (0.5e-9, 1.5e-9))[1] == 1


def test_align_stream_outside_latency_fails():
    bits = stim.streams()["e0"][0]
    edges = [k * 125e-12 for k in range(len(bits))]
    with pytest.raises(post.BadRun):
        post.align_stream(bits[:10], [0.0], bits, edges, 8, (0.5e-9, 1.5e-9))


def test_mean_current_known_answer_and_window():
    t = np.array([0.0, 1e-9, 1e-9 + 1e-15, 3e-9, 4e-9])
    i = np.array([10e-3, 10e-3, 2e-3, 4e-3, 4e-3])     # 10 mA, then a ramp 2 -> 4 mA, then 4 mA
    assert post.mean_current_ma(t, i, (2e-9, 4e-9)) == pytest.approx(3.75, abs=1e-6)   # (3.5 + 4)/2
    assert post.mean_current_ma(t, i, (0.0, 1e-9)) == pytest.approx(10.0, abs=1e-6)
    assert post.mean_current_ma(t, -i, (3e-9, 4e-9)) == pytest.approx(-4.0, abs=1e-6)  # sign kept
    with pytest.raises(post.BadRun):
        post.mean_current_ma(t, i, (3e-9, 5e-9))


# ---- retiming margins


def test_thinnest_margin_known_answer_either_side_and_order():
    clock = np.arange(0, 20) * 100 * PS
    lo, hi = 0.0, 1.9 * NS
    changes = [k * 100 * PS + 40 * PS for k in range(10)]
    assert post.thinnest_margin(changes, clock, lo, hi) == pytest.approx(40 * PS)
    # one change 7 ps before a crossing, then 6 ps after one: the thinnest is found wherever it sits
    for late, early in ((593 * PS, 706 * PS), (706 * PS, 593 * PS)):
        moved = sorted(changes[:5] + [late] + changes[6:] + [early])
        assert post.thinnest_margin(moved, clock, lo, hi) == pytest.approx(6 * PS)
    # a change outside the window does not count
    assert post.thinnest_margin(changes + [2.5 * NS + 1 * PS], clock, lo, hi) == pytest.approx(40 * PS)


def test_thinnest_margin_needs_changes_and_a_clock():
    clock = np.arange(0, 20) * 100 * PS
    with pytest.raises(post.BadRun):
        post.thinnest_margin([k * 100 * PS + 40 * PS for k in range(post.MIN_CHANGES - 1)], clock, 0.0, 1.9 * NS)
    with pytest.raises(post.BadRun):
        post.thinnest_margin([k * 100 * PS + 40 * PS for k in range(10)], [50 * PS], 0.0, 1.9 * NS)


@pytest.mark.parametrize("shift_ps, margin_e0", [(0.0, 33.75), (100.0, 25.0)])
def test_retiming_margins_of_the_synthetic_run(tmp_path, capsys, shift_ps, margin_e0):
    # E0: its stream changes 91.25 ps after each 125 ps period starts (ck_d 40 ps + half a UI +
    # 20 ps clock-to-q) and ce0 crosses at every 125 ps: 33.75 ps at the first level; E1's stream
    # half a period later: 28.75 ps. The first-level outputs change midway between the 2 GHz
    # crossings (125 ps); the margin tree's ma, mb (4 GHz sines crossing at every 125 ps) against
    # c2 crossing 50 ps after every 250 ps: 50 ps. Moving E0's first-level outputs 100 ps later
    # leaves them 25 ps before the next crossing, and the tree's margin is then its second level's.
    # The square waves of the synthetic run switch on its 5 ps grid: second-level figures to +-6 ps.
    write_run(str(tmp_path), l2_shift=shift_ps * PS)
    assert post.main([str(tmp_path)]) == 0
    fig = figures_of(capsys)
    assert fig["retime_l1_ps_te0"] == pytest.approx(33.75, abs=0.5)
    assert fig["retime_l1_ps_te1"] == pytest.approx(28.75, abs=0.5)
    assert fig["retime_l2_ps_te0"] == pytest.approx(125.0 - shift_ps, abs=6)
    assert fig["retime_l2_ps_te1"] == pytest.approx(125.0, abs=6)
    assert fig["retime_l2_ps_tm"] == pytest.approx(50.0, abs=6)
    assert fig["retime_margin_ps_te0"] == pytest.approx(margin_e0, abs=6)
    assert fig["retime_margin_ps_te1"] == pytest.approx(28.75, abs=0.5)
    assert fig["retime_margin_ps_tm"] == pytest.approx(min(fig["retime_l1_ps_tm"], fig["retime_l2_ps_tm"]))


def test_release_phases_known_answer():
    """The pin at RST_PIN (0.30 ns) lies 10 ps after the ck_d edge at 0.29 ns; the line's fall 390 ps
    later (0.69 ns) lies 25 ps after the edge at 0.665 ns."""
    t = np.arange(0, 2e-9, 1e-12)
    pin = np.where(t < stim.RST_PIN, 0.0, 1.2)
    line = np.where(t < stim.RST_PIN + PRESET_FALL, 2.5, 2.1)
    up, down = post.release_times(t, pin, line, 1.2)
    assert up == pytest.approx(stim.RST_PIN, abs=1.5e-12)
    assert down == pytest.approx(stim.RST_PIN + PRESET_FALL, abs=1.5e-12)
    assert post.phase_after(up, stim.ck_d_rising()) == pytest.approx(10e-12, abs=1.5e-12)
    assert post.phase_after(down, stim.ck_d_rising()) == pytest.approx(25e-12, abs=1.5e-12)


def test_release_missing_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(post.BadRun):
        post.release_times(t, np.zeros_like(t), np.full_like(t, 2.5), 1.2)     # pin never released
    with pytest.raises(post.BadRun):
        post.release_times(t, np.where(t < 0.3e-9, 0.0, 1.2), np.full_like(t, 2.5), 1.2)   # line stays
    with pytest.raises(post.BadRun):
        post.phase_after(1e-12, stim.ck_d_rising())
