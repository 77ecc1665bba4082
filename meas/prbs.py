"""PRBS-7 (x^7 + x^6 + 1), the pattern every sagmar bench sends."""


def prbs7(count, state=0x7F):
    """The first `count` bits of PRBS-7 from a 7-bit seed (not zero), as a list of 0/1.

    Each step the new bit is b6 xor b5 of the register; it is shifted in at the bottom and sent.
    The sequence repeats every 127 bits.
    """
    if not 0 < state < 128:
        raise ValueError(f"a PRBS-7 seed is a nonzero 7-bit value, not {state!r}")
    if count < 0:
        raise ValueError("count must not be negative")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits
