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

## Simulation cost

**`set xtrtol=7` against trtol 1.** The reading deck of mode m3 at tt was run twice on
the same netlist and clock phase, once with `set xtrtol=7` and once without, where
ngspice forces trtol to 1 because the deck holds XSPICE devices. The runs took 29162
and 29403 time points and 535 and 549 s of CPU, both reported 3297 twelfths, and the
mesh frequency over the window differed by 0.005% (1.373709 against 1.373772 GHz).
The 10 ps step cap of the deck, not trtol, sets the step here, so `xtrtol=7` is kept
and buys little.
