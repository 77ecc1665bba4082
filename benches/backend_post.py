"""Post script of the backend bench: words sampled after the word clock, rebuilt, checked against PRBS-7.

Run by signoff after benches/backend.sp, in the project's root, with $SIGNOFF_DIR the run folder.
Reads backend.txt (ngspice wrdata, wr_singlescale and wr_vecnames), and prints

    errors = N            bits of the counted words that differ from the bits sent
    bits = N              bits compared (COUNT_WORDS x 16)
    duty_ck1g_pct = X     high share of the 1 GHz clock converter's output over the counted words
    ivcc_cml2cmos_ma = X  mean vcc current of one cml2cmos (three share the vccc source)
    tail_min_v = X        lowest tail drain of the four converters over the counted words
    tail_min_v_NAME = X   the same for each converter: q0, q1 (the streams), ck (the 1 GHz clock),
                          lowcm (the converter at the lowest input common mode, vcc - 0.25 V)
    div2_vce_max = X      the highest Vce of any npn13G2 of the three div2 (8->4, 4->2, 2->1 GHz)
    div2_vcb_min = X      their lowest Vcb
    div2_lv_max = X       the largest difference between two terminals of any of their lv MOS
    rstsync_vce_max, rstsync_vcb_min, rstsync_lv_max   the same for the reset retimer
                          (each the worst over the preset and the run, from STRESS_FROM to the
                          end; the same split into _preset, from STRESS_FROM to the pin's release
                          plus RELEASE_SPAN, and _run, from the release to the end)

Each word register output of the two slices is read SAMPLE_DELAY after a rising edge of wclk. The
first SKIP_WORDS edges are settling; the next COUNT_WORDS words are compared. Slice a holds the
demux12 q0 stream (the earlier bit of each pair), slice b the q1 stream, so a word's 16 bits in
time order are a0 b0 a1 b1 ... a7 b7. The rebuilt stream is aligned against the bits sent at the
lag with the fewest errors, over every lag where the whole stream lies inside the bits sent;
polarity is never flipped. A missing or garbled file, too few word-clock edges or a missing column
makes it exit non-zero.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

import gen_backend_stim as stim  # noqa: E402
from meas.bits import align, decide, sample  # noqa: E402
from meas.wave import column, read_wrdata  # noqa: E402

WAVES = "backend.txt"
SAMPLE_DELAY = 2e-9      # after the rising edge of wclk: the word register changes ~0.3 ns after it
N_CONVERTERS = 3         # cml2cmos instances on the vccc source
SLICES = ("a", "b")      # slice a: q0 stream (earlier bit), slice b: q1 stream
# The converters' tail drains (cml2cmos node tl), with the name each is printed under.
# Stress envelopes the deck writes (benches/gen_backend_stress.py), with the name each is printed under
# and whether its worst is its highest or its lowest value.
STRESS = (("div2_vce_max", "div2_vce", max), ("div2_vcb_min", "div2_vcb", min), ("div2_lv_max", "div2_lv", max),
          ("rstsync_vce_max", "sync_vce", max), ("rstsync_vcb_min", "sync_vcb", min), ("rstsync_lv_max", "sync_lv", max))
STRESS_FROM = 3e-9       # the supplies have ramped (2 ns) and the preset holds
RELEASE_SPAN = 1e-9      # the preset window runs on this long past the pin's release: the retimer's edge
TAILS = (("q0", "v(xcva.tl)"), ("q1", "v(xcvb.tl)"), ("ck", "v(xcvc.tl)"), ("lowcm", "v(xcvl.tl)"))


def edges(t, v, low, high, rising=True):
    """Times of the clean transitions of v: from below `low` to above `high` (rising) or the reverse.

    A transition counts once, at its crossing of the middle level (linear interpolation), so a slow
    or noisy edge that wanders about the middle is never counted twice.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not low < high:
        raise ValueError("the low threshold must lie below the high one")
    mid = (low + high) / 2
    found, armed, last_mid = [], None, None
    for k in range(len(v)):
        if k and (v[k - 1] - mid) * (v[k] - mid) <= 0 and v[k] != v[k - 1]:
            last_mid = t[k - 1] + (mid - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
        below, above = v[k] < low, v[k] > high
        if armed is None:
            armed = below if rising else above
        elif rising and below or not rising and above:
            armed = True
        elif armed and (above if rising else below):
            found.append(last_mid)
            armed = False
    return found


def word_bits(t, columns, edge_times, threshold):
    """One list of 16 bits a word: for each edge, the slices' q0..q7 read SAMPLE_DELAY after it,
    in time order a0 b0 a1 b1 ... a7 b7."""
    times = np.asarray(edge_times, float) + SAMPLE_DELAY
    read = {name: decide(sample(t, values, times), threshold) for name, values in columns.items()}
    words = []
    for n in range(len(times)):
        words.append([read[f"q{slice_}{k}"][n] for k in range(8) for slice_ in SLICES])
    return words


def duty_pct(t, v, low, high, start, stop):
    """Share of time that v is high, in percent, over the whole periods between its first and last
    rising edge inside [start, stop]."""
    rises = [x for x in edges(t, v, low, high, True) if start <= x <= stop]
    falls = [x for x in edges(t, v, low, high, False) if start <= x <= stop]
    if len(rises) < 2:
        raise ValueError("fewer than two rising clock edges in the counted window")
    high_time = 0.0
    for first, second in zip(rises, rises[1:]):
        fall = [x for x in falls if first < x < second]
        if len(fall) != 1:
            raise ValueError(f"clock period at {first:.4g} s holds {len(fall)} falling edges")
        high_time += fall[0] - first
    return 100.0 * high_time / (rises[-1] - rises[0])


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop] (trapezoids on the simulator's own points)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the averaging window lies outside the waveform")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum((vv[1:] + vv[:-1]) / 2 * np.diff(tt)) / (stop - start))


def tail_minima(t, tails, start, stop):
    """{name: lowest value of each tail drain over [start, stop]} (the simulator's own points and
    both ends, interpolated)."""
    t = np.asarray(t, float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the tail window lies outside the waveform")
    inside = (t > start) & (t < stop)
    found = {}
    for name, v in tails.items():
        v = np.asarray(v, float)
        ends = np.interp([start, stop], t, v)
        found[name] = float(min(v[inside].min(initial=np.inf), ends.min()))
    return found


def worst_tail(minima):
    """(name, value) of the lowest tail drain."""
    if not minima:
        raise ValueError("no converter tail to judge")
    name = min(minima, key=minima.get)
    return name, minima[name]


def worst_in(t, v, start, stop, pick):
    """The highest (pick=max) or lowest (pick=min) value of v over [start, stop], on the
    simulator's own points and both ends, interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if pick not in (max, min):
        raise ValueError("a worst is a max or a min")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the stress window lies outside the waveform")
    inside = v[(t > start) & (t < stop)]
    values = list(np.interp([start, stop], t, v)) + list(inside)
    if not np.all(np.isfinite(values)):
        raise ValueError("a stress envelope holds a value that is not a number")
    return float(pick(values))


def stress(t, envelopes, release):
    """{printed name: worst} over the whole window and its _preset and _run parts (see the module's
    docstring); envelopes maps each STRESS column to its values."""
    end = float(t[-1])
    if not STRESS_FROM < release < end:
        raise ValueError("the pin's release lies outside the run")
    found = {}
    for name, net, pick in STRESS:
        found[name] = worst_in(t, envelopes[net], STRESS_FROM, end, pick)
        found[name + "_preset"] = worst_in(t, envelopes[net], STRESS_FROM, min(release + RELEASE_SPAN, end), pick)
        found[name + "_run"] = worst_in(t, envelopes[net], release, end, pick)
    return found


def measure(path):
    """(errors, bits, duty_ck1g_pct, ivcc_cml2cmos_ma, {converter: lowest tail drain in V}) from one
    wrdata file."""
    names, data = read_wrdata(path)
    t = data[:, 0]
    vddl = float(np.median(column(names, data, "v(vddl)")))
    if not 0.9 < vddl < 1.5:
        raise ValueError(f"vddl reads {vddl:.3f} V: not a 1.2 V supply")
    low, high, mid = 0.3 * vddl, 0.7 * vddl, 0.5 * vddl
    wanted = stim.SKIP_WORDS + stim.COUNT_WORDS
    clock = [x for x in edges(t, column(names, data, "v(wclk)"), low, high) if x + SAMPLE_DELAY <= t[-1]]
    if len(clock) < wanted:
        raise ValueError(f"{len(clock)} word-clock edges with a sample inside the run; {wanted} needed")
    counted = clock[stim.SKIP_WORDS:wanted]
    columns = {f"q{slice_}{k}": column(names, data, f"v(q{slice_}{k})") for slice_ in SLICES for k in range(8)}
    received = [bit for word in word_bits(t, columns, counted, mid) for bit in word]
    sent = stim.sent_bits()
    lags = range(0, len(sent) - len(received) + 1)
    if not lags:
        raise ValueError("more bits received than sent")
    _, errors, compared = align(received, sent, lags)
    start, stop = counted[0], counted[-1] + SAMPLE_DELAY
    duty = duty_pct(t, column(names, data, "v(ck1g)"), low, high, start, stop)
    ivcc = -mean_over(t, column(names, data, "i(vccc)"), start, stop) / N_CONVERTERS * 1e3
    tails = tail_minima(t, {name: column(names, data, net) for name, net in TAILS}, start, stop)
    stresses = stress(t, {net: column(names, data, net) for _, net, _ in STRESS}, stim.RST_RELEASE)
    return errors, compared, duty, ivcc, tails, stresses


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("backend_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        errors, compared, duty, ivcc, tails, stresses = measure(os.path.join(folder, WAVES))
    except ValueError as error:
        print(f"backend_post: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"duty_ck1g_pct = {duty:.2f}")
    print(f"ivcc_cml2cmos_ma = {ivcc:.4f}")
    name, low = worst_tail(tails)
    print(f"tail_min_v = {low:.4f}   (lowest cml2cmos tail drain, converter {name})")
    for name, _ in TAILS:
        print(f"tail_min_v_{name} = {tails[name]:.4f}")
    for name, _, _ in STRESS:
        for part in ("", "_preset", "_run"):
            print(f"{name}{part} = {stresses[name + part]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
