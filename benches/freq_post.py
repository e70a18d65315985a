#!/usr/bin/env python3
"""Mesh frequency in each mode, and which mode gate carries the loop"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import mesh, supply
from meas.wave import WaveError, read_wrdata, signal

# Settling allowance after enable and after the mode change
SETTLE = 8e-9
M5_AT = 20e-9
GATES = {"s1": "xs1", "s2": "xs2"}
PRESCALER = ("s0", "s1", "h0", "h1")


def gate_current(time, vectors, gate, first, last):
    """RMS channel current of a mode gate, its NMOS and PMOS added."""
    path = f"@n.xfix.xdut.xcore.xmesh.{GATES[gate]}"
    return sum(supply.rms(time, vectors[f"{path}.{device}[ids]"], first, last)
               for device in ("xm1.nsg13_lv_nmos", "xm2.nsg13_lv_pmos"))


def division(time, clock, output, level, start):
    """Rising clock edges per rising output edge, over whole output periods after start."""
    edges = mesh.crossings(time, output, level, "rise", start)
    if len(edges) < 2:
        raise WaveError(f"only {len(edges)} rising output edges after {start:.3g} s")
    clocks = mesh.crossings(time, clock, level, "rise", edges[0], edges[-1])
    # An edge of the clock at the first output edge counts, one at the last does not
    clocks = clocks[clocks < edges[-1]]
    return len(clocks) / (len(edges) - 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, vectors = read_wrdata(folder / "freq.dat")
    tap = signal(vectors, "t0")
    print("freq: measuring t0 in each mode")
    results = {}
    for mode, start, stop, selected, other in (("m3", SETTLE, M5_AT, "s1", "s2"), ("m5", M5_AT + SETTLE, time[-1], "s2", "s1")):
        first, last, freq = mesh.whole_periods(time, tap, vdd / 2, start, stop)
        on = gate_current(time, vectors, selected, first, last)
        off = gate_current(time, vectors, other, first, last)
        print(f"freq: {mode}: {freq / 1e9:.5f} GHz, {selected} carries {on * 1e6:.3f} uA rms, {other} {off * 1e6:.5f} uA rms")
        results[mode] = freq
        print(f"f_{mode}_ghz = {freq / 1e9:.5f}")
        print(f"gate_ratio_{mode} = {on / off:.4g}")
    print(f"split_pct = {(results['m3'] - results['m5']) / results['m5'] * 100:.4f}")

    # Check that the prescaler divides t6 by 4 across both modes
    clock = signal(vectors, "t6")
    for output in PRESCALER:
        print(f"div_{output} = {division(time, clock, signal(vectors, output), vdd / 2, SETTLE):.4f}")


if __name__ == "__main__":
    main()
