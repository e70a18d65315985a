#!/usr/bin/env python3
"""Writes the waveform cases of the phase and mode benches (generated; rerun to remake them)."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQ = 1.1e9
STEP = 10e-12
VDD = 1.2
WOUND_LEAD = 6.5e-9


def tap(time, lag_deg, offset=0.0, fall_late_deg=0.0):
    """A tanh-shaped tap at FREQ lagging by lag_deg. offset narrows the high pulse on both
    edges; fall_late_deg delays the falling edge alone, which moves the fundamental by half."""
    angle = 2 * math.pi * FREQ * time - math.radians(lag_deg)
    shape = np.maximum(np.sin(angle), np.sin(angle - math.radians(fall_late_deg))) - offset
    return VDD / 2 * (1 + np.tanh(3 * shape))


def run(stop, segments):
    """Taps over [0, stop] from segments of (start, {tap: (late_deg, offset, fall_late_deg)})."""
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {}
    for k in range(12):
        volts = np.zeros_like(time)
        for n, (start, changes) in enumerate(segments):
            end = segments[n + 1][0] if n + 1 < len(segments) else math.inf
            late, offset, fall = changes.get(k, (0.0, 0.0, 0.0))
            inside = (time >= start) & (time < end)
            volts[inside] = tap(time[inside], (210 * k) % 360 + late, offset, fall)
        columns[f"v(xfix.xdut.t{k})"] = volts
    return time, columns


def write(path, time, columns, note):
    path.parent.mkdir(exist_ok=True)
    lines = [" ".join(["time", *columns])]
    lines += [" ".join([f"{row[0]:.6e}", *(f"{value:.4f}" for value in row[1:])]) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}: {note}")


def main():
    # Skew each stretch of the run differently, so that only the right windows give the
    # known answers: rising edges of n7 2.1 deg late and n2 2.1 deg early in the m3
    # window (rising step error 4.2 deg, fundamentals exact), the fall of n10 6 deg
    # late in the m5 window (fundamental step error 3 deg, rising edges exact), and n3
    # 20 deg late before the m3 window and n5 15 deg late between the windows.
    threshold = math.sin(math.radians(2.1))
    m3 = {7: (0.0, threshold, 0.0), 2: (0.0, -threshold, 0.0)}
    m5 = {10: (0.0, 0.0, 6.0)}
    before = {3: (20.0, 0.0, 0.0)}
    between = {5: (15.0, 0.0, 0.0)}

    # Write a start from enable: m3 window 8.5 to 15 ns, m5 window 18 to 25 ns
    write(HERE / "phase_enable" / "phase.dat", *run(25e-9, [(0.0, before), (8.5e-9, m3), (15e-9, between), (18e-9, m5)]),
          "start from enable, m3 rising step error 4.2 deg, m5 fundamental step error 3 deg")

    # Write a wound start, whose windows come 6.5 ns earlier
    write(HERE / "phase_wound" / "phase_wound.dat",
          *run(25e-9 - WOUND_LEAD, [(0.0, before), (2e-9, m3), (8.5e-9, between), (11.5e-9, m5)]),
          "wound start, m3 rising step error 4.2 deg, m5 fundamental step error 3 deg")

    # Write mode lines that follow mode_in
    write(HERE / "mode_lines.dat", *mode_lines(), "mode low and mode_b high until 2 ns, then the other way")


def mode_lines():
    """The two mode lines of a part whose mode_in rises at 2 ns, with mode following it and
    mode_b its inverse, 60 ps late."""
    time = np.arange(0, 4e-9 + STEP / 2, STEP)
    mode = VDD / (1 + np.exp(-(time - 2.06e-9) / 10e-12))
    return time, {"v(xfix.xdut.mode)": mode, "v(xfix.xdut.mode_b)": VDD - mode}


if __name__ == "__main__":
    main()
