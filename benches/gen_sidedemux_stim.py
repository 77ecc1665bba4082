"""Stimulus of the sidedemux bench: bench clocks, latch-output streams and rst, as ngspice PWL sources.

Run `python3 benches/gen_sidedemux_stim.py` to write benches/sidedemux_stim.inc. The post script
imports this module for the same edge times and bits, so the two can never disagree.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from meas.prbs import prbs7  # noqa: E402

PS = 1e-12
NS = 1e-9
T_CK = 125 * PS              # 8 GHz half-rate clock period (2 UI)
T_CK0 = 40 * PS              # first rising edge of ck_d
EDGE_SKEW = 31.25 * PS       # ck_e = ck_d + half a UI
CODE = 125 * PS / 64         # one interpolator code, 1.953 ps
T_CQ = 20 * PS               # latch clock-to-q: each stream changes this long after its clock edge
T_EDGE = 25 * PS             # 0-100 % ramp of every clock and data edge
SWING = 0.175                # single-ended swing of the bench clocks below vcc (350 mVppd)
DATA_SWING = 0.160           # single-ended swing of a latch output (the latch's 1 mA in ~160 ohm)
T_END = 9.4 * NS             # transient length: six 1 GHz periods compared (144 bits) after the presets
N_CK = int(T_END / T_CK) + 2 # clock periods generated

# The chip reset pin rst_n (low holds every divider's preset): low from power-up, released through
# the pad's resistance as the deck writes it, at RST_PIN (50 % of a PIN_EDGE ramp) plus an offset
# that the deck takes from its supply (a pin phase of each corner's own, asynchronous to ck_d) and,
# in the reset sweep, PIN_STEP x its step number. The retimers release the data dividers on ck_d,
# and the margin divider two ck_m periods after that, within ~1 ns of the pin: from T_RUNNING on,
# every divider runs.
RST_PIN = 0.175 * NS          # one ck_d period earlier than 0.3 ns: offset 0 holds six margin bits at slow_hot too
PIN_EDGE = 100 * PS
PIN_STEPS = 8                 # the reset sweep's positions across one ck_d period
PIN_STEP = T_CK / PIN_STEPS
T_RUNNING = RST_PIN + 1.2 * NS

# Margin offset in codes against time: offset 0 while the dividers are preset and released, then
# -32 codes, then +32 codes (walked as a ramp, standing for the logic stepping the code; the ramp
# moves ck_m by up to 20 ps a period, far faster than the logic's one code a word clock).
OFFSET_WALK = 2.9 * NS       # offset 0 until here
OFFSET_SCHEDULE = [(0.0, 0), (OFFSET_WALK, 0), (3.3 * NS, -32), (4.7 * NS, -32), (5.5 * NS, 32), (T_END + 1 * NS, 32)]

SEED_DATA, SEED_EDGE, SEED_MARGIN = 0x7F, 0x35, 0x5A


def offset_codes(t):
    """The margin offset (codes, may be fractional on a ramp) at time t."""
    points = OFFSET_SCHEDULE
    if t <= points[0][0]:
        return float(points[0][1])
    for (t0, c0), (t1, c1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return c0 + (c1 - c0) * (t - t0) / (t1 - t0)
    return float(points[-1][1])


def offset_class(t):
    """'m32', '0' or 'p32' where the offset holds one of those values at t, else 'ramp'."""
    value = offset_codes(t)
    for name, code in (("m32", -32), ("0", 0), ("p32", 32)):
        if abs(value - code) < 1e-9:
            return name
    return "ramp"


def ck_d_rising():
    """Rising-edge times of ck_d."""
    return [T_CK0 + k * T_CK for k in range(N_CK)]


def ck_e_rising():
    return [t + EDGE_SKEW for t in ck_d_rising()]


def ck_m_rising():
    """Rising edges of ck_m: ck_d's edge moved by the offset in force at that edge."""
    return [t + offset_codes(t) * CODE for t in ck_d_rising()]


def streams():
    """The bits each latch puts out, one per clock period, and the times its output changes.

    Data samples d (PRBS-7) alternate D0 (ck_d rising) and D1 (ck_d falling); edge samples e
    alternate E0 (ck_e rising) and E1 (ck_e falling); the margin latch M gives one bit per ck_m
    rising edge. Index k of every stream belongs to clock period k.
    """
    d = prbs7(2 * N_CK, SEED_DATA)
    e = prbs7(2 * N_CK, SEED_EDGE)
    m = prbs7(N_CK, SEED_MARGIN)
    half = T_CK / 2
    return {
        "d0": (d[0::2], [t + T_CQ for t in ck_d_rising()]),
        "d1": (d[1::2], [t + half + T_CQ for t in ck_d_rising()]),
        "e0": (e[0::2], [t + T_CQ for t in ck_e_rising()]),
        "e1": (e[1::2], [t + half + T_CQ for t in ck_e_rising()]),
        "m": (m, [t + T_CQ for t in ck_m_rising()]),
    }


def _pwl(levels, times, start):
    """PWL points: `start` until the first change; level i is reached T_EDGE/2 after times[i]."""
    points, level = [(0.0, start)], start
    for value, t in zip(levels, times):
        if value != level:
            points += [(t - T_EDGE / 2, level), (t + T_EDGE / 2, value)]
            level = value
    return " ".join(f"{t / PS:.3f}p {v:.4f}" for t, v in points)


def clock_pwl(rising):
    """Differential clock (p, n) relative to vcc: high 0, low -SWING, rising edges at `rising`."""
    times, levels = [], []
    for k, t in enumerate(rising):
        nxt = rising[k + 1] if k + 1 < len(rising) else t + T_CK
        times += [t, (t + nxt) / 2]
        levels += [1, 0]
    p = _pwl([0.0 if b else -SWING for b in levels], times, -SWING)
    n = _pwl([-SWING if b else 0.0 for b in levels], times, 0.0)
    return p, n


def data_pwl(bits, times):
    """Differential data (p, n) relative to vcc."""
    p = _pwl([0.0 if b else -DATA_SWING for b in bits], times, -DATA_SWING)
    n = _pwl([-DATA_SWING if b else 0.0 for b in bits], times, 0.0)
    return p, n


def text():
    lines = ["* GENERATED by benches/gen_sidedemux_stim.py: do not edit; run that script to remake it.",
             "* Bench sources of the sidedemux bench (CML relative to vcc); the deck writes its reset pin."]
    for name, rising in (("ckd", ck_d_rising()), ("cke", ck_e_rising()), ("ckm", ck_m_rising())):
        p, n = clock_pwl(rising)
        lines += [f"v{name}_p s{name}_p vcc pwl({p})", f"v{name}_n s{name}_n vcc pwl({n})"]
    for name, (bits, times) in streams().items():
        p, n = data_pwl(bits, times)
        lines += [f"v{name}_p s{name}_p vcc pwl({p})", f"v{name}_n s{name}_n vcc pwl({n})"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sidedemux_stim.inc")
    with open(target, "w") as stream:
        stream.write(text())
