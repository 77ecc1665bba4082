"""Measurement of the interpolator bench (benches/pi.sp).

Reads what the deck wrote in its run folder ($SIGNOFF_DIR, else the current folder):
  pi_times.txt   the run's timing (dwell, t0, seg, skew, tsw, tw, tstop), in seconds;
  pi_wave.txt    time, the three interpolator outputs and the two buffered clocks (differential),
                 and the supply current of each block;
  pi_budget.txt  time, collector-base (vcb_*) and collector-emitter (vce_*) voltages of the HBTs,
                 the drains of the sg13_lv tails (tail_*) and other lv drains (lv_*).
Prints figures as "name = number" and writes pi_phase.csv (code, phase of each output in ps).

Phase of a code: the last rising zero crossing of the differential output before the code's dwell
ends (the first code of each quadrant is held 1 + qx dwells), modulo the 125 ps clock period (8 GHz, 2 UI). INL: each phase less code x 2 UI/64 (wrapped
about code 0's phase), less the offset that minimises the largest deviation (a line of slope 1 code),
in UI. DNL: largest deviation of a code step (63 -> 0 included) from 2 UI/64, in UI. ps_per_code:
least-squares slope over the 64 codes of the phase unwrapped step by step (each step taken within
half a period). Each quadrant step of the step run:
step_ps is the settled phase after it less the settled phase before it; runt_ps is the shortest
high or low half-period seen around it (from two periods before the first control edge to two
periods after the last). Duty errors are magnitudes: half the difference of the mean high and the
mean low half-period over the sweep. Currents: time averages over the sweep, in mA. The walk (from
tw, 16 steps of 4 codes, one a dwell) is read for the voltage budget alone: the lowest Vcb of every
HBT and of the four cascodes (columns vcb_qc*) apart.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 125e-12  # 8 GHz clock: 2 UI
UI = 62.5e-12
CODES = 64
STEP = PERIOD / CODES
OUTPUTS = (("out_d", "data"), ("out_e", "edge"), ("out_m", "margin"))
CLOCKS = (("ck_i", "I"), ("ck_q", "Q"))
CURRENTS = (("i_ck", "ckbuf_ma"), ("i_pd", "pi_ma"), ("i_pe", "pi_ma"), ("i_pm", "pi_ma"))
EDGE_GUARD = 30e-12  # a control edge (30 ps) starts half its length before the code boundary
TIME_KEYS = ("dwell", "t0", "qx", "seg", "skew", "tsw", "tw", "tstop", "ts1", "ts2", "ts3", "ts4", "ts5", "ts6")
WALK_STEPS = 16  # the walk: codes 4, 8, ..., 60, 0 from tw, one a dwell
CASCODE = "vcb_qc"  # budget columns of the cascodes' collector-base voltage
# The step run (benches/pi.sp): step j+1 at ts1..ts6; its quadrant line leads (-1) or lags (+1).
STEPS = (("15->16", -1), ("15->16", +1), ("31->32", -1), ("31->32", +1), ("63->0", -1), ("63->0", +1))


class Unmeasurable(Exception):
    """The run's files are missing, garbled or hold no answer: the bench fails."""


def read_times(path):
    path = Path(path)
    if not path.is_file():
        raise Unmeasurable(f"{path} is missing")
    words = path.read_text().split()
    if len(words) % 2:
        raise Unmeasurable(f"{path}: expected name value pairs, read {words}")
    found = {}
    for name, value in zip(words[::2], words[1::2]):
        try:
            found[name] = float(value)
        except ValueError:
            raise Unmeasurable(f"{path}: {name} = {value!r} is no number") from None
    missing = [key for key in TIME_KEYS if key not in found]
    if missing:
        raise Unmeasurable(f"{path} lacks {missing}")
    if not all(math.isfinite(found[key]) and found[key] > 0 for key in TIME_KEYS if key != "qx"):
        raise Unmeasurable(f"{path}: every time must be a positive number, read {found}")
    if found["qx"] != round(found["qx"]) or found["qx"] < 0:
        raise Unmeasurable(f"{path}: qx (extra dwells of a quadrant's first code) must be a whole number, read {found['qx']}")
    steps = [found[f"ts{j}"] for j in range(1, 7)]
    if (abs(found["tsw"] - code_ends(found)[-1]) > 1e-3 * found["dwell"] or steps[0] < found["tsw"] + 2 * PERIOD
            or any(b - a < found["seg"] * (1 - 1e-9) for a, b in zip(steps, steps[1:]))
            or found["tw"] < steps[-1] + found["seg"] * (1 - 1e-9)
            or found["tstop"] < found["tw"] + (WALK_STEPS + 1) * found["dwell"] * (1 - 1e-9)
            or found["seg"] < found["skew"] + 2 * PERIOD):
        raise Unmeasurable(f"{path}: the sweep and the steps do not fit in the run: {found}")
    return found


def read_table(path, wanted=()):
    """(names, columns as a dict of arrays) of a wrdata file with one time column and a header."""
    path = Path(path)
    if not path.is_file():
        raise Unmeasurable(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise Unmeasurable(f"{path}: the first line must name the columns, starting with time")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise Unmeasurable(f"{path} holds no waveform")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise Unmeasurable(f"{path}, line {number}: {len(row)} values for {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise Unmeasurable(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise Unmeasurable(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise Unmeasurable(f"{path}: time does not rise")
    columns = dict(zip(names, data.T))
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise Unmeasurable(f"{path} lacks the columns {missing}")
    return names, columns


def crossings(t, v, direction):
    """Zero crossings of v(t), linearly interpolated: direction +1 rising, -1 falling, 0 both."""
    above = v >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def last_rising(t, v, end, what):
    """The last rising crossing in (end - 1.25 PERIOD, end] (a period that a step stretched included)."""
    found = crossings(t, v, +1)
    found = found[(found > end - 1.25 * PERIOD) & (found <= end)]
    if not len(found):
        raise Unmeasurable(f"{what}: no rising crossing in the period before {end * 1e9:.4f} ns")
    return found[-1]


def wrap(x, span=PERIOD):
    """x folded into [-span/2, span/2)."""
    return (x + span / 2) % span - span / 2


def code_ends(times):
    """End of each code's dwell in the sweep: code c starts at t0 + (c + qx ceil(c/16)) dwell, the
    first code of each quadrant being held 1 + qx dwells (benches/pi.sp)."""
    after = np.arange(CODES) + 1
    return times["t0"] + (after + times["qx"] * np.ceil(after / 16)) * times["dwell"]


def sweep_phases(t, v, times, what):
    ends = code_ends(times)
    return np.array([last_rising(t, v, end, f"{what}, code {code}") for code, end in enumerate(ends)]) % PERIOD


def linearity(phases):
    """(INL in UI, DNL in UI, slope in ps a code, deviation of each code in ps) of 64 phases."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CODES,) or not np.all(np.isfinite(phases)):
        raise Unmeasurable(f"linearity needs {CODES} finite phases")
    codes = np.arange(CODES)
    deviation = wrap(phases - phases[0] - codes * STEP)
    deviation = deviation - (deviation.max() + deviation.min()) / 2
    steps = wrap(np.roll(phases, -1) - phases)
    unwrapped = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    slope = np.polyfit(codes, unwrapped, 1)[0]
    return np.abs(deviation).max() / UI, np.abs(steps - STEP).max() / UI, slope * 1e12, deviation * 1e12


def step_window(times, j):
    """(time of the thermometer edge, start and end of the window for runts) of step j (0..5)."""
    edge = times[f"ts{j + 1}"]
    return edge, edge - times["skew"] - 2 * PERIOD, edge + times["skew"] + 2 * PERIOD


def step_figures(t, v, times, j, what):
    """(step in ps, shortest half-period in ps) of step j."""
    edge, start, end = step_window(times, j)
    before = last_rising(t, v, edge - times["skew"] - 10e-12, f"{what}, before step {j}")
    after = last_rising(t, v, edge + times["seg"], f"{what}, after step {j}")
    both = crossings(t, v, 0)
    inside = both[(both >= start) & (both <= end)]
    if len(inside) < 4:
        raise Unmeasurable(f"{what}: fewer than four crossings around step {j}")
    return wrap(after - before) * 1e12, np.diff(inside).min() * 1e12


def duty_error(t, v, start, end, what):
    """Half the difference of the mean high and mean low half-periods between start and end, in ps
    (positive when the high half is the longer)."""
    up, down = crossings(t, v, +1), crossings(t, v, -1)
    up, down = up[(up >= start) & (up <= end)], down[(down >= start) & (down <= end)]
    if len(up) < 2 or len(down) < 2:
        raise Unmeasurable(f"{what}: too few crossings for a duty cycle")
    highs = [d - u for u in up for d in down[down > u][:1]]
    lows = [u - d for d in down for u in up[up > d][:1]]
    if not highs or not lows:
        raise Unmeasurable(f"{what}: no whole half-period")
    return (np.mean(highs) - np.mean(lows)) / 2 * 1e12


def swings(t, v, times):
    """(smallest, largest) peak-to-peak differential swing over the sweep's codes, in mVppd."""
    found = []
    for code, end in enumerate(code_ends(times)):
        window = (t > end - PERIOD) & (t <= end)
        if window.sum() < 8:
            raise Unmeasurable(f"too few samples in the last period of code {code}")
        found.append(v[window].max() - v[window].min())
    return min(found) * 1e3, max(found) * 1e3


def mean_current(t, i, start, end):
    """Time average of a current between start and end, in mA."""
    window = (t >= start) & (t <= end)
    if window.sum() < 2:
        raise Unmeasurable("no samples for a mean current")
    tw, iw = t[window], i[window]
    return float(np.sum((iw[1:] + iw[:-1]) / 2 * np.diff(tw)) / (tw[-1] - tw[0])) * 1e3


def budget(columns, times):
    """(lowest Vcb over the sweep, lowest Vcb over the step run, highest Vce, highest lv drain,
    lowest lv tail drain, lowest Vcb over the walk, lowest cascode Vcb over the walk), in V.

    Vcb over the sweep (every code and the clock's whole swing) and, apart, over the step run, whose
    jumps of up to 31 codes at once are not a move the logic makes, and over the walk in steps of 4
    codes, the logic's largest move (every HBT, and the cascodes alone); Vce and the lv drains over the
    whole run from t0 on; a tail's drain, which the bias budget holds only at a settled operating
    point, over the last period of each code of the sweep, less the last EDGE_GUARD before the next
    code's control edges (centred on the code boundary) begin.
    """
    t = columns["time"]
    window = t >= times["t0"]
    sweep = window & (t <= times["tsw"])
    steps = (t > times["tsw"]) & (t <= times["tw"])
    walk = t > times["tw"]
    ends = code_ends(times)
    settled = np.zeros_like(window)
    for end in ends:
        settled |= (t > end - PERIOD) & (t <= end - EDGE_GUARD)
    groups = {prefix: [name for name in columns if name.startswith(prefix)] for prefix in ("vcb_", "vce_", "tail_", "lv_")}
    empty = [prefix for prefix, names in groups.items() if not names]
    if empty:
        raise Unmeasurable(f"the budget file has no columns {empty}")
    cascodes = [name for name in groups["vcb_"] if name.startswith(CASCODE)]
    if not cascodes:
        raise Unmeasurable(f"the budget file has no cascode columns {CASCODE}*")
    if not settled.any() or not steps.any() or not walk.any():
        raise Unmeasurable("the budget file does not cover the sweep, the step run and the walk")

    def extreme(names, pick, where):
        return pick([pick(columns[name][where]) for name in names])

    return (extreme(groups["vcb_"], min, sweep), extreme(groups["vcb_"], min, steps), extreme(groups["vce_"], max, window),
            extreme(groups["tail_"] + groups["lv_"], max, window), extreme(groups["tail_"], min, settled),
            extreme(groups["vcb_"], min, walk), extreme(cascodes, min, walk))


def measure(folder):
    """The bench's figures as a list of (name, value, note), and the phase table."""
    folder = Path(folder)
    times = read_times(folder / "pi_times.txt")
    names, wave = read_table(folder / "pi_wave.txt", [name for name, _ in OUTPUTS + CLOCKS + CURRENTS])
    t = wave["time"]
    if t[-1] < times["tstop"] * (1 - 1e-6):
        raise Unmeasurable(f"the waveform ends at {t[-1]:.4g} s, before the run's end {times['tstop']:.4g} s")
    figures, table = [], {}
    for column, role in OUTPUTS:
        v = wave[column]
        phases = sweep_phases(t, v, times, role)
        inl, dnl, slope, deviation = linearity(phases)
        table[role] = phases * 1e12
        figures += [("inl_ui", inl, role), ("dnl_ui", dnl, role), ("ps_per_code", slope, role)]
        runts = []
        for j, (name, lead) in enumerate(STEPS):
            step, runt = step_figures(t, v, times, j, role)
            runts.append(runt)
            figures.append(("step_ps", step, f"{role}, {name}, quadrant line {'before' if lead < 0 else 'after'}"))
        figures.append(("runt_ps", min(runts), role))
        low, high = swings(t, v, times)
        figures += [("swing_min_mvppd", low, role), ("swing_max_mvppd", high, role)]
        figures.append(("duty_error_ps", abs(duty_error(t, v, times["t0"], times["tsw"], role)), role))
    for column, role in CLOCKS:
        v = wave[column]
        figures.append(("ckbuf_duty_error_ps", abs(duty_error(t, v, times["t0"], times["tsw"], role)), f"buffered {role}"))
        low, high = swings(t, v, times)
        figures.append(("ckbuf_swing_mvppd", low, f"buffered {role}"))
    for column, name in CURRENTS:
        figures.append((name, mean_current(t, wave[column], times["t0"], times["tsw"]), column))
    _, columns = read_table(folder / "pi_budget.txt")
    vcb, vcb_steps, vce, lv_high, tail_low, vcb_walk, cascode_walk = budget(columns, times)
    figures += [("hbt_vcb_min_v", vcb, "clock buffer I and data interpolator, sweep"),
                ("hbt_vcb_min_steps_v", vcb_steps, "same, step run"),
                ("hbt_vcb_min_steps4_v", vcb_walk, "same, walk in steps of 4 codes"),
                ("cascode_vcb_min_steps4_v", cascode_walk, "data interpolator's cascodes, walk in steps of 4 codes"),
                ("hbt_vce_max_v", vce, "clock buffer I and data interpolator, whole run"),
                ("lv_drain_max_v", lv_high, "same"), ("lv_tail_vds_min_v", tail_low, "same")]
    return figures, table


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, table = measure(folder)
    except Unmeasurable as error:
        print(f"pi_post: {error}", file=sys.stderr)
        return 1
    for name, value, note in figures:
        print(f"{name} = {value:.6g}   ({note})")
    with open(Path(folder) / "pi_phase.csv", "w") as out:
        out.write("code," + ",".join(f"{role}_ps" for _, role in OUTPUTS) + "\n")
        for code in range(CODES):
            out.write(f"{code}," + ",".join(f"{table[role][code]:.4f}" for _, role in OUTPUTS) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
