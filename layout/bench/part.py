#!/usr/bin/env python3
"""Tap loads, clock skew and tap step of the drawn analog part"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches import simulate
from meas import mesh, part
from meas.wave import read_wrdata, signal

EN_AT = 1e-9
SETTLE = 8e-9
M5_AT = 16e-9
STOP = 32e-9
CLOCK_START = 2e-9
TAPS = [f"t{k}" for k in range(12)]
# Leaf clock nets of the five capture ranks; the extraction takes the schematic's names
LEAVES = [f"clk_l{leaf}" for leaf in range(5)]

BODY = """
.include "{root}/benches/fixture.spice"
vdd vdd 0 pwl(0 0 0.5n {vdd})
ven en_src 0 pwl(0 0 {en} 0 {en_edge} {vdd})
ren en_src en 200
vmode mode_src 0 pwl(0 0 {m5} 0 {m5_edge} {vdd})
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} {clock} 50p 50p 4.95n 10n)
rclk clk_src clk 50
{fixture}
.tran 5p {stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata part.dat {vectors}
.endc
"""


def main():
    where = simulate.corner()
    vdd = where["vdd"]
    text = simulate.part_text(where)
    if not simulate.part_is_flat(text):
        raise simulate.SimulationError("frecon_analog is not the extraction here")

    # Read the tap loads from the extraction
    loads = part.net_loads(text, "frecon_analog", TAPS)
    for tap, load in zip(TAPS, loads):
        print(f"part: {tap} wiring {load * 1e15:.3f} fF")
    print(f"tap_load_min_ff = {min(loads) * 1e15:.3f}")
    print(f"tap_load_spread_ff = {(max(loads) - min(loads)) * 1e15:.3f}")

    # Run both modes with the clock tree running
    nets = [simulate.net(where, name) for name in TAPS] + [simulate.net(where, leaf) for leaf in LEAVES]
    body = BODY.format(root=simulate.ROOT, vdd=vdd, en=EN_AT, en_edge=EN_AT + 50e-12, m5=M5_AT, m5_edge=M5_AT + 50e-12,
                       clock=CLOCK_START, fixture=simulate.FIXTURE, stop=STOP, vectors=" ".join(f"v({net})" for net in nets))
    print(f"part: m3 to {M5_AT * 1e9:.0f} ns, then m5 to {STOP * 1e9:.0f} ns, clk every 10 ns")
    simulate.run(simulate.deck(where, "part", body))
    time, vectors = read_wrdata(where["dir"] / "part.dat")
    taps = [signal(vectors, net) for net in nets[:12]]
    leaves = [signal(vectors, net) for net in nets[12:]]
    print(f"skew_ps = {part.skew(time, leaves, vdd / 2, CLOCK_START) * 1e12:.2f}")
    worst = 0.0
    for mode, start, stop in (("m3", EN_AT + SETTLE, M5_AT), ("m5", M5_AT + SETTLE, time[-1])):
        error = mesh.order_error(mesh.tap_lags(time, taps, vdd / 2, start, stop, "fundamental"))
        print(f"step_err_{mode}_deg = {error:.4f}")
        worst = max(worst, error)
    print(f"step_err_deg = {worst:.4f}")


if __name__ == "__main__":
    main()
