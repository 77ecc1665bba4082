"""Stimulus of the sidedemux bench: bench clocks, latch-output streams and rst, as ngspice PWL sources.

Run `python3 benches/gen_sidedemux_stim.py` to write benches/sidedemux_stim.inc. The post script
imports this module for the same edge times and bits, so the two can never disagree.

The file also carries the starting point of the bench's pseudo-transient operating point: an .ic
for every net of the deck, the cells' inner nets included (found by walking the deck's instances
through the subcircuits of analog/bias.sp, analog/demux12.sp and analog/div2.sp). Every net starts
0.1 V under vcc, where no junction is forward biased and every tail only has to pull its nodes
down; the bias line starts at the diode's voltage (its ~1.1 kohm into ~30 pF of tail gates would
take ~0.2 us to charge), the CMOS nets of the preset at their levels with rst high. Nets that a
voltage source sets are left out.

Every source is a bench source: CML ones are written relative to the vcc node and stand behind a
real source impedance in the deck; rst is a CMOS level from 0 to the deck's vddl.
"""

import os
import re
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
T_END = 12.3 * NS            # transient length
N_CK = int(T_END / T_CK) + 2 # clock periods generated

# rst (high presets the dividers): held from power-up, released at RST_START; the twin dividers
# have their own rst, released one clock period later, so that they start in the opposite phase;
# then one common pulse presets all of them, released at RST_FALL.
RST_START = 0.25 * NS
RST_TWIN_SHIFT = 125 * PS    # a whole clock period: always the other phase
RST_RISE = 1.25 * NS
RST_FALL = 1.65 * NS
RST_EDGE = 50 * PS

# Margin offset in codes against time: offset 0 while the dividers are preset and released, then
# -32 codes, then +32 codes (walked as a ramp, standing for the logic stepping the code).
OFFSET_SCHEDULE = [(0.0, 0), (3.8 * NS, 0), (4.2 * NS, -32), (6.2 * NS, -32), (7.2 * NS, 32), (T_END + 1 * NS, 32)]

SEED_DATA, SEED_EDGE, SEED_MARGIN = 0x7F, 0x35, 0x5A

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
DECK = os.path.join(HERE, "sidedemux.sp")
CELL_FILES = [os.path.join(ROOT, "analog", name + ".sp") for name in ("bias", "demux12", "div2")]
VBN_START = 0.44                 # the bias diode's gate at 100 uA (0.44 V at tt)
IC_BY_NAME = {"vbn": "0.44", "iref": "0.44", "rst": "{vddl}", "rst2": "{vddl}",
              "rst_b": "0", "rst_d": "{vddl}"}   # by the net's last name; every other net {vdd-0.1}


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


def rst_pwl(start):
    """rst PWL points (CMOS, 0 to the deck's vddl parameter): high from power-up to `start`, then the
    common preset pulse from RST_RISE to RST_FALL."""
    h = RST_EDGE / 2
    points = [(0.0, "{vddl}"), (start - h, "{vddl}"), (start + h, "0"), (RST_RISE - h, "0"),
              (RST_RISE + h, "{vddl}"), (RST_FALL - h, "{vddl}"), (RST_FALL + h, "0")]
    return " ".join(f"{t / PS:.3f}p {v}" for t, v in points)


def _logical_lines(path):
    """The deck's lines with continuations joined and comments, .control blocks and blank lines dropped."""
    lines, control = [], False
    with open(path) as stream:
        for raw in stream:
            line = raw.split(";")[0].rstrip()
            low = line.strip().lower()
            if low.startswith(".control"):
                control = True
            if control:
                if low.startswith(".endc"):
                    control = False
                continue
            if not low or low.startswith("*"):
                continue
            if low.startswith("+") and lines:
                lines[-1] += " " + line.strip()[1:]
            else:
                lines.append(line.strip())
    return lines


def _parse(paths):
    """(subckts, top): subckts maps a name to (ports, element lines); top holds the lines outside them."""
    subckts, top, current = {}, [], None
    for path in paths:
        for line in _logical_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = (words[1].lower(), ports, [])
            elif key == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
            else:
                top.append(line)
    return subckts, top


def _element_nets(line, subckts):
    """(nets, subckt name or None) of one element line; a device of the kit is a leaf."""
    words = re.sub(r"\{[^}]*\}", "{}", line).split()   # a brace expression is one word
    kind = words[0][0].lower()
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        return [w.lower() for w in plain[:-1]], plain[-1].lower()
    if kind in "rcvilb":
        return [w.lower() for w in words[1:3]], None
    return [], None


def deck_nets(sources):
    """Every net of the deck with those that a voltage source sets: (nets, source nets). `sources`
    are the stimulus lines that the deck includes."""
    subckts, top = _parse(CELL_FILES + [DECK])
    top = top + list(sources)
    nets, sourced = [], set()

    def walk(lines, mapping, prefix):
        for line in lines:
            if line.startswith("."):
                continue
            found, sub = _element_nets(line, subckts)
            actual = [mapping.get(n, prefix + n) for n in found]
            if line[0].lower() == "v":
                sourced.update(actual)
            nets.extend(actual)
            if sub in subckts:
                ports, body = subckts[sub]
                if len(ports) != len(actual):
                    raise ValueError(f"{line.split()[0]}: {len(actual)} nets for the {len(ports)} ports of {sub}")
                name = prefix + line.split()[0].lower() + "."
                walk(body, {**dict(zip(ports, actual)), "gnd": "0"}, name)

    walk(top, {"0": "0", "gnd": "0"}, "")
    seen, ordered = set(), []
    for net in nets:
        if net not in seen:
            seen.add(net)
            ordered.append(net)
    return ordered, sourced


def ic_lines(sources):
    """.ic lines: the pseudo-transient's starting point (see the module's text)."""
    nets, sourced = deck_nets(sources)
    lines = []
    for net in nets:
        if net == "0" or net in sourced:
            continue
        value = IC_BY_NAME.get(net.split(".")[-1], "{vdd-0.1}")
        lines.append(f".ic v({net})={value}")
    if not any("xdd.xm.pp" in line for line in lines) or not any("v(vbn)" in line for line in lines):
        raise ValueError("the deck's nets were not found: is benches/sidedemux.sp the bench?")
    return lines


def text():
    lines = ["* GENERATED by benches/gen_sidedemux_stim.py: do not edit; run that script to remake it.",
             "* Bench sources of the sidedemux bench (CML relative to vcc; rst from 0 to vddl)."]
    for name, rising in (("ckd", ck_d_rising()), ("cke", ck_e_rising()), ("ckm", ck_m_rising())):
        p, n = clock_pwl(rising)
        lines += [f"v{name}_p s{name}_p vcc pwl({p})", f"v{name}_n s{name}_n vcc pwl({n})"]
    for name, (bits, times) in streams().items():
        p, n = data_pwl(bits, times)
        lines += [f"v{name}_p s{name}_p vcc pwl({p})", f"v{name}_n s{name}_n vcc pwl({n})"]
    lines.append(f"vrst srst 0 pwl({rst_pwl(RST_START)})")
    lines.append(f"vrst2 srst2 0 pwl({rst_pwl(RST_START + RST_TWIN_SHIFT)})")
    sources = lines[2:]
    lines.append("* Starting point of the pseudo-transient operating point (see the generator's text).")
    lines += ic_lines(sources)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sidedemux_stim.inc")
    with open(target, "w") as stream:
        stream.write(text())
