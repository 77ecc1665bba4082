"""Bench `lane`: the receive lane on transistors, carrying PRBS-7 at 16 Gb/s through the channel.

signoff runs this once a corner, in the project's root, with SIGNOFF_DIR (the run folder),
SIGNOFF_HEADER (the corner's models, temperature, vdd and vddl) and SIGNOFF_NETLIST (the leaf
blocks of analog/*.sp) set. It

1. runs block decks that choose the codes, as the training logic will: channel, term and the CTLE
   at each boost code (the widest CTLE-output eye wins, on the grid centred on its opening); the
   clock buffer with three interpolators at a time (their phase at nine codes); the latch's
   clock-to-sampling delay and that of the margin path (mpre + latch), each by a vernier. The data
   code puts the data latches' sampling instant on the eye's centre; the margin code puts the
   margin latch's there too, its path's extra delay taken out;
2. powers the lane up with its clocks stopped at the start phase (supplies, reference and common
   modes rise from 0 V over 1 ns; 1 us lets the bias line and every latch settle) and carries that
   state into the lane run as .nodeset guesses, so that the run starts from the settled operating
   point at every corner;
3. runs the lane deck (analog/lane.sp) with those codes: 320 bits of PRBS-7, the margin latch at
   its code for the first part and 16 codes (half a UI) later for the rest;
4. runs the last CML 1:2 stage (8 demux12 at the 1 GHz level and the 2 -> 1 GHz divider) in a deck
   of its own for the energy row;
5. prints the figures: errors and bits (every bit of the eight 2 Gb/s outputs in its designed place
   in the word), ctle_eye_width_ui, ctle_eye_height_mv, margin_errors_centre,
   margin_errors_half_ui, energy_pj_per_bit, the edge latches' early/late votes and the codes.

Every figure comes from the schematic netlists (no layout is extracted yet), with the npn13G2
self-heating network off. Any failed simulation, missing file or unparsed output ends the bench
with a non-zero exit and a message.
"""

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

RAMP = 1e-9  # power-up: supplies, reference and common modes rise from 0 V over this time


def ramped(value, ramp):
    """A source's value: constant, or (power-up) rising from 0 over `ramp` seconds."""
    return value if ramp is None else f"PWL(0 0 {ramp:.4e} {value})"


def supplies(side=False, ramp=None):
    """The corner's supplies and the 100 uA reference (vcc_side: the edge and margin loads' own)."""
    lines = [f"vvcc vcc 0 {ramped('{vdd}', ramp)}", f"vvddl vddl 0 {ramped('{vddl}', ramp)}",
             f"iiref vcc iref {ramped('100u', ramp)}"]
    if side:
        lines.append(f"vvccs vcc_side 0 {ramped('{vdd}', ramp)}")
    return "\n".join(lines)


TERM_CM = 0.7  # of vdd: the termination's on-die common mode (its rppd divider, 3 units over 7)


def driver(sent, name="drv", out_p="ch_in_p", out_n="ch_in_n", ramp=None):
    """The bench driver: 800 mVppd into 100 ohm, 25 ps edges, 50 ohm per side, 200 fF a pad, DC
    coupled at the termination's common mode, so it draws no DC current from it: over a run of
    20 ns that is the same as coupling through 100 nF (a 10 us time constant), and the operating
    point starts from the first bit rather than from a balanced input. Power-up (ramp): the common
    mode and the first bit's level rise from 0 V, and the bit holds."""
    p = stim.nrz_points(sent, UI, -DRIVER_SWING, DRIVER_SWING, DRIVER_EDGE)
    if ramp is not None:
        p = [(0.0, 0.0), (ramp, p[0][1])]
    n = [(t, -v) for t, v in p]
    return "\n".join([
        stim.pwl_source(f"v{name}p", f"{name}_sp", f"{name}_cm", p), stim.pwl_source(f"v{name}n", f"{name}_sn", f"{name}_cm", n),
        f"v{name}cm {name}_cm 0 {ramped('{' + str(TERM_CM) + '*vdd}', ramp)}",
        f"r{name}p {name}_sp {name}_pp 50", f"r{name}n {name}_sn {name}_pn 50",
        f"c{name}pp {name}_pp 0 200f", f"c{name}pn {name}_pn 0 200f",
        f"r{name}cp {name}_pp {out_p} 1m", f"r{name}cn {name}_pn {out_n} 1m",
    ])


CLOCK_CM = 0.9  # of vdd: the clock buffer's on-die input common mode (its rppd divider)
HOLD = 1.0  # s: a clock held still for the whole of a power-up run


def clocks(start_code=None, ramp=None):
    """Bench I/Q at 8 GHz: sine sources through 50 ohm per side, DC coupled at the clock buffer's
    input common mode; I crosses zero upward at t = 0 (mod 125 ps) and Q lags I by a quarter period.

    With start_code, the sources hold still until the first instant at which their phase is that of
    the data interpolator's code plus 45 degrees, and run on as above from there: the lane then
    starts with the data and margin clocks clearly high and the edge clocks clearly low, not every
    clock at its crossing (a balanced clock leaves every latch and divider at its metastable point).
    Power-up (ramp): the common modes rise from 0 V and the clocks hold that start phase throughout."""
    out = []
    start = 0.0 if start_code is None else ((start_code * 360 / 64 + 45) % 360) / 360 * PERIOD
    delay = start if ramp is None else HOLD
    for name, lag in (("i", 0.0), ("q", PERIOD / 4)):
        phase = (start - lag) / PERIOD * 360  # the sine's phase at t = start
        for side, sign in (("p", 1), ("n", -1)):
            node = f"ck{name}_{side}"
            out += [f"vck{name}{side} {node}s {node}c sin(0 {sign * CLOCK_SWING} 8g {delay:.6e} 0 {phase:.4f})",
                    f"vck{name}{side}c {node}c 0 {ramped('{' + str(CLOCK_CM) + '*vdd}', ramp)}",
                    f"rck{name}{side} {node}s {node} 50"]
    return "\n".join(out)


def control(prefix, bits_by_time, name, ramp=None):
    """One CMOS control line through the register's output resistance: changes [(t, bit)].
    Power-up (ramp): the line rises with the supply to its level at t = 0 and holds it."""
    if ramp is None:
        pts = stim.line_points(bits_by_time, 0.0, 1.0, LINE_EDGE)
    else:
        pts = [(0.0, 0.0), (ramp, 1.0 if bits_by_time[0][1] else 0.0)]
    # levels are written as fractions of vddl so that the line follows the corner's supply
    pairs = " ".join(f"{t:.6e} {{{v:g}*vddl}}" for t, v in pts)
    return f"v{name} {name}_s 0 PWL({pairs})\nr{name} {name}_s {prefix}{name} {LINE_R}"


def pi_lines(tag, schedule, ramp=None):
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
        out.append(control("", changes, name, ramp))
    return "\n".join(out)


def static_line(name, bit, ramp=None):
    return control("", [(0.0, bit)], name, ramp)


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)", text)
    if not found:
        raise BenchFailure(f"{path} has no .subckt {name}")
    return [word for word in found[1].split() if "=" not in word and word.lower() != "params:"]


# ---------------------------------------------------------------- step 1: front end and codes

N_CAL_BITS = 160
CAL_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 4]  # three runs of three: the lane's load on the clock buffer
PI_PER_BUFFER = 3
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
    """The clock buffer and the interpolators at CAL_CODES: {code: rising crossing phase (s)}.

    Each run holds one clock buffer driving three interpolators, as in the lane (data, edge and
    margin slices): the buffer's load sets its edges and so every interpolator's phase (the eight
    codes on one buffer read ~4 ps later than the lane's own clock at tt)."""
    phase = {}
    for group in range(0, len(CAL_CODES), PI_PER_BUFFER):
        codes = CAL_CODES[group:group + PI_PER_BUFFER]
        sub = folder / f"pi{group // PI_PER_BUFFER}"
        body = [supplies(), "xbias iref vbn vcc 0 bias", clocks(),
                "xckbuf cki_p cki_n ckq_p ckq_n oi_p oi_n oq_p oq_n vbn vcc 0 ckbuf"]
        for c in codes:
            therm, q0, q1 = picode.lines(c)
            lines = " ".join(f"cal{c}_t{k}" for k in range(16))
            body.append(f"xpi{c} oi_p oi_n oq_p oq_n {lines} cal{c}_q0 cal{c}_q1 pk{c}_p pk{c}_n vbn vcc vddl 0 pi")
            body += [static_line(f"cal{c}_t{k}", therm[k]) for k in range(16)]
            body += [static_line(f"cal{c}_q0", q0), static_line(f"cal{c}_q1", q1)]
            # two latch clock inputs and a divider clock input, with the clock spine's wire
            body += [f"xpkl{c}p pk{c}_p 0 cparasitic c=30f", f"xpkl{c}n pk{c}_n 0 cparasitic c=30f"]
        probes = " ".join(f"v(pk{c}_p) v(pk{c}_n)" for c in codes)
        body += [".tran 1p 2.5e-9", ".control", "set wr_singlescale", "set wr_vecnames", "run",
                 f"wrdata pi.txt {probes}", ".endc"]
        run_deck(sub, "pi", "\n".join(body))
        w = waveforms(sub / "pi.txt")
        for c in codes:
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
    [t0 + k*UI, t0 + (k+1)*UI)) centred on its eye, and the eye on it (meas.eye.locate)."""
    try:
        return eye.locate(t, v, sent, UI, start, stop)
    except ValueError as error:
        raise BenchFailure(f"the CTLE output's eye: {error}") from None


def choose_codes(folder, sent):
    start, stop = 3.0e-9, N_CAL_BITS * UI - 0.2e-9
    eyes = {}
    for b in BOOSTS:
        eyes[b] = locate_eye(*ctle_eye(folder, sent, b), sent, start, stop)
    # the widest eye wins, as the firmware's boost choice (the margin latch's phase scan at each code)
    boost = eye.widest({b: (eyes[b][1], eyes[b][2]) for b in BOOSTS})
    t0, width, height, centre = eyes[boost]
    t_centre = t0 + centre * UI  # a bit's centre at the CTLE output (mod UI)
    return boost, eyes, t_centre, pi_phases(folder)


VERNIER_SLIP = 2e-12  # the data edge moves this much later against the clock each cycle
VERNIER_CYCLES = 66  # 132 ps of slide: a period and a little, so the edge passes the sampling instant once or twice


def latch_delay(folder, margin=False):
    """The latch's clock-to-sampling delay, by a vernier: alternating data whose bits last one clock
    period plus 2 ps, so that its edges slide 2 ps a cycle past the latch's sampling instant. Where
    an edge passes that instant the latch reads one bit twice; the delay is the data edge time of
    that cycle less the clock's rising crossing at the latch's port. The clock comes from the
    clock buffer and the data interpolator at code 0; q is loaded with a demux12 input.

    margin: the margin path instead, mpre (threshold code 0) in front of the latch, so that the
    delay includes mpre's own; the margin code is placed by it."""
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
            "vdcm dcm 0 {vdd-0.15}", "rdp dat_sp dat_p 100", "rdn dat_sn dat_n 100"]
    if margin:
        body += ["xmp dat_p dat_n " + " ".join(f"mth{k}" for k in range(7)) + " lin_p lin_n vbn vcc vddl 0 mpre",
                 *[static_line(f"mth{k}", 0) for k in range(7)]]
    latch_in = "lin_p lin_n" if margin else "dat_p dat_n"
    body += [f"xl {latch_in} lck_p lck_n ltr0 ltr1 ltr2 ltr3 ltr4 ltr5 lq_p lq_n vbn vcc vddl 0 latch",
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
WORD_ORDER = [0, 4, 2, 6, 1, 5, 3, 7]  # output o_k carries bit WORD_ORDER[k] of each 8-bit word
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


def lane_circuit(sent, boost, code_d, code_m, ramp=None):
    """The lane deck's circuit and sources. Power-up (ramp): every supply, the reference and the
    bench's common modes rise from 0 V over `ramp`, the clocks hold their start phase, the data its
    first bit, every control line its level at t = 0, and rst holds the dividers preset."""
    ports = subckt_ports(ROOT / "analog" / "lane.sp", "lane")
    nets = {"pad_p": "pad_p", "pad_n": "pad_n", "gnd": "0"}
    body = [supplies(side=True, ramp=ramp), clocks(start_code=code_d, ramp=ramp), driver(sent, ramp=ramp),
            "xch ch_in_p ch_in_n pad_p pad_n 0 channel", ".include " + str(ROOT / "channel" / "channel.sp"),
            ".include " + str(ROOT / "analog" / "lane.sp")]
    code_e = code_d  # the edge slice runs on (Q, -I): the same code sits half a UI later
    # the margin code at offset 0 samples where the data latches do (its path's own skew taken out),
    # then the offset steps +16 codes, half a UI
    code_m_half = (code_m + 16) % 64
    body += [pi_lines("d", [(0.0, code_d)], ramp), pi_lines("e", [(0.0, code_e)], ramp),
             pi_lines("m", [(0.0, code_m), (MARGIN_STEP_AT, code_m_half)], ramp)]
    body += [static_line(f"boost{k}", (boost >> k) & 1, ramp) for k in range(3)] + [static_line("mute", 0, ramp)]
    body += [static_line(f"tr{name}_{k}", 0, ramp) for name in LATCHES for k in range(6)]
    body += [static_line(f"th{k}", 0, ramp) for k in range(7)]
    body.append(control("", [(0.0, 1), (RST_RELEASE, 0)], "rst", ramp))
    named = {"cki_p": "cki_p", "cki_n": "cki_n", "ckq_p": "ckq_p", "ckq_n": "ckq_n", "iref": "iref",
             "vcc": "vcc", "vddl": "vddl", "vcc_side": "vcc_side"}
    line = ["xl"] + [nets.get(port, named.get(port, port)) for port in ports] + ["lane"]
    body.append(" ".join(line))
    return body


RST_RELEASE = 0.5e-9  # the dividers' preset lets go here, with the clocks running
POWERUP_STOP = 1.0e-6  # the bias line's ~110 ns time constant, nine times over
POWERUP_KEEP = 0.1e-6  # the last stretch of the power-up is kept, to show that it has settled
POWERUP_TMAX = 10e-9  # nothing moves but the bias line's charge: long steps


def powerup(folder, sent, boost, code_d, code_m):
    """The lane powered up with its clocks stopped at the start phase: its supplies, reference and
    bench common modes rise from 0 V over 1 ns and the deck runs on to 1 us, so that the bias line
    (~110 ns) and every latch have settled. Returns the .nodeset lines of its last state (every
    named net), which the lane run starts from, and the bias line's level then and 0.1 us before."""
    body = lane_circuit(sent, boost, code_d, code_m, ramp=RAMP)
    body += [f".tran 1n {POWERUP_STOP:.4e} {POWERUP_STOP - POWERUP_KEEP:.4e} {POWERUP_TMAX:.4e}", ".control",
             "set filetype=ascii", "run", "write powerup.raw", ".endc"]
    run_deck(folder, "powerup", "\n".join(body))
    names, data = wave.read_raw(folder / "powerup.raw")
    last = data[-1]
    nodeset = [f".nodeset {name}={value:.10g}" for name, value in zip(names, last)
               if name.startswith("v(") and "#" not in name]
    vbn = wave.column(names, data, "v(xl.vbn)")
    return nodeset, float(vbn[0]), float(vbn[-1])


POWERUP_SETTLED = 0.2e-3  # V: the bias line moves less than this over the last 0.1 us
BIAS_AGREES = 2e-3  # V: and sits this close to the bias block's own level


def lane_deck(folder, sent, boost, code_d, code_m, log):
    """The lane run: from the powered-up state (its nets as .nodeset guesses, so that the operating
    point is the settled one), clocks, data and rst then run as in use."""
    vbn_alone = bias_level(folder / "bias")
    nodeset, vbn_before, vbn_end = powerup(folder / "powerup", sent, boost, code_d, code_m)
    print(f"power-up: bias line {vbn_before * 1e3:.3f} mV at 0.9 us, {vbn_end * 1e3:.3f} mV at 1 us; "
          f"the bias block alone {vbn_alone * 1e3:.3f} mV; {len(nodeset)} nets carried to the run", file=log)
    if abs(vbn_end - vbn_before) > POWERUP_SETTLED or abs(vbn_end - vbn_alone) > BIAS_AGREES:
        raise BenchFailure(f"the lane's power-up has not settled: bias line {vbn_before:.5f} V at 0.9 us, "
                           f"{vbn_end:.5f} V at 1 us, the bias block alone {vbn_alone:.5f} V")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "powerup_nodeset.inc").write_text("\n".join(nodeset) + "\n")
    body = lane_circuit(sent, boost, code_d, code_m) + [".include powerup_nodeset.inc"]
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

    # PRBS errors on the eight 2 Gb/s outputs of the data trees, each bit counted in its designed
    # place in the word (Block interfaces, Bit order): a swapped or slipped output counts as errors
    streams = []
    for o in DATA_OUTPUTS:
        times, got = mbits.read_stream(t, diff(w, f"{o}_p", f"{o}_n"), 8 * UI, SETTLE, LANE_STOP)
        streams.append((times[0], got))
        j, err, n, lat = mbits.match_stream(got, times[0], sent, 8, UI, (0.0, 5e-9))
        print(f"output {o} alone: best match bits from {j} every 8th, {err} errors in {n}, latency {lat * 1e9:.3f} ns", file=log)
    word, total_err, total_bits, by_output = mbits.match_word(streams, sent, WORD_ORDER, UI, (0.0, 5e-9))
    print(f"word of eight from bit {word}: errors by output {by_output}, {total_err} in {total_bits}", file=log)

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
    t_cs_m = latch_delay(folder / "vernier_m", margin=True)
    code_d, miss = code_for(phase, (t_centre - t_cs) % PERIOD)
    code_m, miss_m = code_for(phase, (t_centre - t_cs_m) % PERIOD)
    print(f"front end: boost {boost}, bit centre {t_centre % UI * 1e12:.1f} ps mod UI, latch clock-to-sampling "
          f"{t_cs * 1e12:.1f} ps, data code {code_d} (off by {miss * 1e12:.1f} ps); margin path (mpre + latch) "
          f"clock-to-sampling {t_cs_m * 1e12:.1f} ps, margin code {code_m} (off by {miss_m * 1e12:.1f} ps)", file=log)
    for b in BOOSTS:
        print(f"calibration eye at boost {b}: {eyes[b][1]:.3f} UI, {eyes[b][2] * 1e3:.1f} mVppd", file=log)
    print(f"interpolator crossing phase by code (ps): { {c: round(v * 1e12, 1) for c, v in phase.items()} }", file=log)

    w = lane_deck(folder / "lane", sent, boost, code_d, code_m, log)
    figures = lane_figures(w, sent, log)
    t = w["time"]
    # energy: the lane's own supplies over the counted window, plus the last CML 1:2 stage
    i_vcc = -energy.average(t, w["i(vvcc)"], SETTLE, LANE_STOP)
    i_vddl = -energy.average(t, w["i(vvddl)"], SETTLE, LANE_STOP)
    i_side = -energy.average(t, w["i(vvccs)"], SETTLE, LANE_STOP)
    i_last = last_stage(folder / "last")
    pj = energy.pj_per_bit([(vdd, i_vcc), (vddl, i_vddl), (vdd, i_last)], RATE)
    print(f"supplies: vcc {i_vcc * 1e3:.2f} mA, vddl {i_vddl * 1e3:.3f} mA, edge/margin loads {i_side * 1e3:.2f} mA, "
          f"last stage {i_last * 1e3:.2f} mA", file=log)
    log.close()

    figures |= {
        "energy_pj_per_bit": pj,
        "boost_code": boost, "pi_code_data": code_d, "pi_code_margin": code_m,
        "latch_clk_to_sample_ps": t_cs * 1e12, "margin_clk_to_sample_ps": t_cs_m * 1e12,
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
