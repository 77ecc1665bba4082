"""Bench stimulus: NRZ bit streams and clocks as piecewise-linear sources with real edges."""


def nrz_points(bits, ui, low, high, edge, start=0.0):
    """[(t, v)] of an NRZ stream: bit k holds from start + k*ui, each change a linear ramp of `edge`
    seconds centred on the bit boundary (so the crossing lies on the boundary)."""
    if not bits:
        raise ValueError("no bits to send")
    if not 0 < edge < ui:
        raise ValueError("an edge must be shorter than a bit and longer than zero")
    level = [high if bit else low for bit in bits]
    points = [(0.0, level[0])]
    for k in range(1, len(bits)):
        if level[k] != level[k - 1]:
            boundary = start + k * ui
            points += [(boundary - edge / 2, level[k - 1]), (boundary + edge / 2, level[k])]
    points.append((start + len(bits) * ui, level[-1]))
    return points


def pwl_source(name, plus, minus, points, digits=6):
    """An ngspice PWL voltage source over continuation lines, its times with `digits` decimals (6
    resolve only 1 ps at 1 us: a stream that starts after a microsecond of power-up needs more)."""
    pairs = [f"{t:.{digits}e} {v:.6g}" for t, v in points]
    lines = [f"{name} {plus} {minus} PWL("]
    for k in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[k:k + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def line_points(changes, low, high, edge):
    """[(t, v)] of a CMOS control line: changes is [(time, 0 or 1)], the first at time 0."""
    if not changes or changes[0][0] != 0:
        raise ValueError("a control line needs its level at time 0")
    points = [(0.0, high if changes[0][1] else low)]
    for t, bit in changes[1:]:
        points += [(t, points[-1][1]), (t + edge, high if bit else low)]
    return points
