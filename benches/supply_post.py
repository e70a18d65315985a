#!/usr/bin/env python3
"""Mean supply current of each analog block in the faster mode"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import mesh, supply
from meas.wave import read_wrdata, signal

SETTLE = 8e-9
M5_AT = 20e-9
BLOCKS = {"mesh": "i(vmesh)", "buffers": "i(vbuf)", "prescaler": "i(vdiv)"}


def currents(time, vectors, vdd, start, stop):
    """Frequency and {block: mean current} over whole periods of t0 in [start, stop]."""
    first, last, freq = mesh.whole_periods(time, signal(vectors, "t0"), vdd / 2, start, stop)
    found = {block: supply.mean_draw(time, vectors[name], first, last) for block, name in BLOCKS.items()}
    return freq, found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, vectors = read_wrdata(folder / "supply.dat")
    modes = {"m3": currents(time, vectors, vdd, SETTLE, M5_AT), "m5": currents(time, vectors, vdd, M5_AT + SETTLE, time[-1])}
    for mode, (freq, found) in modes.items():
        print(f"supply: {mode} at {freq / 1e9:.4f} GHz draws {sum(found.values()) * 1e3:.4f} mA")
    faster = max(modes, key=lambda mode: modes[mode][0])
    freq, found = modes[faster]
    print(f"supply: the faster mode is {faster}")
    for block, current in found.items():
        print(f"idd_{block}_ma = {current * 1e3:.4f}")
    print(f"f_ghz = {freq / 1e9:.4f}")
    print(f"idd_ma = {sum(found.values()) * 1e3:.4f}")


if __name__ == "__main__":
    main()
