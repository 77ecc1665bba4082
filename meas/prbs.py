"""The PRBS patterns of sagmar's benches: PRBS-7 (x^7 + x^6 + 1), which every lane bench sends, and
PRBS-15 (x^15 + x^14 + 1), which the model's pulse fit carries so that the lane's pattern is held
out of the fit."""


def _lfsr(count, state, order):
    """The first `count` bits of PRBS-`order` (x^order + x^(order-1) + 1) from a nonzero register
    state: each step the new bit is b(order-1) xor b(order-2), shifted in at the bottom and sent."""
    if not 0 < state < 1 << order or int(state) != state:
        raise ValueError(f"a PRBS-{order} seed is a nonzero {order}-bit value, not {state!r}")
    if count < 0:
        raise ValueError("count must not be negative")
    mask = (1 << order) - 1
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


def prbs7(count, state=0x7F):
    """The first `count` bits of PRBS-7 from a 7-bit seed (not zero), as a list of 0/1; the sequence
    repeats every 127 bits."""
    return _lfsr(count, state, 7)


def prbs15(count, state):
    """The first `count` bits of PRBS-15 from a 15-bit register state (not zero), as a list of 0/1;
    the sequence repeats every 32767 bits."""
    return _lfsr(count, state, 15)
