#!/usr/bin/env python3
"""One reading of the whole macro against the mesh transient"""

import argparse
import re
import subprocess
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate
from meas import mesh, reading
from meas.wave import read_wrdata, signal

CLK_PERIOD = 10e-9
CLK_DELAY = 2e-9
EN_AT = 1e-9
RESET_AT = 5e-9
START_AT = 7e-9
# start is seen after two synchronizing edges, then the controller waits for en and settles for two
# cycles, so the window opens at clk edge 6 (counting from 0) and closes 20 edges later.
EDGE_A = 6
WINDOW_EDGES = 20
STOP = CLK_DELAY + (EDGE_A + WINDOW_EDGES + 2) * CLK_PERIOD + 3e-9
# The window opens this long before a q edge, the hardest case for the coarse count.
LEAD = 0.1e-9
LEAD_MAX = 0.2e-9
# The first run stops a clk period before the window opens, and the q edges after it are
# counted on from a line fitted to those of its last 15 ns. In m5 the controller applies
# the mode at the third clk edge after reset (about 32 ns), 5 ns before that span. On
# the part at tt the shift came within 0.4 ps of that of a run to 82 ns in both modes.
PRE_BEFORE = CLK_PERIOD
PRE_SPAN = 15e-9
# Each run pauses this many times to report how far the transient has got
REPORTS = 10
# Time step of the transient, which is also its largest step, and its method. On the
# extracted part at ff_cold (the part bench's deck, 32 ns, one run each) the trapezoidal
# rule at 20 ps put the mesh 0.28% below a gear run at 2.5 ps, as gear at 10 ps did
# (0.26%), in half the time points; trapezoidal at 5 ps matched gear at 2.5 ps within
# 0.001%. Both counts of a reading come from one waveform, so such a shift cancels.
TRAN_STEP = 20e-12
METHOD = "trap"
# The vectors that the run keeps and writes: only these, which saves memory and time
VECTORS = " ".join(["v(xdut.xanalog.t0)", "v(xdut.xanalog.s1)", "v(xdut.window)", "v(clk)", "v(done)", "v(err)"]
                   + [f"v(p{n})" for n in range(16)])
REACHED = re.compile(r"^transient_time\s+(\S+)", re.M)

# The supply ramps up from 0 V, so the operating point is the trivial one. At ss_cold
# with a steady supply it failed to converge.
SOURCES = """
vdd vdd 0 pwl(0 0 0.5n {vdd})
vclk clk_src 0 pulse(0 {vdd} {clk_delay} 50p 50p {clk_high} {clk_period})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {en_at} 0 {en_edge} {vdd})
ren en_src en 200
"""

MAIN = """
{frecon}
{sources}
vrst rst_src 0 pwl(0 0 {reset_at} 0 {reset_edge} {vdd})
rrst rst_src rst_n 200
vstart start_src 0 pwl(0 0 {start_at} 0 {start_edge} {vdd})
rstart start_src start 200
vreq req_src 0 dc {mode_level}
rreq req_src mode_req 200
vtest test_en 0 dc 0
vscan_en scan_en 0 dc 0
vscan_in scan_in 0 dc 0
xdut clk rst_n en start mode_req test_en scan_en scan_in
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 done err tout scan_out vdd 0 frecon
.option method={method}
.tran {step:g} {stop}
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save {vectors}
{run}
wrdata {name}.dat {vectors}
.endc
"""


def sources(vdd, shift):
    return SOURCES.format(vdd=vdd, clk_delay=CLK_DELAY + shift, clk_high=CLK_PERIOD / 2 - 50e-12, clk_period=CLK_PERIOD,
                          en_at=EN_AT, en_edge=EN_AT + 50e-12)


def whole_run(where, name, mode, shift, stop):
    """Run the whole macro with clk delayed by shift until stop, and read back its waveforms."""
    vdd = where["vdd"]
    mode_level = vdd if mode == "m5" else 0.0
    body = MAIN.format(frecon=simulate.with_cosim(where, "spice/frecon.spice"), sources=sources(vdd, shift), vdd=vdd,
                       reset_at=RESET_AT, reset_edge=RESET_AT + 50e-12, start_at=START_AT, start_edge=START_AT + 50e-12,
                       mode_level=mode_level, method=METHOD, step=TRAN_STEP, stop=stop, run=paused_run(stop), vectors=VECTORS, name=name)
    run_reporting(simulate.deck(where, name, body), f"{mode}: {name} run", stop, minutes=40)
    return read_wrdata(where["dir"] / f"{name}.dat")


def paused_run(stop, step=TRAN_STEP, reports=REPORTS):
    """The .control lines that run the transient to stop, pausing to echo the time reached.

    The pauses count accepted time points (stop after), because a condition on time
    (stop when time > t) puts a breakpoint at t and changes every later step. No step
    is longer than the .tran step, so a run has at least stop / step points and every
    pause is reached. A pause is deleted before the run resumes."""
    points = stop / step
    lines = []
    for k in range(1, reports):
        lines += [f"stop after {int(points * k / reports)}", "run" if k == 1 else "resume",
                  "let reached = time[length(time) - 1]", "echo transient_time $&reached", "delete all"]
    lines.append("resume" if reports > 1 else "run")
    return "\n".join(lines)


def run_reporting(path, label, stop, minutes=30):
    """Run one deck with one thread as simulate.run does, and print the time that the transient reaches."""
    # Line buffering lets each echo through the pipe as it is printed
    command = ["stdbuf", "-oL", "ngspice", "-b", path.name]
    began = clock.monotonic()
    process = subprocess.Popen(command, cwd=path.parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    timer = threading.Timer(minutes * 60, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            reached = REACHED.match(line)
            if reached:
                seconds = float(reached[1])
                print(f"reading {label} at {seconds * 1e9:.0f} of {stop * 1e9:.0f} ns "
                      f"({seconds / stop * 100:.0f}%), {(clock.monotonic() - began) / 60:.1f} min")
        process.wait()
    finally:
        timed_out = not timer.is_alive()
        timer.cancel()
    text = "".join(lines)
    path.with_suffix(".log").write_text(text)
    if timed_out:
        raise simulate.SimulationError(f"{path.name} had not finished after {minutes} minutes")
    if process.returncode != 0 or simulate.ERROR.search(text):
        found = simulate.ERROR.search(text)
        raise simulate.SimulationError(f"{path.name} failed ({found[0] if found else f'exit {process.returncode}'}); "
                                       f"see {path.with_suffix('.log')}")
    return text


def counted_edges(edges, start, stop, until):
    """The rising q edges from start on, counted on past stop up to until by a straight
    line fitted to the edges in [start, stop]."""
    fitted = edges[(edges >= start) & (edges <= stop)]
    if len(fitted) < 2:
        raise simulate.SimulationError(f"{len(fitted)} q edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                                       "at least 2 needed for a period")
    # Each edge must come after the one before: the fitted slope alone can be left a
    # rounding error above zero by edges that do not advance
    if np.any(np.diff(fitted) <= 0):
        raise simulate.SimulationError("the q edges do not advance")
    period, origin = np.polyfit(np.arange(len(fitted)), fitted, 1)
    return origin + period * np.arange(int(np.ceil((until - origin) / period)) + 1)


def clock_shift(q_edges, t_a):
    """Delay of clk that opens the window LEAD before the first q edge after t_a."""
    later = q_edges[q_edges > t_a + LEAD]
    if len(later) == 0:
        raise simulate.SimulationError("no q edge after the window opens in the first run")
    return later[0] - LEAD - t_a


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("m3", "m5"))
    mode = parser.parse_args().mode
    where = simulate.corner()
    vdd = where["vdd"]
    t_a = CLK_DELAY + EDGE_A * CLK_PERIOD

    # Time the q edges and set the clock phase
    # The mode reaches the mesh through the controller, so the first run is the whole
    # macro too. Moving clk moves the mode change with it, which shifts the mesh phase
    # at t_a by well under 0.1 ns.
    # Only the typical corner pays for the first run; elsewhere clk keeps its phase.
    shift = 0.0
    if where["process"] == "tt":
        stop = t_a - PRE_BEFORE
        print(f"reading {mode}: first run to {stop * 1e9:.0f} ns with clk undelayed")
        time, vectors = whole_run(where, "first", mode, 0.0, stop)
        q_edges = mesh.crossings(time, signal(vectors, "xdut.xanalog.s1"), vdd / 2, "rise")
        shift = clock_shift(counted_edges(q_edges, stop - PRE_SPAN, stop, t_a + LEAD + CLK_PERIOD), t_a)
    print(f"reading {mode}: clk delayed by {shift * 1e9:.4f} ns")

    # Run the whole macro
    print(f"reading {mode}: whole macro with the controller to {(STOP + shift) * 1e9:.0f} ns")
    time, vectors = whole_run(where, "main", mode, shift, STOP + shift)

    # Find the window's clock edges
    clk_edges = mesh.crossings(time, signal(vectors, "clk"), vdd / 2, "rise")
    window = signal(vectors, "xdut.window")
    opened = mesh.crossings(time, window, vdd / 2, "rise")
    closed = mesh.crossings(time, window, vdd / 2, "fall")
    if len(opened) != 1 or len(closed) != 1:
        raise simulate.SimulationError(f"the window opened {len(opened)} and closed {len(closed)} times")
    start = clk_edges[clk_edges < opened[0]][-1]
    stop = clk_edges[clk_edges < closed[0]][-1]
    if abs(start - (t_a + shift)) > 1e-9 or abs(stop - start - WINDOW_EDGES * CLK_PERIOD) > 1e-9:
        raise simulate.SimulationError(f"the window ran from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                                       f"not from clk edge {EDGE_A} for {WINDOW_EDGES} periods")
    q_edges = mesh.crossings(time, signal(vectors, "xdut.xanalog.s1"), vdd / 2, "rise", start)
    lead = q_edges[0] - start
    print(f"reading {mode}: window {start * 1e9:.3f} to {stop * 1e9:.3f} ns, next q edge {lead * 1e12:.1f} ps after it opens")
    if where["process"] == "tt" and not 0 < lead <= LEAD_MAX:
        raise simulate.SimulationError(f"the window opened {lead * 1e12:.1f} ps before a q edge, not within {LEAD_MAX * 1e12:.0f} ps")

    # Compare the reported frequency with the transient
    end = time > stop + 2 * CLK_PERIOD + 1e-9
    done = signal(vectors, "done")[end]
    error = signal(vectors, "err")[end]
    if done.min() < 0.9 * vdd or error.max() > 0.1 * vdd:
        raise simulate.SimulationError("the reading did not end with done high and err low")
    periods = reading.word([signal(vectors, f"p{n}")[-1] for n in range(16)], vdd / 2)
    reported = reading.reported_frequency(periods, WINDOW_EDGES * CLK_PERIOD)
    measured = mesh.frequency(time, signal(vectors, "xdut.xanalog.t0"), vdd / 2, start, stop)
    print(f"reading {mode}: periods_x12 {periods}, reported {reported / 1e9:.5f} GHz, transient {measured / 1e9:.5f} GHz")
    print(f"q_lead_ps = {lead * 1e12:.2f}")
    print(f"periods_x12 = {periods}")
    print(f"f_reported_ghz = {reported / 1e9:.6f}")
    print(f"f_transient_ghz = {measured / 1e9:.6f}")
    print(f"err_pct = {reading.error_pct(reported, measured):.5f}")


if __name__ == "__main__":
    main()
