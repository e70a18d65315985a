#!/usr/bin/env python3
"""Supply current with en low"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate
from meas import supply
from meas.wave import WaveError, read_wrdata

STOP = 300e-9
SPAN = 100e-9

# The supply ramps up from 0 V, so the operating point is the trivial one. A
# failed operating point would leave latches metastable, hence the transient.
BODY = """
.include "{root}/benches/fixture.spice"
vdd vdd 0 pwl(0 0 0.5n {vdd})
vddc vddc 0 pwl(0 0 0.5n {vdd})
ven en 0 0
vmode mode_in 0 0
vclk clk 0 0
xfix en mode_in clk vdd vddc 0 analog_fixture
.tran 100p {stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata standby.dat {vectors}
.endc
"""


def settled_draw(time, current, span):
    """Mean current drawn over the last span of a run."""
    if span <= 0:
        raise WaveError("the span to average over must be positive")
    last = float(time[-1])
    first = last - span
    if first < time[0]:
        raise WaveError(f"the run lasts {last - time[0]:.3g} s, shorter than the span of {span:.3g} s")
    return supply.mean_draw(time, current, first, last)


def main():
    where = simulate.corner()
    switches = {"header": [f"@n.{path}[ids]" for path in simulate.switch_devices(where, "xhdr", "hdr", "vddm")],
                "prescaler switch": [f"@n.{path}[ids]" for path in simulate.switch_devices(where, "xpsw", "psw", "vddp")]}
    vectors = ["i(vdd)", "i(vddc)"] + [probe for group in switches.values() for probe in group]
    body = BODY.format(root=simulate.ROOT, vdd=where["vdd"], stop=STOP, vectors=" ".join(vectors))
    print(f"standby: en, clk and mode_in low for {STOP * 1e9:.0f} ns, mean over the last {SPAN * 1e9:.0f} ns")
    simulate.run(simulate.deck(where, "standby", body))
    time, data = read_wrdata(where["dir"] / "standby.dat")
    if time[-1] < STOP * 0.999:
        raise WaveError(f"the run stopped at {time[-1]:.4g} s, before {STOP:.4g} s")

    # Split VDD into the two switches and the rest, then add VDDC
    analog = settled_draw(time, data["i(vdd)"], SPAN)
    capture = settled_draw(time, data["i(vddc)"], SPAN)
    # Take each finger's magnitude, since an extraction may swap drain and source
    found = {name: sum(abs(settled_draw(time, data[probe.lower()], SPAN)) for probe in probes)
             for name, probes in switches.items()}
    rest = analog - sum(found.values())
    print("standby: " + ", ".join(f"{name} {current * 1e6:.3f} uA" for name, current in found.items())
          + f", rest of VDD {rest * 1e6:.3f} uA, VDDC {capture * 1e6:.3f} uA")
    print(f"idd_ua = {(analog + capture) * 1e6:.4f}")


if __name__ == "__main__":
    main()
