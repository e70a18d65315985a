#!/usr/bin/env python3
"""Writes the cases of the model tests (generated; rerun to remake them)."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQ = 1.0e9
STEP = 4e-12
PERIODS = 12
VDD = 1.2
DUTY = 0.45
DELAY_S = 120e-12
DELAY_H = 170e-12
HEADER_OHMS = 6.0
VT_N, VT_P = 0.42, 0.37
BETA = 2e-3
THETA = 0.8


def square(time, rise_at, high_for, period):
    """A 0 to VDD square wave with 10 ps linear edges."""
    phase = np.mod(time - rise_at, period)
    edge = 10e-12
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high_for) / edge, 0, 1)
    return VDD * (up - down)


def write(name, header, rows, note):
    lines = [" ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {note}")


def prescaler():
    """t0 and t6 half a period apart, s stepping after t6 rises and s_half after t0 rises."""
    period = 1 / FREQ
    time = np.arange(0, PERIODS * period, STEP)
    t0 = square(time, 0.1e-9, DUTY * period, period)
    t6 = square(time, 0.1e-9 + period / 2, DUTY * period, period)
    states = [(0, 0), (0, 1), (1, 1), (1, 0)]
    s_bits = np.zeros((2, len(time)))
    h_bits = np.zeros((2, len(time)))
    for n in range(PERIODS + 1):
        s_at = 0.1e-9 + period / 2 + n * period + DELAY_S
        h_at = 0.1e-9 + (n + 1) * period + DELAY_H
        for bit in range(2):
            s_bits[bit, time >= s_at] = states[(n + 1) % 4][bit] * VDD
            h_bits[bit, time >= h_at] = states[(n + 1) % 4][bit] * VDD
    rows = zip(time, t0, t6, s_bits[0], s_bits[1], h_bits[0], h_bits[1])
    write("model_prescaler.dat", ["time", "v(t0)", "v(t6)", "v(s0)", "v(s1)", "v(h0)", "v(h1)"], rows,
          f"{DUTY * 100:.0f}% duty at 1 GHz, s {DELAY_S * 1e12:.0f} ps after t6 rises, s_half {DELAY_H * 1e12:.0f} ps after t0 rises")


def header():
    """VDDM of a 6 ohm header from 0 to 100 uA."""
    loads = np.linspace(0, 100e-6, 5)
    write("model_header.dat", ["i-sweep", "v(vddm)"], zip(loads, VDD - HEADER_OHMS * loads), "6 ohm header at 1.2 V")
    text = (HERE / "model_header.dat").read_text().splitlines()
    text[3] = text[3].replace(" ", " x", 1)
    (HERE / "model_header_garbled.dat").write_text("\n".join(text) + "\n")
    print("wrote model_header_garbled.dat: a row with a word in place of a number")


def device(name, vt, sign):
    """A device in its linear region at 50 mV: no current below vt + Vds/2, mobility falling above."""
    vds = 0.05
    gate = np.arange(0, 1.2 + 1e-9, 0.005)
    overdrive = np.clip(gate - vt - vds / 2, 0, None)
    current = BETA * vds * overdrive / (1 + THETA * overdrive)
    write(name, ["v-sweep", "i(vd)"], zip(sign * gate, -sign * current), f"threshold {vt} V, linear region at 50 mV")


def main():
    prescaler()
    header()
    device("model_device_n.dat", VT_N, 1)
    device("model_device_p.dat", VT_P, -1)


if __name__ == "__main__":
    main()
