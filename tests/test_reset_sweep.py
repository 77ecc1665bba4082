"""Tests of benches/reset_sweep.py: the deck it writes and its judgement of a run."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gen_sidedemux_stim as stim  # noqa: E402
import reset_sweep as sweep  # noqa: E402

PIN = 0.32e-9          # the pin's release in the synthetic runs: 30 ps after the ck_d edge at 0.29 ns
FALL = 0.92e-9         # the preset line's fall: 5 ps after the edge at 0.915 ns


def synthetic(margin_apart=False, stuck_at=None, c1_runs=True):
    """t and the columns of a run: the dividers' outputs toggle each ck_d period from the line's fall
    (master high in odd periods), read mid-period; c1 a 1 GHz square."""
    t = np.arange(0, 3.0e-9, 1e-12)
    period = np.floor((t - stim.T_CK0) / stim.T_CK)
    dm = np.where(period % 2 == 1, 0.2, -0.2)
    mm = -dm if margin_apart else dm.copy()
    if stuck_at is not None:
        held = (t >= stuck_at) & (t < stuck_at + stim.T_CK)
        dm = np.where(held, np.interp(stuck_at - 1e-12, t, dm), dm)
    cols = {"dm": dm, "ds": -dm, "mm": mm, "ms": -mm,
            "c1": np.sin(2 * np.pi * 1e9 * t) if c1_runs else np.full_like(t, -0.2),
            "v(rst_n)": np.where(t < PIN, 0.0, 1.2), "v(pre_d)": np.where(t < FALL, 2.5, 2.1)}
    return t, cols


def test_judge_known_answer():
    figures = sweep.judge(*synthetic(), 1.2)
    assert figures["errors"] == 0 and figures["apart"] == 0 and figures["stuck"] == 0
    assert figures["pin_phase_ps"] == pytest.approx(30.0, abs=1.5)
    assert figures["release_phase_ps"] == pytest.approx(5.0, abs=1.5)
    assert figures["c1_edges"] >= 1


def test_judge_counts_a_margin_divider_apart_and_a_stuck_sample():
    t, cols = synthetic(margin_apart=True)
    lo = PIN + sweep.JUDGE_FROM
    reads = [r + 45e-12 for r in stim.ck_d_rising() if lo <= r + 45e-12 <= stim.OFFSET_WALK]
    figures = sweep.judge(t, cols, 1.2)
    assert figures["apart"] == 2 * len(reads) and figures["errors"] == 2 * len(reads)
    # the data divider holds one period (a b a b -> a b b b): two reads equal their predecessor, and
    # both of its outputs differ from the margin divider's in that period
    figures = sweep.judge(*synthetic(stuck_at=2.29e-9), 1.2)
    assert figures["stuck"] == 2 and figures["apart"] == 2 and figures["errors"] == 4


def test_judge_fails_without_release_or_with_a_stopped_clock():
    t, cols = synthetic()
    cols["v(pre_d)"] = np.full_like(t, 2.5)
    with pytest.raises(Exception):
        sweep.judge(t, cols, 1.2)
    assert sweep.judge(*synthetic(c1_runs=False), 1.2)["errors"] == 1


def test_step_deck_sets_the_step_and_includes():
    deck = "* bench\nvx a 0 1\n.param pin_step=0\n.param tpin={1n + pin_step*1p}\n"
    text = sweep.step_deck(deck, 5, "/h/header.spice", "/h/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "* reset sweep, step 5"
    assert lines[1] == '.include "/h/header.spice"' and lines[2] == '.include "/h/cells.spice"'
    assert ".param pin_step=5" in lines and ".param pin_step=0" not in lines
    assert "* bench" not in lines


def test_step_deck_without_the_parameter_fails():
    with pytest.raises(sweep.SweepFailure):
        sweep.step_deck("* bench\n.param pin_step=1\n", 0, "h", "n")
    with pytest.raises(sweep.SweepFailure):
        sweep.step_deck("* bench\n.param pin_step=0\n.param pin_step=0\n", 0, "h", "n")


def test_the_bench_deck_has_the_parameter():
    assert sweep.step_deck(sweep.DECK.read_text(), 7, "h", "n").count(".param pin_step=7") == 1
