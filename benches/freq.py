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
MODEL = re.compile(r"sg13_lv_[np]mos", re.I)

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
xfix en mode_in clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 s0 s1 h0 h1 vdd 0 analog_fixture
.tran 10p {stop}
.control
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata freq.dat {vectors}
.endc
"""


def core_block(text):
    """The lines of the con_core subcircuit in a netlist."""
    found = re.search(r"(?ims)^\.subckt\s+con_core\s.*?^\.ends", text)
    if not found:
        raise simulate.SimulationError("the netlist holds no con_core")
    lines = re.sub(r"\n\+", " ", found[0]).split("\n")
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def gate_devices(text):
    """Probe paths of the channel current of each mode gate's two devices.

    In the schematic the gates are xs1 and xs2 of the mesh. An extraction renumbers its
    devices, so there each gate is found as the pair whose gate is a mode line and whose
    channel joins n4 to the loop net that the gate closes."""
    block = core_block(text)
    if not simulate.core_is_flat(text):
        return {gate: [f"{CORE}.xmesh.x{gate}.xm1.nsg13_lv_nmos", f"{CORE}.xmesh.x{gate}.xm2.nsg13_lv_pmos"]
                for gate in ("s1", "s2")}
    loops = {"s1": "xmesh_l3", "s2": "xmesh_l5"}
    found = {gate: [] for gate in loops}
    for words in block:
        plain = [word for word in words if "=" not in word]
        if len(plain) != 6 or not MODEL.fullmatch(plain[5]):
            continue
        drain, gate, source = (word.lower() for word in plain[1:4])
        for name, loop in loops.items():
            if gate in ("mode", "mode_b") and {drain, source} == {"n4", loop}:
                found[name].append(f"{CORE}.{plain[0].lower()}.n{plain[5].lower()}")
    for name, paths in found.items():
        if len(paths) < 2:
            raise simulate.SimulationError(f"mode gate {name}: {len(paths)} devices found in the extracted con_core, 2 wanted")
    return found


def gate_current(time, vectors, paths, first, last):
    """RMS channel current of a mode gate, its devices added."""
    return sum(supply.rms(time, vectors[f"@n.{path}[ids]"], first, last) for path in paths)


def main():
    where = simulate.corner()
    vdd = where["vdd"]
    gates = gate_devices(simulate.core_text(where))
    probes = ["v(t0)", "v(t6)", "v(s0)", "v(s1)", "v(h0)", "v(h1)"]
    probes += [f"@n.{path}[ids]" for paths in gates.values() for path in paths]
    body = BODY.format(root=simulate.ROOT, vdd=vdd, m5=M5_AT, m5_edge=M5_AT + 50e-12, stop=STOP, vectors=" ".join(probes))
    print(f"freq: mesh in m3 to {M5_AT * 1e9:.0f} ns, then m5 to {STOP * 1e9:.0f} ns")
    simulate.run(simulate.deck(where, "freq", body))
    time, vectors = read_wrdata(where["dir"] / "freq.dat")
    tap = signal(vectors, "t0")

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
        found = prescaler.read_margins(time, tap, signal(vectors, "t6"), [signal(vectors, "s0"), signal(vectors, "s1")],
                                       [signal(vectors, "h0"), signal(vectors, "h1")], vdd / 2, start, stop)
        print(f"freq: {mode}: t6 duty {found['duty'] * 100:.2f}%, s {found['delay_s'] * 1e12:.1f} ps after t6 rises, "
              f"s_half {found['delay_h'] * 1e12:.1f} ps after t6 falls")
        margins.append(found)
    print(f"split_pct = {(results['m3'] - results['m5']) / results['m5'] * 100:.4f}")

    # Check that the prescaler divides t6 by 4 across both modes
    for output in ("s0", "s1", "h0", "h1"):
        ratio = prescaler.division(time, signal(vectors, "t6"), signal(vectors, output), vdd / 2, SETTLE)
        print(f"div_{output} = {ratio:.4f}")

    # Report the worst read margins of both modes
    print(f"duty_max_pct = {max(found['duty'] for found in margins) * 100:.3f}")
    print(f"duty_min_pct = {min(found['duty'] for found in margins) * 100:.3f}")
    for name in ("s_after", "s_before", "h_after", "h_before"):
        print(f"{name}_ps = {min(found[name] for found in margins) * 1e12:.2f}")


if __name__ == "__main__":
    main()
