"""Waveform files"""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that can't be read, or holds no usable signal."""


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise WaveError(f"{path}: the first line names no time column and vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise WaveError(f"{path}:{number}: {len(row)} finite values wanted {len(names)}")
        rows.append(row)
    if len(rows) < 3:
        raise WaveError(f"{path}: fewer than 3 rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name.lower(): data[:, n] for n, name in enumerate(names) if n}


def signal(vectors, name):
    """The vector of a node, as v(name) or name."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in vectors:
            return vectors[key]
    raise WaveError(f"no vector {name} among {', '.join(sorted(vectors)[:8])}")
