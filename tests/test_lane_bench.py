"""Tests of the lane bench's own helpers (benches/lane.py): code choice and netlist preparation."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402

PERIOD = 125e-12


def _phases(offset, slope=PERIOD / 64):
    return {c: (offset + c * slope) % PERIOD for c in lane.CAL_CODES}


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
    phase = {c: (100e-12 - c * PERIOD / 64) % PERIOD for c in lane.CAL_CODES}
    code, miss = lane.code_for(phase, 100e-12 - 20 * PERIOD / 64)
    assert code == 20 and miss < 1.0e-12


def test_code_for_rejects_a_stuck_interpolator():
    with pytest.raises(lane.BenchFailure):
        lane.code_for({c: 5e-12 for c in lane.CAL_CODES}, 40e-12)


def test_without_self_heating():
    text = "xq1 c b e 0 npn13G2 Nx=2\nxq2 c b\n+ e 0 npn13G2\nxm1 d g s b sg13_lv_nmos w=1u\nxr a b 0 rppd w=1u\nxq3 c b e 0 npn13G2 selft=0"
    out = lane.without_self_heating(text).split("\n")
    assert out[0].endswith("selft=0") and out[1].endswith("selft=0")
    assert "selft" not in out[2] and "selft" not in out[3]
    assert out[4].count("selft") == 1
