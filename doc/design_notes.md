# Design notes

Each failure met while the macro was built, with its cause and fix. Figures name the
run that made them. All of them come from schematic simulations with estimated wire
loads.

## Mesh

**n4 lagged its neighbours by 2 to 4 deg.** The first mode-loop inverters were single
devices at L 0.5 to 1.0 um, and their gates and the two transmission gates put 4 to
8 fF more on n0, n8 and n4 than on the other nodes, which gave 3 to 7 deg of step
error at tt. The loop inverter is now a stack with minimum input devices next to its
output and two always-on long devices at the rails that set its weak strength, the
gates are minimum size, and n4 carries 2 fF less wire load than the other nodes.
The node step error at tt fell to 0.8 deg (m3) and 0.9 deg (m5). The drawn n4 must
keep this balance.

**Random starts locked into a three-phase state.** From 20 random node states at tt,
seeds 1, 3 and 18 settled at 0.69 GHz with a lag of 240 deg a stage and full swing in
both modes, and the three-phase and mid-rail starts did the same. Ring to chord width
ratios from 1.5 to 3, at L 0.22 and 0.13 um, all kept the lock. In a linear view the
drive into a node in that state is still 0.63 of the wanted state's at a ratio of 2,
and a CMOS node has gain to spare for both. Each node is now tied to the node five
sites on by an always-on pass pair (`con_link`, NMOS and PMOS 0.6/0.13 um). In the
wound state such nodes are 30 deg apart, in the three-phase state 120 deg, and in
the static states they sit at different levels, so the links load every unwanted
state about 3.3 times as hard as the wanted one. All 24 starts of each mode then
settled wound at tt in 1.6 ns or less, the links cost about 0.1 mA, and they halved
the node step error. This adds devices to the planned 30-inverter mesh.

**The mesh ran at 1.36 to 1.38 GHz at tt, above its band of 1.0 to 1.2 GHz,** and the
whole analog part drew 2.09 mA. The links, their 37 um of wire on every node and a
larger tap-buffer input stage brought it to 1.066 GHz (m3) and 1.061 GHz (m5), and
the current to 1.99 mA (bench freq and supply at tt). If the drawn links are shorter,
the ring and chord length can grow towards 0.24 um.

**Tap phase error reached 5.2 deg with mismatch.** The small first stage of the tap
buffer dominated the error, and a larger second stage made it worse. The first stage
is now NMOS 0.8/0.3 um and PMOS 2.4/0.3 um. Five mismatch seeds at tt then gave 3.2
deg at most.

**The mode loop moved n4 by 0.8 deg in m5.** Its drive on n4 differs between the
modes. n4 carries 2.5 fF less wire load than the other nodes, which gave 0.63 deg
(m3) and 0.53 deg (m5) at the taps.

## Header

**A 20 um header dropped about 100 mV at 0.8 mA.** The header is a 400 um PMOS of 40
fingers with a 0.94 pF MIM decoupling capacitor. It drops 5.3 mV at tt and 6.0 mV at
ff_cold, and a 1 um NMOS discharges VDDM while en is low.

**phase_m5 is missed at ss_cold by one mismatch sample.** Sample 7 gave 4.21 deg in
m5 and 3.84 deg in m3, and the other 47 samples of the phase bench stayed within
3.78 deg (`signoff sim signoff/frecon.toml phase`, schematic). The tap buffer's first
stage and the node load carry most of the mismatch. This is the first recorded attempt
at the row; sizing for ss_cold belongs to the corner and mismatch work.

## Controller

**Every output bit read 0.6 V in the co-simulation.** rst_n was low from time zero,
so Icarus saw no falling edge on the asynchronous reset of the q-domain counters, and
R and F stayed unknown. The co-simulation wrapper delays rst_n by 1 ps, and the RTL
is unchanged.

**The coarse count was read while it changed (second review, case R1).** With q taken
from s1, R steps at a fine position of 6.6 to 7.5 twelfths inside state 3 and F copies
it at the same point of state 1, so the plan's selection (F in states 0 and 1, R in
states 2 and 3) read each counter across its own step. A window closing late in a
state came out 48 twelfths off in the controller testbench. R is now read in states 1
and 2, F in state 3, and F plus one in state 0, which keeps every read at least 6.5
twelfths from a step of the counter read.

**The controller testbench passed the wrong counter selection.** At exactly 0.6, 1.1
and 2.4 GHz the window holds a whole number of q periods, so the same wrong offset
at both window edges cancels. Most settings of the testbench now use nearby
frequencies (0.6055, 1.113, 1.2096 and 2.3958 GHz), and one keeps 1.1 GHz.

## Benches

**The start-up bench set no random state on the outer nodes.** It named them as
nets of the mesh, where they are ports, and ngspice ignores an `.ic` on a node that
does not exist with only a warning. The run then stopped at `wrdata`, which found no
such vector. The outer nodes are now named as nets of con_core.

**The co-simulated reading found no controller.** ngspice lowers the case of the
path in `sim_args`, and a command bench gets no help from the sign-off tool with
`$ROOT`, so Icarus opened no image and the run went on with the controller's outputs
undefined. The reading bench links the image into its run folder under a lower-case
name and gives the macro's includes whole paths.

**A 10 ps step cap moves the frequency by 0.37%.** The freq bench gave 1.3787 GHz in
m3 at tt with `.tran 2p` and 1.3737 GHz with `.tran 10p` on the same netlist, at a
quarter of the CPU time (1.4 against 4.8 minutes). The benches that compare two
figures from one run (reading, phase, fastslow) see the same integration error on
both sides, so the 10 ps cap is kept there. The phase bench uses 5 ps.

## Prescaler

**The retimed copy failed at 3.5 GHz at tt.** The falling-edge TSPC stage evaluates
through two PMOS in series, and its floating input node was lifted by coupling. The
falling-edge cell was dropped, and the s_half pair is now made of rising-edge cells
clocked from t6 through a kit inverter.

**s_half missed its setup before the falling edge.** s reached the retiming pair
through the output inverter that carries the capture flip-flop and its wire. The ring
and the retiming pair now take the raw stage outputs, and the outside loads hang on
separate inverters.

**The clock inverter reached only 0.45 V at ss and 3 GHz.** The kit's inv_1 is too
weak for two flip-flop clocks there, so inv_2 is used.

**t6 was 1.7 deg late in its fundamental with a fully tied dummy.** The real
flip-flops switch after the clock has crossed, which adds charge late in each edge,
while the 50% crossings of t6 and its copies agreed. Each clock-input copy now holds a
real inv_2 with its output open and one evaluating precharge stage, at about 13.5 uA
each. Real minus copy in the fundamental is then within 0.55 deg at every corner.

**The prescaler works from 0.4 to 3.0 GHz at ss_hot and ss_cold, not to the plan's
3.5 GHz.** The mesh runs below 1.0 GHz at those corners, so three times its frequency
remains. This is left as it is.

**The plan placed the change of s at 6.6 to 7.5 twelfths.** With its output inverters
and loads the transistor prescaler changes s 97 to 151 ps after t6 rises and s_half
141 to 197 ps after t6 falls at tt (1.6 to 2.5 and 2.3 to 3.3 twelfths, about the same
at ss_hot and ff_cold). The controller's split between s and s_half moved to r of 0 to
5 and 6 to 11, which keeps every read 1.6 twelfths from a change at 47 to 53% duty.

**Operating points failed at ss_cold.** With a steady supply, some mismatch samples of
the phase deck, one random state of the start-up bench and the m5 reading found no
operating point. The deck benches and the reading now ramp the supply from 0 V over
0.5 ns and raise en at 1 ns, and the start-up bench starts its given states with `uic`.

**Random starts at ss_hot read as unsettled.** The settling test wanted six rising
edges on every net, and a 10 ns start at 0.66 GHz gives some nets only five. It now
wants three whole periods, and the winding is taken over the last four periods.

## Simulation cost

**`set xtrtol=7` against trtol 1.** The reading deck of mode m3 at tt was run twice on
the same netlist and clock phase, once with `set xtrtol=7` and once without, where
ngspice forces trtol to 1 because the deck holds XSPICE devices. The runs took 29162
and 29403 time points and 535 and 549 s of CPU, both reported 3297 twelfths, and the
mesh frequency over the window differed by 0.005% (1.373709 against 1.373772 GHz).
The 10 ps step cap of the deck, not trtol, sets the step here, so `xtrtol=7` is kept
and buys little.

**CPU time against the plan's budget.** Each bench was timed on its first transistor
runs at tt, one ngspice thread each, on the schematic with wire loads.

| bench | runs in sign-off | budget, CPU minutes a run | measured, CPU minutes a run |
|---|---|---|---|
| reading_m3, reading_m5 | 8 | 10 | 9, and at tt about 3 more for the first run that times the q edges |
| phase | 48 | 1 | 1.9 for 40 ns at a 5 ps cap, now 28 ns at a 10 ps cap (about 0.8) |
| startup | 4 | 8 | about 12 (48 starts of 10 to 13 ns at a 20 ps cap) |
| freq | 4 | 1 | 1.2 |
| supply | 1 | 1 | 1.4 |
| fastslow | 1 | 1 | 2.6 (two runs of 40 ns) |

The first whole run came to about 250 CPU minutes against the plan's 170, which would
not fit the 120 minutes of CI on a machine of 2 cores. The phase bench then moved to a
10 ps cap (2.42 against 2.39 deg on the same sample at tt), the random starts to
10 ns, and the first reading run to tt alone, which brings the estimate to about 180
CPU minutes. The start-up and reading benches still carry the overrun, because every
one of their runs holds the 16 capture flip-flops at transistor level as the real load
of the taps.
