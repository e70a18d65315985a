#!/usr/bin/env python3
"""Systematic tap step error of con_core in each mode"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import mesh
from meas.wave import read_wrdata, signal

SETTLE = 8e-9
M5_AT = 16e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, vectors = read_wrdata(folder / "core_step.dat")
    taps = [signal(vectors, f"t{k}") for k in range(mesh.TAPS)]
    worst = 0.0
    for mode, start, stop in (("m3", SETTLE, M5_AT), ("m5", M5_AT + SETTLE, time[-1])):
        print(f"core_step: mode {mode}, whole periods from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        lags = mesh.tap_lags(time, taps, vdd / 2, start, stop, "fundamental")
        error = mesh.order_error(lags)
        print(f"step_err_{mode}_deg = {error:.4f}")
        worst = max(worst, error)
    print(f"step_err_deg = {worst:.4f}")


if __name__ == "__main__":
    main()
