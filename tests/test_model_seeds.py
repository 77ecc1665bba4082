"""Tests of the model bench's worst over seeds and its per-seed figures (benches/lane.py:
worst_over_seeds, seed_figures)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lane  # noqa: E402
from meas import bathtub  # noqa: E402

LINEAR = [10 + c * 125 / 64 for c in range(64)]


def seed(tm, j1, j20, us, dither):
    return {"timing_margin_ui": tm, "jtol_1mhz_uipp": j1, "jtol_20mhz_uipp": j20, "training_us": us,
            "cdr_dither_codes": dither, "timing_margin_edges_ui": tm + 0.2}


def test_worst_takes_the_low_margins_and_the_long_training_in_either_order():
    a = seed(0.45, 1.5, 0.62, 33.0, 2)
    b = seed(0.30, 1.4, 0.64, 35.5, 4)
    for per_seed, sa, sb in (({1: a, 2: b}, 1, 2), ({1: b, 2: a}, 2, 1)):
        worst = lane.worst_over_seeds(per_seed)
        assert worst["timing_margin_ui"] == (0.30, sb)
        assert worst["jtol_1mhz_uipp"] == (1.4, sb)
        assert worst["jtol_20mhz_uipp"] == (0.62, sa)
        assert worst["training_us"] == (35.5, sb)
        assert worst["cdr_dither_codes"] == (4, sb)


def test_worst_on_a_tie_names_the_lower_seed():
    worst = lane.worst_over_seeds({3: seed(0.4, 1.5, 0.6, 33.0, 2), 2: seed(0.4, 1.5, 0.6, 33.0, 2)})
    assert all(s == 2 for _, s in worst.values())


def test_worst_of_a_seed_missing_a_figure_fails():
    short = seed(0.4, 1.5, 0.6, 33.0, 2)
    del short["jtol_20mhz_uipp"]
    with pytest.raises(ValueError):
        lane.worst_over_seeds({1: seed(0.4, 1.5, 0.6, 33.0, 2), 2: short})
    with pytest.raises(ValueError):
        lane.worst_over_seeds({})


def printed(**change):
    out = {"training_us": "33.5", "jtol_1mhz_uipp": "1.50", "jtol_20mhz_uipp": "0.60", "cdr_dither_codes": "3",
           "code_margin": "20", "bathtub_edges_ui": "0.6694"}
    return out | change


def counted():
    rows = []
    for o in range(-32, 33):
        x = o * 125 / 64
        ber = 0.5 * (bathtub.q_tail((x + 30.0) / 2.0) + bathtub.q_tail((28.0 - x) / 2.0))
        rows.append((o, 0, round(10**8 * ber), 10**8))
    return rows


def test_seed_figures_take_the_fit_and_name_the_edges_when_no_fit():
    figures, fit = lane.seed_figures(printed(), counted(), LINEAR, 62.5)
    assert fit["fitted"]
    assert figures["timing_margin_ui"] == pytest.approx((58.0 - 4 * 7.035) / 62.5, abs=0.003)
    assert figures["cdr_dither_codes"] == 3 and figures["training_us"] == 33.5
    assert figures["timing_margin_edges_ui"] == 0.6694
    # an RJ-off step: one counted point an arm, no fit; the figure is the program's edges' figure
    step = [(o, 0, 0 if -12 <= o <= 13 else 2048, 4096) for o in range(-32, 33)]
    figures, fit = lane.seed_figures(printed(), step, LINEAR, 62.5)
    assert not fit["fitted"] and figures["timing_margin_ui"] == 0.6694
    assert "plus an assumed RJ" in lane.fit_text(fit)


@pytest.mark.parametrize("change", [{"cdr_dither_codes": "2.5"}, {"jtol_1mhz_uipp": "x"}, {"code_margin": "nan"},
                                    {"bathtub_edges_ui": "-"}])
def test_seed_figures_garbled_fail(change):
    with pytest.raises(ValueError):
        lane.seed_figures(printed(**change), counted(), LINEAR, 62.5)


def test_seed_figures_missing_fail():
    p = printed()
    del p["cdr_dither_codes"]
    with pytest.raises(ValueError):
        lane.seed_figures(p, counted(), LINEAR, 62.5)
