#!/usr/bin/env python3
"""Channel model of the sagmar lane: generator, checker and plotter.

The channel stands for a host board trace plus the module connector, as the project's own model
(no standard is claimed). Each side is an RLGC ladder of N_SECT pi sections:

    series per section:  R_dc/N + s*L/N + sum_k (R_k/N || L_k/N)        (skin: R rises ~ sqrt(f))
    shunt per section:   s*C/N + sum_k (G_k/N in series with C_k/N)     (dielectric: G rises ~ f)

with the bulk delay taken out of the ladder into a lossless T line (Z0 = 50 ohm) behind it. The
ladder keeps only TD_LADDER of delay, so its sections stay short (Bragg cut-off far above 20 GHz).
The skin and dielectric branches have corner frequencies f_k = F_LOW * Q**k; their weights make a
staircase that follows sqrt(f) (skin) or f (dielectric) between the first and last corner. One
scale factor on the three losses is solved so that SDD21 = -TARGET_DB at 8 GHz between 50 ohm per
side ports (pads excluded); ngspice AC on the written netlist then checks the figure.

Usage:
    python3 channel/gen_channel.py            write channel/channel.sp and check it by ngspice AC
    python3 channel/gen_channel.py --plot doc/channel_loss.png
                                              also plot SDD21 of that ngspice run (0..20 GHz)
    python3 channel/gen_channel.py --check    check the committed netlist only (no writing)

The measurements (ngspice AC SDD21, loss at a frequency, transient pulse against the inverse FFT
of the AC response) are the functions below; tests/test_channel.py holds their tests.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
NETLIST = os.path.join(HERE, "channel.sp")

# ---- Channel figures (specification: 14 dB at 8 GHz between 100 ohm differential ports) -------
Z0 = 50.0            # ohm per side; 100 ohm differential
F_NYQ = 8e9          # Hz, Nyquist of 16 Gb/s
TARGET_DB = 14.0     # dB SDD21 loss at F_NYQ, pads excluded
TOL_DB = 0.2         # dB, allowed error of the written model at F_NYQ

# ---- Model structure ------------------------------------------------------------------------
N_SECT = 12          # pi sections per side: few enough for a fast lane transient
TD_LADDER = 80e-12   # s, delay left in the ladder: 6.7 ps a section, Bragg cut-off ~48 GHz
TD_LINE = 300e-12    # s, bulk delay in the lossless T line behind the ladder
F_LOW = 0.2e9        # Hz, first skin / dielectric corner (below it the DC resistance rules)
Q = 4.0              # corner ratio: staircase ripple about 1 % (skin) and 7 % (dielectric)
F_TOP = 110e9        # Hz, last corner at or below this: 0.2, 0.8, 3.2, 12.8, 51.2 GHz
# Share of the 8 GHz loss before scaling (board trace class: dielectric a little above conductor)
DC_DB = 0.15         # DC resistance of trace and connector, ~1.7 ohm per side
SKIN_DB = 6.0        # conductor skin loss at 8 GHz
DIEL_DB = 7.85       # dielectric loss at 8 GHz

NDIGITS = 6          # significant digits written to the netlist


class MeasurementError(RuntimeError):
    """A measurement could not be made (missing or garbled input, failed run)."""


# =================================================================================================
# Model
# =================================================================================================
def corners():
    """Corner frequencies of the skin and dielectric branches."""
    fk = F_LOW * Q ** np.arange(0, 32)
    return fk[fk <= F_TOP]


def staircase(fk, power):
    """Branch weights so that sum_k w_k * x/(1+x), x = (f/f_k)^2, follows (f/F_NYQ)**power.

    Above corner k a branch gives its full weight; the weights telescope, so at a corner the sum is
    (f_k/F_NYQ)**power. The first branch carries the whole value at the first corner.
    """
    w = (fk / F_NYQ) ** power * (1.0 - Q ** (-power))
    w[0] = (fk[0] / F_NYQ) ** power
    return w


def branch_response(f, fk, w, power):
    """Real part of the staircase at f (the quantity that the weights follow)."""
    x = (np.asarray(f)[:, None] / fk[None, :]) ** 2
    return (x / (1.0 + x)) @ w


def design(scale):
    """Totals per side for one loss scale. Returns a dict of element values (whole line)."""
    fk = corners()
    ltot = Z0 * TD_LADDER                       # external inductance
    ctot = TD_LADDER / Z0                       # line capacitance
    # Matched-line loss: alpha = R/(2 Z0) + G Z0/2 nepers, so R = 2 Z0 dB/8.686, G = 2 dB/8.686/Z0
    np_per_db = 1.0 / (20.0 * np.log10(np.e))
    rdc = 2.0 * Z0 * DC_DB * np_per_db * scale
    ws = staircase(fk, 0.5)
    r8 = 2.0 * Z0 * SKIN_DB * np_per_db * scale / branch_response([F_NYQ], fk, ws, 0.5)[0]
    rk = r8 * ws                                # skin branch resistances (whole line)
    lk = rk / (2.0 * np.pi * fk)                # branch corner at f_k
    wd = staircase(fk, 1.0)
    g8 = 2.0 * DIEL_DB * np_per_db * scale / Z0 / branch_response([F_NYQ], fk, wd, 1.0)[0]
    gk = g8 * wd                                # dielectric branch conductances (whole line)
    ck = gk / (2.0 * np.pi * fk)
    return dict(fk=fk, ltot=ltot, ctot=ctot, rdc=rdc, rk=rk, lk=lk, gk=gk, ck=ck)


def rounded(d):
    """The element values as the netlist writes them (per section, NDIGITS significant digits)."""
    r = lambda x: float("%.*g" % (NDIGITS, x))
    n = N_SECT
    out = dict(fk=d["fk"])
    out["rdc"] = r(d["rdc"] / n)
    out["l"] = r(d["ltot"] / n)
    out["c"] = r(d["ctot"] / n)
    out["c2"] = r(d["ctot"] / n / 2)
    out["rk"] = np.array([r(x / n) for x in d["rk"]])
    out["lk"] = np.array([r(x / n) for x in d["lk"]])
    # dielectric branch: resistor 1/(G/n), capacitor C/n; halves at the ends: 2 R, C/2
    out["rd"] = np.array([r(n / x) for x in d["gk"]])
    out["cd"] = np.array([r(x / n) for x in d["ck"]])
    out["rd2"] = np.array([r(2 * n / x) for x in d["gk"]])
    out["cd2"] = np.array([r(x / n / 2) for x in d["ck"]])
    return out


def abcd_s21(e, f):
    """SDD21 and SDD11 of the ladder + T line between Z0 ports (numpy, from rounded values e)."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    zsk = sum(s * lk * rk / (rk + s * lk) for rk, lk in zip(e["rk"], e["lk"]))
    z = e["rdc"] + s * e["l"] + zsk
    ydi = lambda rd, cd: sum(s * c / (1.0 + s * r * c) for r, c in zip(rd, cd))
    y = s * e["c"] + ydi(e["rd"], e["cd"])
    y2 = s * e["c2"] + ydi(e["rd2"], e["cd2"])
    one, zero = np.ones_like(s), np.zeros_like(s)

    def mat(a, b, c, d):
        return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)

    ser = mat(one, z, zero, one)
    m = mat(one, zero, y2, one)
    for i in range(N_SECT):
        m = m @ ser
        m = m @ mat(one, zero, y if i < N_SECT - 1 else y2, one)
    bl = 2 * np.pi * f * TD_LINE
    m = m @ mat(np.cos(bl) + 0j, 1j * Z0 * np.sin(bl), 1j * np.sin(bl) / Z0, np.cos(bl) + 0j)
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    den = a + b / Z0 + c * Z0 + d
    return 2.0 / den, (a + b / Z0 - c * Z0 - d) / den


def fit():
    """Solve the loss scale for TARGET_DB at F_NYQ (numpy model of the written values)."""
    scale = 1.0
    for _ in range(60):
        e = rounded(design(scale))
        loss = loss_np(e, F_NYQ)
        if abs(loss - TARGET_DB) < 1e-4:
            return scale, e
        scale *= TARGET_DB / loss
    raise MeasurementError("loss scale did not converge to %.2f dB" % TARGET_DB)


def loss_np(e, f):
    """SDD21 loss in dB at one frequency, numpy model."""
    return -20 * np.log10(abs(abcd_s21(e, np.array([f]))[0][0]))


def netlist_text(e, scale):
    fmt = lambda x: "%.*g" % (NDIGITS, x)
    n = N_SECT
    nk = len(e["fk"])
    lines = [
        "* Generated by channel/gen_channel.py; do not edit (rerun: python3 channel/gen_channel.py).",
        "* sagmar channel model: host board trace plus module connector, the project's own model.",
        "* Per side: %d pi sections of an RLGC ladder (%.0f ps) and a lossless T line (%.0f ps)."
        % (n, TD_LADDER * 1e12, TD_LINE * 1e12),
        "* Section: series Rdc + L + %d skin branches (R || L, corners %s GHz: R ~ sqrt(f));"
        % (nk, ", ".join("%g" % (x / 1e9) for x in e["fk"])),
        "*          shunt C + %d dielectric branches (R + C, same corners: G ~ f); end shunts halved."
        % nk,
        "* Nominal sqrt(L/C) = %g ohm per side. Loss scale %.4f: SDD21 = -%.1f dB at %g GHz"
        % (Z0, scale, TARGET_DB, F_NYQ / 1e9),
        "* between 50 ohm per side ports, pads excluded (numpy fit; ngspice AC checks it).",
        "* Ideal R, L, C and T elements: the channel is a bench model, not part of the IP.",
        ".subckt channel in_p in_n out_p out_n gnd",
    ]
    for side in ("p", "n"):
        pin, pout = "in_" + side, "out_" + side
        node = lambda i: pin if i == 0 else "%s_s%d" % (side, i)   # shunt nodes 0..N
        lines.append("* ---- side %s" % side)

        def shunt(i, half):
            nd = node(i)
            c = e["c2"] if half else e["c"]
            rd, cd = (e["rd2"], e["cd2"]) if half else (e["rd"], e["cd"])
            out = ["C%s%d %s gnd %s" % (side, i, nd, fmt(c))]
            for k in range(nk):
                mid = "%s_d%d_%d" % (side, i, k)
                out.append("Rd%s%d_%d %s %s %s" % (side, i, k, nd, mid, fmt(rd[k])))
                out.append("Cd%s%d_%d %s gnd %s" % (side, i, k, mid, fmt(cd[k])))
            return out

        lines += shunt(0, True)
        for i in range(1, n + 1):
            a = node(i - 1)
            r1 = "%s_r%d" % (side, i)
            chain = [r1] + ["%s_k%d_%d" % (side, i, k) for k in range(nk)]
            lines.append("R%s%d %s %s %s" % (side, i, a, r1, fmt(e["rdc"])))
            lines.append("L%s%d %s %s %s" % (side, i, r1, chain[1], fmt(e["l"])))
            for k in range(nk):
                na = chain[k + 1]
                nb = node(i) if k == nk - 1 else chain[k + 2]
                lines.append("Rs%s%d_%d %s %s %s" % (side, i, k, na, nb, fmt(e["rk"][k])))
                lines.append("Ls%s%d_%d %s %s %s" % (side, i, k, na, nb, fmt(e["lk"][k])))
            lines += shunt(i, i == n)
        lines.append("T%s %s gnd %s gnd z0=%g td=%gp rel=10"
                     % (side, node(n), pout, Z0, TD_LINE * 1e12))
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# =================================================================================================
# Measurements (ngspice)
# =================================================================================================
def run_ngspice(deck, workdir, outputs):
    """Run one ngspice batch job (one thread) in workdir; return the paths of its output files.

    Fails on a missing ngspice, a non-zero exit, any line naming an error or a warning (ngspice
    only warns when it takes an unreadable value for a model name), or a missing output.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        raise MeasurementError("ngspice not found on PATH")
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    for o in outputs:
        if os.path.exists(os.path.join(workdir, o)):
            os.remove(os.path.join(workdir, o))
    p = subprocess.run([exe, "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True)
    text = p.stdout + p.stderr
    bad = [ln for ln in text.splitlines() if "error" in ln.lower() or "warning" in ln.lower()]
    if p.returncode != 0 or bad:
        raise MeasurementError("ngspice failed (rc %d): %s" % (p.returncode, "; ".join(bad)[:400]))
    paths = [os.path.join(workdir, o) for o in outputs]
    for q in paths:
        if not os.path.exists(q) or os.path.getsize(q) == 0:
            raise MeasurementError("ngspice wrote no %s" % os.path.basename(q))
    return paths


def _check_netlist(netlist):
    if not os.path.isfile(netlist):
        raise MeasurementError("no netlist %s" % netlist)
    with open(netlist) as fh:
        text = fh.read()
    if ".subckt channel in_p in_n out_p out_n gnd" not in text.lower() or ".ends" not in text.lower():
        raise MeasurementError("%s holds no '.subckt channel in_p in_n out_p out_n gnd'" % netlist)
    return os.path.abspath(netlist)


def _bench(netlist, drive_p, drive_n, analysis, vectors, outfile):
    """Deck: the channel between 50 ohm per side source and 50 ohm per side load."""
    return "\n".join([
        "* sagmar channel check: 50 ohm per side in and out",
        ".include %s" % netlist,
        "Vsp sp 0 %s" % drive_p,
        "Vsn sn 0 %s" % drive_n,
        "Rsp sp in_p %g" % Z0,
        "Rsn sn in_n %g" % Z0,
        "Xch in_p in_n out_p out_n 0 channel",
        "Rlp out_p 0 %g" % Z0,
        "Rln out_n 0 %g" % Z0,
        ".control",
        "set num_threads=1",
        analysis,
        "wrdata %s %s" % (outfile, " ".join(vectors)),
        ".endc",
        ".end",
        "",
    ])


def _read_columns(path, ncols, nrows):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasurementError("unparsed line in %s: %s" % (path, exc))
    if data.shape[1] != ncols or (nrows is not None and data.shape[0] != nrows):
        raise MeasurementError("%s: expected %s x %d values, got %s x %d"
                               % (path, nrows, ncols, data.shape[0], data.shape[1]))
    if not np.all(np.isfinite(data)):
        raise MeasurementError("%s holds non-finite values" % path)
    return data


def ac_sdd(netlist, fstop, npoints, workdir=None):
    """SDD21 and SDD11 by ngspice AC on a linear grid 0..fstop (npoints), 50 ohm per side.

    SDD21 = 2 (Vout_p - Vout_n) / (Vs_p - Vs_n) and SDD11 = 2 (Vin_p - Vin_n) / (Vs_p - Vs_n) - 1,
    with source EMFs of +0.5 V and -0.5 V. Returns (f, sdd21, sdd11).
    """
    netlist = _check_netlist(netlist)
    own = workdir is None
    workdir = workdir or tempfile.mkdtemp(prefix="sagmar_channel_")
    try:
        deck = _bench(netlist, "dc 0 ac 0.5", "dc 0 ac 0.5 180",
                      "ac lin %d 0 %g" % (npoints, fstop),
                      ["v(out_p)-v(out_n)", "v(in_p)-v(in_n)"], "ac.txt")
        (out,) = run_ngspice(deck, workdir, ["ac.txt"])
        d = _read_columns(out, 6, npoints)
    finally:
        if own:
            shutil.rmtree(workdir, ignore_errors=True)
    f = d[:, 0]
    if not np.allclose(f, np.linspace(0, fstop, npoints), rtol=1e-9, atol=1e-3):
        raise MeasurementError("AC grid is not the one asked for")
    vout = d[:, 1] + 1j * d[:, 2]
    vin = d[:, 4] + 1j * d[:, 5]
    return f, 2.0 * vout, 2.0 * vin - 1.0


def loss_db(netlist, freq, workdir=None):
    """SDD21 loss in dB (a positive number) at freq, by ngspice AC at that single frequency."""
    netlist = _check_netlist(netlist)
    own = workdir is None
    workdir = workdir or tempfile.mkdtemp(prefix="sagmar_channel_")
    try:
        deck = _bench(netlist, "dc 0 ac 0.5", "dc 0 ac 0.5 180",
                      "ac lin 1 %g %g" % (freq, freq),
                      ["v(out_p)-v(out_n)"], "loss.txt")
        (out,) = run_ngspice(deck, workdir, ["loss.txt"])
        d = _read_columns(out, 3, 1)
    finally:
        if own:
            shutil.rmtree(workdir, ignore_errors=True)
    if abs(d[0, 0] - freq) > 1e-6 * freq:
        raise MeasurementError("AC point at %g Hz, asked %g Hz" % (d[0, 0], freq))
    return -20.0 * np.log10(abs(2.0 * (d[0, 1] + 1j * d[0, 2])))


def loss_ok(db):
    """The specification's channel loss at 8 GHz: TARGET_DB +- TOL_DB."""
    return abs(db - TARGET_DB) <= TOL_DB


# ---- pulse response ---------------------------------------------------------------------------
PULSE_UI = 62.5e-12      # one bit at 16 Gb/s, width at half amplitude
PULSE_EDGE = 10e-12      # 0..100 % linear edge of the test pulse
PULSE_T0 = 20e-12        # start of the rising edge
PULSE_AMP = 1.0          # V, differential source EMF (+-0.5 V per side)


def pulse_spectrum(f, amp=PULSE_AMP, width=PULSE_UI, edge=PULSE_EDGE, t0=PULSE_T0):
    """Spectrum of a trapezoid: half-amplitude width `width`, linear edges of `edge`, from t0.

    It is the convolution of a rectangle of `width` with a rectangle of `edge` (area 1), so
    X(f) = amp * width * sinc(f width) * sinc(f edge) * exp(-j 2 pi f (t0 + edge/2 + width/2)).
    """
    f = np.asarray(f, dtype=float)
    tc = t0 + edge / 2.0 + width / 2.0
    return amp * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * tc)


def pulse_pwl(amp, width=PULSE_UI, edge=PULSE_EDGE, t0=PULSE_T0):
    t = [0.0, t0, t0 + edge, t0 + width, t0 + width + edge]
    v = [0.0, 0.0, amp, amp, 0.0]
    return "pwl(" + " ".join("%.6gp %.6g" % (a * 1e12, b) for a, b in zip(t, v)) + ")"


def pulse_from_s21(f, s21, tstop, dt):
    """Differential far-end pulse (V) from SDD21 on the grid f = 0, df, .. (numpy inverse FFT).

    The load sees Vout = SDD21 / 2 * Vs; the record length 1/df must hold the whole response.
    Returns (t, v) on 0..tstop with step dt (dt must divide 1/df into an integer count).
    """
    f = np.asarray(f, dtype=float)
    df = f[1] - f[0]
    if abs(f[0]) > 0 or not np.allclose(np.diff(f), df, rtol=1e-6):
        raise MeasurementError("the S21 grid must be linear from 0 Hz")
    nt = int(round(1.0 / (df * dt)))
    if nt < 2 * len(f) - 1:
        raise MeasurementError("time step too coarse for the S21 grid")
    spec = np.zeros(nt // 2 + 1, dtype=complex)
    spec[: len(f)] = s21 / 2.0 * pulse_spectrum(f)
    v = np.fft.irfft(spec, n=nt) / dt
    t = np.arange(nt) * dt
    keep = t <= tstop + 1e-18
    return t[keep], v[keep]


def pulse_tran(netlist, tstop, tstep, workdir=None):
    """Differential far-end pulse by an ngspice transient of one bit through the channel."""
    netlist = _check_netlist(netlist)
    own = workdir is None
    workdir = workdir or tempfile.mkdtemp(prefix="sagmar_channel_")
    try:
        deck = _bench(netlist, pulse_pwl(PULSE_AMP / 2), pulse_pwl(-PULSE_AMP / 2),
                      "tran %gp %gp 0 %gp\nlinearize v(out_p) v(out_n)"
                      % (tstep * 1e12, tstop * 1e12, tstep * 1e12),
                      ["v(out_p)-v(out_n)"], "tran.txt")
        (out,) = run_ngspice(deck, workdir, ["tran.txt"])
        d = _read_columns(out, 2, None)
    finally:
        if own:
            shutil.rmtree(workdir, ignore_errors=True)
    if d.shape[0] < 10 or d[-1, 0] < 0.99 * tstop:
        raise MeasurementError("transient stopped at %g s of %g s" % (d[-1, 0], tstop))
    return d[:, 0], d[:, 1]


def pulse_error(t_ref, v_ref, t_meas, v_meas):
    """Largest |v_meas - v_ref| over the reference's span, as a fraction of the reference's peak.

    v_meas is interpolated onto t_ref; a measured record shorter than the reference fails.
    """
    t_ref, v_ref = np.asarray(t_ref, float), np.asarray(v_ref, float)
    t_meas, v_meas = np.asarray(t_meas, float), np.asarray(v_meas, float)
    if len(t_ref) < 2 or len(t_meas) < 2 or len(t_ref) != len(v_ref) or len(t_meas) != len(v_meas):
        raise MeasurementError("pulse records empty or of unequal lengths")
    if t_meas[0] > t_ref[0] + 1e-15 or t_meas[-1] < t_ref[-1] - 1e-15:
        raise MeasurementError("measured pulse does not span the reference")
    peak = np.max(np.abs(v_ref))
    if not peak > 0:
        raise MeasurementError("reference pulse is zero")
    return float(np.max(np.abs(np.interp(t_ref, t_meas, v_meas) - v_ref)) / peak)


# =================================================================================================
def plot(f, sdd21, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    db = 20 * np.log10(np.maximum(np.abs(sdd21), 1e-30))
    i8 = int(np.argmin(np.abs(f - F_NYQ)))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.plot(f / 1e9, db, lw=1.5)
    ax.plot([f[i8] / 1e9], [db[i8]], "o", color="C3")
    ax.annotate("%.2f dB at %g GHz" % (db[i8], f[i8] / 1e9), (f[i8] / 1e9, db[i8]),
                xytext=(10, 10), textcoords="offset points")
    ax.set_xlim(0, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_title("sagmar channel model: SDD21, 50 ohm per side, pads excluded\n"
                 "ngspice AC of channel/channel.sp (model), by channel/gen_channel.py --plot",
                 fontsize=9)
    ax.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def check(netlist, plot_path=None):
    """ngspice AC of the written netlist: the 8 GHz loss, agreement with numpy, monotonic loss."""
    f, s21, s11 = ac_sdd(netlist, 20e9, 2001)
    db = -20 * np.log10(np.abs(s21))
    l8 = loss_db(netlist, F_NYQ)
    print("channel: SDD21 loss at %g GHz = %.3f dB (ngspice AC; target %.1f +- %.1f)"
          % (F_NYQ / 1e9, l8, TARGET_DB, TOL_DB))
    ok = loss_ok(l8)
    nonmono = int(np.sum(np.diff(db[1:]) <= 0))
    print("channel: loss non-increasing steps 10 MHz..20 GHz: %d of %d" % (nonmono, len(db) - 2))
    ok &= nonmono == 0
    print("channel: worst SDD11 0..20 GHz %.1f dB at %.2f GHz"
          % (20 * np.log10(np.max(np.abs(s11))), f[np.argmax(np.abs(s11))] / 1e9))
    for fx in (1e9, 4e9, 8e9, 12e9, 16e9, 20e9):
        i = int(np.argmin(np.abs(f - fx)))
        print("channel:   %5.1f GHz  SDD21 %7.2f dB  SDD11 %6.1f dB"
              % (f[i] / 1e9, -db[i], 20 * np.log10(abs(s11[i]))))
    if plot_path:
        plot(f, s21, plot_path)
        print("channel: wrote %s" % plot_path)
    return ok, f, s21


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="check the existing netlist only")
    ap.add_argument("--plot", metavar="PNG", help="plot SDD21 of the ngspice AC run")
    ap.add_argument("--out", default=NETLIST, help="netlist to write (default channel/channel.sp)")
    a = ap.parse_args(argv)
    if not a.check:
        scale, e = fit()
        with open(a.out, "w") as fh:
            fh.write(netlist_text(e, scale))
        print("channel: wrote %s (loss scale %.4f, numpy SDD21 loss at 8 GHz %.3f dB)"
              % (a.out, scale, loss_np(e, F_NYQ)))
    ok, f, s21 = check(a.out, a.plot)
    if not a.check:
        s21_np = abcd_s21(e, f)[0]
        dev = np.max(np.abs(20 * np.log10(np.abs(s21[1:])) - 20 * np.log10(np.abs(s21_np[1:]))))
        print("channel: ngspice against numpy, worst |dB| difference 0..20 GHz = %.4f" % dev)
        ok &= dev < 0.05
    print("channel: %s" % ("PASS" if ok else "FAIL"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
