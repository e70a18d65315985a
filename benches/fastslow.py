#!/usr/bin/env python3
"""Fast over slow process at 1.2 V and 27 C"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate
from meas import mesh
from meas.wave import read_wrdata, signal

SETTLE = 8e-9
M5_AT = 20e-9
PROCESS = {"ff": ("mos_ff", "cap_bcs", "res_bcs"), "ss": ("mos_ss", "cap_wcs", "res_wcs")}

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
.tran 10p 40n
.control
set wr_singlescale
set wr_vecnames
save v({tap})
run
wrdata {name}.dat v({tap})
.endc
"""


def swapped(header, process):
    """The corner's header with the transistors and passives of another process."""
    mos, cap, res = PROCESS[process]
    text, count = re.subn(r"(cornerMOS[lh]v\.lib\s+)mos_\w+", rf"\g<1>{mos}", header)
    text, more = re.subn(r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>{cap}", text)
    text, most = re.subn(r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>{res}", text)
    if count != 2 or more != 1 or most != 1:
        raise simulate.SimulationError("the header does not load the kit's MOS, CAP and RES corners as expected")
    return text


def frequencies(where, process):
    name = f"fastslow_{process}"
    vdd = where["vdd"]
    body = BODY.format(root=simulate.ROOT, fixture=simulate.FIXTURE, tap=simulate.net(where, "t0"), vdd=vdd, m5=M5_AT, m5_edge=M5_AT + 50e-12, name=name)
    simulate.run(simulate.deck(where, name, body, swapped(simulate.header_text(where), process)))
    time, vectors = read_wrdata(where["dir"] / f"{name}.dat")
    tap = signal(vectors, simulate.net(where, "t0"))
    found = (mesh.frequency(time, tap, vdd / 2, SETTLE, M5_AT), mesh.frequency(time, tap, vdd / 2, M5_AT + SETTLE, time[-1]))
    print(f"fastslow: {process}: m3 {found[0] / 1e9:.4f} GHz, m5 {found[1] / 1e9:.4f} GHz")
    return found


def main():
    where = simulate.corner()
    if where["process"] != "tt" or abs(where["vdd"] - 1.2) > 1e-9 or abs(float(where["temp"]) - 27) > 1e-9:
        raise simulate.SimulationError("fastslow is defined at the typical corner, 1.2 V and 27 C")
    fast = frequencies(where, "ff")
    slow = frequencies(where, "ss")
    gains = [(f / s - 1) * 100 for f, s in zip(fast, slow)]
    print(f"gain_m3_pct = {gains[0]:.3f}")
    print(f"gain_m5_pct = {gains[1]:.3f}")
    print(f"gain_pct = {min(gains):.3f}")


if __name__ == "__main__":
    main()
