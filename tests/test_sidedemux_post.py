"""Tests of benches/sidedemux_post.py on small waveform files that the tests write in tests/cases/.

The synthetic run below is what a correct bench gives, written from the bench's own stimulus
module: ideal 1 GHz and 2 GHz clocks, every 1 Gb/s output carrying its stream's bits at a fixed
latency, first-level outputs paired edge with data, and divider twins in opposite phases before
the common rst and in step after it.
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

CASES = os.path.join(ROOT, "tests", "cases", "sidedemux_post")
NS, PS = 1e-9, 1e-12
STEP = 5 * PS
T1 = 1.0 * NS             # 1 GHz clock period; its falling crossings at T1_FALL0 + n * T1
T1_FALL0 = 0.3 * NS
T2_CROSS0 = 0.05 * NS     # 2 GHz clock crossings every 250 ps from here
LAT_1G = 1.5 * NS         # output latency used by the synthetic run
LAT_4G = 0.4 * NS


def _index_at(edges, read, latency):
    """The stream index whose clock edge lies `latency` (or just less) before `read`."""
    return int(np.searchsorted(edges, read - latency, side="right")) - 1


def synth(t, flip=None, invert=None, shift_pair=0, twins_opposite=True):
    """Columns of a correct run on time grid t, with optional faults."""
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
        start = _index_at(np.array(streams[data_stream][1]), reads2[8], LAT_4G) - 16
        for col, name, extra in ((data_col, data_stream, 0), (edge_col, edge_stream, shift_pair)):
            bits = streams[name][0]
            wave = np.zeros_like(t)
            for n, r in enumerate(reads2):
                k = start + extra + 2 * n
                value = bits[k] if 0 <= k < len(bits) else 0
                wave[(t >= r - 0.125 * NS) & (t < r + 0.125 * NS)] = 0.2 if value else -0.2
            cols[col] = wave
    rising = np.array(stim.ck_d_rising())
    fall_phase = ((t - rising[0] - stim.T_CK / 2 - 11 * PS) % (2 * stim.T_CK)) < stim.T_CK
    rise_phase = ((t - rising[0] - 13 * PS) % (2 * stim.T_CK)) < stim.T_CK
    dm = np.where(fall_phase, 0.2, -0.2)
    ds = np.where(rise_phase, 0.2, -0.2)
    early = t < stim.RST_RISE
    sign = -1 if twins_opposite else 1
    cols.update(dm=dm, ds=ds, mm=dm.copy(), ms=ds.copy(),
                dm2=np.where(early, sign * dm, dm), ds2=np.where(early, sign * ds, ds),
                mm2=np.where(early, sign * dm, dm), ms2=np.where(early, sign * ds, ds))
    for name in ("ce0", "ce1", "ma", "mb"):
        cols[name] = 0.2 * np.sin(2 * np.pi * 4e9 * t)
    cols["v(vddl)"] = np.full_like(t, 1.2)
    return cols


def write_case(name, **faults):
    os.makedirs(CASES, exist_ok=True)
    t = np.arange(0, stim.T_END + STEP / 2, STEP)
    cols = synth(t, **faults)
    names = ["time", *cols]
    folder = os.path.join(CASES, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sidedemux.txt"), "w") as stream:
        stream.write(" ".join(names) + "\n")
        table = np.column_stack([t, *cols.values()])
        np.savetxt(stream, table, fmt="%.6e")
    return folder


def figures_of(folder, capsys):
    assert post.main([folder]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in out.splitlines()}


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
    k0 = 16 + phase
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


def test_clean_run_gives_no_errors(capsys):
    fig = figures_of(write_case("clean"), capsys)
    assert fig["errors"] == 0
    assert fig["bits"] >= 128
    assert fig["bits"] == fig["bits_te0"] + fig["bits_te1"] + fig["bits_tm"]
    assert fig["edge_pairing_mismatches"] == 0 and fig["preset_mismatches"] == 0
    assert min(fig["bits_margin_m32"], fig["bits_margin_0"], fig["bits_margin_p32"]) >= post.MIN_MARGIN_BITS


def test_one_flipped_bit_gives_exactly_one(capsys):
    fig = figures_of(write_case("flip", flip=("tm", 3, 5)), capsys)
    assert fig["errors"] == 1 and fig["errors_tm"] == 1 and fig["errors_te0"] == 0


def test_inverted_output_gives_errors(capsys):
    fig = figures_of(write_case("invert", invert=("te1", 2)), capsys)
    assert fig["errors_te1"] >= 4 and fig["errors"] == fig["errors_te1"]


def test_edge_bits_one_sample_out_of_place_fail_the_tree(capsys):
    fig = figures_of(write_case("pairing", shift_pair=1), capsys)
    assert fig["edge_pairing_mismatches"] == 4
    assert fig["errors"] == fig["bits_te0"] + fig["bits_te1"]


def test_twins_in_step_before_rst_fail(capsys):
    assert post.main([write_case("twins", twins_opposite=False)]) == 1
    assert "opposite phases" in capsys.readouterr().err


def test_missing_file_fails(capsys):
    assert post.main([os.path.join(CASES, "no_such_run")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    folder = write_case("garbled")
    path = os.path.join(folder, "sidedemux.txt")
    lines = open(path).read().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines))
    assert post.main([folder]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_column_fails(capsys):
    folder = write_case("nocolumn")
    path = os.path.join(folder, "sidedemux.txt")
    lines = open(path).read().split("\n")
    lines[0] = lines[0].replace("c2 ", "cx ")
    open(path, "w").write("\n".join(lines))
    assert post.main([folder]) == 1
    assert "no vector c2" in capsys.readouterr().err
