"""Self-heating of the npn13G2 at slow_hot: the CTLE's response and the latch's clock-to-sampling
delay, each run with the kit's thermal network off (selft=0 on every instance, as the lane bench
runs) and on (the kit's default), so that the lane's figures can carry a bound on what leaving it
out moves. Run by `make selfheat`, outside sign-off; the figures go to the design notes.

The corner is the specification's slow_hot (ss, 2.375 V, vddl 1.14 V, 85 C, wcs passives). Two
decks, each run twice (off, on), in build/selfheat/:
  ctle_ac   driver (50 ohm a side at the termination's common mode), term, CTLE at each boost code,
            outputs loaded by an estimate of five latch inputs and the fan-out wire (80 fF a side);
            AC gain of the differential output at 1 MHz and 8 GHz.
  vernier   the latch clocked by an 8 GHz sine at its port (0.3 Vppd behind 100 ohm a side, common
            mode vcc - 0.1 V, as an interpolator output), its output loaded by a demux12 input;
            alternating data whose bits last a clock period plus 0.5 ps, so the data edges slide past
            the sampling instant; the delay is read where the latch repeats a decision.
Prints each figure with both settings and their difference; exits non-zero when ngspice fails, a
figure is missing or the vernier shows no clean crossing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.wave import column, read_wrdata  # noqa: E402

CORNER = {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
          "temp": 85, "vdd": 2.375, "vddl": 1.14}
CELLS = ("bias", "term", "ctle", "latch", "demux12")
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
PERIOD = 125e-12       # 8 GHz clock
SLIP = 0.5e-12         # the data edge moves this much later each cycle: the delay's resolution
CYCLES = 260           # a period of slide and a little more
CLUSTER = 10e-12       # the latch's aperture and more: repeats this close in slide are one crossing
BOOSTS = range(8)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failed(Exception):
    """A run or a figure that cannot be had."""


def header(pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerMOSlv.lib").is_file():
        raise Failed(f"no IHP SG13G2 models under {models}")
    c = CORNER
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {c['mos']}", f".lib {models}/cornerMOShv.lib {c['mos']}",
        f".lib {models}/cornerRES.lib {c['res']}", f".lib {models}/cornerCAP.lib {c['cap']}",
        f".lib {models}/cornerHBT.lib {c['hbt']}", f".lib {models}/cornerDIO.lib {c['dio']}",
        f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param vddl={c['vddl']}"])


def with_self_heating(text, on):
    """The cells with the npn13G2 thermal network on (every selft=0 taken out) or off (selft=0 on
    every npn13G2 instance)."""
    out = []
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        models = [w for w in words[1:] if "=" not in w]
        if words and words[0][0] in "xX" and models and models[-1].lower() == "npn13g2":
            line = re.sub(r"\s+selft=\d", "", line, flags=re.I)
            if not on:
                line += " selft=0"
        out.append(line)
    return "\n".join(out)


def run(folder, name, body, on):
    folder.mkdir(parents=True, exist_ok=True)
    cells = "\n".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in CELLS)
    cells = with_self_heating(cells, on)
    if cells.lower().count("npn13g2") < 20:
        raise Failed("the cells hold fewer than 20 npn13G2 instances")
    (folder / "cells.sp").write_text(cells + "\n")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failed("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / o}\n" for o in OSDI))
    (folder / f"{name}.sp").write_text(f"* selfheat: {name}\n{header(pdk)}\n.include cells.sp\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / f"{name}.log").write_text(done.stdout)
    bad = [line for line in done.stdout.split("\n")
           if re.search(r"^\s*error|timestep too small|aborted|no such vector|could not", line, re.I)]
    if done.returncode != 0 or bad:
        raise Failed(f"ngspice failed on {folder / name} (exit {done.returncode}): {bad[:2]}")
    return done.stdout


def ctle_ac(folder, on):
    """{boost: (gain at 1 MHz, gain at 8 GHz)} in dB, differential output over differential pad."""
    lines = ["vcc vcc 0 {vdd}", "vddl vddl 0 {vddl}", "iref vcc iref 100u", "xbias iref vbn vcc 0 bias",
             "vcm cm 0 {0.7*vdd}", "vsp sp cm dc 0 ac 0.5", "vsn sn cm dc 0 ac -0.5",
             "rsp sp pad_p 50", "rsn sn pad_n 50", "xterm pad_p pad_n in_p in_n vcm_t vcc 0 term",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "vmute mute 0 0",
             "xctle in_p in_n out_p out_n b0 b1 b2 mute vbn vcc vddl 0 ctle",
             "xlp out_p 0 cparasitic c=80f", "xln out_n 0 cparasitic c=80f", ".control"]
    for code in BOOSTS:
        lines += [f"alter vb{k} dc = {CORNER['vddl'] if code >> k & 1 else 0}" for k in range(3)]
        lines += ["ac lin 1 1e6 1e6", "let glo = db(v(out_p)-v(out_n))-db(v(pad_p)-v(pad_n))",
                  f"echo \"low {code} $&glo\"",
                  "ac lin 1 8e9 8e9", "let ghi = db(v(out_p)-v(out_n))-db(v(pad_p)-v(pad_n))",
                  f"echo \"high {code} $&ghi\""]
    lines.append(".endc")
    text = run(folder, "ctle_ac", "\n".join(lines), on)
    low = {int(c): float(v) for c, v in re.findall(rf"(?m)^low (\d) ({NUMBER})\s*$", text)}
    high = {int(c): float(v) for c, v in re.findall(rf"(?m)^high (\d) ({NUMBER})\s*$", text)}
    found = {code: (low[code], high[code]) for code in BOOSTS if code in low and code in high}
    if sorted(found) != list(BOOSTS):
        raise Failed(f"the CTLE run printed gains for {sorted(found)}, not every boost code")
    return found


def vernier_deck():
    start = 1.0e-9 + 40e-12
    bit = PERIOD + SLIP
    pts, level = ["0 -0.1"], -0.1
    for k in range(CYCLES + 20):
        edge = start + k * bit
        new = 0.1 if k % 2 == 0 else -0.1
        pts.append(f"{edge - 10e-12:.5e} {level} {edge + 10e-12:.5e} {new}")
        level = new
    pwl_p = " ".join(pts)
    words = pwl_p.split()
    neg = [w if k % 2 == 0 else f"{-float(w):g}" for k, w in enumerate(words)]
    stop = start + (CYCLES + 4) * bit
    body = ["vcc vcc 0 {vdd}", "vddl vddl 0 {vddl}", "iref vcc iref 100u", "xbias iref vbn vcc 0 bias",
            "vckcm ckcm 0 {vdd-0.1}", "vckp cks_p ckcm sin(0 0.075 8g 0 0 0)", "vckn cks_n ckcm sin(0 -0.075 8g 0 0 0)",
            "rckp cks_p ck_p 100", "rckn cks_n ck_n 100",
            "vdcm dcm 0 {vdd-0.15}", f"vdp ds_p dcm pwl({pwl_p})", f"vdn ds_n dcm pwl({' '.join(neg)})",
            "rdp ds_p d_p 100", "rdn ds_n d_n 100",
            "xl d_p d_n ck_p ck_n 0 0 0 0 0 0 q_p q_n vbn vcc vddl 0 latch",
            "xload q_p q_n ck_p ck_n l0_p l0_n l1_p l1_n vbn vcc 0 demux12 itail=3m",
            f".tran 2p {stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
            "wrdata vernier.txt v(ck_p) v(ck_n) v(q_p) v(q_n)", ".endc"]
    return "\n".join(body), start, bit


def rising_crossings(t, v, after):
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    times = t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k])
    return times[times > after]


def sampling_delay(t, clock, q, start, bit):
    """Clock-to-sampling delay (s) of a latch fed alternating data with bits of `bit` seconds from
    `start`, read from its output: where a data edge passes the sampling instant the latch repeats
    a decision; the delay is that cycle's data edge less its clock edge, less half a slip."""
    edges = rising_crossings(t, clock, start + 0.2e-9)
    edges = edges[edges < t[-1] - PERIOD]
    if len(edges) < 10:
        raise Failed("fewer than ten clock edges in the vernier run")
    reads = np.interp(edges + 0.8 * PERIOD, t, q) > 0
    repeats = [k for k in range(1, len(reads)) if reads[k] == reads[k - 1]]
    if not repeats:
        raise Failed("the vernier shows no repeated decision: the data edge never passed the sampling instant")
    slide = bit - PERIOD
    width = int(round(CLUSTER / slide))
    first = [k for k in repeats if k - repeats[0] <= width]
    rest = [k for k in repeats if k - repeats[0] > width]
    if any(abs(k - repeats[0] - PERIOD / slide) > 2 * width for k in rest):
        raise Failed(f"the vernier repeats at cycles {repeats}: not one crossing a period")
    k = int(round(float(np.median(first))))
    data_edges = start + np.arange(1, int((t[-1] - start) / bit) + 1) * bit
    nearest = data_edges[np.argmin(np.abs(data_edges - edges[k]))]
    return float(nearest - edges[k] - slide / 2)


def latch_delay(folder, on):
    body, start, bit = vernier_deck()
    run(folder, "vernier", body, on)
    names, data = read_wrdata(folder / "vernier.txt")
    t = data[:, 0]
    clock = column(names, data, "v(ck_p)") - column(names, data, "v(ck_n)")
    q = column(names, data, "v(q_p)") - column(names, data, "v(q_n)")
    return sampling_delay(t, clock, q, start, bit)


def main():
    out = ROOT / "build" / "selfheat"
    try:
        results = {}
        for on in (False, True):
            tag = "on" if on else "off"
            results[tag] = (ctle_ac(out / f"ctle_{tag}", on), latch_delay(out / f"vernier_{tag}", on))
    except Failed as error:
        print(f"selfheat: {error}", file=sys.stderr)
        return 1
    (ac_off, tcs_off), (ac_on, tcs_on) = results["off"], results["on"]
    print("# slow_hot, schematic; self-heating off (selft=0) and on (the kit's default)")
    worst = 0.0
    for code in BOOSTS:
        peak_off = ac_off[code][1] - ac_off[code][0]
        peak_on = ac_on[code][1] - ac_on[code][0]
        worst = max(worst, abs(peak_on - peak_off))
        print(f"ctle_boost{code}_db = off dc {ac_off[code][0]:.2f} peak {peak_off:.2f}, "
              f"on dc {ac_on[code][0]:.2f} peak {peak_on:.2f}, peak moved {peak_on - peak_off:+.2f}")
    print(f"ctle_peak_moved_max_db = {worst:.3f}")
    print(f"ctle_dc_moved_max_db = {max(abs(ac_on[c][0] - ac_off[c][0]) for c in BOOSTS):.3f}")
    print(f"latch_tcs_off_ps = {tcs_off * 1e12:.2f}")
    print(f"latch_tcs_on_ps = {tcs_on * 1e12:.2f}")
    print(f"latch_tcs_moved_ps = {(tcs_on - tcs_off) * 1e12:+.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
