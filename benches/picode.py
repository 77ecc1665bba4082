"""Interpolator code (0..63) to the thermometer and quadrant lines that drive `pi`.

The map is the one in the block interfaces (Interpolator code): with q = c // 16 and t = c % 16,
n cells steer to the b side, quad0 inverts the a side and quad1 the b side.
"""


def lines(code):
    """(therm list of 16 bits, quad0, quad1) for an interpolator code."""
    if not 0 <= code < 64:
        raise ValueError(f"an interpolator code lies in 0..63, not {code}")
    q, t = divmod(code, 16)
    n = t if q in (0, 2) else 16 - t
    quad0 = int(q in (1, 2))
    quad1 = int(q in (2, 3))
    return [int(k < n) for k in range(16)], quad0, quad1


def weights(code):
    """(weight of +a, weight of +b), each in cells, signed: the phasor the code asks for."""
    therm, quad0, quad1 = lines(code)
    n = sum(therm)
    return (16 - n) * (-1 if quad0 else 1), n * (-1 if quad1 else 1)
