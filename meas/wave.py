"""Reading ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`."""

import numpy as np


def read_wrdata(path):
    """(names, data): the header's vector names and a float array with one column each.

    The first column is the scale (time). A missing file, an empty one, a row of another length or a
    value that is not a number raises ValueError, so that a broken run never reads as data.
    """
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read the waveform file {path}: {error}") from None
    if len(lines) < 3:
        raise ValueError(f"{path} holds {len(lines)} lines: no waveform")
    names = lines[0]
    try:
        float(names[0])
        raise ValueError(f"{path} has no header of vector names (set wr_vecnames)")
    except ValueError as error:
        if "header" in str(error):
            raise
    if any(len(row) != len(names) for row in lines[1:]):
        raise ValueError(f"{path}: rows differ in length from the header's {len(names)} names (set wr_singlescale)")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: the scale column is not in rising order")
    return names, data


def column(names, data, wanted):
    """The column named `wanted` (case-insensitive), or ValueError naming those there are."""
    lowered = [name.lower() for name in names]
    if wanted.lower() not in lowered:
        raise ValueError(f"no vector {wanted} in the waveform file; it has {', '.join(names)}")
    return data[:, lowered.index(wanted.lower())]
