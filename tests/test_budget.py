"""Tests of the horizontal budget at the margin latch (model/budget.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402


def lines_of(**change):
    figures = dict(budget.PLAN) | change
    return dict(budget.budget(**figures))


def line(lines, start):
    return next(value for name, value in lines.items() if name.startswith(start))


def test_plan_table_known_answer():
    """The architecture's table: 0.60 UI, 150 mVppd, 12 + 10 mV, duty 0.05 UI, DNL 0.03 UI, +-1 code
    (a span of 2), RJ 0.5 ps -> 0.27 UI."""
    got = budget.budget(**budget.PLAN)
    lines = dict(got)
    assert got[-1][1] == pytest.approx(0.27, abs=0.01)
    assert line(lines, "CTLE eye") == pytest.approx(0.60)
    assert line(lines, "offset") == pytest.approx(-0.10, abs=0.01)
    assert line(lines, "half-rate") == pytest.approx(-0.025, abs=1e-6)
    assert line(lines, "margin interpolator") == pytest.approx(-0.03, abs=1e-6)
    assert line(lines, "CDR dither") == pytest.approx(-0.0625, abs=1e-6)
    assert line(lines, "RJ") == pytest.approx(-14.07 * 0.5 / 62.5, abs=1e-6)
    assert sum(value for _, value in got[:-1]) == pytest.approx(got[-1][1])


def test_rj_counts_once_and_with_its_sign():
    base = budget.budget(**budget.PLAN)[-1][1]
    doubled = lines_of(rj_ps=1.0)
    # RJ twice as large costs 0.113 UI more: a factor of 2 in RJ moves the opening out of 0.27 +- 0.01
    assert base - doubled["bathtub opening at an estimated 1e-12 (row 0.2 UI)"] == pytest.approx(0.1126, abs=1e-3)
    assert line(lines_of(rj_ps=0.0), "RJ") == 0.0
    assert line(lines_of(), "RJ") < 0


def test_each_term_narrows_the_opening():
    base = budget.budget(**budget.PLAN)[-1][1]
    for key, more in (("offset_mv", 20.0), ("sens_mv", 20.0), ("duty_ui", 0.1), ("dnl_ui", 0.06), ("dither_span_codes", 4.0),
                      ("rj_ps", 0.7)):
        opening = budget.budget(**(budget.PLAN | {key: more}))[-1][1]
        assert opening < base - 0.005, key
    wider = budget.budget(**(budget.PLAN | {"eye_width_ui": 0.70}))[-1][1]
    taller = budget.budget(**(budget.PLAN | {"eye_height_mv": 250.0}))[-1][1]
    assert wider > base and taller > base


def test_eye_read_at_the_latch_level():
    # the parabola: width W sqrt(1 - 2h/H); offset and sensitivity add into one level
    assert budget.width_at(0.60, 150.0, 0.0) == pytest.approx(0.60)
    assert budget.width_at(0.60, 150.0, 22.0) == pytest.approx(0.60 * (1 - 44 / 150) ** 0.5)
    assert budget.width_at(0.45, 100.0, 50.0) == 0.0
    a = lines_of(offset_mv=2.0, sens_mv=20.0)
    b = lines_of(offset_mv=20.0, sens_mv=2.0)
    assert line(a, "offset") == pytest.approx(line(b, "offset"))
    assert line(lines_of(offset_mv=0.0, sens_mv=0.0), "offset") == 0.0


def test_rejects_bad_figures():
    with pytest.raises(ValueError):
        budget.budget(**(budget.PLAN | {"rj_ps": -0.5}))
    with pytest.raises(ValueError):
        budget.budget(**(budget.PLAN | {"offset_mv": float("nan")}))
    with pytest.raises(ValueError):
        budget.width_at(0.6, 0.0, 10.0)
    with pytest.raises(ValueError):
        budget.width_at(1.5, 150.0, 10.0)


def test_command_line():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py")], capture_output=True, text=True)
    assert done.returncode == 0 and "opening_ui = 0.27" in done.stdout
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), "--eye-width-ui", "0.88", "--eye-height-mv",
                           "251", "--offset-mv", "2.3", "--sens-mv", "0.6"], capture_output=True, text=True)
    assert done.returncode == 0 and "from the figures given" in done.stdout
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), "--rj-ps", "x"], capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), "--rj-ps", "-1"], capture_output=True, text=True)
    assert done.returncode == 1 and "rj_ps" in done.stderr


def test_dither_span_costs_its_span():
    # a span of 5 codes (the design review's A2 case) costs 5/32 UI: 0.27 + 0.0625 - 0.156 = 0.18
    five = budget.budget(**(budget.PLAN | {"dither_span_codes": 5.0}))
    assert line(dict(five), "CDR dither") == pytest.approx(-5 / 32, abs=1e-9)
    assert five[-1][1] == pytest.approx(budget.budget(**budget.PLAN)[-1][1] + 2 / 32 - 5 / 32, abs=1e-9)


def log(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_dither_from_logs_takes_the_largest_in_either_order(tmp_path):
    a = log(tmp_path, "tt.log", "training_us = 33.5\ncdr_dither_codes = 4\n# note\n")
    b = log(tmp_path, "slow_hot.log", "cdr_dither_codes = 2\ntiming_margin_ui = 0.29\n")
    assert budget.dither_from([a, b]) == (4, str(a))
    assert budget.dither_from([b, a]) == (4, str(a))
    assert budget.dither_from([b]) == (2, str(b))


@pytest.mark.parametrize("text", ["training_us = 33.5\n", "cdr_dither_codes = 4\ncdr_dither_codes = 5\n",
                                  "cdr_dither_codes = 2.5\n", "cdr_dither_codes = x\n", "cdr_dither_codes = -1\n"])
def test_dither_from_a_garbled_log_fails(tmp_path, text):
    with pytest.raises(ValueError):
        budget.dither_from([log(tmp_path, "bad.log", text)])


def test_dither_from_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        budget.dither_from([tmp_path / "none.log"])
    with pytest.raises(ValueError):
        budget.dither_from([])


def test_command_line_takes_the_model_dither(tmp_path):
    a = log(tmp_path, "tt.log", "cdr_dither_codes = 4\n")
    b = log(tmp_path, "slow_hot.log", "cdr_dither_codes = 2\n")
    run = [sys.executable, str(ROOT / "model" / "budget.py")]
    done = subprocess.run(run + ["--dither-from", str(b), str(a)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "a span of 4 codes" in done.stdout and "-0.125 UI" in done.stdout and "tt.log" in done.stdout
    # 0.27 + 0.0625 - 0.125
    assert "opening_ui = 0.21" in done.stdout
    done = subprocess.run(run + ["--dither-from", str(tmp_path / "none.log")], capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run(run + ["--dither-from", str(a), "--dither-span-codes", "3"], capture_output=True, text=True)
    assert done.returncode != 0
