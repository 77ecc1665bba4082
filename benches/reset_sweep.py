"""The reset sweep: the chip reset pin's release stepped across one ck_d period.

signoff runs this as a command bench (signoff sim signoff/sagmar.toml reset_sweep --corner X), in the
project's root, with SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (the corner's models, temperature,
vdd and vddl) and SIGNOFF_NETLIST (the leaf blocks) set. The deck, benches/reset_sweep.sp, is the
side-demux bench's reset part: its clocks (benches/sidedemux_stim.inc), its pin and margin preset
line, the two retimers and the four dividers over their wires, the demultiplexers left out and their
inputs standing as estimated loads. For each step k of STEPS it writes the deck with
`.param pin_step=k` into a folder of its own, runs ngspice (one thread) and judges the run:

- the pin's release and the data chain's preset line's fall (sidedemux_post.release_times), each
  against the last rising edge of ck_d before it: pin_phase_ps, release_phase_ps;
- from JUDGE_FROM after the pin until the stimulus walks the margin offset away from 0
  (OFFSET_WALK; until then ck_m equals ck_d), at each rising edge of ck_d + TWIN_PHASE (between the
  slave's and the master's transitions): `apart`, the samples where the margin divider's master or
  slave output differs in sign from the data divider's; `stuck`, the samples where the data
  divider's master output has the sign it had one ck_d period before (it must toggle every period);
  `c1_edges`, the 1 GHz clock's rising crossings in the window (it must run);
- errors = apart + stuck, plus one if the 1 GHz clock has fewer than MIN_C1_EDGES rising crossings;
- data_phase: the parity of the ck_d period whose sample first reads the data divider's master
  output high (the start the retimer chose; a step may start a period earlier or later).

It prints errors_stepK, apart_stepK, stuck_stepK, pin_phase_ps_stepK, release_phase_ps_stepK,
data_phase_stepK for each step, then errors (their sum) and steps. A step whose run fails or cannot
be judged ends the bench with a non-zero exit: no step is skipped. SWEEP_JOBS (default 1) ngspice
runs go at once, each in its own folder, each on one thread.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import gen_sidedemux_stim as stim  # noqa: E402
import sidedemux_post as post  # noqa: E402
from meas.wave import column, read_wrdata  # noqa: E402

DECK = HERE / "reset_sweep.sp"
STIM = "sidedemux_stim.inc"
STEPS = range(stim.PIN_STEPS)
PS, NS = 1e-12, 1e-9
JUDGE_FROM = 1.4 * NS      # after the pin: the margin divider lets go ~0.8..1.1 ns after it
MIN_C1_EDGES = 1           # the 1 GHz clock's rising crossings needed in the window
PRINTED = ("apart", "stuck", "pin_phase_ps", "release_phase_ps", "data_phase")


class SweepFailure(Exception):
    """A step could not be run or judged."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SweepFailure(f"{name} is not set: the sweep runs under signoff (signoff sim signoff/sagmar.toml reset_sweep)")
    return value


def step_deck(deck_text, step, header, netlist):
    """The deck of one step: signoff's header and netlist, the bench with pin_step set."""
    body, count = re.subn(r"(?m)^\.param pin_step=0$", f".param pin_step={step}", deck_text)
    if count != 1:
        raise SweepFailure("the sweep deck holds no single `.param pin_step=0` line")
    body = body.split("\n", 1)[1]
    return f"* reset sweep, step {step}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def judge(t, cols, vddl):
    """The figures of one run (see the module's docstring). cols: dm, ds, mm, ms, c1, v(rst_n),
    v(pre_d) against time t."""
    t = np.asarray(t, float)
    pin, release = post.release_times(t, cols["v(rst_n)"], cols["v(pre_d)"], vddl)
    lo, hi = pin + JUDGE_FROM, min(t[-1] - 0.05 * NS, stim.OFFSET_WALK)
    rising = np.array(stim.ck_d_rising())
    index = np.nonzero((rising + post.TWIN_PHASE >= lo) & (rising + post.TWIN_PHASE <= hi))[0]
    if len(index) < 8:
        raise SweepFailure(f"only {len(index)} clock periods to judge between {lo / NS:.2f} and {hi / NS:.2f} ns")
    reads = rising[index] + post.TWIN_PHASE
    sign = {name: np.sign(post.sample(t, cols[name], reads)) for name in ("dm", "ds", "mm", "ms")}
    apart = int(np.sum(sign["mm"] != sign["dm"]) + np.sum(sign["ms"] != sign["ds"]))
    stuck = int(np.sum(sign["dm"][1:] == sign["dm"][:-1]))
    c1_edges = len(post.window(post.crossings(t, cols["c1"], rising=True), lo, hi))
    high = np.nonzero(sign["dm"] > 0)[0]
    if not len(high):
        raise SweepFailure("the data divider's master output never reads high")
    return {"errors": apart + stuck + int(c1_edges < MIN_C1_EDGES), "apart": apart, "stuck": stuck,
            "c1_edges": c1_edges, "pin_phase_ps": round(post.phase_after(pin, rising) / PS, 2),
            "release_phase_ps": round(post.phase_after(release, rising) / PS, 2),
            "data_phase": int(index[high[0]] % 2)}


def read_run(path):
    """(t, {column: values}, vddl) of one step's wrdata file."""
    names, data = read_wrdata(str(path))
    cols = {name: column(names, data, name) for name in ("dm", "ds", "mm", "ms", "c1", "v(rst_n)", "v(pre_d)")}
    vddl = float(np.mean(column(names, data, "v(vddl)")))
    if not 1.0 < vddl < 1.4:
        raise SweepFailure(f"vddl reads {vddl:.3f} V: not a run of this bench")
    return data[:, 0], cols, vddl


def run_step(folder, step, deck_text, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STIM).write_text((HERE / STIM).read_text())
    (folder / "reset_sweep.sp").write_text(step_deck(deck_text, step, header, netlist))
    done = subprocess.run(["ngspice", "-b", "reset_sweep.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "run.log").write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if re.search(r"(?i)\berror\b|^warning", line) and "stepping failed" not in line]
    if done.returncode != 0 or bad:
        raise SweepFailure(f"step {step}: ngspice exit {done.returncode}: {' | '.join(bad[:3])}; see {folder / 'run.log'}")
    try:
        return judge(*read_run(folder / "reset_sweep.txt"))
    except (post.BadRun, ValueError) as error:
        raise SweepFailure(f"step {step}: {error}") from error


def main():
    try:
        top = Path(env("SIGNOFF_DIR"))
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        deck_text = DECK.read_text()
        jobs = int(os.environ.get("SWEEP_JOBS", "1"))
        if not 1 <= jobs <= 2:
            raise SweepFailure(f"SWEEP_JOBS is {jobs}: one or two runs at once")
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = [pool.submit(run_step, top / f"step{step}", step, deck_text, header, netlist) for step in STEPS]
            results = [run.result() for run in runs]
    except SweepFailure as error:
        print(f"reset_sweep: {error}", file=sys.stderr)
        return 1
    for step, figures in zip(STEPS, results):
        print(f"errors_step{step} = {figures['errors']}")
        for name in PRINTED:
            print(f"{name}_step{step} = {figures[name]}")
    print(f"errors = {sum(figures['errors'] for figures in results)}")
    print(f"steps = {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
