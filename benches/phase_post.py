#!/usr/bin/env python3
"""Tap phase step error in each mode"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import mesh
from meas.wave import read_wrdata, signal

# Windows open 7.5 ns after enable, against 3.4 ns for the slowest start in m3 (ss_hot
# and ss_cold, extracted core), and 3 ns after the mode change, which settles within
# one period. Keep EN_AT and M5_AT equal to the deck's sources.
EN_AT = 1e-9
START_SETTLE = 7.5e-9
M5_AT = 15e-9
MODE_SETTLE = 3e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, vectors = read_wrdata(folder / "phase.dat")
    taps = [signal(vectors, f"xfix.xdut.t{k}") for k in range(mesh.TAPS)]
    for mode, start, stop in (("m3", EN_AT + START_SETTLE, M5_AT), ("m5", M5_AT + MODE_SETTLE, time[-1])):
        print(f"phase: mode {mode}, whole periods from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        fundamental = mesh.tap_lags(time, taps, vdd / 2, start, stop, "fundamental")
        rising = mesh.tap_lags(time, taps, vdd / 2, start, stop, "rise")
        error_fundamental = mesh.order_error(fundamental)
        error_rising = mesh.order_error(rising)
        print(f"fund_err_{mode}_deg = {error_fundamental:.4f}")
        print(f"rise_err_{mode}_deg = {error_rising:.4f}")
        print(f"step_err_{mode}_deg = {max(error_fundamental, error_rising):.4f}")


if __name__ == "__main__":
    main()
