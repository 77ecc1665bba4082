"""Tests of benches/reset_sweep.py's deck writing (its figures come from sidedemux_post, tested there)."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import reset_sweep as sweep  # noqa: E402


def test_step_deck_sets_the_step_and_includes():
    deck = "* bench\nvx a 0 1\n.param pin_step=0\n.param tpin={1n + pin_step*1p}\n"
    text = sweep.step_deck(deck, 5, "/h/header.spice", "/h/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "* reset sweep, step 5"
    assert lines[1] == '.include "/h/header.spice"' and lines[2] == '.include "/h/cells.spice"'
    assert ".param pin_step=5" in lines and ".param pin_step=0" not in lines
    assert "* bench" not in lines       # the deck's own title line gives way to the sweep's


def test_step_deck_without_the_parameter_fails():
    with pytest.raises(sweep.SweepFailure):
        sweep.step_deck("* bench\n.param pin_step=1\n", 0, "h", "n")
    with pytest.raises(sweep.SweepFailure):
        sweep.step_deck("* bench\n.param pin_step=0\n.param pin_step=0\n", 0, "h", "n")


def test_the_bench_deck_has_the_parameter():
    text = sweep.DECK.read_text()
    assert sweep.step_deck(text, 7, "h", "n").count(".param pin_step=7") == 1
