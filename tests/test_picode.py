"""Tests of the interpolator code map (benches/picode.py)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import picode  # noqa: E402


def angle(code):
    a, b = picode.weights(code)
    return math.degrees(math.atan2(b, a)) % 360


def test_quadrant_corners():
    assert picode.weights(0) == (16, 0)
    assert picode.weights(16) == (0, 16)
    assert picode.weights(32) == (-16, 0)
    assert picode.weights(48) == (0, -16)


def test_phase_rises_with_code_monotonic():
    angles = [angle(c) for c in range(64)]
    steps = [(angles[(c + 1) % 64] - angles[c]) % 360 for c in range(64)]
    assert all(0 < s < 10 for s in steps)  # every step moves forward, never back or by a quadrant
    assert sum(steps) == pytest.approx(360)


def test_zero_weight_side_flips_at_boundaries():
    for before, after in ((15, 16), (31, 32), (47, 48), (63, 0)):
        (t0, a0, b0), (t1, a1, b1) = picode.lines(before), picode.lines(after)
        wa, wb = picode.weights(after)
        if a0 != a1:
            assert wa == 0  # a's sign changes only where a carries no weight
        if b0 != b1:
            assert wb == 0
        assert sum(abs(x - y) for x, y in zip(t0, t1)) == 1  # one cell moves


def test_bad_code():
    with pytest.raises(ValueError):
        picode.lines(64)
    with pytest.raises(ValueError):
        picode.lines(-1)
