"""Tests of the lane deck's power-up that goes on into the run (benches/lane.py): the sources'
points after the power-up and the split of the written waveforms at the run's start."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402


def test_after_powerup_ramps_holds_then_runs_later():
    run = [(0.0, -0.4), (50e-12, -0.4), (75e-12, 0.4)]
    got = lane.after_powerup(run, 10e-9, 1e-6)
    assert got[:3] == [(0.0, 0.0), (10e-9, -0.4), (1e-6, -0.4)]
    assert got[3] == pytest.approx((1e-6 + 50e-12, -0.4), rel=1e-15)
    assert got[4] == pytest.approx((1e-6 + 75e-12, 0.4), rel=1e-15)
    with pytest.raises(lane.BenchFailure):
        lane.after_powerup(run, 10e-9, 5e-9)


def test_control_line_after_powerup_keeps_its_edges():
    text = lane.control("", [(0.0, 1), (7e-9, 0)], "x", ramp=10e-9, start=1e-6)
    # the change 7 ns into the run, its 50 ps edge falling, resolved after 1 us of power-up
    assert "1.007000000000e-06 {1*vddl} 1.007050000000e-06 {0*vddl}" in text
    assert text.startswith("vx x_s 0 PWL(0.000000000000e+00 {0*vddl} 1.000000000000e-08 {1*vddl}")
    plain = lane.control("", [(0.0, 1), (7e-9, 0)], "x")
    assert "7.000000e-09 {1*vddl} 7.050000e-09 {0*vddl}" in plain


def test_clocks_start_after_powerup_at_their_phase():
    held = ((13 * 360 / 64 + 45) % 360) / 360 * lane.PERIOD
    text = lane.clocks(13, 10e-9, 1e-6)
    assert f"8g {1e-6 + held:.12e} 0 " in text and f"8g {held:.6e} 0 " in lane.clocks(13)


def written(times):
    t = np.array(times)
    return {"time": t, "v(a)": 2 * t}


def powerup_then_run(start=1e-6, step=3e-12, n=10):
    return [start - 6e-9, start - 4e-9, start - 2e-9, start] + [start + step * (k + 1) for k in range(n)]


def test_split_run_takes_time_from_the_start():
    run, before = lane.split_run(written(powerup_then_run()), 1e-6, 1e-6 + 30e-12, 3e-12)
    assert run["time"][0] == 0.0 and run["time"][-1] == pytest.approx(30e-12, abs=1e-18)
    assert len(run["time"]) == 11 and len(before["time"]) == 3
    assert run["v(a)"][0] == pytest.approx(2e-6) and before["v(a)"][0] == pytest.approx(2 * (1e-6 - 6e-9))


def test_split_run_refuses_what_is_not_a_powered_up_run():
    times = powerup_then_run()
    with pytest.raises(ValueError):  # no point at the start: the deck did not stop there
        lane.split_run(written(times[:3] + times[4:]), 1e-6, 1e-6 + 30e-12, 3e-12)
    with pytest.raises(ValueError):  # nothing written before the start
        lane.split_run(written(times[3:]), 1e-6, 1e-6 + 30e-12, 3e-12)
    with pytest.raises(ValueError):  # a step over the bound
        lane.split_run(written(powerup_then_run(step=6e-12, n=5)), 1e-6, 1e-6 + 30e-12, 3e-12)
    with pytest.raises(ValueError):  # the run ends short of its stop
        lane.split_run(written(powerup_then_run()), 1e-6, 1e-6 + 60e-12, 3e-12)
