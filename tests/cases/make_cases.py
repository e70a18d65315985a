#!/usr/bin/env python3
"""Writes the waveform cases of the measurement tests (generated; rerun to remake them)."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQ = 1.1e9
STEP = 4e-12
PERIODS = 8
VDD = 1.2


def tap(time, lag_deg, offset=0.0):
    """A tanh-shaped tap at FREQ with its fundamental lagging by lag_deg; offset narrows the high pulse."""
    angle = 2 * math.pi * FREQ * time - math.radians(lag_deg)
    return VDD / 2 * (1 + np.tanh(3 * (np.sin(angle) - offset)))


def write(name, time, columns, note):
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.7g}" for value in row) for row in zip(time, *columns.values())]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {note}")


def taps(lags, offsets=None):
    time = np.arange(0, PERIODS / FREQ, STEP)
    offsets = offsets or [0.0] * 12
    return time, {f"v(t{k})": tap(time, lags[k], offsets[k]) for k in range(12)}


def main():
    wound = [(210 * k) % 360 for k in range(12)]

    # Write the wound mesh, exact
    write("taps_wound.dat", *taps(wound), "lag 210 deg a stage at 1.1 GHz")

    # Write two skews of unequal size, in both orders
    early = list(wound)
    early[7] += 5.0
    early[10] += 1.0
    write("taps_skew_first.dat", *taps(early), "n7 late by 5 deg, n10 by 1 deg: worst step error 5 deg")
    late = list(wound)
    late[7] += 1.0
    late[10] += 5.0
    write("taps_skew_last.dat", *taps(late), "n7 late by 1 deg, n10 by 5 deg: worst step error 5 deg")

    # Write the reverse winding
    write("taps_reversed.dat", *taps([(-210 * k) % 360 for k in range(12)]), "lag -210 deg a stage")

    # Write a threshold skew that the fundamental hides
    offsets = [0.0] * 12
    offsets[7] = math.sin(math.radians(2.1))
    offsets[2] = -math.sin(math.radians(2.1))
    write("taps_threshold.dat", *taps(wound, offsets),
          "n7 rises 2.1 deg late and n2 2.1 deg early, fundamentals exact: rising-edge step error 4.2 deg")

    # Write a start that is static for 3 ns
    time = np.arange(0, 12e-9, STEP)
    running = time >= 3e-9
    columns = {}
    for k in range(3):
        volts = tap(time - 3e-9, wound[k])
        columns[f"v(n{k})"] = np.where(running, volts, 0.0)
    columns["v(n3)"] = np.full_like(time, 0.6)
    write("start_late.dat", time, columns, "n0 to n2 run from 3 ns, n3 stays at mid-rail")


if __name__ == "__main__":
    main()
