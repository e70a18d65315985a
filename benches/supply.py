#!/usr/bin/env python3
"""Mean supply current of each analog block in the faster mode"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate
from meas import mesh, supply
from meas.wave import read_wrdata, signal

SETTLE = 8e-9
M5_AT = 20e-9
STOP = 40e-9

# The capture rank and its clock draw from VDDC, which is not an analog block.
# The supplies ramp up from 0 V, so the operating point is the trivial one.
BODY = """
.include "{root}/benches/fixture.spice"
vdd vdd 0 pwl(0 0 0.5n {vdd})
vddc vddc 0 pwl(0 0 0.5n {vdd})
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 200
vmode mode_src 0 pwl(0 0 {m5} 0 {m5_edge} {vdd})
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50
xfix en mode_in clk vdd vddc 0 analog_fixture
.tran 10p {stop}
.control
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata supply.dat {vectors}
.endc
"""


def currents(time, vectors, tap, switches, vdd, start, stop):
    """Frequency and {block: mean current} over whole periods of t0 in [start, stop].

    The header feeds the mesh and the switch the prescaler with its copies; the rest of
    the VDD pin's current is the tap buffers', with the mode buffers and the two gate
    inverters."""
    first, last, freq = mesh.whole_periods(time, tap, vdd / 2, start, stop)
    total = supply.mean_draw(time, vectors["i(vdd)"], first, last)
    # Take each finger's magnitude, since an extraction may swap drain and source
    found = {block: sum(abs(supply.mean_draw(time, vectors[probe.lower()], first, last)) for probe in probes)
             for block, probes in switches.items()}
    found["buffers"] = total - found["mesh"] - found["prescaler"]
    return freq, found


def main():
    where = simulate.corner()
    vdd = where["vdd"]
    tap = simulate.net(where, "t0")
    switches = {"mesh": [f"@n.{path}[ids]" for path in simulate.switch_devices(where, "xhdr", "hdr", "vddm")],
                "prescaler": [f"@n.{path}[ids]" for path in simulate.switch_devices(where, "xpsw", "psw", "vddp")]}
    probes = [f"v({tap})", "i(vdd)"] + [probe for group in switches.values() for probe in group]
    body = BODY.format(root=simulate.ROOT, vdd=vdd, m5=M5_AT, m5_edge=M5_AT + 50e-12, stop=STOP, vectors=" ".join(probes))
    print(f"supply: both modes to {STOP * 1e9:.0f} ns, VDD and VDDC apart")
    simulate.run(simulate.deck(where, "supply", body))
    time, vectors = read_wrdata(where["dir"] / "supply.dat")
    wave = signal(vectors, tap)
    modes = {"m3": currents(time, vectors, wave, switches, vdd, SETTLE, M5_AT),
             "m5": currents(time, vectors, wave, switches, vdd, M5_AT + SETTLE, time[-1])}
    for mode, (freq, found) in modes.items():
        print(f"supply: {mode} at {freq / 1e9:.4f} GHz draws {sum(found.values()) * 1e3:.4f} mA")
    faster = max(modes, key=lambda mode: modes[mode][0])
    freq, found = modes[faster]
    print(f"supply: the faster mode is {faster}")
    for block, current in found.items():
        print(f"idd_{block}_ma = {current * 1e3:.4f}")
    print(f"f_ghz = {freq / 1e9:.4f}")
    print(f"idd_ma = {sum(found.values()) * 1e3:.4f}")


if __name__ == "__main__":
    main()
