#!/usr/bin/env python3
"""Tap phase step error in each mode"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import mesh
from meas.wave import WaveError, read_wrdata, signal

# Windows open 7.5 ns after enable, against 3.4 ns for the slowest start in m3 (ss_hot
# and ss_cold, extracted core), and 3 ns after the mode change, which settles within
# one period. Keep EN_AT and M5_AT equal to the deck's sources.
EN_AT = 1e-9
START_SETTLE = 7.5e-9
M5_AT = 15e-9
MODE_SETTLE = 3e-9
# A sample that starts wound runs its sources, mode change and windows this much
# earlier. Keep it equal to the deck's lead.
WOUND_LEAD = 6.5e-9
# The file that each start writes, and how much earlier it runs
STARTS = {"phase.dat": ("enable", 0.0), "phase_wound.dat": ("wound", WOUND_LEAD)}


def start_data(folder):
    """The waveform file of the run in folder, its start and its lead."""
    found = [name for name in STARTS if (Path(folder) / name).is_file()]
    if len(found) != 1:
        raise WaveError(f"{folder}: {len(found)} of the files {', '.join(STARTS)} written, exactly one wanted")
    start, lead = STARTS[found[0]]
    return Path(folder) / found[0], start, lead


def windows(lead, end):
    """The window of each mode, as (mode, start, stop) in seconds."""
    return [("m3", EN_AT + START_SETTLE - lead, M5_AT - lead), ("m5", M5_AT + MODE_SETTLE - lead, end)]


def step_errors(time, taps, level, lead):
    """The figures of each mode, by fundamental and by rising edge, in degrees."""
    figures = {}
    for mode, start, stop in windows(lead, time[-1]):
        if stop <= start:
            raise WaveError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the {mode} window opens")
        print(f"phase: mode {mode}, whole periods from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        error_fundamental = mesh.order_error(mesh.tap_lags(time, taps, level, start, stop, "fundamental"))
        error_rising = mesh.order_error(mesh.tap_lags(time, taps, level, start, stop, "rise"))
        figures[f"fund_err_{mode}_deg"] = error_fundamental
        figures[f"rise_err_{mode}_deg"] = error_rising
        figures[f"step_err_{mode}_deg"] = max(error_fundamental, error_rising)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    path, start, lead = start_data(folder)
    print(f"phase: start {start}, {path.name}")
    time, vectors = read_wrdata(path)
    taps = [signal(vectors, f"xfix.xdut.t{k}") for k in range(mesh.TAPS)]
    for name, value in step_errors(time, taps, vdd / 2, lead).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
