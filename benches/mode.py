#!/usr/bin/env python3
"""Levels of the two mode lines at the part's top"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate
from meas.wave import WaveError, read_wrdata, signal

M5_AT = 2e-9
STOP = 4e-9
# Each level is the mean over the last 0.4 ns before the mode changes or the run ends
SPAN = 0.4e-9

# en stays low, so the mesh and the prescaler rest and the run takes few steps. The
# supply ramps up from 0 V, so the operating point is the trivial one.
BODY = """
.include "{root}/benches/fixture.spice"
vdd vdd 0 pwl(0 0 0.5n {vdd})
ven en 0 dc 0
vmode mode_src 0 pwl(0 0 {m5} 0 {m5_edge} {vdd})
rmode mode_src mode_in 200
vclk clk 0 dc 0
{fixture}
.tran 10p {stop}
.control
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata mode.dat {vectors}
.endc
"""


def levels(time, volts):
    """Mean level of a line in m3 and in m5, each over the SPAN before its end."""
    found = []
    for end in (M5_AT, STOP):
        inside = (time >= end - SPAN) & (time <= end)
        if not inside.any() or time[-1] < STOP * (1 - 1e-6):
            raise WaveError(f"the run holds no level before {end * 1e9:.1f} ns")
        found.append(float(volts[inside].mean()))
    return found


def polarity(mode, mode_b, vdd):
    """The smaller swing of the two lines from m3 to m5, each in its own sense and as a
    share of the supply: 1 for lines that follow mode_in, -1 for crossed lines."""
    (mode_m3, mode_m5), (mode_b_m3, mode_b_m5) = mode, mode_b
    return min(mode_m5 - mode_m3, mode_b_m3 - mode_b_m5) / vdd


def main():
    where = simulate.corner()
    vdd = where["vdd"]
    lines = {name: simulate.net(where, name) for name in ("mode", "mode_b")}
    vectors = " ".join(f"v({path})" for path in lines.values())
    body = BODY.format(root=simulate.ROOT, fixture=simulate.FIXTURE, vdd=vdd, m5=M5_AT, m5_edge=M5_AT + 50e-12,
                       stop=STOP, vectors=vectors)
    print(f"mode: part with en low, mode_in rising at {M5_AT * 1e9:.0f} ns")
    simulate.run(simulate.deck(where, "mode", body))
    time, waves = read_wrdata(where["dir"] / "mode.dat")
    found = {name: levels(time, signal(waves, path)) for name, path in lines.items()}
    for name, (m3, m5) in found.items():
        print(f"mode: {name} at {m3:.4f} V in m3 and {m5:.4f} V in m5")
        print(f"{name}_m3_v = {m3:.4f}")
        print(f"{name}_m5_v = {m5:.4f}")
    print(f"polarity = {polarity(found['mode'], found['mode_b'], vdd):.4f}")


if __name__ == "__main__":
    main()
