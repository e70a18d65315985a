"""Tap loads and clock skew of the drawn analog part"""

import re

import numpy as np

from .mesh import crossings
from .wave import WaveError

VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def capacitance(value):
    """A SPICE capacitance value in farads."""
    found = VALUE.match(value)
    unit = found[2].lower()[:1] if found else None
    if not found or unit not in SCALE:
        raise WaveError(f"unreadable capacitance {value!r}")
    return float(found[1]) * SCALE[unit]


def net_loads(text, cell, nets):
    """Wiring capacitance on each of nets in subcircuit cell, coupling to any net included."""
    block = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not block:
        raise WaveError(f"no subcircuit {cell}")
    wanted = {net.lower(): 0.0 for net in nets}
    for line in re.sub(r"\n\+", " ", block[0]).split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("c") or len(words) < 4:
            continue
        value = capacitance(words[3])
        for node in {words[1].lower(), words[2].lower()}:
            if node in wanted:
                wanted[node] += value
    missing = [net for net, load in wanted.items() if load == 0.0]
    if missing:
        raise WaveError(f"no capacitance on {', '.join(missing)} in {cell}")
    return [wanted[net.lower()] for net in nets]


def skew(time, clocks, level, start):
    """Widest spread of the rising crossings of clocks, edge by edge, after start."""
    edges = [crossings(time, volts, level, "rise", start) for volts in clocks]
    count = min(len(found) for found in edges)
    if count == 0:
        raise WaveError("a clock has no rising edge")
    if max(len(found) for found in edges) != count:
        raise WaveError("the clocks have different edge counts")
    table = np.array([found[:count] for found in edges])
    return float((table.max(axis=0) - table.min(axis=0)).max())
