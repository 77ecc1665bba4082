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


def read_raw(path):
    """(names, data) of an ngspice raw file written as text (`set filetype=ascii`, `write`): the
    names of its variables and a float array with one row a point and one column a variable.

    A missing file, a binary or complex one, a header that does not give the count of variables and
    points, or values that do not fill them raise ValueError.
    """
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the raw file {path}: {error}") from None
    header = {}
    for k, line in enumerate(lines):
        if line.startswith("Variables:") or line.startswith("Values:") or line.startswith("Binary:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise ValueError(f"{path} has no Variables section: not an ngspice raw file")
    if header.get("flags", "").lower() != "real":
        raise ValueError(f"{path}: only real data is read (flags '{header.get('flags')}')")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: the header gives no count of variables and points") from None
    if not lines[k].startswith("Variables:") or count < 1 or points < 1:
        raise ValueError(f"{path}: no variables or no points")
    names = []
    for line in lines[k + 1:k + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: a garbled variable line: {line!r}")
        names.append(words[1])
    if len(names) != count or lines[k + 1 + count].strip() != "Values:":
        raise ValueError(f"{path}: {len(names)} variables where the header gives {count}")
    words = " ".join(lines[k + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} values where {points} points of {count} variables need {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(table[i, 0] != str(i) for i in range(points)):
        raise ValueError(f"{path}: the points are not numbered 0, 1, 2, ...")
    try:
        data = table[:, 1:].astype(float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return names, data
