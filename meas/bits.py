"""Bit decisions from waveforms, and error counts against the bits sent."""

import numpy as np


def sample(t, v, times):
    """v(t) read at each of `times` by linear interpolation; a time outside the waveform raises ValueError."""
    t, v, times = np.asarray(t, float), np.asarray(v, float), np.atleast_1d(np.asarray(times, float))
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("a waveform needs matching time and value arrays of two or more points")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sampling times {times.min():.4g}..{times.max():.4g} s lie outside the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, v)


def decide(values, threshold=0.0):
    """1 where a sample lies above the threshold, else 0."""
    return [int(value > threshold) for value in np.asarray(values, float)]


def errors_at(received, sent, lag):
    """Errors when received[i] is compared with sent[i + lag] over every i where both exist: (errors, compared)."""
    pairs = [(bit, sent[i + lag]) for i, bit in enumerate(received) if 0 <= i + lag < len(sent)]
    return sum(a != b for a, b in pairs), len(pairs)


def align(received, sent, lags):
    """(lag, errors, compared) of the lag among `lags` with the fewest errors (ties: the earliest lag).

    The polarity is never flipped: an inverted stream counts as errors. A lag that compares fewer
    than half of the received bits is not a candidate, so a short overlap cannot look clean.
    """
    received, sent = list(received), list(sent)
    if not received:
        raise ValueError("no bits were received")
    best = None
    for lag in lags:
        errors, compared = errors_at(received, sent, lag)
        if compared * 2 < len(received):
            continue
        if best is None or errors < best[1]:
            best = (lag, errors, compared)
    if best is None:
        raise ValueError("no lag compares half of the received bits with those sent")
    return best


def stream_phase(t, v, period, start, stop):
    """The mean phase (seconds, in [0, period)) of the zero crossings of v within [start, stop],
    taken on the circle so that crossings on either side of 0 average correctly."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    window = (t >= start) & (t <= stop)
    tw, vw = t[window], v[window]
    k = np.nonzero(np.sign(vw[:-1]) * np.sign(vw[1:]) < 0)[0]
    if k.size < 2:
        raise ValueError(f"the stream has {k.size} transitions between {start:.4g} and {stop:.4g} s: no bits to read")
    cross = tw[k] - vw[k] * (tw[k + 1] - tw[k]) / (vw[k + 1] - vw[k])
    angle = np.angle(np.mean(np.exp(2j * np.pi * cross / period)))
    return float((angle / (2 * np.pi) * period) % period)


def read_stream(t, v, period, start, stop):
    """(times, bits) of an NRZ stream of bit time `period`: sampled half a bit after its transitions,
    over [start, stop]."""
    phase = stream_phase(t, v, period, start, stop)
    first = start + ((phase + period / 2 - start) % period)
    times = np.arange(first, stop - 1e-15, period)
    if times.size == 0:
        raise ValueError("no whole bit lies in the window")
    return times, decide(sample(t, v, times))


def match_stream(received, t_first, sent, stride, ui, latency):
    """Which bits of `sent` a stream holds: received[i] is bit j + stride*i, read at t_first + i*period.

    For each start bit j whose latency t_first - (j + 0.5)*ui lies in latency = (low, high) seconds,
    count the disagreements; return (j, errors, compared, latency) of the fewest (ties: the shortest
    latency). Every received bit must have its sent bit: a candidate that runs past the end of `sent`
    is skipped. ValueError if no candidate is left.
    """
    low, high = latency
    best = None
    for j in range(len(sent)):
        lat = t_first - (j + 0.5) * ui
        if not low <= lat <= high or j + stride * (len(received) - 1) >= len(sent):
            continue
        errors = sum(bit != sent[j + stride * i] for i, bit in enumerate(received))
        if best is None or errors < best[1] or errors == best[1] and lat < best[3]:
            best = (j, errors, len(received), lat)
    if best is None:
        raise ValueError("no start bit gives a latency in range with every received bit sent")
    return best


def match_word(streams, sent, order, ui, latency):
    """Errors of parallel outputs that together carry words of len(order) bits in a designed order.

    streams[k] = (t_first, bits) of output k, read every len(order) UI from t_first; output k
    carries bit order[k] of each word. A word starts at bit w of `sent`; output k's first sample
    belongs to the word m_k = round((t_first_k - t_first_0) / period) words after output 0's. For
    each w whose latency t_first_0 - (w + order[0] + 0.5) x UI lies in latency = (low, high), every
    bit is counted against sent[w + order[k] + stride x (m_k + i)], so a bit out of its designed
    place (two outputs swapped, one output a word late) counts as an error. Returns (w, errors,
    compared, errors by output) of the fewest errors (ties: the shortest latency); ValueError if no
    word start keeps every bit within `sent` and the latency in range.
    """
    stride = len(order)
    if stride == 0 or len(streams) != stride or sorted(order) != list(range(stride)):
        raise ValueError("the outputs and their word positions do not match one to one")
    if any(not bits for _, bits in streams):
        raise ValueError("an output holds no bits")
    period = stride * ui
    t0 = streams[0][0]
    words = [int(round((t - t0) / period)) for t, _ in streams]
    low, high = latency
    best = None
    for w in range(-min(0, min(words)) * stride, len(sent)):
        lat = t0 - (w + order[0] + 0.5) * ui
        if not low <= lat <= high:
            continue
        if any(w + order[k] + stride * (words[k] + len(bits) - 1) >= len(sent) or w + order[k] + stride * words[k] < 0
               for k, (_, bits) in enumerate(streams)):
            continue
        by_output = [sum(bit != sent[w + order[k] + stride * (words[k] + i)] for i, bit in enumerate(bits))
                     for k, (_, bits) in enumerate(streams)]
        # w rises as the latency falls: on a tie the later start, the shorter latency, wins
        if best is None or sum(by_output) <= best[1]:
            best = (w, sum(by_output), sum(len(bits) for _, bits in streams), by_output)
    if best is None:
        raise ValueError("no word start gives a latency in range with every received bit sent")
    return best
