#!/usr/bin/env python3
"""Mesh against a ring of kit logic"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import fastslow, simulate
from meas import mesh, track
from meas.wave import WaveError, read_wrdata, signal

EN_AT = 1e-9
# The extracted mesh settles 2.2 to 3.5 ns after en at the seven points, and each run is checked
MESH_START = EN_AT + 5e-9
MESH_STOP = 18e-9
# The ring can sit near its midpoint for several ns after the supply ramp before it
# breaks into oscillation (settled 6 to 13 ns after the ramp), so its window starts late.
# It is small, so the long run costs little.
RING_START = 20e-9
RING_STOP = 50e-9
STAGES = 11
FAN_OUT = 4
# A period counts as settled within 0.1% of the final one and at 80% of the supply
PERIOD_TOLERANCE = 1e-3
SWING = 0.8

MESH_BODY = """
.include "{root}/benches/fixture.spice"
vdd vdd 0 pwl(0 0 0.5n {vdd})
ven en_src 0 pwl(0 0 {en} 0 {en_edge} {vdd})
ren en_src en 200
vmode mode_src 0 0
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50
{fixture}
.tran 10p {stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v({tap})
run
wrdata {name}.dat v({tap})
.endc
"""

RING_BODY = """
vdd vdd 0 pwl(0 0 0.5n {vdd})
{stages}
.tran 5p {stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ring0)
run
wrdata {name}.dat v(ring0)
.endc
"""


def ring_stages():
    """Inverters of the ring, each output loaded by the next stage and three more inv_1 inputs."""
    lines = []
    for stage in range(STAGES):
        node = f"ring{(stage + 1) % STAGES}"
        lines.append(f"xstage{stage} {node} ring{stage} vdd 0 sg13g2_inv_1")
        lines += [f"xload{stage}_{load} load{stage}_{load} {node} vdd 0 sg13g2_inv_1" for load in range(1, FAN_OUT)]
    return "\n".join(lines)


def point_header(where, process, vdd, celsius):
    """The corner's header with the point's process, supply and temperature."""
    text = simulate.header_text(where)
    if process != where["process"]:
        text = fastslow.swapped(text, process)
    text, temperatures = re.subn(r"(?im)^\.temp\s+\S+", f".temp {celsius:g}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if temperatures != 1 or supplies != 1:
        raise simulate.SimulationError(f"the header sets {temperatures} temperatures and {supplies} supplies, one of each wanted")
    return text


def settled_frequency(path, node, vdd, settle_from, start, stop):
    """Frequency of node over [start, stop], after checking that it settled before start."""
    time, vectors = read_wrdata(path)
    volts = signal(vectors, node)
    settle = mesh.settle_time(time, [volts], vdd / 2, SWING * vdd, settle_from, PERIOD_TOLERANCE)

    # Count two periods from the first edge as unsettled too, because a node that sits
    # still and then starts cleanly has no bad period for settle_time to find
    edges = mesh.crossings(time, volts, vdd / 2, "rise", settle_from)
    if len(edges) > 2:
        settle = max(settle, edges[2] - settle_from)
    if not settle_from + settle <= start:
        raise WaveError(f"{path.name}: {node} is not settled at {start * 1e9:g} ns (settle {settle * 1e9:.2f} ns)")
    return mesh.frequency(time, volts, vdd / 2, start, stop), settle


def run_point(where, process, vdd, celsius):
    label = f"{process}_{vdd * 1000:.0f}mv_{celsius:g}c".replace("-", "m")
    header = point_header(where, process, vdd, celsius)

    # Run the whole part in m3
    name = f"mesh_{label}"
    tap = simulate.net(where, "t0")
    body = MESH_BODY.format(root=simulate.ROOT, fixture=simulate.FIXTURE, tap=tap, vdd=vdd, en=EN_AT,
                            en_edge=EN_AT + 50e-12, stop=MESH_STOP, name=name)
    simulate.run(simulate.deck(where, name, body, header))
    mesh_hz, mesh_settle = settled_frequency(where["dir"] / f"{name}.dat", tap, vdd, EN_AT, MESH_START, MESH_STOP)

    # Run the ring from the supply ramp
    name = f"ring_{label}"
    body = RING_BODY.format(vdd=vdd, stages=ring_stages(), stop=RING_STOP, name=name)
    simulate.run(simulate.deck(where, name, body, header))
    ring_hz, ring_settle = settled_frequency(where["dir"] / f"{name}.dat", "ring0", vdd, 0.0, RING_START, RING_STOP)

    print(f"track: {track.point_name(process, vdd, celsius)}: mesh {mesh_hz / 1e9:.6f} GHz settled "
          f"{mesh_settle * 1e9:.2f} ns after en, ring {ring_hz / 1e9:.6f} GHz settled {ring_settle * 1e9:.2f} ns",
          flush=True)
    return {"process": process, "vdd": vdd, "temp": celsius, "mesh": mesh_hz, "ring": ring_hz}


def main():
    where = simulate.corner()
    if where["process"] != "tt" or abs(where["vdd"] - 1.2) > 1e-9 or abs(float(where["temp"]) - 27) > 1e-9:
        raise simulate.SimulationError("track is defined at the typical corner, 1.2 V and 27 C")
    print(f"track: {len(track.POINTS)} points, mesh in m3 from {MESH_START * 1e9:g} to {MESH_STOP * 1e9:g} ns, "
          f"ring from {RING_START * 1e9:g} to {RING_STOP * 1e9:g} ns", flush=True)
    points = [run_point(where, *point) for point in track.POINTS]

    # Keep the points for the datasheet plot
    table = where["dir"] / "track.csv"
    track.write_points(table, points)
    track.read_points(table)
    print(f"track: wrote {table}")

    for name, value in track.figures(points).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
