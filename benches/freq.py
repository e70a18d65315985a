#!/usr/bin/env python3
"""Mesh frequency in each mode, which mode gate carries the loop, and the prescaler's read margins"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate
from meas import mesh, prescaler, supply
from meas.wave import read_wrdata, signal

# Settling allowance after enable and after the mode change
SETTLE = 8e-9
M5_AT = 20e-9
STOP = 40e-9
CORE = "xfix.xdut.xcore"

# The supply ramps up from 0 V, so the operating point is the trivial one. With
# mismatch at ss_cold a steady supply gave no operating point.
BODY = """
.include "{root}/benches/fixture.spice"
vdd vdd 0 pwl(0 0 0.5n {vdd})
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 200
vmode mode_src 0 pwl(0 0 {m5} 0 {m5_edge} {vdd})
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50
{fixture}
.tran 10p {stop}
.control
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata freq.dat {vectors}
.endc
"""


def gate_devices(where):
    """Probe paths of the channel current of each mode gate's two devices.

    In the schematic the gates are xs1 and xs2 of the mesh. An extraction renumbers its
    devices, so there each gate is found as the devices whose gate is a mode line and
    whose channel joins n4 to the loop net that the gate closes."""
    part = simulate.part_text(where)
    core = simulate.core_text(where)
    if not simulate.part_is_flat(part) and not simulate.core_is_flat(core):
        return {gate: [f"{CORE}.xmesh.x{gate}.xm1.nsg13_lv_nmos", f"{CORE}.xmesh.x{gate}.xm2.nsg13_lv_pmos"]
                for gate in ("s1", "s2")}
    if simulate.part_is_flat(part):
        text, cell, prefix, inner = part, "frecon_analog", simulate.PART, "xcore_"
    else:
        text, cell, prefix, inner = core, "con_core", CORE, ""
    found = {}
    for name, loop in {"s1": "xmesh_l3", "s2": "xmesh_l5"}.items():
        ends = (f"{inner}n4", f"{inner}{loop}")
        gates = {f"{inner}mode", f"{inner}mode_b", "mode", "mode_b"}
        found[name] = [path for model in ("sg13_lv_nmos", "sg13_lv_pmos")
                       for path in simulate.devices(text, cell, model, gates, ends, prefix)]
        if len(found[name]) < 2:
            raise simulate.SimulationError(f"mode gate {name}: {len(found[name])} devices found in the extracted {cell}, 2 wanted")
    return found


def gate_current(time, vectors, paths, first, last):
    """RMS channel current of a mode gate, its devices added."""
    return sum(supply.rms(time, vectors[f"@n.{path}[ids]"], first, last) for path in paths)


def main():
    where = simulate.corner()
    vdd = where["vdd"]
    gates = gate_devices(where)
    nets = {name: simulate.net(where, name) for name in ("t0", "t6", "s0", "s1", "h0", "h1")}
    probes = [f"v({path})" for path in nets.values()]
    probes += [f"@n.{path}[ids]" for paths in gates.values() for path in paths]
    body = BODY.format(root=simulate.ROOT, fixture=simulate.FIXTURE, vdd=vdd, m5=M5_AT, m5_edge=M5_AT + 50e-12, stop=STOP, vectors=" ".join(probes))
    print(f"freq: mesh in m3 to {M5_AT * 1e9:.0f} ns, then m5 to {STOP * 1e9:.0f} ns")
    simulate.run(simulate.deck(where, "freq", body))
    time, vectors = read_wrdata(where["dir"] / "freq.dat")
    tap = signal(vectors, nets["t0"])

    # Measure each mode
    results, margins = {}, []
    for mode, start, stop, selected, other in (("m3", SETTLE, M5_AT, "s1", "s2"), ("m5", M5_AT + SETTLE, time[-1], "s2", "s1")):
        first, last, freq = mesh.whole_periods(time, tap, vdd / 2, start, stop)
        on = gate_current(time, vectors, gates[selected], first, last)
        off = gate_current(time, vectors, gates[other], first, last)
        print(f"freq: {mode}: {freq / 1e9:.5f} GHz, {selected} carries {on * 1e6:.3f} uA rms, {other} {off * 1e6:.5f} uA rms")
        results[mode] = freq
        print(f"f_{mode}_ghz = {freq / 1e9:.5f}")
        print(f"gate_ratio_{mode} = {on / off:.4g}")
        found = prescaler.read_margins(time, tap, signal(vectors, nets["t6"]), [signal(vectors, nets["s0"]), signal(vectors, nets["s1"])],
                                       [signal(vectors, nets["h0"]), signal(vectors, nets["h1"])], vdd / 2, start, stop)
        print(f"freq: {mode}: t6 duty {found['duty'] * 100:.2f}%, s {found['delay_s'] * 1e12:.1f} ps after t6 rises, "
              f"s_half {found['delay_h'] * 1e12:.1f} ps after t6 falls")
        margins.append(found)
    print(f"split_pct = {(results['m3'] - results['m5']) / results['m5'] * 100:.4f}")

    # Check that the prescaler divides t6 by 4 across both modes
    for output in ("s0", "s1", "h0", "h1"):
        ratio = prescaler.division(time, signal(vectors, nets["t6"]), signal(vectors, nets[output]), vdd / 2, SETTLE)
        print(f"div_{output} = {ratio:.4f}")

    # Report the worst read margins of both modes
    print(f"duty_max_pct = {max(found['duty'] for found in margins) * 100:.3f}")
    print(f"duty_min_pct = {min(found['duty'] for found in margins) * 100:.3f}")
    for name in ("s_after", "s_before", "h_after", "h_before"):
        print(f"{name}_ps = {min(found[name] for found in margins) * 1e12:.2f}")


if __name__ == "__main__":
    main()
