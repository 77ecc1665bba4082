"""Post script of the sidedemux bench: bit errors through the edge and margin demultiplexers.

Reads $SIGNOFF_DIR/sidedemux.txt (ngspice wrdata) and the bench's stimulus
(benches/gen_sidedemux_stim.py) and prints:

  errors = N   bits compared wrongly, plus every bit of an edge tree whose bits do not pair with
               the data samples, plus every divider sample that disagrees after rst (see below)
  bits = N     bits compared at the 1 Gb/s outputs after settling

and, for the record, the same split by tree and margin offset, the pairing and preset checks, each
tree's thinnest retiming margins (below), and
the current each cell draws from vcc (idemux_4g_ma, idemux_2g_ma, idemux_1g_ma for demux12 at
itail 3, 1.5, 0.75 mA; idiv_8g_ma, idiv_4g_ma, idiv_2g_ma for div2 at 3, 1.5, 0.75 mA), the
time-weighted mean of the bench's ammeter currents over CURRENT_SPAN, divided by the number of
cells behind each ammeter.

How it reads the run:
- 1 Gb/s outputs (differential CML) are sampled once a bit, SAMPLE_DELAY after each falling
  crossing of the 1 GHz clock (the third level changes after its rising crossing, so this is the
  middle of the bit), decided at 0, put back into one stream in the order of the tree's wiring
  (output j carries index base + REVERSED[j]), and aligned with the stream that the tree was
  given over the bases a latency of LATENCY_1G allows. One base holds for the whole run and all
  eight outputs, so a bit map that moves with the margin offset counts as errors.
- Pairing: the first-level outputs of the E0 and E1 trees and of the D0 and D1 reference stages
  are sampled where the second level samples them (every crossing of the 2 GHz clock) and
  aligned the same way. The edge sample with clock index k must sit where the data sample with
  index k sits; if not, all of that edge tree's bits count as errors.
- Preset: the chip reset pin rst_n holds every divider until the deck releases it; the retimers
  let the data dividers go on ck_d and the margin divider two ck_m periods later. From
  T_PRESET_CHECK on, at offset 0, the margin divider must run in the phase of the data divider
  (both outputs); each 8 GHz sample where they disagree counts as an error. Printed for the
  record: pin_phase_ps, the pin's release (v(rst_n) at half vddl) after the last rising edge of
  the ck_d source before it, and release_phase_ps, the data chain's preset line (v(pre_d), half
  way between its levels before and after) after the last rising edge of ck_d before it.
- Retiming margins, each tree (te0, te1, tm) over the window of the pairing check: at its first
  level, the time from each change of the tree's 8 Gb/s input (the stimulus's edge times) to the
  nearest crossing of its 4 GHz clock (ce0, ce1, mm); at its second level, from each change of its
  two first-level outputs (their zero crossings) to the nearest crossing of the 2 GHz clock (c2).
  Both are read at the ports, so they leave out the latches' own clock delay. Printed as
  retime_l1_ps_TREE, retime_l2_ps_TREE and their smaller, retime_margin_ps_TREE; a level with fewer
  than MIN_CHANGES changes in the window exits 1.
Any missing or unreadable input, or a run too short to compare the bits named here, exits 1.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, ".."))

import gen_sidedemux_stim as stim  # noqa: E402
from meas.bits import align, decide, sample  # noqa: E402
from meas.wave import column, read_wrdata  # noqa: E402

NS, PS = 1e-9, 1e-12
SAMPLE_DELAY = 20 * PS         # after a falling crossing of the 1 GHz clock: mid-bit of the outputs
T_COMPARE = stim.T_RUNNING + 1.85 * NS   # 1 Gb/s outputs are compared from here: the trees refilled after rst
LATENCY_1G = (0.5 * NS, 2.5 * NS)   # clock edge of the stream bit on output 0 to its sampling instant
REVERSED = [0, 4, 2, 6, 1, 5, 3, 7]  # output j of a tree carries stream index base + REVERSED[j] (tree wiring)
LATENCY_4G = (0.0, 1.0 * NS)   # stream bit's clock edge to its first-level sampling instant: a bit
                                # is read 0.1..0.35 ns after its edge (0.099 ns at fast_cold), the next one 250 ps earlier
T_PRESET_CHECK = (stim.T_RUNNING + 0.6 * NS, stim.OFFSET_WALK)  # every divider runs, offset still 0
TWIN_PHASE = 45 * PS           # after a ck_d rising edge: between the slave's and the master's transitions
MIN_MARGIN_BITS = 6            # bits needed at each held margin offset (-32, 0, +32)

CURRENT_SPAN = (stim.T_RUNNING + 0.6 * NS, stim.T_END - 0.1 * NS)   # every divider runs
CURRENTS = [("idemux_4g_ma", "i_d4", 1), ("idemux_2g_ma", "i_t2", 2), ("idemux_1g_ma", "i_t3", 4),
            ("idiv_8g_ma", "i_v8", 1), ("idiv_4g_ma", "i_v4", 1), ("idiv_2g_ma", "i_v2", 1)]

TREES = {"te0": "e0", "te1": "e1", "tm": "m"}
PAIRS = [("e0a", "e0", "d0a", "d0"), ("e0b", "e0", "d0b", "d0"),
         ("e1a", "e1", "d1a", "d1"), ("e1b", "e1", "d1b", "d1")]
PRESET_PAIRS = [("mm", "dm"), ("ms", "ds")]   # margin divider against data divider
# Retiming: each tree's input stream and first-level clock, and its first-level outputs (read by c2).
RETIME = {"te0": ("e0", "ce0", ("e0a", "e0b")), "te1": ("e1", "ce1", ("e1a", "e1b")), "tm": ("m", "mm", ("ma", "mb"))}
MIN_CHANGES = 8                # changes of a level's input needed in the window to read its margin


class BadRun(Exception):
    """The run cannot be judged."""


def crossings(t, v, rising):
    """Times where v crosses 0 upwards (rising=True) or downwards, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > 0
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (0 - v0) / (v1 - v0)


def align_stream(received, times, bits, edges, stride, latency):
    """Align `received` (read at `times`, one every `stride` stream bits) with a stream.

    bits[k] is the stream bit of clock edge edges[k]. Candidates are the indices k0 of the first
    received bit for which times[0] - edges[k0] lies inside `latency`. Returns (k0, errors,
    compared); raises BadRun when no candidate compares half of the received bits.
    """
    best = None
    for phase in range(stride):
        sent = bits[phase::stride]
        lags = [lag for lag in range(len(sent))
                if 0 <= phase + stride * lag < len(edges)
                and latency[0] <= times[0] - edges[phase + stride * lag] <= latency[1]]
        if not lags:
            continue
        try:
            lag, errors, compared = align(received, sent, lags)
        except ValueError:
            continue
        k0 = phase + stride * lag
        if best is None or errors < best[1] or (errors == best[1] and k0 < best[0]):
            best = (k0, errors, compared)
    if best is None:
        raise BadRun("no stream index within the allowed latency compares half of the received bits")
    return best


def mean_current_ma(t, i, span):
    """Time-weighted mean of the current i(t) (A) over span = (lo, hi) seconds, in mA (trapezoids on
    the simulator's own time points, the ends interpolated). A span outside the waveform raises BadRun."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    lo, hi = span
    if not t[0] <= lo < hi <= t[-1]:
        raise BadRun(f"the current span {lo / NS:.2f}..{hi / NS:.2f} ns lies outside the run {t[0] / NS:.2f}..{t[-1] / NS:.2f} ns")
    inside = (t > lo) & (t < hi)
    tt = np.concatenate([[lo], t[inside], [hi]])
    ii = np.concatenate([[np.interp(lo, t, i)], i[inside], [np.interp(hi, t, i)]])
    return float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2 / (hi - lo) * 1e3)


def thinnest_margin(changes, clock, lo, hi):
    """Smallest time (s) from a change in [lo, hi] to the nearest clock crossing (crossings taken
    from the whole run, so that a change near the window's ends still sees both neighbours)."""
    changes = window(changes, lo, hi)
    clock = np.sort(np.asarray(clock, float))
    if len(changes) < MIN_CHANGES:
        raise BadRun(f"only {len(changes)} input changes in {lo / NS:.2f}..{hi / NS:.2f} ns to read a retiming margin")
    if len(clock) < 2:
        raise BadRun("fewer than two clock crossings to read a retiming margin")
    at = np.searchsorted(clock, changes)
    before = clock[np.clip(at - 1, 0, len(clock) - 1)]
    after = clock[np.clip(at, 0, len(clock) - 1)]
    return float(np.min(np.minimum(np.abs(changes - before), np.abs(after - changes))))


def window(times, lo, hi):
    times = np.asarray(times)
    return times[(times >= lo) & (times <= hi)]


def release_times(t, pin, line, vddl):
    """(the pin's release, the preset line's fall): the first rising crossing of the pin at half
    vddl, and the first falling crossing of the line after it, half way between the line's level
    before the pin's release and its level at the end of the run. BadRun if either is missing or
    the line does not fall by 0.2 V."""
    t, pin, line = np.asarray(t, float), np.asarray(pin, float), np.asarray(line, float)
    up = crossings(t, pin - vddl / 2, rising=True)
    if not len(up):
        raise BadRun("the reset pin is never released")
    high = float(np.interp(up[0], t, line))
    low = float(line[-1])
    if high - low < 0.2:
        raise BadRun(f"the preset line moves {high - low:.3f} V after the pin's release: no release")
    down = [x for x in crossings(t, line - (high + low) / 2, rising=False) if x > up[0]]
    if not down:
        raise BadRun("the preset line does not fall after the pin's release")
    return float(up[0]), float(down[0])


def phase_after(instant, rising):
    """Time from the last of the rising edges at or before `instant` to it; BadRun if none."""
    before = [r for r in rising if r <= instant]
    if not before:
        raise BadRun("no clock edge before the instant")
    return instant - before[-1]


def judge(path):
    """All figures of one run, as an ordered dict of name -> number (counts are ints, currents mA).
    Raises BadRun or ValueError."""
    names, data = read_wrdata(path)
    t = data[:, 0]
    col = lambda name: column(names, data, name)  # noqa: E731
    vddl = float(np.mean(col("v(vddl)")))
    if not 1.0 < vddl < 1.4:
        raise BadRun(f"vddl reads {vddl:.3f} V: not a run of this bench")
    if t[-1] < stim.T_END - 0.1 * NS:
        raise BadRun(f"the run ends at {t[-1] / NS:.2f} ns, before {stim.T_END / NS:.2f} ns")
    streams = stim.streams()
    figures = {}

    # ---- 1 Gb/s outputs
    c1 = col("c1")
    reads = window(crossings(t, c1, rising=False) + SAMPLE_DELAY, T_COMPARE, t[-1] - 0.1 * NS)
    if len(reads) < 6:
        raise BadRun(f"only {len(reads)} 1 GHz clock periods to compare after {T_COMPARE / NS:.1f} ns")
    total_errors = total_bits = 0
    tree_bits = {}
    margin = {name: [0, 0] for name in ("m32", "0", "p32", "ramp")}
    for tree, stream in TREES.items():
        bits, edges = streams[stream]
        outputs = [decide(sample(t, col(f"{tree}o{j}"), reads)) for j in range(8)]
        # one stream at 8 Gb/s again, in the order the tree's wiring puts the bits on its outputs
        received = [0] * (8 * len(reads))
        for j, got in enumerate(outputs):
            for n, bit in enumerate(got):
                received[8 * n + REVERSED[j]] = bit
        base, errors_tree, bits_tree = align_stream(received, reads, bits, edges, 1, LATENCY_1G)
        if stream == "m":
            for i, bit in enumerate(received):
                k = base + i
                if k < len(bits):
                    cls = stim.offset_class(edges[k] - stim.T_CQ)
                    margin[cls][0] += int(bit != bits[k])
                    margin[cls][1] += 1
        figures[f"errors_{tree}"] = errors_tree
        figures[f"bits_{tree}"] = bits_tree
        tree_bits[tree] = bits_tree
        total_errors += errors_tree
        total_bits += bits_tree
    for cls in ("m32", "0", "p32"):
        if margin[cls][1] < MIN_MARGIN_BITS:
            raise BadRun(f"only {margin[cls][1]} margin bits at offset {cls}: fewer than {MIN_MARGIN_BITS}")
        figures[f"errors_margin_{cls}"] = margin[cls][0]
        figures[f"bits_margin_{cls}"] = margin[cls][1]

    # ---- pairing of edge samples with data samples at the first level
    c2 = col("c2")
    reads2 = window(np.sort(np.concatenate([crossings(t, c2, True), crossings(t, c2, False)])),
                    stim.T_RUNNING + 1.0 * NS, t[-1] - 0.1 * NS)
    if len(reads2) < 16:
        raise BadRun(f"only {len(reads2)} 2 GHz clock crossings after the release")
    mismatches, mispaired = 0, set()
    for edge_col, edge_stream, data_col, data_stream in PAIRS:
        found = []
        for name, stream in ((edge_col, edge_stream), (data_col, data_stream)):
            bits, edges = streams[stream]
            got = decide(sample(t, col(name), reads2))
            found.append(align_stream(got, reads2, bits, edges, 2, LATENCY_4G))
        (k_edge, err_edge, _), (k_data, err_data, _) = found
        if k_edge != k_data or err_edge or err_data:
            mismatches += 1
            mispaired.add("te0" if edge_stream == "e0" else "te1")
    total_errors += sum(tree_bits[tree] for tree in mispaired)
    figures["edge_pairing_mismatches"] = mismatches

    # ---- retiming margins of each tree's first and second level
    both = lambda v: np.concatenate([crossings(t, v, True), crossings(t, v, False)])  # noqa: E731
    lo, hi = stim.T_RUNNING + 1.0 * NS, t[-1] - 0.1 * NS
    c2_cross = both(c2)
    for tree, (stream, clock, outs) in RETIME.items():
        first = thinnest_margin(streams[stream][1], both(col(clock)), lo, hi)
        second = thinnest_margin(np.concatenate([both(col(name)) for name in outs]), c2_cross, lo, hi)
        figures[f"retime_l1_ps_{tree}"] = round(first / PS, 2)
        figures[f"retime_l2_ps_{tree}"] = round(second / PS, 2)
        figures[f"retime_margin_ps_{tree}"] = round(min(first, second) / PS, 2)

    # ---- preset: the margin divider against the data divider
    def disagreements(pairs, span):
        reads8 = window(np.array(stim.ck_d_rising()) + TWIN_PHASE, *span)
        if len(reads8) < 4:
            raise BadRun(f"only {len(reads8)} clock periods in {span[0] / NS:.2f}..{span[1] / NS:.2f} ns")
        counts = []
        for a, b in pairs:
            sa = np.sign(sample(t, col(a), reads8))
            sb = np.sign(sample(t, col(b), reads8))
            counts.append(int(np.sum(sa != sb)))
        return counts, len(reads8)

    after, _ = disagreements(PRESET_PAIRS, T_PRESET_CHECK)
    figures["preset_mismatches"] = sum(after)
    total_errors += sum(after)
    pin, release = release_times(t, col("v(rst_n)"), col("v(pre_d)"), vddl)
    figures["pin_phase_ps"] = round(phase_after(pin, stim.ck_d_rising()) / PS, 2)
    figures["release_phase_ps"] = round(phase_after(release, stim.ck_d_rising()) / PS, 2)

    # ---- currents from vcc, one cell of each kind
    for name, vector, cells in CURRENTS:
        figures[name] = round(mean_current_ma(t, col(vector), CURRENT_SPAN) / cells, 4)

    return {"errors": total_errors, "bits": total_bits, **figures}


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if argv:
        folder = argv[0]
    if not folder:
        print("sidedemux_post: SIGNOFF_DIR is not set (or give the run folder)", file=sys.stderr)
        return 1
    try:
        figures = judge(os.path.join(folder, "sidedemux.txt"))
    except (BadRun, ValueError) as error:
        print(f"sidedemux_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
