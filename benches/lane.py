"""Bench `lane`: the receive lane on transistors, carrying PRBS-7 at 16 Gb/s through the channel.

signoff runs this once a corner, in the project's root, with SIGNOFF_DIR (the run folder),
SIGNOFF_HEADER (the corner's models, temperature, vdd and vddl) and SIGNOFF_NETLIST (the leaf
blocks of analog/*.sp) set. It

1. runs a front-end deck (channel, term and the CTLE at each boost code; the clock buffer and the
   data interpolator at eight codes) and a latch deck (clock-to-sampling delay), and from them
   chooses the CTLE boost and the interpolator codes, as the training logic would;
2. runs the whole lane deck (analog/lane.sp) with those codes: 320 bits of PRBS-7, the margin
   interpolator at the data code for the first half and 16 codes (half a UI) later for the second;
3. runs the last CML 1:2 stage (8 demux12 at the 1 GHz level and the 2 -> 1 GHz divider) in a deck
   of its own for the energy row;
4. prints the figures: errors, bits, ctle_eye_width_ui, ctle_eye_height_mv, margin_errors_centre,
   margin_errors_half_ui, energy_pj_per_bit, edge early/late counts and the chosen codes.

Every figure comes from the schematic netlists (no layout is extracted yet). Any failed simulation,
missing file or unparsed output ends the bench with a non-zero exit and a message.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import picode  # noqa: E402
import stim  # noqa: E402
from meas import bits as mbits  # noqa: E402
from meas import energy, eye, prbs, wave  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI  # 8 GHz half-rate clock
RATE = 16e9
N_BITS = 320  # bits sent in the lane run
SETTLE = 4.0e-9  # the lane's start-up (channel delay, CTLE, dividers) before any bit is counted
MARGIN_STEP_AT = 11.0e-9  # the margin code moves by +16 codes here
MARGIN_SETTLE = 1.0e-9  # after the step, before margin bits are counted again
DRIVER_SWING = 0.4  # V per side, open circuit: 0.2 V at the 50 ohm load, 800 mVppd differential into 100 ohm
DRIVER_EDGE = 25e-12
LINE_EDGE = 50e-12  # control lines from the logic's registers
LINE_R = 500  # ohm: the register's output resistance driving a control line
CLOCK_SWING = 0.25  # V per side open circuit of the 8 GHz bench clocks through 50 ohm


class BenchFailure(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchFailure(f"{name} is not set: the lane bench runs under signoff (signoff sim signoff/sagmar.toml lane)")
    return value


# ---------------------------------------------------------------- running ngspice

FATAL = re.compile(r"^\s*(error\b|error:|fatal)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such vector|could not find|unknown subckt|too (few|many) parameters|"
                   r"ic on non-existent node", re.I)


def without_self_heating(text):
    """The netlist with every npn13G2 instance given selft=0 (its VBIC thermal network off)."""
    out = []
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        models = [w for w in words[1:] if "=" not in w]
        if words and words[0][0] in "xX" and models and models[-1].lower() == "npn13g2" and "selft=" not in line.lower():
            line += " selft=0"
        out.append(line)
    return "\n".join(out)


def lane_netlist():
    """The blocks' netlist for the lane's decks, with the npn13G2 self-heating network off: with it
    on, ngspice's VBIC reports "temperature limiting function received NaN", and neither the whole
    lane's operating point nor its transient gets through (the block benches met the same)."""
    path = Path(env("SIGNOFF_DIR")) / "cells_lane.spice"
    if not path.exists():
        changed = without_self_heating(Path(env("SIGNOFF_NETLIST")).read_text())
        if changed.count("selft=0") < 20:
            raise BenchFailure("the blocks' netlist holds fewer than 20 npn13G2 instances: it is not the lane's")
        path.write_text(changed)
    return path


OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.I)


def run_deck(folder, name, body):
    """Write and run one deck in its own folder; return its log text. Any error ends the bench.

    Gear integration throughout (with the trapezoidal rule the dividers' preset nodes stopped
    transients, "timestep too small"). The operating point is sought with the default solver first
    and, where that fails, with KLU: neither finds it for every state of the lane's thousand HBTs in
    bistable latches, and each has found it where the other failed."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = env("SIGNOFF_HEADER"), lane_netlist()
    deck = folder / f"{name}.sp"
    for solver in (".option method=gear", ".option method=gear klu"):
        deck.write_text(f"* sagmar lane bench: {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{solver}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        (folder / f"{name}.log").write_text(done.stdout)
        if not OP_FAILED.search(done.stdout):
            break
    bad = [line.strip() for line in done.stdout.split("\n") if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise BenchFailure(f"ngspice failed on {name} (exit {done.returncode}): {bad[:2]}; see {folder / (name + '.log')}")
    return done.stdout


def waveforms(path):
    names, data = wave.read_wrdata(path)
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def diff(w, node_p, node_n):
    return w[f"v({node_p})"] - w[f"v({node_n})"]


# ---------------------------------------------------------------- bench pieces

def supplies(side=False):
    """The corner's supplies and the 100 uA reference (vcc_side: the edge and margin loads' own)."""
    lines = ["vvcc vcc 0 {vdd}", "vvddl vddl 0 {vddl}", "iiref vcc iref 100u"]
    if side:
        lines.append("vvccs vcc_side 0 {vdd}")
    return "\n".join(lines)


TERM_CM = 0.7  # of vdd: the termination's on-die common mode (its rppd divider, 3 units over 7)


def driver(sent, name="drv", out_p="ch_in_p", out_n="ch_in_n"):
    """The bench driver: 800 mVppd into 100 ohm, 25 ps edges, 50 ohm per side, 200 fF a pad, DC
    coupled at the termination's common mode, so it draws no DC current from it: over a run of
    20 ns that is the same as coupling through 100 nF (a 10 us time constant), and the operating
    point starts from the first bit rather than from a balanced input."""
    p = stim.nrz_points(sent, UI, -DRIVER_SWING, DRIVER_SWING, DRIVER_EDGE)
    n = [(t, -v) for t, v in p]
    return "\n".join([
        stim.pwl_source(f"v{name}p", f"{name}_sp", f"{name}_cm", p), stim.pwl_source(f"v{name}n", f"{name}_sn", f"{name}_cm", n),
        f"v{name}cm {name}_cm 0 {{{TERM_CM}*vdd}}",
        f"r{name}p {name}_sp {name}_pp 50", f"r{name}n {name}_sn {name}_pn 50",
        f"c{name}pp {name}_pp 0 200f", f"c{name}pn {name}_pn 0 200f",
        f"r{name}cp {name}_pp {out_p} 1m", f"r{name}cn {name}_pn {out_n} 1m",
    ])


CLOCK_CM = 0.9  # of vdd: the clock buffer's on-die input common mode (its rppd divider)


def clocks(start_code=None):
    """Bench I/Q at 8 GHz: sine sources through 50 ohm per side, DC coupled at the clock buffer's
    input common mode; I crosses zero upward at t = 0 (mod 125 ps) and Q lags I by a quarter period.

    With start_code, the sources hold still until the first instant at which their phase is that of
    the data interpolator's code plus 45 degrees, and run on as above from there: the operating point
    then sees the data and margin clocks clearly high and the edge clocks clearly low, not every
    clock at its crossing (a balanced clock leaves every latch and divider at its metastable point,
    where ngspice's operating point search fails)."""
    out = []
    start = 0.0 if start_code is None else ((start_code * 360 / 64 + 45) % 360) / 360 * PERIOD
    for name, lag in (("i", 0.0), ("q", PERIOD / 4)):
        phase = (start - lag) / PERIOD * 360  # the sine's phase at t = start
        for side, sign in (("p", 1), ("n", -1)):
            out += [f"vck{name}{side} ck{name}_{side}s 0 sin({{{CLOCK_CM}*vdd}} {sign * CLOCK_SWING} 8g {start:.6e} 0 {phase:.4f})",
                    f"rck{name}{side} ck{name}_{side}s ck{name}_{side} 50"]
    return "\n".join(out)


def control(prefix, bits_by_time, name):
    """One CMOS control line through the register's output resistance: changes [(t, bit)]."""
    pts = stim.line_points(bits_by_time, 0.0, 1.0, LINE_EDGE)
    # levels are written as fractions of vddl so that the line follows the corner's supply
    pairs = " ".join(f"{t:.6e} {{{v:g}*vddl}}" for t, v in pts)
    return f"v{name} {name}_s 0 PWL({pairs})\nr{name} {name}_s {prefix}{name} {LINE_R}"


def pi_lines(tag, schedule):
    """Control sources for one interpolator: schedule [(t, code)]."""
    out = []
    per_line = {f"th{tag}{k}": [] for k in range(16)} | {f"q{tag}0": [], f"q{tag}1": []}
    for t, code in schedule:
        therm, quad0, quad1 = picode.lines(code)
        for k in range(16):
            per_line[f"th{tag}{k}"].append((t, therm[k]))
        per_line[f"q{tag}0"].append((t, quad0))
        per_line[f"q{tag}1"].append((t, quad1))
    for name, changes in per_line.items():
        out.append(control("", changes, name))
    return "\n".join(out)


def static_line(name, bit):
    return control("", [(0.0, bit)], name)


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)", text)
    if not found:
        raise BenchFailure(f"{path} has no .subckt {name}")
    return [word for word in found[1].split() if "=" not in word and word.lower() != "params:"]


# ---------------------------------------------------------------- step 1: front end and codes

N_CAL_BITS = 160
CAL_CODES = list(range(0, 64, 8))
BOOSTS = list(range(8))
CTLE_LOAD_FF = 80  # calibration run only: five latch inputs and the fan-out wire, estimated


def ctle_eye(folder, sent, boost):
    """Driver, channel, term and the CTLE at one boost code, the CTLE loaded by an estimate of its
    five latch inputs and fan-out wire (this run chooses the code; the lane run loads the real ones).
    Returns (time, differential CTLE output)."""
    body = [supplies(), "xbias iref vbn vcc 0 bias", static_line("mute", 0),
            ".include " + str(ROOT / "channel" / "channel.sp"), driver(sent, "drv", "c_ip", "c_in"),
            "xch c_ip c_in c_op c_on 0 channel",
            "xterm c_op c_on r_p r_n vcm vcc 0 term",
            "xctle r_p r_n ct_p ct_n bst0 bst1 bst2 mute vbn vcc vddl 0 ctle",
            f"xlp ct_p 0 cparasitic c={CTLE_LOAD_FF}f", f"xln ct_n 0 cparasitic c={CTLE_LOAD_FF}f"]
    body += [static_line(f"bst{k}", (boost >> k) & 1) for k in range(3)]
    body += [f".tran 2p {N_CAL_BITS * UI:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata ctle.txt v(ct_p) v(ct_n)", ".endc"]
    run_deck(folder / f"boost{boost}", "ctle", "\n".join(body))
    w = waveforms(folder / f"boost{boost}" / "ctle.txt")
    return w["time"], w["v(ct_p)"] - w["v(ct_n)"]


def pi_phases(folder):
    """The clock buffer and the data interpolator at eight codes: {code: rising crossing phase (s)}."""
    body = [supplies(), "xbias iref vbn vcc 0 bias", clocks(),
            "xckbuf cki_p cki_n ckq_p ckq_n oi_p oi_n oq_p oq_n vbn vcc 0 ckbuf"]
    for c in CAL_CODES:
        therm, q0, q1 = picode.lines(c)
        lines = " ".join(f"cal{c}_t{k}" for k in range(16))
        body.append(f"xpi{c} oi_p oi_n oq_p oq_n {lines} cal{c}_q0 cal{c}_q1 pk{c}_p pk{c}_n vbn vcc vddl 0 pi")
        body += [static_line(f"cal{c}_t{k}", therm[k]) for k in range(16)]
        body += [static_line(f"cal{c}_q0", q0), static_line(f"cal{c}_q1", q1)]
        # two latch clock inputs and a divider clock input, with the clock spine's wire
        body += [f"xpkl{c}p pk{c}_p 0 cparasitic c=30f", f"xpkl{c}n pk{c}_n 0 cparasitic c=30f"]
    probes = " ".join(f"v(pk{c}_p) v(pk{c}_n)" for c in CAL_CODES)
    body += [".tran 1p 2.5e-9", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata pi.txt {probes}", ".endc"]
    run_deck(folder, "pi", "\n".join(body))
    w = waveforms(folder / "pi.txt")
    phase = {}
    for c in CAL_CODES:
        edges = rising_crossings(w["time"], w[f"v(pk{c}_p)"] - w[f"v(pk{c}_n)"], 1.2e-9)
        if len(edges) < 4:
            raise BenchFailure(f"the interpolator at code {c} gives no clock")
        phase[c] = float(np.angle(np.mean(np.exp(2j * np.pi * edges / PERIOD))) / (2 * np.pi) * PERIOD % PERIOD)
    return phase


def rising_crossings(t, v, start):
    """Times where v crosses zero upward after `start`, by linear interpolation."""
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) & (t[:-1] >= start))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def locate_eye(t, v, sent, start, stop):
    """(t0, width, height, centre): the bit grid of the waveform (bit k of `sent` occupies
    [t0 + k*UI, t0 + (k+1)*UI)) that reads the bits back best, and the eye on it."""
    best = None
    for lag in range(0, 48):  # the channel, pads and CTLE delay the bits by up to 3 ns
        for step in range(16):
            t0 = lag * UI + step * UI / 16
            first, last = int(math.ceil((start - t0) / UI)), int((stop - t0) / UI) - 1
            if last - first < 64 or first < 0 or last >= len(sent):
                continue
            times = t0 + (np.arange(first, last) + 0.5) * UI
            got = mbits.decide(mbits.sample(t, v, times))
            wrong = sum(a != b for a, b in zip(got, sent[first:last]))
            if best is None or wrong < best[0]:
                best = (wrong, t0, first, last)
    if best is None:
        raise BenchFailure("the CTLE output is too short to locate the bits")
    _, t0, first, last = best
    # fold a uniform resampling (UI/128), so that every phase bin holds samples of every bit
    grid = np.arange(t0 + first * UI, t0 + last * UI, UI / 128)
    width, height, centre = eye.eye(grid, np.interp(grid, t, v), t0, UI, sent, bins=64)
    return t0, width, height, centre


def choose_codes(folder, sent):
    start, stop = 3.0e-9, N_CAL_BITS * UI - 0.2e-9
    eyes = {}
    for b in BOOSTS:
        eyes[b] = locate_eye(*ctle_eye(folder, sent, b), sent, start, stop)
    boost = max(BOOSTS, key=lambda b: (eyes[b][1] * eyes[b][2], eyes[b][1]))
    t0, width, height, centre = eyes[boost]
    t_centre = t0 + centre * UI  # a bit's centre at the CTLE output (mod UI)
    return boost, eyes, t_centre, pi_phases(folder)


VERNIER_SLIP = 2e-12  # the data edge moves this much later against the clock each cycle
VERNIER_CYCLES = 66  # 132 ps of slide: a period and a little, so the edge passes the sampling instant once or twice


def latch_delay(folder):
    """The latch's clock-to-sampling delay, by a vernier: alternating data whose bits last one clock
    period plus 1 ps, so that its edges slide 1 ps a cycle past the latch's sampling instant. Where
    an edge passes that instant the latch reads one bit twice; the delay is the data edge time of
    that cycle less the clock's rising crossing at the latch's port. The clock comes from the
    clock buffer and the data interpolator at code 0; q is loaded with a demux12 input."""
    therm, q0, q1 = picode.lines(0)
    lines = " ".join(f"lt_t{k}" for k in range(16))
    bit = PERIOD + VERNIER_SLIP
    start = 1.0e-9 + 40e-12
    pattern = [k % 2 for k in range(VERNIER_CYCLES + 20)]
    hi, lo = 0.1, -0.1
    p = stim.nrz_points(pattern, bit, lo, hi, 20e-12, start)
    p = [(0.0, lo)] + [(t, v) for t, v in p if t > 0]
    body = [supplies(), "xbias iref vbn vcc 0 bias", clocks(),
            "xckbuf cki_p cki_n ckq_p ckq_n oi_p oi_n oq_p oq_n vbn vcc 0 ckbuf",
            f"xpi oi_p oi_n oq_p oq_n {lines} lt_q0 lt_q1 lck_p lck_n vbn vcc vddl 0 pi",
            *[static_line(f"lt_t{k}", therm[k]) for k in range(16)], static_line("lt_q0", q0), static_line("lt_q1", q1),
            *[static_line(f"ltr{k}", 0) for k in range(6)],
            stim.pwl_source("vdp", "dat_sp", "dcm", p), stim.pwl_source("vdn", "dat_sn", "dcm", [(t, -v) for t, v in p]),
            "vdcm dcm 0 {vdd-0.15}", "rdp dat_sp dat_p 100", "rdn dat_sn dat_n 100",
            "xl dat_p dat_n lck_p lck_n ltr0 ltr1 ltr2 ltr3 ltr4 ltr5 lq_p lq_n vbn vcc vddl 0 latch",
            "xload lq_p lq_n lck_p lck_n ld0_p ld0_n ld1_p ld1_n vbn vcc 0 demux12 itail=3m"]
    stop = start + (VERNIER_CYCLES + 4) * bit
    body += [f".tran 2p {stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata vernier.txt v(lck_p) v(lck_n) v(lq_p) v(lq_n)", ".endc"]
    run_deck(folder, "vernier", "\n".join(body))
    w = waveforms(folder / "vernier.txt")
    t = w["time"]
    edges = rising_crossings(t, w["v(lck_p)"] - w["v(lck_n)"], start + 0.2e-9)
    edges = edges[edges < stop - PERIOD]
    q = mbits.decide(mbits.sample(t, w["v(lq_p)"] - w["v(lq_n)"], edges + 0.8 * PERIOD))
    repeats = [k for k in range(1, len(q)) if q[k] == q[k - 1]]
    # Where the data edge sits in the latch's aperture the decision holds for a few cycles: one
    # cluster of repeats (a second one a period of slide later is the same crossing again).
    first = [k for k in repeats if k - repeats[0] <= 5]
    rest = [k for k in repeats if k - repeats[0] > 5]
    period_cycles = PERIOD / VERNIER_SLIP
    if not first or any(abs(k - repeats[0] - period_cycles) > 8 for k in rest):
        raise BenchFailure(f"the latch vernier shows repeated decisions at cycles {repeats}, not one crossing a period: "
                           "the latch does not sample cleanly")
    k = int(round(float(np.median(first))))
    # Around cycle k the data edge nearest the clock edge passes the latch's sampling instant.
    data_edges = start + np.arange(1, len(pattern)) * bit
    late = data_edges[np.argmin(np.abs(data_edges - edges[k]))]
    return float(late - edges[k] - VERNIER_SLIP / 2)


# ---------------------------------------------------------------- step 2: the lane

LANE_STOP = N_BITS * UI
DATA_OUTPUTS = [f"o{k}" for k in range(8)]
LATCHES = ["d0", "d1", "e0", "e1", "m"]


def code_for(phase, target):
    """The interpolator code whose clock's rising crossing falls nearest `target` (mod one period),
    from the crossing phases measured at CAL_CODES: unwrapped by the smaller step between neighbours
    (either direction), linear between them. (code, distance in s)."""
    codes = sorted(phase)
    unwrapped = [phase[codes[0]]]
    for c in codes[1:] + [codes[0]]:
        step = (phase[c] - unwrapped[-1] + PERIOD / 2) % PERIOD - PERIOD / 2
        unwrapped.append(unwrapped[-1] + step)
    span = unwrapped[-1] - unwrapped[0]
    if not 0.8 * PERIOD < abs(span) < 1.2 * PERIOD:
        raise BenchFailure(f"the interpolator's 64 codes span {span * 1e12:.0f} ps, not one period")
    fine = np.interp(np.arange(64), codes + [64], unwrapped)
    miss = (fine - target + PERIOD / 2) % PERIOD - PERIOD / 2
    return int(np.argmin(np.abs(miss))), float(np.min(np.abs(miss)))


def bias_level(folder):
    """The bias line's level at this corner: the operating point of the bias block alone (its line
    draws no DC current, so the lane's tails do not move it)."""
    text = run_deck(folder, "bias", "\n".join([supplies(), "xbias iref vbn vcc 0 bias", ".control", "op",
                                                   "print v(vbn)", ".endc"]))
    hit = re.search(rf"(?im)^v\(vbn\)\s*=\s*({NUMBER})", text)
    if not hit:
        raise BenchFailure(f"the bias run printed no v(vbn); see {folder / 'bias.log'}")
    return float(hit[1])


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def lane_deck(folder, sent, boost, code_d):
    vbn = bias_level(folder / "bias")
    ports = subckt_ports(ROOT / "analog" / "lane.sp", "lane")
    nets = {"pad_p": "pad_p", "pad_n": "pad_n", "gnd": "0"}
    # The bias line carries the gates of every tail (~100 pF) behind the bias block's 1.1 kohm
    # filter: it settles in ~0.5 us, so the operating point holds it at its level (.ic, released at
    # t = 0), which also keeps the operating point search from moving every tail at once.
    body = [supplies(side=True), clocks(start_code=code_d), driver(sent), f".ic v(xl.vbn)={vbn:.6g} v(iref)={vbn:.6g}",
            "xch ch_in_p ch_in_n pad_p pad_n 0 channel", ".include " + str(ROOT / "channel" / "channel.sp"),
            ".include " + str(ROOT / "analog" / "lane.sp")]
    code_e = code_d  # the edge slice runs on (Q, -I): the same code sits half a UI later
    code_m_half = (code_d + 16) % 64
    body += [pi_lines("d", [(0.0, code_d)]), pi_lines("e", [(0.0, code_e)]),
             pi_lines("m", [(0.0, code_d), (MARGIN_STEP_AT, code_m_half)])]
    body += [static_line(f"boost{k}", (boost >> k) & 1) for k in range(3)] + [static_line("mute", 0)]
    body += [static_line(f"tr{name}_{k}", 0) for name in LATCHES for k in range(6)]
    body += [static_line(f"th{k}", 0) for k in range(7)]
    body.append(control("", [(0.0, 1), (0.5e-9, 0)], "rst"))
    named = {"cki_p": "cki_p", "cki_n": "cki_n", "ckq_p": "ckq_p", "ckq_n": "ckq_n", "iref": "iref",
             "vcc": "vcc", "vddl": "vddl", "vcc_side": "vcc_side"}
    line = ["xl"] + [nets.get(port, named.get(port, port)) for port in ports] + ["lane"]
    body.append(" ".join(line))
    probes = ["v(xl.ct_p)", "v(xl.ct_n)"]
    probes += [f"v({o}_p) v({o}_n)" for o in DATA_OUTPUTS]
    probes += [f"v(xl.{n}_p) v(xl.{n}_n)" for n in LATCHES]
    probes += ["v(xl.ckd_p) v(xl.ckd_n) v(xl.cke_p) v(xl.cke_n) v(xl.ckm_p) v(xl.ckm_n)",
               "i(vvcc) i(vvddl) i(vvccs)"]
    body += [f".tran 2p {LANE_STOP:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata lane.txt " + " ".join(probes), ".endc"]
    run_deck(folder, "lane", "\n".join(body))
    return waveforms(folder / "lane.txt")


def last_stage(folder):
    """The last CML 1:2 stage for the energy row: 8 demux12 at the 1 GHz level and the 2 -> 1 GHz
    divider, from 2 Gb/s PRBS streams and a 2 GHz clock, loaded by their converters (on a supply of
    their own). Returns the mean current of the stage's own vcc over the last 8 ns."""
    body = [supplies(side=True), "xbias iref vbn vcc 0 bias"]
    stop = 12e-9
    for k in range(8):
        seq = prbs.prbs7(26, state=(k * 17 + 5) % 127 + 1)
        p = stim.nrz_points(seq, 500e-12, -0.1, 0.1, 40e-12, 250e-12)  # transitions between the 1 GHz clock edges
        body += [stim.pwl_source(f"vs{k}p", f"s{k}_sp", "cm", p), stim.pwl_source(f"vs{k}n", f"s{k}_sn", "cm", [(t, -v) for t, v in p]),
                 f"rs{k}p s{k}_sp s{k}_p 100", f"rs{k}n s{k}_sn s{k}_n 100",
                 f"xdm{k} s{k}_p s{k}_n c1_p c1_n q{k}a_p q{k}a_n q{k}b_p q{k}b_n vbn vcc 0 demux12 itail=0.75m"]
        for half in "ab":
            body.append(f"xcv{k}{half} q{k}{half}_p q{k}{half}_n cv{k}{half} vbn vcc_side vddl 0 cml2cmos")
    body += ["vcm cm 0 {vdd-0.15}",
             "vc2p c2_s 0 sin({vdd-0.15} 0.15 2g 0 0 0)", "vc2n c2n_s 0 sin({vdd-0.15} 0.15 2g 0 0 180)",
             "rc2p c2_s c2_p 50", "rc2n c2n_s c2_n 50",
             "xdiv c2_p c2_n rst c1_p c1_n c1s_p c1s_n vbn vcc vddl 0 div2 itail=0.75m",
             control("", [(0.0, 1), (0.5e-9, 0)], "rst"),
             "xcvck c1_p c1_n cvck vbn vcc_side vddl 0 cml2cmos",
             f".tran 2p {stop:.4e} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata last.txt i(vvcc)", ".endc"]
    run_deck(folder, "last", "\n".join(body))
    w = waveforms(folder / "last.txt")
    return -energy.average(w["time"], w["i(vvcc)"], 4e-9, stop)


# ---------------------------------------------------------------- step 3: figures

def lane_figures(w, sent, log):
    """The lane run's figures from its waveforms: PRBS errors and bits on the eight 2 Gb/s outputs,
    the margin latch at the data code and half a UI later, the edge latches' early/late votes, and
    the CTLE output eye."""
    t = w["time"]

    # PRBS errors on the eight 2 Gb/s outputs of the data trees
    matches, total_err, total_bits = [], 0, 0
    for o in DATA_OUTPUTS:
        times, got = mbits.read_stream(t, diff(w, f"{o}_p", f"{o}_n"), 8 * UI, SETTLE, LANE_STOP)
        j, err, n, lat = mbits.match_stream(got, times[0], sent, 8, UI, (0.0, 5e-9))
        matches.append((o, j, err, n, lat))
        total_err, total_bits = total_err + err, total_bits + n
        print(f"output {o}: bits from {j} every 8th, {n} compared, {err} errors, latency {lat * 1e9:.3f} ns", file=log)
    if len({j % 8 for _, j, *_ in matches}) != 8:
        print("the eight outputs do not hold eight different bit lanes: bits are lost or doubled", file=log)
        total_err = total_bits

    # the data latches themselves (8 Gb/s), for the margin and edge comparisons
    latch_map = {}
    for name in ("d0", "d1"):
        times, got = mbits.read_stream(t, diff(w, f"xl.{name}_p", f"xl.{name}_n"), PERIOD, SETTLE, LANE_STOP)
        latch_map[name] = (times,) + mbits.match_stream(got, times[0], sent, 2, UI, (0.0, 3e-9))
        print(f"latch {name}: {latch_map[name][2]} errors in {latch_map[name][3]}", file=log)

    # margin latch: at the data code, then half a UI later
    mt, mbits_c = mbits.read_stream(t, diff(w, "xl.m_p", "xl.m_n"), PERIOD, SETTLE, MARGIN_STEP_AT)
    d0_j = latch_map["d0"][1]
    jm, err_c, n_c, lat_c = mbits.match_stream(mbits_c, mt[0], sent, 2, UI, (0.0, 3e-9))
    if (jm - d0_j) % 2:
        print("the margin latch at the data code reads the other half of the bits than D0", file=log)
        err_c = n_c
    mt2, mbits_h = mbits.read_stream(t, diff(w, "xl.m_p", "xl.m_n"), PERIOD, MARGIN_STEP_AT + MARGIN_SETTLE, LANE_STOP)
    first = int(round((mt2[0] - mt[0]) / PERIOD))
    err_h = sum(bit != sent[jm + 2 * (first + i)] for i, bit in enumerate(mbits_h) if jm + 2 * (first + i) < len(sent))

    # edge latches: early/late votes at the data transitions (E0 after D0, E1 after D1)
    early = late = 0
    for e, d in (("e0", "d0"), ("e1", "d1")):
        et, ebits = mbits.read_stream(t, diff(w, f"xl.{e}_p", f"xl.{e}_n"), PERIOD, SETTLE, LANE_STOP)
        dt, dj = latch_map[d][0], latch_map[d][1]
        for te, bit in zip(et, ebits):
            k = int(round((te - UI / 2 - dt[0]) / PERIOD))
            n = dj + 2 * k
            if 0 <= n and n + 1 < len(sent) and sent[n] != sent[n + 1]:
                early += bit == sent[n]
                late += bit == sent[n + 1]

    # CTLE output eye over the counted bits, on the grid that reads them back best
    ct = diff(w, "xl.ct_p", "xl.ct_n")
    _, width, height, _ = locate_eye(t, ct, sent, SETTLE, LANE_STOP - 0.2e-9)

    return {
        "errors": total_err, "bits": total_bits,
        "ctle_eye_width_ui": width, "ctle_eye_height_mv": height * 1e3,
        "margin_errors_centre": err_c, "margin_bits_centre": n_c,
        "margin_errors_half_ui": err_h, "margin_bits_half_ui": len(mbits_h),
        "edge_early": early, "edge_late": late,
    }


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd, vddl = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDL"))
    sent = prbs.prbs7(N_BITS)
    log = open(folder / "lane_steps.txt", "w")

    boost, eyes, t_centre, phase = choose_codes(folder / "front", sent)
    t_cs = latch_delay(folder / "vernier")
    code_d, miss = code_for(phase, (t_centre - t_cs) % PERIOD)
    print(f"front end: boost {boost}, bit centre {t_centre % UI * 1e12:.1f} ps mod UI, latch clock-to-sampling "
          f"{t_cs * 1e12:.1f} ps, data code {code_d} (off by {miss * 1e12:.1f} ps)", file=log)
    for b in BOOSTS:
        print(f"calibration eye at boost {b}: {eyes[b][1]:.3f} UI, {eyes[b][2] * 1e3:.1f} mVppd", file=log)
    print(f"interpolator crossing phase by code (ps): { {c: round(v * 1e12, 1) for c, v in phase.items()} }", file=log)

    w = lane_deck(folder / "lane", sent, boost, code_d)
    figures = lane_figures(w, sent, log)
    t = w["time"]
    # energy: the lane's own supplies over the counted window, plus the last CML 1:2 stage
    i_vcc = -energy.average(t, w["i(vvcc)"], SETTLE, LANE_STOP)
    i_vddl = -energy.average(t, w["i(vvddl)"], SETTLE, LANE_STOP)
    i_side = -energy.average(t, w["i(vvccs)"], SETTLE, LANE_STOP)
    i_last = last_stage(folder / "last")
    pj = energy.pj_per_bit([(vdd, i_vcc), (vddl, max(i_vddl, 0.0)), (vdd, i_last)], RATE)
    print(f"supplies: vcc {i_vcc * 1e3:.2f} mA, vddl {i_vddl * 1e3:.3f} mA, edge/margin loads {i_side * 1e3:.2f} mA, "
          f"last stage {i_last * 1e3:.2f} mA", file=log)
    log.close()

    figures |= {
        "energy_pj_per_bit": pj,
        "boost_code": boost, "pi_code_data": code_d, "latch_clk_to_sample_ps": t_cs * 1e12,
        "ivcc_ma": i_vcc * 1e3, "ivcc_side_ma": i_side * 1e3, "ilast_ma": i_last * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
