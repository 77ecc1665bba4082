"""Plot of the CTLE's small-signal gain at each boost code: doc/ctle_ac.png.

Runs one ngspice AC deck (typical corner, schematic): bias from the bias cell with a 100 uA
reference, a 50 ohm per side source into the term cell, the CTLE, and as its load the lane's
fan-out wire, the four latches (clock held so their masters track) and mpre with the margin latch
behind it. The gain is (out_p - out_n) / (in_p - in_n) at the CTLE's own pins, for boost codes 0..7.
Every npn13G2 instance runs with selft=0 (self-heating off), as in the lane bench.

    python3 benches/plot_ctle.py [--out doc/ctle_ac.png]

A failed or incomplete simulation ends the script with a non-zero exit and a message.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "plot_ctle"
CODES = range(8)
FATAL = re.compile(r"^\s*(error\b|error:|fatal)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|unknown subckt|too (few|many) parameters", re.I | re.M)


def selft_off(text):
    """The cell text with selft=0 on every npn13G2 instance."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and "npn13G2" in words and "selft=" not in line:
            line += " selft=0"
        out.append(line)
    return "\n".join(out) + "\n"


def deck(pdk):
    m = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    cells = "".join(selft_off((ROOT / "analog" / f"{c}.sp").read_text())
                    for c in ("bias", "term", "ctle", "latch", "mpre"))
    lines = [
        "* CTLE small-signal gain at each boost code (benches/plot_ctle.py)",
        f".lib {m}/cornerMOSlv.lib mos_tt", f".lib {m}/cornerMOShv.lib mos_tt",
        f".lib {m}/cornerHBT.lib hbt_typ", f".lib {m}/cornerRES.lib res_typ",
        f".lib {m}/cornerCAP.lib cap_typ", f".lib {m}/cornerDIO.lib dio_tt",
        ".param vdd=2.5 vddl=1.2", ".temp 25",
        cells,
        "vcc vcc 0 {vdd}",
        "vddl vddls 0 {vddl}", "rvddl vddls vddl 1",
        "iref vcc iref 100u", "xbias iref vbn vcc 0 bias",
        # 50 ohm per side, AC coupled, as the channel's far end
        "vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac -0.5",
        "rsp sp ap 50", "rsn sn an 50", "cp ap pad_p 100n", "cn an pad_n 100n",
        "xterm pad_p pad_n in_p in_n vcm vcc 0 term",
        "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "vmute mute 0 0",
        "xctle in_p in_n out_p out_n b0 b1 b2 mute vbn vcc vddl 0 ctle",
        # the lane's fan-out wire and the five inputs behind it
        "xwp out_p 0 cparasitic c=20f", "xwn out_n 0 cparasitic c=20f",
        "vckl ckl 0 {vdd-0.3}", "vckh ckh 0 {vdd-0.1}",
        "xd0 out_p out_n ckl ckh 0 0 0 0 0 0 q0p q0n vbn vcc vddl 0 latch",
        "xd1 out_p out_n ckl ckh 0 0 0 0 0 0 q1p q1n vbn vcc vddl 0 latch",
        "xe0 out_p out_n ckl ckh 0 0 0 0 0 0 q2p q2n vbn vcc vddl 0 latch",
        "xe1 out_p out_n ckl ckh 0 0 0 0 0 0 q3p q3n vbn vcc vddl 0 latch",
        "xmp out_p out_n 0 0 0 0 0 0 0 mp_p mp_n vbn vcc vddl 0 mpre",
        "xm mp_p mp_n ckl ckh 0 0 0 0 0 0 q4p q4n vbn vcc vddl 0 latch",
        ".control",
    ]
    for code in CODES:
        lines += [f"alter vb{k} dc = {1.2 * ((code >> k) & 1)}" for k in range(3)]
        lines += ["ac dec 40 1e8 4e10",
                  "let h = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))",
                  "let hdb = db(h)",
                  f"wrdata code{code}.txt hdb"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    RUN.mkdir(parents=True, exist_ok=True)
    for f in RUN.glob("code*.txt"):
        f.unlink()
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (RUN / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                    f"osdi {osdi}/psp103.osdi\nosdi {osdi}/r3_cmc.osdi\nosdi {osdi}/mosvar.osdi\n")
    (RUN / "ctle_ac.sp").write_text(deck(pdk))
    try:
        r = subprocess.run(["ngspice", "-b", "ctle_ac.sp"], cwd=RUN, capture_output=True, text=True)
    except FileNotFoundError:
        sys.exit("ngspice is not on PATH")
    (RUN / "ctle_ac.log").write_text(r.stdout + r.stderr)
    bad = FATAL.search(r.stdout + r.stderr)
    if r.returncode != 0 or bad:
        sys.exit(f"ngspice failed ({bad.group(0).strip() if bad else 'exit ' + str(r.returncode)}); see {RUN / 'ctle_ac.log'}")
    return {code: read(RUN / f"code{code}.txt") for code in CODES}


def read(path):
    """(frequency, gain dB) from an ngspice wrdata file of one real vector; fails on anything else."""
    if not path.exists():
        sys.exit(f"missing simulation output {path}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        sys.exit(f"unreadable simulation output {path}: {e}")
    if d.shape[0] < 100 or d.shape[1] != 2 or not np.all(np.isfinite(d)):
        sys.exit(f"unexpected simulation output {path}: shape {d.shape}")
    return d[:, 0], d[:, 1]


def plot(curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code, (f, g) in curves.items():
        ax.semilogx(f / 1e9, g, label=f"boost {code}")
    ax.axvline(8, color="grey", lw=0.8, ls="--")
    ax.text(8.3, ax.get_ylim()[0] + 1, "8 GHz", color="grey", fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("CTLE gain at its pins, tt, schematic (ngspice AC)", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper left")
    fig.text(0.01, 0.01, "benches/plot_ctle.py; input: term; load: lane fan-out, 4 latches, mpre + latch; "
             "npn13G2 selft=0", fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, metadata={"Description": "Generated by benches/plot_ctle.py"})


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "doc" / "ctle_ac.png"))
    a = ap.parse_args()
    plot(run(), a.out)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
