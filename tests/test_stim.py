"""Tests of the bench stimulus (benches/stim.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stim  # noqa: E402


def test_nrz_crossings_on_boundaries():
    points = stim.nrz_points([0, 1, 1, 0], 62.5e-12, -0.4, 0.4, 25e-12)
    # two changes: at 62.5 ps rising, at 187.5 ps falling, each a ramp of 25 ps centred on it
    assert points[1] == pytest.approx((50e-12, -0.4))
    assert points[2] == pytest.approx((75e-12, 0.4))
    assert points[3] == pytest.approx((175e-12, 0.4))
    assert points[4] == pytest.approx((200e-12, -0.4))
    assert points[-1][0] == pytest.approx(250e-12)


def test_nrz_rejects_bad_edges():
    with pytest.raises(ValueError):
        stim.nrz_points([0, 1], 62.5e-12, 0, 1, 70e-12)
    with pytest.raises(ValueError):
        stim.nrz_points([], 62.5e-12, 0, 1, 20e-12)


def test_pwl_source_text():
    text = stim.pwl_source("vx", "a", "0", [(0.0, 0.0), (1e-12, 1.0)])
    assert text.startswith("vx a 0 PWL(") and text.endswith("+ )") and "1.000000e-12 1" in text


def test_line_points():
    pts = stim.line_points([(0, 1), (1e-9, 0)], 0.0, 1.2, 50e-12)
    assert pts == [(0.0, 1.2), (1e-9, 1.2), (1e-9 + 50e-12, 0.0)]
    with pytest.raises(ValueError):
        stim.line_points([(1e-9, 1)], 0.0, 1.2, 50e-12)
