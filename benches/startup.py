#!/usr/bin/env python3
"""Mesh start-up from enable, random states and named states"""

import math
import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate
from meas import mesh
from meas.wave import signal

SEEDS = range(1, 21)
EN_AT = 1e-9
RAMP = 0.5e-9
# A start counts as settled only where every net shows three settled periods after
# it, so a run reads settles up to about its length less four periods (8 ns after
# enable and 7 ns from a state at the 0.577 GHz of ss_hot, about four periods from a
# state at every corner). A later settle reads as unsettled, never as met.
STOP_ENABLE = 16e-9
STOP_STATE = 14e-9
# The states after the enable run get as many periods of its frequency as the fixed
# lengths give at ss_hot, so a fast corner runs shorter but reads settles just as far.
STATE_PERIODS = 8
NAMED_PERIODS = 9
SWING = 0.75
# Largest time step and method. The trapezoidal rule at 40 ps gave the figures of gear
# at 20 ps (settle 4.430 against 4.428 ns and named states 4.846 against 4.843 ns at
# ss_hot, 1.828 against 1.826 and 1.930 against 1.923 ns at ff_cold, every run of
# `signoff sim ... startup --corner C`) in 36% and 23% less CPU time.
TRAN_STEP = "40p"
METHOD = "trap"
WINDING_SPAN = 4e-9
# A run ends this many periods after its settle point, once it reads as settled and
# wound, or else at its full length. The settle measure needs three settled periods
# after that point, and the fourth leaves the final period to settled edges alone.
PERIODS_AFTER_SETTLE = 4
# First look at a start this long after it, then at least once a period of its first
# tap (LOOK_PERIOD before it has one)
LOOK_FIRST = 4e-9
LOOK_PERIOD = 1e-9
OUTER = [f"n{k}" for k in range(12)]
INNER = ["p1", "p2", "l3", "l5"]
# The inner nodes in each mode's loop. The other branch is an idle load behind an open
# gate: its starved inverters filter it, and on the extracted core the m5 branch reaches
# only half of the supply in m3, so it is started from a random state but not judged.
LOOP = {"m3": ["l3"], "m5": ["p1", "p2", "l5"]}
TAPS = [f"t{k}" for k in range(12)]

FIXTURE = """
.include "{root}/benches/fixture.spice"
vdd vdd 0 {supply}
ven en_src 0 {en}
ren en_src en 200
vmode mode_src 0 {mode}
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50
{fixture}
{ic}
.option method={method}
.tran {step} {stop}{uic}
"""


def net(where, node):
    """The probe name of a tap, VDDM or a mesh net: outer nodes are nets of the core, the
    rest of the mesh."""
    if node in OUTER:
        return simulate.net(where, f"xcore.{node}")
    if node in INNER:
        return simulate.net(where, f"xcore.xmesh.{node}")
    return simulate.net(where, node)


def named_states(vdd):
    """Initial node voltages of the three states that a poorly ratioed mesh can hold."""
    three_phase = {f"n{k}": vdd / 2 * (1 + math.sin(math.radians(-240 * k))) for k in range(12)}
    mid_rail = {f"n{k}": (vdd, 0.0, vdd / 2)[k % 3] for k in range(12)}
    latch = {f"n{k}": vdd if k % 2 == 0 else 0.0 for k in range(12)}
    return {"three_phase": three_phase, "mid_rail": mid_rail, "latch": latch}


def random_state(seed, vdd):
    draw = random.Random(seed)
    return {node: round(draw.uniform(0, vdd), 4) for node in OUTER + INNER}


def ic_lines(where, state, vdd):
    lines = [f".ic v({net(where, 'vddm')})={vdd}"]
    lines += [f".ic v({net(where, node)})={volts}" for node, volts in state.items()]
    return "\n".join(lines)


def judge(time, nodes, vdd, start, quiet=False):
    """Settle time, winding and rising edges of the first tap of a start, from the
    waveforms of its judged nodes (outer nodes, loop nets and taps, the 12 taps last)."""
    settle = mesh.settle_time(time, nodes, vdd / 2, SWING * vdd, start)
    taps = nodes[-12:]
    # Take the winding over the last four periods, or 4 ns where that is longer and
    # leaves the first third of the run out
    edges = mesh.crossings(time, taps[0], vdd / 2, "rise")
    try:
        span = max(min(WINDING_SPAN, time[-1] / 3), 4 * float(edges[-1] - edges[-2])) if len(edges) > 1 else WINDING_SPAN
        is_wound = mesh.wound(mesh.tap_lags(time, taps, vdd / 2, time[-1] - span, time[-1]))
    except ValueError as error:
        if not quiet:
            print(f"startup: no winding found ({error})")
        is_wound = False
    return settle, is_wound, edges


def next_look(time, nodes, vdd, start):
    """When to look at a start again, or None once it has run PERIODS_AFTER_SETTLE periods
    past its settle point, settled and wound."""
    settle, is_wound, edges = judge(time, nodes, vdd, start, quiet=True)
    period = float(np.median(np.diff(edges[-5:]))) if len(edges) > 2 else LOOK_PERIOD
    if not math.isnan(settle) and is_wound:
        end = start + settle + PERIODS_AFTER_SETTLE * period
        return None if time[-1] >= end else end

    # Look again where the run would end if its latest unsettled period so far were the last
    latest = mesh.settle_time(time, nodes, vdd / 2, SWING * vdd, start, settled_periods=0)
    if math.isnan(latest):
        return time[-1] + period
    return max(time[-1] + period / 4, start + latest + PERIODS_AFTER_SETTLE * period)


def one_start(where, name, mode, state, longest=None):
    vdd = where["vdd"]
    level = f"{vdd}" if mode == "m5" else "0"
    # Ramp the supply before enable, as the deck benches do, because a steady supply
    # gave no operating point at ss_cold
    if state is None:
        en, ic, stop, start = f"pwl(0 0 {EN_AT} 0 {EN_AT + 50e-12} {vdd})", "", STOP_ENABLE, EN_AT
        supply = f"pwl(0 0 {RAMP} {vdd})"
    else:
        en, ic, stop, start = f"dc {vdd}", ic_lines(where, state, vdd), STOP_STATE, 0.0
        supply = f"dc {vdd}"
    stop = longest or stop
    probes = [f"v({net(where, node)})" for node in OUTER + INNER + TAPS + ["vddm"]]
    # Start the given states from their .ic values with no operating point, which at
    # ss_cold failed to converge from some states. Nets not named start at 0 V.
    body = FIXTURE.format(root=simulate.ROOT, fixture=simulate.FIXTURE, vdd=vdd, supply=supply, en=en, mode=f"dc {level}", ic=ic, method=METHOD, step=TRAN_STEP, stop=stop,
                          uic="" if state is None else " uic")
    names = [net(where, node) for node in OUTER + LOOP[mode] + TAPS]

    def judged(vectors):
        return [signal(vectors, name) for name in names]

    _, time, vectors = simulate.run_until(simulate.deck(where, name, body), " ".join(probes), f"{name}.dat",
                                          lambda time, vectors: next_look(time, judged(vectors), vdd, start),
                                          start + LOOK_FIRST)
    settle, is_wound, edges = judge(time, judged(vectors), vdd, start)
    drop = vdd - float(signal(vectors, net(where, 'vddm'))[time > time[-1] - 3e-9].mean())
    good = is_wound and not math.isnan(settle)
    period = float(np.median(np.diff(edges[-5:]))) if good else math.nan
    print(f"startup: {name}: settle {settle * 1e9:.2f} ns, wound {is_wound}, header drop {drop * 1e3:.1f} mV, "
          f"run ended at {time[-1] * 1e9:.2f} of {stop * 1e9:.2f} ns")
    return (settle if good else math.nan), drop, period


def run_lengths(period):
    """Lengths of the random and the named starts, from the period of the start from enable.

    Without a settled start from enable the fixed lengths stand."""
    if math.isnan(period):
        return STOP_STATE, STOP_ENABLE
    return STATE_PERIODS * period, NAMED_PERIODS * period


def main():
    where = simulate.corner()
    vdd = where["vdd"]
    # The crossings run only the start from enable, which is the most symmetric one
    enable_only = sys.argv[1:] == ["--enable"]
    if sys.argv[1:] and not enable_only:
        raise SystemExit(f"startup: unknown arguments {' '.join(sys.argv[1:])}")
    worst, named_worst, named_bad, drops = 0.0, 0.0, 0, []
    for mode in ("m3", "m5"):
        settle, drop, period = one_start(where, f"enable_{mode}", mode, None)
        drops.append(drop)
        worst = math.nan if math.isnan(settle) or math.isnan(worst) else max(worst, settle)
        if enable_only:
            continue
        random_stop, named_stop = run_lengths(period)
        print(f"startup: {mode}: random starts run {random_stop * 1e9:.2f} ns, named states {named_stop * 1e9:.2f} ns")
        for seed in SEEDS:
            settle, _, _ = one_start(where, f"random{seed}_{mode}", mode, random_state(seed, vdd), random_stop)
            worst = math.nan if math.isnan(settle) or math.isnan(worst) else max(worst, settle)
        for name, state in named_states(vdd).items():
            # The named states settle last, so they get the longer run
            settle, _, _ = one_start(where, f"{name}_{mode}", mode, state, named_stop)
            named_bad += math.isnan(settle)
            named_worst = math.nan if math.isnan(settle) or math.isnan(named_worst) else max(named_worst, settle)
    print(f"settle_ns = {worst * 1e9:.4f}")
    if not enable_only:
        print(f"named_unsettled = {named_bad}")
        print(f"named_settle_ns = {named_worst * 1e9:.4f}")
    print(f"header_drop_mv = {max(drops) * 1e3:.3f}")


if __name__ == "__main__":
    main()
