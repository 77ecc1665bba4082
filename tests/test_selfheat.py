"""Tests of benches/selfheat.py's own code on made-up inputs: the self-heating switch on the cells'
text and the vernier's clock-to-sampling delay, with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import selfheat as sh  # noqa: E402

CELLS = """.subckt a x y gnd
XQ1 x y e gnd npn13G2 Nx=1 selft=0
XQ2 x y
+ e gnd npn13G2 Nx=2
XM1 x y gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends a"""


def test_self_heating_off_marks_every_npn_once():
    off = sh.with_self_heating(CELLS, on=False)
    npn = [line for line in off.split("\n") if "npn13G2" in line]
    assert len(npn) == 2 and all(line.count("selft=0") == 1 for line in npn)
    assert "selft" not in [line for line in off.split("\n") if "nmos" in line][0]


def test_self_heating_on_takes_every_selft_out():
    on = sh.with_self_heating(CELLS, on=True)
    assert "selft" not in on
    assert on.count("npn13G2") == 2


def ideal_latch(delay, start, bit, cycles=sh.CYCLES, step=0.5e-12):
    """Clock (8 GHz sine rising through 0 at k x 125 ps), and the output of a latch that takes the
    alternating data (bits of `bit` seconds from `start`, first bit 1) `delay` after each rising
    clock edge and holds it to the next."""
    stop = start + (cycles + 4) * bit
    t = np.arange(0, stop, step)
    clock = np.sin(2 * np.pi * t / sh.PERIOD)
    k = np.floor((t - start) / bit)
    data = np.where(t < start, -1.0, np.where(k % 2 == 0, 1.0, -1.0))
    q = np.zeros_like(t)
    edges = np.arange(0, stop, sh.PERIOD) + delay
    for e0, e1 in zip(edges, np.append(edges[1:], stop)):
        q[(t >= e0) & (t < e1)] = np.interp(e0, t, data)
    return t, clock, q


@pytest.mark.parametrize("delay", [9e-12, 4e-12, 17e-12])
def test_sampling_delay_known_answers(delay):
    start, bit = 1.04e-9, sh.PERIOD + sh.SLIP
    t, clock, q = ideal_latch(delay, start, bit)
    assert sh.sampling_delay(t, clock, q, start, bit) == pytest.approx(delay, abs=0.5e-12)


def test_sampling_delay_tells_two_latches_apart_in_either_order():
    start, bit = 1.04e-9, sh.PERIOD + sh.SLIP
    got = [sh.sampling_delay(*ideal_latch(d, start, bit), start, bit) for d in (6e-12, 12e-12)]
    assert got[1] - got[0] == pytest.approx(6e-12, abs=1e-12)
    got = [sh.sampling_delay(*ideal_latch(d, start, bit), start, bit) for d in (12e-12, 6e-12)]
    assert got[0] - got[1] == pytest.approx(6e-12, abs=1e-12)


def test_a_latch_that_never_repeats_fails():
    start, bit = 1.04e-9, sh.PERIOD + sh.SLIP
    t, clock, _ = ideal_latch(9e-12, start, bit)
    edges = np.arange(0, t[-1], sh.PERIOD)
    q = np.where(np.floor(np.interp(t, edges, np.arange(len(edges)))) % 2 == 0, 1.0, -1.0)
    with pytest.raises(sh.Failed):
        sh.sampling_delay(t, clock, q, start, bit)


def test_a_latch_that_repeats_at_random_fails():
    start, bit = 1.04e-9, sh.PERIOD + sh.SLIP
    t, clock, q = ideal_latch(9e-12, start, bit)
    # a stuck output over a stretch far from the crossing: repeats that are not one crossing
    q = np.where((t > 3.0e-9) & (t < 3.3e-9), 1.0, q)
    with pytest.raises(sh.Failed):
        sh.sampling_delay(t, clock, q, start, bit)


def test_no_clock_fails():
    start, bit = 1.04e-9, sh.PERIOD + sh.SLIP
    t, _, q = ideal_latch(9e-12, start, bit)
    with pytest.raises(sh.Failed):
        sh.sampling_delay(t, np.full_like(t, -0.1), q, start, bit)
