"""Tests of the interpolator bench's measurement (benches/pi_post.py), on made-up waveforms whose
answers are known: phases, steps, runts, duty cycles, swings, currents and voltage extremes."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE if (HERE / "pi_post.py").is_file() else HERE.parent / "benches"))
import pi_post as post  # noqa: E402

T, STEP, UI = post.PERIOD, post.STEP, post.UI
TIMES = {"dwell": 250e-12, "t0": 0.5e-9, "qx": 1, "seg": 0.5e-9, "skew": 100e-12}
TIMES["tsw"] = TIMES["t0"] + (64 + 4 * TIMES["qx"]) * TIMES["dwell"]
TIMES["tw"] = TIMES["tsw"] + 18 * TIMES["seg"]
TIMES["tstop"] = TIMES["tw"] + 17 * TIMES["dwell"]
for _j, _k in enumerate((2, 5, 8, 11, 14, 17), 1):
    TIMES[f"ts{_j}"] = TIMES["tsw"] + _k * TIMES["seg"]
# Codes of the step run, one a segment from tsw on (as benches/pi.sp drives them): a jump to the code
# before a step, or a step back, settles for two segments.
STEP_RUN = (15, 15, 16, 15, 15, 16, 31, 31, 32, 31, 31, 32, 63, 63, 0, 63, 63, 0)
GRID = 1e-12
GOOD_TIMES = " ".join(f"{key} {value:.6E}" for key, value in TIMES.items())


def phase_track(t, table, ramp=40e-12):
    """The phase (s) of an output at each time: table[code] over the sweep, then the step run; each
    change ramps over `ramp` so the made-up waveform crosses zero once a half-period."""
    starts = [TIMES["t0"] + (code + TIMES["qx"] * math.ceil(code / 16)) * TIMES["dwell"] for code in range(64)]
    points = list(zip(starts, table))
    points += [(TIMES["tsw"] + k * TIMES["seg"], table[code]) for k, code in enumerate(STEP_RUN)]
    phase = np.full_like(t, table[0])
    previous = table[0]
    for start, value in points:
        # unwrap so that a change never exceeds half a period
        value = previous + post.wrap(value - previous)
        inside = t >= start
        phase[inside] = previous + (value - previous) * np.clip((t[inside] - start) / ramp, 0, 1)
        previous = value
    return phase


def write_run(folder, tables, duty_shift=0.0, currents=(7.2e-3, 3.7e-3, 3.7e-3, 3.7e-3), budget=None, glitches=()):
    """A run folder as the deck writes it. tables: three 64-phase tables (s). duty_shift (s): the
    buffered clocks rise duty_shift early and fall duty_shift late, a duty error of 2 x duty_shift.
    glitches: (column, start, width) where the output is forced low."""
    folder = Path(folder)
    t = np.arange(0, TIMES["tstop"] + 5 * GRID, GRID)
    columns = {}
    for (name, _), table in zip(post.OUTPUTS, tables):
        columns[name] = 0.2 * np.sin(2 * np.pi * (t - phase_track(t, table)) / T)
    for name, start, width in glitches:
        columns[name] = np.where((t >= start) & (t < start + width), -0.2, columns[name])
    for name, delay in (("ck_i", 0.0), ("ck_q", T / 4)):
        columns[name] = 0.17 * (np.sin(2 * np.pi * (t - delay) / T) + np.sin(2 * np.pi * duty_shift / T))
    for (name, _), value in zip(post.CURRENTS, currents):
        columns[name] = np.full_like(t, value)
    names = ["time"] + [name for name, _ in post.OUTPUTS + post.CLOCKS + post.CURRENTS]
    data = np.column_stack([t] + [columns[name] for name in names[1:]])
    np.savetxt(folder / "pi_wave.txt", data, header=" ".join(names), comments="", fmt="%.9e")
    budget = budget or {"vcb_a": (-0.10, 0.2), "vcb_b": (-0.15, 0.1), "vcb_qc_a": (-0.05, 0.3), "vce_a": (0.8, 1.1),
                        "vce_b": (0.7, 1.2), "tail_a": (0.30, 0.6), "tail_b": (0.45, 0.9), "lv_a": (0.35, 0.7)}
    bnames = ["time"] + list(budget)
    tb = np.linspace(0, TIMES["tstop"], 4001)
    wobble = np.sin(2 * np.pi * tb / T)
    bdata = [tb] + [low + (high - low) * (wobble + 1) / 2 for low, high in budget.values()]
    np.savetxt(folder / "pi_budget.txt", np.column_stack(bdata), header=" ".join(bnames), comments="", fmt="%.9e")
    (folder / "pi_times.txt").write_text(GOOD_TIMES + "\n")
    return folder


def linear_table(start=20e-12, slope=STEP):
    return (start + np.arange(64) * slope) % T


def figures_of(folder):
    figures, table = post.measure(folder)
    found = {}
    for name, value, _ in figures:
        found.setdefault(name, []).append(value)
    return found, table


# ---- linearity on phase tables


def test_linearity_of_a_straight_table_is_zero():
    inl, dnl, slope, deviation = post.linearity(linear_table())
    assert inl < 1e-9 and dnl < 1e-9
    assert slope == pytest.approx(STEP * 1e12, rel=1e-6)


def test_inl_and_dnl_of_one_bent_code():
    table = linear_table()
    table[10] += 3.125e-12  # 0.05 UI late
    inl, dnl, slope, deviation = post.linearity(table)
    # the best line of slope 1 code sits half-way: 1.5625 ps = 0.025 UI either side
    assert inl == pytest.approx(0.025, rel=1e-3)
    # steps 9->10 and 10->11 are 0.05 UI off
    assert dnl == pytest.approx(0.05, rel=1e-3)
    assert deviation[10] == pytest.approx(1.5625, rel=1e-3)


def test_inl_sign_follows_the_phase():
    table = linear_table()
    table[40] -= 2e-12  # early
    *_, deviation = post.linearity(table)
    assert deviation[40] < 0 and deviation[0] > 0


def test_slope_reads_a_wrong_step():
    inl, dnl, slope, _ = post.linearity(linear_table(slope=2.0e-12))
    assert slope == pytest.approx(2.0, rel=1e-3)
    # 64 x 0.047 ps of walk: the line of slope 1 code leaves 1.5 ps either side
    assert inl == pytest.approx(64 * (2.0e-12 - STEP) / 2 / UI, rel=0.03)


def test_linearity_across_the_wrap_of_the_period():
    # code 0 late in the period, so later codes wrap past 125 ps
    inl, dnl, slope, _ = post.linearity(linear_table(start=120e-12))
    assert inl < 1e-9 and slope == pytest.approx(STEP * 1e12, rel=1e-6)


def test_linearity_needs_64_finite_phases():
    with pytest.raises(post.Unmeasurable):
        post.linearity(linear_table()[:63])
    table = linear_table()
    table[5] = math.nan
    with pytest.raises(post.Unmeasurable):
        post.linearity(table)


# ---- crossings, steps, runts, duty


def test_crossings_tell_rising_from_falling():
    t = np.arange(0, 250e-12, 1e-12)
    v = np.sin(2 * np.pi * (t - 10e-12) / T)
    assert post.crossings(t, v, +1) == pytest.approx([10e-12, 135e-12], abs=1e-15)
    assert post.crossings(t, v, -1) == pytest.approx([72.5e-12, 197.5e-12], abs=1e-15)


def test_code_ends_hold_each_quadrant_s_first_code_longer():
    ends = post.code_ends(TIMES)
    dwells = np.diff(np.concatenate([[TIMES["t0"]], ends])) / TIMES["dwell"]
    assert dwells[[0, 16, 32, 48]] == pytest.approx([2, 2, 2, 2])
    assert np.delete(dwells, [0, 16, 32, 48]) == pytest.approx(np.ones(60))
    assert ends[-1] == pytest.approx(TIMES["tsw"])


def test_sweep_phase_is_the_rising_crossing(tmp_path):
    table = linear_table(start=10e-12)
    write_run(tmp_path, [table] * 3)
    _, phases = figures_of(tmp_path)
    # the rising crossing at 10 ps, not the falling one at 72.5 ps
    assert phases["data"][0] == pytest.approx(10.0, abs=0.02)
    assert phases["data"][63] == pytest.approx((10.0 + 63 * STEP * 1e12) % (T * 1e12), abs=0.02)


def test_whole_run_known_answers(tmp_path):
    data = linear_table()
    edge = (linear_table() + T / 4) % T
    margin = linear_table()
    margin[20] += 3.125e-12
    write_run(tmp_path, [data, edge, margin])
    found, _ = figures_of(tmp_path)
    assert found["inl_ui"][0] < 1e-3 and found["inl_ui"][1] < 1e-3
    assert found["inl_ui"][2] == pytest.approx(0.025, rel=0.02)
    assert found["dnl_ui"][2] == pytest.approx(0.05, rel=0.02)
    assert found["ps_per_code"][0] == pytest.approx(STEP * 1e12, rel=1e-3)
    # every step of the step run is +1 code (63 -> 0 wraps forward)
    assert len(found["step_ps"]) == 18
    assert found["step_ps"][:12] == pytest.approx([STEP * 1e12] * 12, abs=0.02)
    # a step one code later stretches one half-period: the shortest stays half a period
    assert found["runt_ps"] == pytest.approx([T / 2 * 1e12] * 3, abs=0.1)
    assert found["swing_min_mvppd"][0] == pytest.approx(400, rel=1e-3)
    assert found["ckbuf_swing_mvppd"][0] == pytest.approx(340, rel=1e-3)
    assert found["ckbuf_ma"] == pytest.approx([7.2])
    assert found["pi_ma"] == pytest.approx([3.7, 3.7, 3.7])
    assert found["hbt_vcb_min_v"] == pytest.approx([-0.15], abs=1e-3)
    assert found["hbt_vcb_min_steps_v"] == pytest.approx([-0.15], abs=1e-3)
    assert found["hbt_vce_max_v"] == pytest.approx([1.2], abs=1e-3)
    assert found["lv_drain_max_v"] == pytest.approx([0.9], abs=1e-3)
    assert found["lv_tail_vds_min_v"] == pytest.approx([0.30], abs=2e-3)


def test_a_step_backwards_reads_negative(tmp_path):
    # outputs whose phase falls with the code: every step is -1 code
    table = (20e-12 - np.arange(64) * STEP) % T
    write_run(tmp_path, [table] * 3)
    found, _ = figures_of(tmp_path)
    assert found["step_ps"] == pytest.approx([-STEP * 1e12] * 18, abs=0.02)
    # a step one code earlier shortens one half-period by the step
    assert found["runt_ps"] == pytest.approx([(T / 2 - STEP) * 1e12] * 3, abs=0.1)
    assert found["ps_per_code"][0] == pytest.approx(-STEP * 1e12, rel=1e-3)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_runt_is_the_shortest_of_all_steps_in_either_order(tmp_path, order):
    table = linear_table()
    write_run(tmp_path, [table] * 3)
    times = post.read_times(tmp_path / "pi_times.txt")
    t, v = _columns(tmp_path, "out_d")
    # low glitches inside high half-periods near two steps: 25 + 20 + 17.5 ps and 20 + 15 + 27.5 ps
    first, second = (post.last_rising(t, v, post.step_window(times, j)[0] + 100e-12, "test") for j in order)
    write_run(tmp_path, [table] * 3, glitches=[("out_d", first + 25e-12, 20e-12), ("out_d", second + 20e-12, 15e-12)])
    found, _ = figures_of(tmp_path)
    assert found["runt_ps"][0] == pytest.approx(15.0, abs=1.0)
    # the other outputs stay clean: no half-period shorter than half the clock
    assert found["runt_ps"][1:] == pytest.approx([T / 2 * 1e12] * 2, abs=0.1)


def _columns(folder, name):
    _, columns = post.read_table(Path(folder) / "pi_wave.txt")
    return columns["time"], columns[name]


@pytest.mark.parametrize("shift, expected", [(1.0e-12, 2.0), (-1.5e-12, 3.0)])
def test_duty_error_of_the_buffered_clocks_both_ways(tmp_path, shift, expected):
    write_run(tmp_path, [linear_table()] * 3, duty_shift=shift)
    found, _ = figures_of(tmp_path)
    assert found["ckbuf_duty_error_ps"] == pytest.approx([expected, expected], abs=0.02)


def test_duty_error_sign_before_the_magnitude():
    t = np.arange(0, 2e-9, 1e-12)
    v = np.sin(2 * np.pi * t / T) + np.sin(2 * np.pi * 1e-12 / T)  # high half 4 ps longer than the low
    assert post.duty_error(t, v, 0.2e-9, 1.8e-9, "test") == pytest.approx(2.0, abs=0.02)
    assert post.duty_error(t, -v, 0.2e-9, 1.8e-9, "test") == pytest.approx(-2.0, abs=0.02)


def test_mean_current_is_weighted_by_time():
    t = np.array([0.0, 1e-9, 1.1e-9, 2e-9])
    i = np.array([0.0, 0.0, 2e-3, 2e-3])
    # 0 for 1 ns, a 0.1 ns ramp, 2 mA for 0.9 ns: 0.1 + 1.8 pC over 2 ns
    assert post.mean_current(t, i, 0, 2e-9) == pytest.approx(0.95, rel=1e-9)


@pytest.mark.parametrize("order", [("vcb_a", "vcb_b"), ("vcb_b", "vcb_a")])
def test_budget_picks_the_worst_column_in_either_order(tmp_path, order):
    budget = {order[0]: (-0.05, 0.1), order[1]: (-0.25, 0.1), "vcb_qc_a": (0.0, 0.2), "vce_x": (0.5, 1.0),
              "vce_y": (0.5, 1.45), "tail_x": (0.2, 0.5), "tail_y": (0.4, 1.25), "lv_z": (0.1, 1.3)}
    write_run(tmp_path, [linear_table()] * 3, budget=budget)
    found, _ = figures_of(tmp_path)
    assert found["hbt_vcb_min_v"] == pytest.approx([-0.25], abs=1e-3)
    assert found["hbt_vce_max_v"] == pytest.approx([1.45], abs=1e-3)
    assert found["lv_drain_max_v"] == pytest.approx([1.3], abs=1e-3)
    assert found["lv_tail_vds_min_v"] == pytest.approx([0.2], abs=2e-3)


# ---- missing or garbled input fails


def test_vcb_of_the_step_run_is_kept_apart(tmp_path):
    budget = {"vcb_a": (-0.1, 0.1), "vcb_qc_a": (-0.1, 0.1), "vce_a": (0.5, 1.0), "lv_a": (0.3, 0.5), "tail_a": (0.3, 0.3)}
    write_run(tmp_path, [linear_table()] * 3, budget=budget)
    names, columns = post.read_table(tmp_path / "pi_budget.txt")
    t = columns["time"]
    # a dip to -0.3 V in the step run only, one to -0.18 V in the sweep only
    columns["vcb_a"] = np.where(np.abs(t - TIMES["ts3"]) < 20e-12, -0.3, columns["vcb_a"])
    columns["vcb_a"] = np.where(np.abs(t - 5e-9) < 20e-12, -0.18, columns["vcb_a"])
    np.savetxt(tmp_path / "pi_budget.txt", np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")
    found, _ = figures_of(tmp_path)
    assert found["hbt_vcb_min_v"] == pytest.approx([-0.18], abs=1e-6)
    assert found["hbt_vcb_min_steps_v"] == pytest.approx([-0.3], abs=1e-6)
    assert found["hbt_vcb_min_steps4_v"] == pytest.approx([-0.1], abs=1e-3)


@pytest.mark.parametrize("order", [("vcb_qcap", "vcb_qcbn"), ("vcb_qcbn", "vcb_qcap")])
def test_vcb_of_the_walk_is_kept_apart_and_its_cascodes_alone(tmp_path, order):
    # the walk (from tw): a cascode dips to -0.21 V, the other to -0.17 V, and a core pair to -0.24 V;
    # the step run's -0.3 V and the sweep's -0.18 V stay out of both walk figures
    budget = {"vcb_core": (-0.1, 0.1), order[0]: (-0.1, 0.1), order[1]: (-0.1, 0.1), "vce_a": (0.5, 1.0),
              "lv_a": (0.3, 0.5), "tail_a": (0.3, 0.3)}
    write_run(tmp_path, [linear_table()] * 3, budget=budget)
    names, columns = post.read_table(tmp_path / "pi_budget.txt")
    t = columns["time"]
    step4 = TIMES["tw"] + 5 * TIMES["dwell"]
    columns[order[0]] = np.where(np.abs(t - step4) < 20e-12, -0.21, columns[order[0]])
    columns[order[1]] = np.where(np.abs(t - step4 - 2 * TIMES["dwell"]) < 20e-12, -0.17, columns[order[1]])
    columns["vcb_core"] = np.where(np.abs(t - step4 - 4 * TIMES["dwell"]) < 20e-12, -0.24, columns["vcb_core"])
    columns[order[1]] = np.where(np.abs(t - TIMES["ts3"]) < 20e-12, -0.3, columns[order[1]])
    columns[order[0]] = np.where(np.abs(t - 5e-9) < 20e-12, -0.18, columns[order[0]])
    np.savetxt(tmp_path / "pi_budget.txt", np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")
    found, _ = figures_of(tmp_path)
    assert found["cascode_vcb_min_steps4_v"] == pytest.approx([-0.21], abs=1e-6)
    assert found["hbt_vcb_min_steps4_v"] == pytest.approx([-0.24], abs=1e-6)
    assert found["hbt_vcb_min_steps_v"] == pytest.approx([-0.3], abs=1e-6)
    assert found["hbt_vcb_min_v"] == pytest.approx([-0.18], abs=1e-6)


def test_a_budget_without_cascode_columns_fails(tmp_path):
    write_run(tmp_path, [linear_table()] * 3, budget={"vcb_a": (-0.1, 0.1), "vce_a": (0.5, 1.0), "lv_a": (0.3, 0.5),
                                                       "tail_a": (0.3, 0.3)})
    with pytest.raises(post.Unmeasurable):
        post.measure(tmp_path)


def test_tail_drain_is_read_where_the_code_has_settled(tmp_path):
    # a tail that dips to 0.05 V in the last 20 ps of every code (the next code's edges) and to
    # 0.1 V just after each code change, else sits at 0.3 V: the settled reading is 0.3 V
    budget = {"vcb_a": (-0.1, 0.1), "vcb_qc_a": (-0.1, 0.1), "vce_a": (0.5, 1.0), "lv_a": (0.3, 0.5), "tail_a": (0.3, 0.3)}
    write_run(tmp_path, [linear_table()] * 3, budget=budget)
    names, columns = post.read_table(tmp_path / "pi_budget.txt")
    t = columns["time"]
    phase = (t - TIMES["t0"]) % TIMES["dwell"]
    inside = (t > TIMES["t0"]) & (t < TIMES["tsw"])
    columns["tail_a"] = np.where(inside & (phase > TIMES["dwell"] - 20e-12), 0.05, columns["tail_a"])
    columns["tail_a"] = np.where(inside & (phase < 60e-12), 0.1, columns["tail_a"])
    np.savetxt(tmp_path / "pi_budget.txt", np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")
    found, _ = figures_of(tmp_path)
    assert found["lv_tail_vds_min_v"] == pytest.approx([0.3], abs=1e-6)
    # the dips still count for the highest drain and are not hidden from the run-wide extremes
    assert found["lv_drain_max_v"] == pytest.approx([0.5], abs=1e-3)


def test_missing_files_fail(tmp_path):
    with pytest.raises(post.Unmeasurable):
        post.measure(tmp_path)
    write_run(tmp_path, [linear_table()] * 3)
    (tmp_path / "pi_budget.txt").unlink()
    with pytest.raises(post.Unmeasurable):
        post.measure(tmp_path)


def test_main_exits_nonzero_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["dwell 2.5E-10 t0 5E-10", GOOD_TIMES.replace("dwell 2.5", "dwell x2.5"), GOOD_TIMES + " tstop",
                                  GOOD_TIMES.replace("ts3 ", "tsx "), GOOD_TIMES.replace("tstop 3.075", "tstop 2.75"),
                                  GOOD_TIMES.replace("tw 2.65", "tw 2.55"), GOOD_TIMES.replace("tw ", "tx "),
                                  GOOD_TIMES.replace("qx 1.0", "qx 0.5"), GOOD_TIMES.replace("qx 1.0", "qx 2.0"), ""])
def test_garbled_times_fail(tmp_path, text):
    write_run(tmp_path, [linear_table()] * 3)
    (tmp_path / "pi_times.txt").write_text(text)
    with pytest.raises(post.Unmeasurable):
        post.measure(tmp_path)


@pytest.mark.parametrize("damage", ["number", "short", "nan", "header", "column", "cut"])
def test_garbled_waveform_fails(tmp_path, damage):
    write_run(tmp_path, [linear_table()] * 3)
    path = tmp_path / "pi_wave.txt"
    lines = path.read_text().split("\n")
    if damage == "number":
        lines[100] = lines[100].replace("e", "x", 1)
    elif damage == "short":
        lines[100] = " ".join(lines[100].split()[:-1])
    elif damage == "nan":
        lines[100] = " ".join(["nan"] + lines[100].split()[1:])
    elif damage == "header":
        lines[0] = lines[0].replace("time", "t")
    elif damage == "column":
        lines[0] = lines[0].replace("out_e", "out_x")
    elif damage == "cut":
        lines = lines[: len(lines) // 2]
    path.write_text("\n".join(lines))
    with pytest.raises(post.Unmeasurable):
        post.measure(tmp_path)


def test_an_output_that_never_switches_fails(tmp_path):
    write_run(tmp_path, [linear_table()] * 3)
    names, columns = post.read_table(tmp_path / "pi_wave.txt")
    columns["out_m"] = np.full_like(columns["time"], 0.1)
    np.savetxt(tmp_path / "pi_wave.txt", np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")
    with pytest.raises(post.Unmeasurable):
        post.measure(tmp_path)


# ---- the plot's reader of the phase table


def test_plot_reads_the_phase_table_and_refuses_a_garbled_one(tmp_path):
    import pi_plot

    table = linear_table()
    table[7] += 1e-12
    rows = ["code,data_ps,edge_ps,margin_ps"] + [f"{code},{phase * 1e12:.4f},0,0" for code, phase in enumerate(table)]
    path = tmp_path / "pi_phase.csv"
    path.write_text("\n".join(rows) + "\n")
    phases = pi_plot.read_phases(path)
    assert phases[7] == pytest.approx(table[7], abs=1e-16)
    assert pi_plot.main(["pi_plot", str(tmp_path / "out.png"), f"tt={path}"]) == 0
    assert (tmp_path / "out.png").stat().st_size > 1000
    path.write_text("\n".join(rows[:-1]) + "\n")  # code 63 missing
    with pytest.raises(post.Unmeasurable):
        pi_plot.read_phases(path)
    path.write_text("\n".join(rows).replace("data_ps", "d_ps") + "\n")
    with pytest.raises(post.Unmeasurable):
        pi_plot.read_phases(path)
    assert pi_plot.main(["pi_plot", str(tmp_path / "out.png"), f"tt={tmp_path / 'none.csv'}"]) == 1
