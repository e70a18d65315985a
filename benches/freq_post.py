#!/usr/bin/env python3
"""Mesh frequency in each mode"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import mesh
from meas.wave import read_wrdata, signal

# Settling allowance after enable and after the mode change
SETTLE = 8e-9
M5_AT = 20e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, vectors = read_wrdata(folder / "freq.dat")
    tap = signal(vectors, "t0")
    print("freq: measuring t0 in each mode")
    f_m3 = mesh.frequency(time, tap, vdd / 2, SETTLE, M5_AT)
    f_m5 = mesh.frequency(time, tap, vdd / 2, M5_AT + SETTLE, time[-1])
    print(f"f_m3_ghz = {f_m3 / 1e9:.5f}")
    print(f"f_m5_ghz = {f_m5 / 1e9:.5f}")
    print(f"split_pct = {(f_m3 - f_m5) / f_m5 * 100:.4f}")


if __name__ == "__main__":
    main()
