# Design notes

Each failure met while the macro was built, with its cause and fix. Figures name the
run that made them. Up to the section on the drawn core they come from schematic
simulations with estimated wire loads. From there on they come from the extracted
core (capacitance only), unless a figure says otherwise.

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
sites on by an always-on pass pair (`con_link`, NMOS and PMOS 0.6/0.13 um, now 0.85/0.18 um for matching). In the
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

## Tap buffers and margin

The phase and current rows had no margin on the schematic: phase_m5 4.21 deg at
ss_cold (sample 7), and 1.989 mA at tt. Sizing aimed at 3.5 deg at every corner,
1.8 mA at tt (1.75 mA to leave room for the drawn core) and 0.6 GHz at ss_hot. Each
attempt below was run with `signoff sim signoff/frecon.toml phase --corner ss_cold -j 4`
(12 mismatch seeds), then `freq` at tt and ss_hot and `supply` at tt, all on the
schematic with estimated wire loads.

**The rising edge of the taps set the phase rows, through the tap buffer.** A buffer
takes about 56 deg of a period from node to tap at every corner, so a 2% spread of its
delay is 1.1 deg a tap. The kit's mismatch model spreads L by 2 nm and the threshold by
3.9 mV um (NMOS) over the root of the gate area, so the second stage at L 0.13 um
(1.0/0.13 and 1.6/0.13 um) had the largest delay spread, and the first stage's
threshold offset moved the rising edge against the falling one. The first stage is
now NMOS 0.9/0.4 um and PMOS 2.7/0.4 um, the same gate area as a 1.5 times wider
stage at L 0.3 um but with half the relative spread of L, and the second stage is 1.5
times wider (1.5/0.13 and 2.4/0.13 um). The ring and chord inverters are 4% narrower
(ring 1.15/4.22 um, chord 0.58/2.11 um, L 0.22 um) to pay for the larger input.

| attempt | phase_m5, phase_m3 at ss_cold (deg) | tt m3, m5 (GHz) | ss_hot m3, m5 (GHz) | supply at tt (mA) |
|---|---|---|---|---|
| 1, as landed | 4.21, 3.84 | 1.066, 1.061 | 0.659, 0.656 | 1.989 |
| 2, buffer 1.2/3.6 um at L 0.3, second stage 2.0/3.2 um | 3.34, 2.95 | 0.986, 0.982 | 0.612, 0.609 | 2.078 |
| 2a, as 2 with the first stage at L 0.2 and the mesh 9% narrower | 3.82, 3.45 | not run | not run | not run |
| 2b, first stage 0.9/2.7 um at L 0.4, second 1.5/2.4 um | 3.53, 3.15 | 1.004, 1.000 | 0.623, 0.620 | 2.025 |
| 3, as 2b with the mesh 4% narrower | 3.51, 3.14 | 0.985, 0.981 | 0.611, 0.608 | 1.968 |

Attempt 2 met the phase target but broke the 2 mA row, because the larger input
slowed the mesh without lowering its current, and the wider second stage drew more
crowbar current. Attempt 3 is the one kept. Its phase figures at every corner are:

| corner | phase_m3 (deg), sample | phase_m5 (deg), sample |
|---|---|---|
| tt | 2.76, 7 | 3.13, 7 |
| ss_hot | 2.82, 7 | 3.11, 7 |
| ss_cold | 3.14, 7 | 3.51, 7 |
| ff_cold | 2.70, 8 | 2.98, 7 |

The phase target of 3.5 deg is therefore missed by 0.01 deg at ss_cold, and the
current target of 1.8 mA by 0.17 mA. At tt the supply divides into 1.101 mA for the
header and mesh, 0.672 mA for the tap buffers and 0.195 mA for the prescaler with its
copies. Both targets together are out of reach with these levers. With the ss_hot
floor the mesh must run at 0.975 GHz or more at tt, so 1.8 mA allows 1.85 mA a GHz,
and the landed design already drew 1.87 mA a GHz. About 0.6 mA a GHz of that is fixed
by the load that every tap buffer drives (a capture flip-flop and a whole copy of the
prescaler's clock input, with its own current), and the mesh's node load is mostly
wire, inverter gates and the buffer input. A lighter clock input on the prescaler, or
a prescaler fed through its own small buffer from t6, would lower the fixed share, but
either changes the planned tap load and needs its own review.

On the extracted core the phase rows are met with the margin aimed at. The whole
sign-off run (`signoff run signoff/frecon.toml -j 6`, after the loop straps of the drawn
core) gave phase_m5 at most 3.27 deg (ss_cold, sample 2) and phase_m3 at most 3.34 deg
(ss_hot, sample 1), and at each corner:

| corner | phase_m3 (deg) | phase_m5 (deg) |
|---|---|---|
| tt | 3.03 | 3.01 |
| ss_hot | 3.34 | 2.98 |
| ss_cold | 3.29 | 3.27 |
| ff_cold | 2.96 | 2.90 |

The same run gave 1.831 mA at tt and 0.577 GHz at ss_hot, so the targets of 1.8 mA
and 0.6 GHz stay missed by 2% and 4%, while both rows (2 mA, 0.5 GHz) are met.

**The links carry about 30% of the phase error.** The same 12 seeds were run with the
link devices at four times the gate area (1.2/0.26 um for both, the same W/L) on
attempt 2. The draws of every other device stay the same, so the runs pair sample by
sample (correlation 0.97 over the 144 steps of each mode). The links' spread halves at
four times the area, so twice the change of each step is their own part at the landed
size: 0.58 deg rms a step in m3 and 0.55 deg in m5 on the rising edge, and 0.52 and
0.46 deg on the fundamental, which is 27 to 29% of the variance of the step error. The worst step at ss_cold fell from 3.34 to 2.96 deg
(m5) and from 2.95 to 2.69 deg (m3). The larger links also slowed the mesh by 4.8%
(0.935 GHz at tt, 0.582 GHz at ss_hot in m5) at the same 2.08 mA, so they were not
kept. Links of twice the area would buy about half of that gain for about half the
loss of speed.

**The phase windows opened before the slowest start had settled.** The m3 window
opened 5 ns after enable, while the start from enable settles 5.2 ns after it at
ss_cold. The m3 window now opens 7.5 ns after enable, and the mode changes at 15 ns
with the m5 window 3 ns later, so the run keeps its 28 ns. Over windows of two periods
the rising-edge step error of ss_cold sample 7 stays within 0.03 deg from 5.3 ns after
the start and from the first window that begins after the mode change, and at ss_hot
likewise. CPU time of the phase bench is about 1.1 minutes a run at each corner.

**The start from enable found no operating point at ss_cold after the resizing.** The
start-up bench held the supply steady and solved an operating point with en low, which
failed with "timestep too small" at node en. The start from enable now ramps the supply
from 0 V over 0.5 ns and raises en at 1 ns, as the deck benches do. From 20 random
states the mesh still starts at the full supply with `uic`.

**The named states read as unsettled at ss_hot.** At 0.61 GHz a run of 10 ns leaves too
little time for three whole periods after the three-phase and mid-rail states settle,
so three of the six named starts read as unsettled although they were wound. The named
states now run for 13 ns, like the start from enable, which adds 18 ns of simulation a
corner.

After these changes `signoff sim signoff/frecon.toml startup --corner ss_cold` gave
4.64 ns and `--corner ss_hot` 4.49 ns, and all 48 starts of each corner settled wound.
At tt (3.11 ns) and ff_cold (2.22 ns) the bench was last run with the steady supply and
the 10 ns named runs. `signoff sim signoff/frecon.toml fastslow --corner tt` gave 41.4%,
and the prescaler divided by exactly 4 on every output at the four corners (`freq`).

## Drawn core

con_core is drawn by `layout/con_core.tcl` (`make layout`). Twelve identical sites,
each with its ring inverter, chord inverter, link and tap buffer, sit on a square and
are placed by quarter turns, so every tap buffer is the same distance from its node.
The node wires run in a helical Metal3 channel inside the ring, where each wire moves
one track inward at every site it passes, so every node sees the same channel. The
mode loop sits in two rows inside the triangle n0, n8, n4. Figures below come from
`signoff run signoff/con_core.toml` and `signoff extract signoff/con_core.toml
con_core`, capacitance only.

**The first drawing put 3.7 to 3.9 deg of systematic step error on the taps.** The
mode loop was one block near the centre with Metal2 spokes to n0, n8 and n4 and Metal3
buses across it, which put 2.6, 8.4 and 10.5 fF more wire on n0, n8 and n4 than on the
plain nodes, while n4 should be lighter than they are. Row core_step (worst sorted step
error of both modes, no mismatch, at most 1.0 deg, the budget of the mode loop and tap
skew) gave 3.72 deg at tt. The loop now sits in two rows where two of its nodes already
meet in the channel, n4 joins it by one Metal1 strap and a Metal5 crossing with no bus,
and n0 drops to its track on Metal5. The channel pitch went from 1.0 to 1.6 um, which
cut the coupling between neighbouring node wires from about 3.8 to 2.75 fF. Drawing
alone left n4 about 2.4 fF above the plain nodes, and the tap step is best with n4
about 2.6 fF below them, so each site carries a shielded pad row on Metal3: 13.8 um on
the plain nodes, 7.6 um on n0, 8.2 um on n8 and 0.8 um on n4.

| node | n0 | n1 | n2 | n3 | n4 | n5 | n6 | n7 | n8 | n9 | n10 | n11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 28.92 | 28.64 | 28.76 | 28.19 | 25.84 | 28.60 | 28.02 | 28.18 | 28.98 | 28.28 | 28.42 | 28.96 |

The plain nodes average 28.45 fF with a spread of 0.94 fF, n0 and n8 are 0.5 fF above
that mean and n4 2.6 fF below. Each tap output carries 1.18 fF. The whole core holds
402 fF of wiring on 8763 um2. The pads cost current: about 58 fF more switched
capacitance in all, roughly 0.06 mA at tt. With p2 and l5 strapped across their row
(below), core_step gives 0.41 to 0.65 deg over the four corners, the worst at ff_cold
(`signoff run signoff/con_core.toml`, SIGNOFF PASS, with the n4_padded fault caught at
2.19 deg). The node capacitances above are from that extraction.

**The drawn nodes carry more wire than the estimate.** The schematic had 17 fF on each
node (16 fF of wire and a 1 fF stub), and the drawn plain node carries 28.5 fF, so the
extracted mesh runs slower. At the landed sizes it ran at 0.990 GHz at tt against
1.066 GHz on the schematic, and drew 1.862 mA against 1.989 mA. At the present sizes it
runs at 0.917 GHz (m3) and 0.915 GHz (m5) at tt and 0.577 GHz at ss_hot, and draws
1.832 mA at tt (mesh 1.102, tap buffers 0.549, prescaler with copies 0.181), from
`signoff sim signoff/frecon.toml freq supply`. Both rows are met. The two targets of
the resizing, 0.6 GHz at ss_hot and 1.8 mA at tt, are both missed by about 4% and 2%.
Widening the mesh trades one for the other, and a lower fixed load on the taps (for
example the prescaler fed from its own small buffer on t6) would change the planned
tap load and needs its own review.

**The mode-gate rows found no devices in the extraction.** The freq bench probed the
channel current of the two mode gates by their schematic path, and the extraction
renumbers its devices, so ngspice found no such vector. freq is now a command bench
that finds each gate in whatever con_core is simulated: by path in the schematic, and
in an extraction as the devices whose gate is a mode line and whose channel joins n4 to
the loop net that the gate closes.

**The m5 loop's inner nets did not reach full swing in the extraction.** From enable
in m5, p2 swung from 0.28 to 1.16 V at tt (74% of the supply) and from 0.34 to 1.06 V
at ss_hot (67%), so every m5 start read as unsettled against the bench's 75% for full
swing (`signoff sim signoff/frecon.toml startup`, extracted core). The starved loop
inverters were sized against 0.5 fF of wire on each loop net, and the drawing gave p2
2.8 fF, l5 3.8 fF and p1 5.1 fF, because p2 and l5 ran down to the buses below the n4
row and back. With p2's wiring scaled to 30% in a copy of the extracted netlist, p2
swung 95% at ss_hot. p2 and l5 now cross the row straight on Metal3 and carry 1.35 and
1.46 fF, and p2 swings 96% at ss_hot. p1 runs between the two rows and keeps 4.77 fF,
so it swung 77% at ss_hot, the least margin of any net against the 75%. Its driver x4
now has a starved pair twice as wide (see Crossings), since the rows can't move closer
without loading n0 and n8.

**In m3 the idle m5 branch reached only half the supply.** Behind its open gate the
branch is a chain of three starved inverters driven from n8, and on the extraction it
filters the wave down to about half the supply, so every m3 start read as unsettled.
The start-up bench still starts all four loop nets from random states but now judges
the outer nodes, the taps and the loop nets of the running mode (l3 in m3; p1, p2 and
l5 in m5).

**Random starts at ss_hot read as unsettled on the extraction.** A start counts as
settled only where every net shows three settled periods after it. At 0.577 GHz, p2
settled about 4 ns after a random state, and a 10 ns run left too few periods on the
nets that settled first. The random starts now run for 14 ns and the starts from
enable and the named states for 16 ns, which reads settles up to about 7 and 8 ns at
ss_hot. A later settle reads as unsettled, never as met.

**The planted crossed-mode fault no longer reached the simulation.** It patched the
mode gates in `spice/con_mesh.spice`, which the extraction replaces. The mode-line
drivers, a kit buffer and a kit inverter, moved from the fixture and the top level into
`frecon_analog`, and the fault now crosses their outputs there.

## Header and bridges

**The start from enable was the slowest start at every corner.** The kit's inv_1 took
1.4 ns to pull down the gate of the 400 um header at ss_cold, and VDDM reached 95% of
the supply 1.36 ns after en. With inv_4 the header is on 0.52 ns after en (inv_8 gave
0.32 ns), from a start deck made from the freq bench at ss_cold (schematic, before the
drawing). inv_4 was chosen as the smaller step with most of the gain.

**The controller's bridges used the typical supply at every corner.** The input
bridges switched at 0.6 V and the output bridges drove 1.2 V, also at 1.08 V. Both now
take their levels from the corner's vdd parameter. The m3 reading at ss_cold gave the
same 0.019% as before (`signoff sim signoff/frecon.toml reading_m3 --corner ss_cold`,
schematic before the resizing).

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

## Test mode and scan

tout is bit 5 of the coarse counter R, which toggles every 32 rising edges of q, gated
by the synchronized test_en. A tout gated by test_en directly would start and stop at
any moment, so the gate follows the synchronizer and tout changes at a clk edge when
test mode starts or ends. In test mode the mode line follows the synchronized mode_req
in every state of the controller, also during a reading, which then ends with err.

The scan chain is the 64 flip-flops of the raw words themselves, so it adds no
storage, only a multiplexer at each input. It shifts only between readings, because a
shift during a window would change the words that the reading is formed from. The
controller still goes through Yosys (`read_slang`, `synth -top frecon_ctrl`) with no
error or warning of its own, at 887 generic cells. The kit's OpenROAD flow has not been
run on it.

The ctrl bench checks test mode in Icarus. Out of test mode tout stayed low for 600
mesh periods. In test mode one tout period was 256.000 mesh periods at 0.6055 and at
2.3958 GHz. Six scan checks, after a reading in test mode at 1.2096 GHz, after four
readings at 2.3958 GHz and after one at 0.6055 GHz, read back the words that the
capture rank model took at t_a and t_b and the counters as a reference counter saw
them. The 64 random bits that were shifted in came out after them, and periods_x12 was
kept.

The macro still reads with the new controller. `signoff sim signoff/frecon.toml
reading_m3 --corner tt` with the con_core netlist extracted by Magic gave periods_x12 2200, a reported
0.91667 GHz against 0.91674 GHz from the mesh transient, an error of 0.0084%, in 11.5
minutes of one core.
With s read for r of 0 to 4 and s_half for r of 5 to 11, `signoff sim
signoff/frecon.toml reading_m3 --corner ss_hot` on the same extracted con_core gave
periods_x12 1384, a reported 0.57667 GHz against 0.57658 GHz from the mesh transient,
an error of 0.0156%, in 8.2 minutes of one core. The header, the prescaler and the
capture rank in this run are schematics.

## Controller bench

The ctrl bench (`benches/ctrl.py`, testbench `sim/tb_frecon_ctrl.sv`) runs the
controller's RTL in Icarus against `frecon_taps`, an event model of the 12 taps, the
Johnson prescaler on t6 and its copy on the falling edge of t6. The model takes the
frequency, the duty of each tap and the two prescaler delays as inputs, so the bench
can set them freely. A capture rank model takes the taps exactly at each clk edge and
hands them on after the kit flop's clock-to-output delay. A prescaler bit that changes
less than the kit flop's setup and hold window from the edge, on either side, is taken
at random from a fixed seed. That is the pessimistic view, since either of two flops
of the rank may sample anywhere in its own window.

| corner of the Liberty (sg13g2_dfrbpq_1, smallest slews) | setup (ps) | hold (ps) | window (ps) | clock to output in the bench (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | 112 | -34 | 78 | 190 |
| slow_1p08V_125C | 191 | -49 | 142 | 290 |
| fast_1p32V_m40C | 76 | -22 | 54 | 105 |

The bench holds every reading to 12 (t_b - t_a) f within one twelfth. It sweeps t_a
across one q period in 24 steps, from each of the four prescaler start states, at 11
settings from 0.6 to 2.4 GHz in both modes, at 47 to 53% duty, with q delays of 0 to
500 ps, and twice more with a bubble next to the front. It sweeps once more at the
earliest and at the latest prescaler delays of each corner. It also covers every err
case (en low, test_en raised and dropped, mode_req changed in and before the window,
and an undecodable capture), the start with en low, the reset in a window, and the
reset test with every input unknown. `signoff sim signoff/frecon.toml ctrl` gave
failures 0 and unknown_outputs 0, with 2326 checks passed and 5 expected misses, in
139 s.

The controller reads s for r of 0 to 4 and s_half for r of 5 to 11. In the sorted
order r = 5 begins as t11 rises, one twelfth before t6. s changes d_s after t6 rises
and s_half d_h after t6 falls. Each copy must stay a whole setup and hold window (w)
clear of the slots in which it is read, which gives four conditions. In twelfths of a
period at the mesh frequency f, they are:

| copy | edge | condition |
|---|---|---|
| s | after its last read slot (r = 4), which ends as t11 rises | 12 f d_s + 1 > 12 f w |
| s | before its first read slot (r = 0), which begins as t0 rises | 12 f d_s + 12 f w < 6 |
| s_half | after its last read slot (r = 11), which ends as t0 rises | 12 f d_h + 12 (duty - 0.5) > 12 f w |
| s_half | before its first read slot (r = 5), which begins as t11 rises | 12 f d_h + 12 (duty - 0.5) + 12 f w < 5 |

The whole window counts, not the hold time alone, because the flop of the tap that
decides r can itself resolve either way within its own window. The table gives the
four margins in picoseconds at each corner from the freq bench (`signoff sim
signoff/frecon.toml freq --corner C`, extracted core, prescaler and tap loads on the
schematic), as the least gap over both modes less the window. The last column is the
left side of the s_half condition at t11, against its bound of 5. ss_cold has no
Liberty of its own, so it takes the slow window.

| corner | f m3 (GHz) | t6 duty (%) | s after t6 rises (ps) | s_half after t6 falls (ps) | window (ps) | s after t11 | s before t0 | s_half after t0 | s_half before t11 | s_half at t11 (twelfths) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.859 | 54.7 | 82 to 136 | 133 to 191 | 78 | 101.1 | 368.1 | 109.2 | 160.8 | 3.34 |
| ss_hot | 0.542 | 54.8 | 130 to 214 | 206 to 299 | 142 | 141.3 | 566.3 | 153.4 | 238.4 | 3.45 |
| ss_cold | 0.643 | 54.6 | 134 to 224 | 209 to 302 | 142 | 121.1 | 411.4 | 138.8 | 131.9 | 3.98 |
| ff_cold | 1.277 | 55.3 | 55 to 90 | 89 to 128 | 54 | 65.9 | 247.6 | 76.6 | 102.1 | 3.44 |

The table is from the drawn core after the tap buffer's first NMOS was doubled (see
Phase spread), which moved the duty of the taps from about 52% to 55%, so s_half now
changes later against t0. The least margin at every corner is that of s after t11, and
the smallest is 65.9 ps at ff_cold. Before that change s_half after t0 was the least,
49.1 ps at ff_cold. The delays are the earliest and
latest change over both bits and both modes, taken back from the gaps that the freq
bench prints (s_after_ps, s_before_ps, h_after_ps and h_before_ps). Note that the freq
bench still times its gaps against t6 and t0, so you add a twelfth to s_after_ps and
take one from h_before_ps to get the margins at t11.

The frecon architecture (Controller) reads s for r of 0 to 5 and gives 97 to 151 ps
for the change of s after t6 rises. Those 97 to 151 ps date from the schematic with
estimated wire loads at tt. On the extracted core s changes 83 to 136 ps after t6
rises at tt, 131 to 215 ps at ss_hot, 135 to 225 ps at ss_cold and 55 to 90 ps at
ff_cold.

With the former split (s for r of 0 to 5, s_half for r of 6 to 11) s had to change a
window after t6 rises. It cleared the window by 5.0 ps at tt and 1.1 ps at ff_cold,
and changed inside it by 10.7 ps at ss_hot and 7.2 ps at ss_cold. In the ctrl bench
with that split 14 of 49 readings at the ss_hot delays and 8 of 49 at the ss_cold
delays lost a whole period (11.8 twelfths). Moving r = 5 to s_half moves one twelfth
(61 to 145 ps) from the margin of s_half before its first read slot to that of s after
its last.

The bench runs each corner's earliest and latest delays across t11 and t0 in 0.5 ps
steps, and sweeps them across a whole q period in both modes. All 16 region cases and
all 8 sweeps at the corner delays held, with a worst error of 0.824 twelfths.

The region itself is checked at 2.3958 GHz with the fast window of 54 ps, a case 5 ps
inside and a case 5 ps outside each of the four edges. Every inside case held, and
every outside case lost a whole period in 2 to 5 of 49 readings. With 55% duty a d_h of
190 ps puts the change of s_half 37 ps after t11 rises, and 33 of 49 readings lost a
period. The outside cases are printed as expected misses and not counted in failures.
An outside case that does not miss counts as a failure, since the edge would then not
be where the margins put it.

The planted fault `counter_state` (`tests/faults/counter_state.patch`) reads R in
prescaler state 3 instead of F. On a patched copy `signoff sim signoff/frecon.toml
ctrl` gave failures 276, with errors of 47.1 to 48.8 twelfths, so the row ctrl_bench
catches it. The fault has not been through `signoff run --only faults`, which first
runs every row on a clean copy and would take most of the whole sign-off run's CPU
time. The bench adds about 2.3 CPU minutes to the sign-off run, and its fault about 2.3
more.

## Controller flow

The controller goes through the kit's stock OpenROAD flow (platform ihp-sg13g2) by
one script, `flow/run.sh`, with its settings in `flow/config.mk` and its constraints in
`flow/frecon_ctrl.sdc`. It synthesizes `rtl/frecon_ctrl.sv` with the slang front end,
places, builds the clock trees, routes, extracts the parasitics with OpenRCX and runs
the kit's KLayout rule deck on the final GDS. Everything it writes stays under
`build/flow/`. You run it with `make flow`, which also reads the final reports and
prints the figures. The sign-off bench `flow` does the same in every sign-off run.

The flow repairs and reports the slow corner (1.08 V, 125 C) and the fast corner
(1.32 V, -40 C) in one session, with every delay derated by 5% early and late.

| port or path | constraint | reason |
|---|---|---|
| clk | 10 ns | reference clock |
| q | 1.667 ns | a quarter of the mesh at 2.4 GHz |
| cap_taps, cap_s, cap_h | input delay 0.1 to 2.0 ns | clock tree, route and clock-to-output of the capture rank |
| other inputs | input delay 0.1 to 2.0 ns | the processor's registers on clk |
| outputs | output delay 0 to 2.0 ns | the processor's registers on clk |
| R and F to the clk domain | at most 0.521 ns, no hold check | settle within 1.25 mesh periods of the q edge |
| rst_n to R and F | false path | the counters run freely and only differences are read |
| tout | output delay 0 against q and 0 to 2.0 ns against clk | bit 5 of R against q, its test_en gate against clk |

The bound on R and F counts the latency of both clock trees, so it holds at the clock
pin of the flip-flop that samples the counter. Without the clk tree's latency the
bound could not be met at the slow corner, where the counter's clock-to-output delay
alone takes 0.33 ns.

### Results

The figures below come from the routed layout with OpenRCX parasitics, each made by
`signoff sim signoff/frecon.toml flow --corner tt`. The first run took the RTL of
commit 7e46337, before test mode and scan. The second took the RTL with test mode,
tout and the scan chain, merged in commit b1087cf.

| figure | before test mode | with test mode and scan |
|---|---|---|
| setup slack, slow corner (ns) | 0.124 | 0.118 |
| setup slack, fast corner (ns) | 0.339 | 0.350 |
| hold slack, slow corner (ns) | 0.194 | 0.152 |
| hold slack, fast corner (ns) | 0.097 | 0.090 |
| standard cells | 1294 | 1419 |
| flip-flops | 135 | 135 |
| clock buffers and inverters | 66 | 66 |
| repair buffers | 138 | 163 |
| cell area (um2) | 19,227 | 19,900 |
| die (um) | 260.5 by 260.5 | 265.6 by 265.6 |
| routing, antenna and rule violations | 0, 0 and 0 | 0, 0 and 0 |
| global density items, not counted | 14 | 14 |
| CPU time of the flow and the rule check (minutes, one thread) | 5.0 | 5.2 |

The scan chain shifts the raw words in their own registers, so test mode adds no
flip-flop. In both runs the worst setup path at the slow corner is the copy from R
to F on the falling edge of q (half a q period), and the crossing of R into the clk
domain follows with 0.13 ns before and 0.17 ns after. At the fast corner the removal
check of rst_n and the first synchronizer stages keep the least hold slack, 0.09 to
0.10 ns. In the second run the path from R to tout meets one q period with 0.54 ns
to spare at the slow corner, read from its final database with OpenSTA.

The kit's rule deck also checks the global density of Activ, Metal1 to Metal5 and the
two top metals, which only the whole chip can meet after its fill. On the block it
flags each of these rules once, over the whole die. The bench prints these items as
`density_items` and leaves them out of `violations`, so density is not checked on
the block.

The flow runs no LVS of the routed block, because the flow's `make lvs` fails as
installed. The per-corner slack and the worst paths of each corner are in
`build/flow/reports/ihp-sg13g2/frecon_ctrl/base/`, in `6_corners.rpt` and the
`6_paths_*.rpt` files.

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

**Three equal q edges passed as a period.** The reading bench's `counted_edges` fitted a
line to the q edges and failed only on a slope of at most zero. With NumPy 2.4.6, which
`make setup` installs on a fresh machine, `np.polyfit` gives three equal edges a slope
of 6.5e-24 s, so the test of edges that do not advance asked for an array of 5e15
edges and failed in the clean-clone run of ad53496. The function now fails unless each
edge in the fitted span comes after the one before.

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
and loads the transistor prescaler on the schematic changed s 97 to 151 ps after t6
rises and s_half 141 to 197 ps after t6 falls at tt (1.6 to 2.5 and 2.3 to 3.3
twelfths, about the same at ss_hot and ff_cold). The controller's split between s and
s_half then moved to r of 0 to 5 and 6 to 11, which kept every read 1.6 twelfths from
a change at 47 to 53% duty. On the extracted core the split moved again, to r of 0 to
4 and 5 to 11, so that s clears the capture flop's whole setup and hold window at
every corner (see Controller bench).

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

**CPU time after the resizing.** Timed with `time` around `signoff sim`, one ngspice
thread a run, on the schematic with wire loads: phase 1.1 minutes a run (13 to 14 for
the 12 seeds of one corner), freq 1.5 (6.2 for the four corners, with the prescaler
outputs now saved), supply 1.4 at tt, startup 12.9 at ss_cold and ss_hot, fastslow 3.2
at tt. The named starts' longer runs add about 1% to the start-up bench.

**CPU time on the extracted core.** The whole sign-off run after the core was drawn
(`time signoff run signoff/frecon.toml -j 6`, with two other jobs on the 8 cores) took
36 minutes of wall time and 190 minutes of user CPU time, against the plan's 170. The
time of each run, one ngspice thread each, is taken from its files:

| bench | runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| reading_m3 | 4 | 8.9 (ss_hot) to 13.5 (tt, with the first run) | 46.1 |
| reading_m5 | 4 | 8.5 (ss_hot) to 13.3 (ss_cold) | 46.1 |
| startup | 4 | 13.2 (ss_hot) to 19.0 (ff_cold) | 60.9 |
| phase | 48 | 0.78 on average, 0.98 at most | 37.5 |
| freq | 4 | 1.3 to 1.9 | 6.4 |
| fastslow | 1 | 2.2 | 2.2 |
| supply | 1 | 1.1 | 1.1 |
| crossed_mode fault (freq again) | 4 | about 1.5 | about 6 |

These add to about 206 minutes because each run's wall time counts the time it waited
for a core. The same reading at ss_hot took 7.3 CPU minutes with fewer jobs beside it,
so the load adds about 20%. The budget of 170 minutes is missed. The start-up bench grew
on the extraction: its random starts now run for 14 ns and the starts from enable for
16 ns, so that every net shows three settled periods at ss_hot (see the drawn core).
The phase deck now stops at 25 ns, 3 ns earlier, which leaves the m5 window 7 ns long
(four periods at ss_hot). A 20 ps step cap cut a reading by 38% (4.5 against 7.3
minutes at ss_hot) but moved the mesh frequency by 0.18% and the reading error from
0.006% to 0.044%, so the 10 ps cap is kept. KLU cut a start-up run by 7%, not enough
to matter. On a machine of 2 cores the sign-off run would take about 95 to 110 minutes
of CI's 120, with the model, the controller bench and the flow still to come.

**Start-up runs sized by the mesh period.** The random and named starts now run for 8
and 9 periods of the start from enable of the same corner and mode, which is about
their old fixed length at ss_hot and less at the faster corners (6.3 and 7.1 ns at
ff_cold, 9.4 and 10.5 ns at tt). A start still counts as settled only with three
settled periods after it, so a late settle reads as unsettled. The whole sign-off run
after the tap buffer's first NMOS and the links were resized (`time signoff run
signoff/frecon.toml -j 8`, eight jobs on eight cores) took 37.0 minutes of wall time and
234 CPU minutes. From the times of its run folders the start-up bench took 55 minutes
(ff_cold 12.3 against 19.0 before), the readings 50 minutes each, the model 7.8 and
freq 6.6. The slower mesh lengthened the ss_hot starts to 14.8 ns, and the readings took about
7 minutes more than in the run before, so the total did not fall. The plan's 170 CPU minutes stays missed: the
two reading benches alone take about 100 minutes, because each simulates the
architecture's 200 ns window with the whole capture rank at transistor level at a 10 ps
step. On a machine of 2 cores the sign-off run would take about two hours, at CI's limit.

## Crossings

Each block's shortest bench was run once, outside CI, at corners that the
specification's ranges allow beyond the locked four (`make crossings`, which runs
`signoff sim benches/crossings.toml BENCH --samples 0` for freq, the start from enable
and phase, with nominal devices and the extracted core). The extraction fixes the
wiring, so the passive corners now move only the header's MIM decoupling, and the bcs
and wcs runs of one transistor corner agree to 0.01%.

| corner | process, supply, temperature, passives | freq m3, m5 (GHz) | divide by | start from enable (ns) | phase m3, m5 (deg) |
|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.32 V, -40 C, wcs | 1.020, 1.019 | 4 | 2.22 | 0.41, 0.53 |
| ff_hot_lv | ff, 1.08 V, 125 C, bcs | 0.807, 0.806 | 4 | 2.30 in m3, none in m5 | 0.25, 0.67 |
| ss_hot_bcs | ss, 1.08 V, 125 C, bcs | 0.577, 0.576 | 4 | 5.63 | 0.41, 0.43 |
| ss_cold_bcs | ss, 1.08 V, -40 C, bcs | 0.684, 0.683 | 4 | 5.30 | 0.52, 0.44 |
| ff_cold_wcs | ff, 1.32 V, -40 C, wcs | 1.365, 1.362 | 4 | 1.56 | 0.33, 0.71 |

The mode gate ratio is lowest at ff_hot_lv (11190 in m3 against the row's 10), where
the off gate leaks most. The header drops at most 6.4 mV. The prescaler's read margins
stay inside those of the locked corners. At ff_cold_wcs s changes at least 55 ps after
t6 rises, which is 116 ps after its last read slot with the split of r of 0 to 4 and 5
to 11. The phase figures have no mismatch, so they show the systematic part alone.

**p1 missed full swing at ff_hot_lv in m5.** From enable in m5, p1, the m5 loop net that
runs between the two rows of the drawn loop, swung over 74.3% of the supply against
the start-up bench's 75%, so the start read as unsettled. Every other net settled by
2.5 ns. p1 carries 4.77 fF of wire behind a starved inverter (x4). In a copy of the
extracted netlist with x4's starved pair twice as wide (PMOS 0.9/1 um, NMOS 0.3/1 um),
p1 swung 90% at ff_hot_lv and 94% at ss_hot_bcs, the start from enable in m5 at
ss_hot_bcs fell from 5.63 to 3.82 ns, and the frequency and the tap lags moved by less
than 0.03% and 0.1 deg. x4 is now its own leaf cell, `con_inv_loop_wide`, with that
wider pair, drawn in the n8 row of the loop. `signoff run signoff/con_core.toml` then
passed with core_step 0.42 to 0.66 deg, and the start from enable gave 2.52 ns at
ff_hot_lv and 3.82 ns at ss_hot_bcs (`signoff sim benches/crossings.toml startup
--samples 0`). The case is kept as the row startup_ff_hot_lv: the start from enable at
the ff corner, 1.08 V and 125 C, run in every sign-off.

## Tap buffer delay

The tap buffer's delay per stage is measured by `signoff sim benches/tapbuf.toml
tapbuf`, with the node driven by a ring and a chord inverter and the buffer loaded by a
capture flip-flop, a prescaler clock copy and its wire, nominal devices.

| tap buffer | tt, stage 1 / stage 2 rising (ps) | tt, falling (ps) | ss_cold, stage 1 / stage 2 rising (ps) | ss_cold, falling (ps) |
|---|---|---|---|---|
| as landed (0.8/2.4 at L 0.3, 1.0/1.6 at L 0.13) | 52 / 77 | 60 / 77 | 69 / 110 | 78 / 112 |
| now (0.9/2.7 at L 0.4, 1.5/2.4 at L 0.13) | 70 / 67 | 85 / 72 | 86 / 93 | 106 / 104 |

The buffer is not faster in total (136 against 129 ps rising at tt, 179 against 178 ps
at ss_cold). Its mismatch fell because the longer first stage spreads less and the
wider second stage is faster.

## Model

`model/frecon_model.sv` is a real-number SystemVerilog model of the header and the
mesh. It gives the mesh frequency of each mode from the supply and the temperature,
the phase of each of the 12 taps, and the prescaler's s, s_half and q through
`frecon_taps` (`model/frecon_taps.sv`). It runs in Icarus (`iverilog -g2012`). Its
parameters are fitted at one corner and come in an include file, by default
`model/frecon_params_tt.svh`, which `benches/model.py` wrote from the tt run of the
results below. You compile it with `iverilog -g2012 -I model`, or select another
file with `-DFRECON_PARAMS="path"`.

| port | direction | function |
|---|---|---|
| en | input | turns the header and the mesh on |
| mode | input | 0 selects m3, 1 selects m5 |
| vdd | input, real | supply in volts |
| temp_c | input, real | temperature in degrees C |
| vddm | output, real | header output in volts |
| freq_hz | output, real | mesh frequency in hertz |
| taps[11:0] | output | the 12 tap buffer outputs |
| s[1:0], h[1:0], q | output | prescaler state, its copy, and q (f/4) |

### Equations

The header is a PMOS in triode, so its conductance grows with the gate overdrive, and
the mesh draws the charge of a switched capacitance each period:

```
1 / R_hdr = G_hdr (VDD - V_on)
VDDM      = VDD - R_hdr C_sw VDDM f
f         = K_mode (T / T_fit)^(-m) (VDDM - V_t(T))^alpha / VDDM
V_t(T)    = V_t0 + k_t (T - T_fit)
```

The mesh law is the alpha-power law of an inverter's delay, with one gain per mode
and the threshold and exponent shared by both modes, because the two modes differ
only in the loop that closes on n4. The model solves VDDM by bisection whenever en,
mode, vdd or temp_c changes. `frecon_taps` then runs the taps in the wound order at
the measured duty, steps s a delay d_s after t6 rises and s_half a delay d_h after t6
falls. The model also keeps the measured lag of each tap, which `lag_deg(tap)`
returns.

### Fit

`signoff sim signoff/frecon.toml model` runs the fit at each corner. It simulates the
macro with its capture rank (`benches/fixture.spice`), with the extracted con_core, at
0.95, 1.0 and 1.05 times the corner's supply. Each run holds m3 from enable and m5
after a mode change, and each mode is measured over a 6 ns window. A run whose window
holds fewer than three rising edges of t0 is run again with windows of 12 ns.

| parameter | source | parameters against points |
|---|---|---|
| alpha, K_m3, K_m5 | linear least squares of log(f VDDM) on log(VDDM - V_t0), at 0.95 and 1.05 times the supply | 3 against 4 |
| C_sw | header current over VDDM f, least squares, same runs | 1 against 4 |
| G_hdr, V_on | DC runs of the header block alone, loads of 0 and 100 uA, at 0.95 and 1.05 times the supply | 2 from 2 runs |
| V_t0, k_t, m | DC sweeps of the ring devices (the widest NMOS and PMOS at L 0.22 um) at a drain voltage of 50 mV, at the corner's temperature and 20 C away from it: threshold by extrapolation from the peak transconductance, mobility from that peak | 3 from 4 sweeps |
| duty, d_s, d_h, tap lags | mean of the two outer runs, each mode | measured |

The run at the corner's own supply is not shown to the fit. The bench compares the
model's frequency there with the transistors' and prints `err_m3_pct` and
`err_m5_pct` (rows model_m3 and model_m5, at most 2%). It also prints the transistor
and model frequency of each mode at the three supplies, the fitted parameters, the
worst fit residual, and the worst tap lag of the model against the middle run
(`lag_err_m3_deg`, `lag_err_m5_deg`). The temperature terms are not compared against
a transistor run at another temperature.

### Results

Every figure below comes from `signoff sim signoff/frecon.toml model`, run once
at the four corners with the extracted con_core
(capacitance only) and nominal devices. The error is the model's frequency against
the transistors' at the corner's own supply, which the fit did not see.

| corner | supply (V) | transistors m3, m5 (GHz) | model m3, m5 (GHz) | err_m3_pct | err_m5_pct | worst tap lag, m3, m5 (deg) |
|---|---|---|---|---|---|---|
| tt | 1.20 | 0.91675, 0.91529 | 0.91619, 0.91471 | 0.062 | 0.063 | 0.093, 0.053 |
| ss_hot | 1.08 | 0.57657, 0.57590 | 0.57639, 0.57575 | 0.031 | 0.025 | 0.022, 0.038 |
| ss_cold | 1.08 | 0.68366, 0.68270 | 0.68322, 0.68235 | 0.064 | 0.051 | 0.095, 0.174 |
| ff_cold | 1.32 | 1.36450, 1.36190 | 1.36350, 1.36090 | 0.075 | 0.077 | 0.063, 0.125 |

| corner | alpha | V_t0 (V) | k_t (mV/K) | m | R_hdr at the supply (ohm) | C_sw (pF) | worst fit residual (%) |
|---|---|---|---|---|---|---|---|
| tt | 1.744 | 0.424 | -0.687 | 1.030 | 5.10 | 1.010 | 0.0007 |
| ss_hot | 1.798 | 0.405 | -0.783 | 1.232 | 7.41 | 0.984 | 0.0024 |
| ss_cold | 1.722 | 0.517 | -0.581 | 0.833 | 6.37 | 0.952 | 0.0125 |
| ff_cold | 1.687 | 0.413 | -0.602 | 0.772 | 3.41 | 1.048 | 0.0009 |

The worst error is 0.077%, against the design's aim of 0.5% and the row's 2%. Over
the three supplies the model stays within 0.08% of the transistors at every corner.
The remaining error is the curvature of the alpha-power law against the mesh, since
VDDM agrees within 0.1 mV at the corner's own supply. The bench takes about 2.05 CPU
minutes a corner (8.2 minutes for the four, one ngspice thread).

The temperature terms are checked only across the two slow corners, which differ in
temperature alone. The ss_cold parameters evaluated at 125 C and 1.08 V give
0.5755 GHz (m3) against 0.5766 GHz from the ss_hot transistors, 0.19% low. The ss_hot
parameters evaluated at -40 C give 0.756 GHz against 0.684 GHz, 10.6% high, because
their terms are taken between 105 and 125 C. Use the model at a temperature far from
its fit only as an estimate.

### Planted fault

`tests/faults/narrow_header.patch` gives the header PMOS the width of one finger
(w 10 um) with its 40 fingers, so it is 40 times too narrow. The mesh still runs, but
the header drops 0.1 to 0.2 V and is no longer linear, while the model takes the
header's resistance from its light-load DC run. The model then runs fast. Each figure
below is from `signoff sim signoff/frecon.toml model` on a patched copy, extracted
con_core.

| corner | err_m3_pct | err_m5_pct | transistor VDDM, model VDDM at the supply (V) |
|---|---|---|---|
| tt | 1.97 | 2.04 | 1.058, 1.069 |
| ss_hot | 2.01 | 2.08 | 0.959, 0.968 |
| ss_cold | 2.83 | 2.93 | 0.965, 0.975 |
| ff_cold | 1.67 | 1.73 | 1.161, 1.173 |

The fault is caught on model_m5 at tt, ss_hot and ss_cold, with most margin at
ss_cold. At tt and ss_hot the margin is below 0.1%, so a change of the mesh's
current can move those two corners back under the row.

## Phase spread

**phase_m3 missed 4 deg after x4 was widened.** The whole sign-off run after x4 got
its own leaf cell (`signoff run signoff/frecon.toml -j 8`, 36.5 minutes, 229 CPU
minutes) gave phase_m3 at most 4.16 deg (ss_cold, sample 1) and phase_m5 3.91 deg.
`signoff sim signoff/frecon.toml phase --corner ss_cold --samples 2` gave 3.00 and
3.29 deg on the netlist before the change and 4.16 and 2.60 deg after it, while both
gave 0.53 and 0.57 deg with no mismatch. The new cell changes the devices' mismatch
draws, so the same seed numbers are new samples. Sample 3 gave 4.08 deg as well, so
the row had no margin against a new set of draws, and the spread itself had to shrink.

**The tap buffer's first NMOS and the links carried most of the spread.** The phase
deck of ss_cold was run outside signoff on the extracted core of that run, with the
kit's mismatch kept on one group of devices at a time (`mm_ok=0` on all others) and
seeds 1 to 8. The table gives the rms error of the 12 tap phases on the rising edge
in m3, and each group's share of the variance after the 0.149 deg of the circuit
without mismatch is taken out. With every device drawn, the 12 seeds of the sign-off
run gave 0.889 deg rms.

| devices with mismatch | tap error, rms (deg) | share of the variance |
|---|---|---|
| tap buffer, first stage (NMOS 0.9/0.4, PMOS 2.7/0.4 um) | 0.487 | 34% |
| links (0.6/0.13 um) | 0.400 | 22% |
| tap buffer, second stage (1.5/0.13, 2.4/0.13 um) | 0.372 | 18% |
| ring inverters | 0.330 | 14% |
| chord inverters | 0.327 | 13% |
| mode loop, header, prescaler, copies and capture rank | 0.146 | none |

The NMOS has the kit's larger threshold spread (3.9 against 2.2 mV um) and pulls the
first stage down on the tap's rising edge, so it dominates its stage. Three resizings
were then tried on the same extracted netlist with the device sizes edited, which
keeps the draws of every device, so the samples pair one to one (12 seeds at ss_cold).

| resizing | tap error, rms (deg) | worst step m3, m5 (deg) | f m3 at ss_cold (GHz) |
|---|---|---|---|
| none | 0.889 | 4.16, 3.91 | 0.682 |
| first NMOS 1.8/0.4 um, links 0.85/0.18 um | 0.664 | 2.65, 2.62 | 0.645 |
| second stage 2.3/0.2 and 3.7/0.2 um, links 0.85/0.18 um | 0.813 | 3.01, 3.07 | 0.680 |
| both | 0.593 | 2.43, 2.37 | 0.648 |

The first keeps the second stage, the least current and the shortest site, and is the
one drawn. The links keep their W/L, so they hold the wanted winding as hard as before.
The larger input slows the mesh by 5.5%. The site grew by 0.55 um and the core to
8971 um2, and `signoff run signoff/con_core.toml` passed with core_step 0.42 to 0.65
deg. The node wiring of that extraction is 28.71, 28.42, 28.55, 27.97, 25.61, 28.38,
27.80, 27.96, 28.76, 28.06, 28.20 and 28.74 fF (n0 to n11), about 0.2 fF below the
table of the drawn core. On the drawn core `signoff sim signoff/frecon.toml phase
--corner ss_cold` gave at most 3.59 deg (sample 10) in both modes and 0.72 deg rms,
again with new draws, and `freq` at ss_hot 0.542 GHz, `supply` at tt 1.829 mA.

The whole sign-off run after the resizing (`signoff run signoff/frecon.toml -j 8`,
extracted core) met phase_m3 with at most 3.59 deg and phase_m5 with 3.58 deg, both at
ss_cold sample 10, and 2.95, 3.11 and 2.66 deg (m3) at tt, ss_hot and ff_cold. The
slower mesh runs at 0.859 GHz at tt and 0.541 GHz at ss_hot (m5), draws 1.829 mA at
tt, and the taps' duty rose from about 52% to 55% (see the controller's read region).
The tables of the sections Crossings, Tap buffer delay and Model come from the core
before this resizing and were not run again, apart from the model bench of the whole
run, whose errors stay within 0.094%.


## Analog part drawn whole

frecon_analog is drawn by `layout/frecon_analog.tcl`, with the core, the prescaler
and its copies (`layout/tspc.tcl`), the prescaler's supply switch (`layout/psw.tcl`)
and the grid with the header (`layout/grid.tcl`, `layout/hdr.tcl`) as its children.
Every bench of `signoff/frecon.toml` simulates its flat extraction, capacitance only,
and `signoff/frecon_analog.toml` signs it off alone (DRC, LVS and the rows below).
The part is 180 x 180 um (32,427 um2).

| block | cells | area (um2) |
|---|---|---|
| con_core | mesh, mode loop, 12 tap buffers | 8,862 |
| tap sites | 11 clock-input copies at 9.0 x 8.2 um, the prescaler at 37.9 x 8.2 um | 1,119 |
| capture rank | 5 rank cells of 4 flops, leaf buffer and tie (56.2 x 4.5 um), q buffer | 1,270 |
| header | PMOS, inv_4, discharge NMOS, MIM over them (30 x 30 um) | 900 |
| prescaler switch | PMOS 64 um, inverter, discharge NMOS, MIM (20 x 16 um) | 320 |
| grid | rings, spokes and 5.9 pF of MIM decoupling, over the rest | |

### Tap sites and clock

Each tap pin is continued outward on Metal2 through the spine of its clock-input copy
(the prescaler itself at t6) to the D pin of its capture flip-flop, the same 13.2 um on
every tap. The flops of a side, a fourth flop that only loads the clock, the leaf
buffer and the reset tie form one cell (`frecon_rank`), placed once on each side and
once beside the prescaler for cs0, cs1, ch0 and ch1, so the five leaves carry the same
clock wire. The root buffer on the bottom side drives one Metal3 track to the five
leaf inputs. The words and q run on Metal3 tracks concentric with the core, one track
a net, to pins on the bottom edge, so only Metal2 drops cross them. The mode lines
pass the copy row on Metal5.

From `signoff sim signoff/frecon_analog.toml part --corner tt` (extracted part):

| figure | value | budget |
|---|---|---|
| tap wiring, t0 to t11 (fF) | 6.07, 6.19, 6.18, 6.07, 6.16, 6.18, 6.13, 6.12, 6.11, 6.01, 6.16, 6.18 | |
| tap load spread (fF) | 0.18 | 0.5 |
| leaf clock skew at tt (ps) | 0.64 | 5 |
| step error without mismatch, m3 and m5 (deg) | 0.40, 0.62 | 1.0 |

An earlier clean-clone `.ci/run` gave a tap load spread of 0.168 fF, a skew of 0.77 ps at tt
and 0.53 ps at ff_cold, and a step error without mismatch of 0.54 and 0.99 deg (m3,
m5) at tt and 0.57 and 1.08 deg at ff_cold. Between the two runs the prescaler switch
grew to 64 um and the grid's VDDM decoupling moved inside its ring over the core, where
its Metal5 plates and VSS bars sit over the core's node wiring. The m5 step rose by
0.37 deg at tt, so the row is met with 0.01 deg to spare and ff_cold exceeds the 1.0
deg budget.

**The inner VDDM plates loaded n4 and n0 more than the other nodes.** Symptom: the m5
step without mismatch rose from 0.62 to 0.99 deg at tt and to 1.08 deg at ff_cold
when the grid's VDDM plates moved inside the VDDM ring. Cause: the six plates were cut
round the core's two Metal5 lines (n4 in the first quarter, n0 in the third) with
0.6 um gaps and no common pattern, so each quarter covered the channel differently and
the n4 line ran 0.6 um from plate edges on both sides. Node capacitance from the
extraction of `signoff sim signoff/frecon_analog.toml part --corner ff_cold`, less that
of `signoff sim signoff/con_core.toml core_step --corner ff_cold` (the core alone),
rose by 4.93 fF on n4 and 4.17 fF on n0 against 3.39 to 4.08 fF on the other ten.
Fix: the plates are given once for the first quarter and drawn turned in all four,
with 2 um holes round both lines repeated in every quarter, and one bridge on
TopMetal1 for each pair of abutting top plates. The rise is now 3.06 to 3.62 fF on
every node (n4 3.44, n0 3.24), and the VDDM decoupling of the grid fell from 5.27 to
4.23 pF. The step without mismatch (m3, m5) is now 0.42 and 0.70 deg at tt, 0.39 and
0.56 at ss_hot, 0.47 and 0.56 at ss_cold, and 0.44 and 0.79 at ff_cold (`signoff sim
signoff/frecon_analog.toml part --corner C`, extracted part, one run each). The
third node of each side (n2, n5, n8, n11) still rises about 0.4 fF more than the
others; this was not traced. The clean-clone `.ci/run` of this version gave 0.70 deg
at tt (row part_step), a skew of 0.55 ps at ff_cold and a tap load spread of 0.168 fF.

The extraction holds no resistance, so the skew above is the spread of the leaf
loads alone. The root track is 0.3 um of Metal3 and reaches the farthest leaf after
about 280 um. With the 0.103 ohm a square of the kit's technology LEF that is about 96
ohm, and with about 30 fF beyond it the farthest leaf lags the nearest by an estimated 2 to 3 ps, within the
5 ps budget but not simulated.

### Supply grid and header

The core's three Metal1 rings are dropped to Metal5 by 396 via stacks. Over the core a
Metal5 and TopMetal2 ring follows each core rail, and TopMetal1 spokes at side-local
x -4.5 (VSS), 8.5 (VDD), 21.5 (VSS) and 34.5 (VDDC) cross the tap band to outer rings
(VSS and VDDC on TopMetal2, VDD on TopMetal1) with pins on all four sides. The rank
and buffer rails stack up to the spokes above them. The grid carries 4.23 pF of MIM
from VDDM to VSS and 0.72 pF from VDD to VSS, and the header's own MIM adds 0.94 pF
on VDDM.

`python3 layout/rails.py` estimates the rails from their drawn widths and lengths,
with the sheet and via resistances and the DC current density limits of the kit's
technology LEF (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um,
TopMetal2 16 mA/um, Via1 to Via4 0.4 mA a cut), at ff_cold with 2 mA in the header:

| figure | core rings alone, one pin | with the grid | budget |
|---|---|---|---|
| worst gradient between sites (mV) | 42.4 | 0.43 | 2 |
| worst current density, Metal1 | 2.46 of the limit | 0.43 of the limit | 1 |

The core step was run once, outside CI, with the rails as resistors
(`python3 layout/bench/core_step_rails.py --corner C --grid yes|no`, extracted core):

| corner | ideal rails, m3 / m5 (deg) | with the grid | core rings alone |
|---|---|---|---|
| ff_cold | 0.362 / 0.641 | 0.363 / 0.609 | 2.187 / 2.254 |
| ss_cold | 0.529 / 0.360 | 0.544 / 0.351 | 1.297 / 1.353 |

The header's drop at 2 mA is 6.83 mV at ff_cold (`signoff run signoff/hdr.toml`,
extracted). Its row is taken at ff_cold alone, the only corner that draws 2 mA. At the
other corners the same 2 mA would drop 10.3 to 15.0 mV, but the mesh draws less there.

### Prescaler when stopped

The prescaler and its 11 copies sit on VDDP, which a 64 um PMOS (8 fingers of 8 um)
switches from VDD with en while a 1 um NMOS discharges it, so no TSPC node floats with
en low. A first switch of 20 um dropped 28 to 50 mV at each corner's fastest mesh, and
the 64 um switch drops 6.7 to 8.8 mV and wakes VDDP to 95% 0.26 to 0.63 ns after en
(`signoff run signoff/tspc.toml`, extracted). With en, clk and mode_in low at ff, 1.32 V
and 125 C the part draws 9.11 uA (`signoff sim signoff/frecon.toml standby --corner
ff_cold --at vdd=1.32 --at temp=125`, whole extraction): 4.75 uA in the header, 0.77 uA
in the switch, 1.63 uA in the rest of VDD and 1.95 uA on VDDC, against 118.8 uA before.

The drawn prescaler divides by 4 at 2 GHz at every corner but no longer at 3 GHz at
ss_hot and ss_cold, because ring1's clocked columns sit in the shared front and its
internal nodes reach it on Metal4 (5.96 fF against 2.96 fF). 2 GHz is above the 1.28
GHz that the mesh reaches at ff_cold.

### Failures met while drawing

- A loop variable named `flop` overwrote the flop pitch that the rank's points are
  computed from, so the word drops moved to k squared and mode_in was shorted to c2.
  The loop variables were renamed.
- `load` read the views of the last run from `build/layout`, so removed shapes came
  back. The script deletes its own cells' views first.
- The mode lines on Metal4 crossed a Metal4 supply line inside a copy, which shorted
  mode to VDDP. They now pass the copy row on Metal5.
- TopVia1 and TopVia2 areas of 0.6 and 1.8 um gave no cuts at all, so DRC was clean
  and LVS found the rails open. The areas are now 1.0 and 2.4 um.
- A 0.4 um pad and a 0.3 um wire between two pads left Metal2 notches. Such jogs are
  drawn 0.4 um wide.
- The prescaler's links on Metal3 crossed the right side's word tracks in the
  top-right corner. They stay on Metal2 under the tracks.
- The VDDP ring on Metal3 crossed the s1 link. It runs on Metal4 along the top side.
- The header's NMOS gate strap ran within 0.14 um of the drain column (M1.b) and its
  PMOS gate via sat 0.21 um from the columns. The strap now leaves downward first and
  the via sits above the strap.
- TopVia1 areas equal to their TopMetal1 shape broke TV1.d, because Magic adds only a
  0.1 um border round the cuts. Via areas are inset 0.35 um.
- The grid's VDDM top plates left a 1.6 um TopMetal1 notch, and the header's VDD patch
  sat 1.4 um from the MIM top plate (TM1.b). A bridge fills the notch and the patch
  was lowered.
- The kit MIM cell has its origin at the plate centre, so the first switch placed its
  via on the bottom plate (MIM.i). It is placed by its centre now.
- Magic moved the copies' VDD and VSS labels onto the tie contacts. They are labelled
  at the rail ends.
- An NMOS of the switch sat 0.3 um from a substrate tie (pSD.j). It moved to 0.33 um.
- The prescaler bench counted from the third rise of s1, which glitches during the
  supply ramp, and gave wrong ratios. It counts clock edges from 6 ns on.
- The rail estimate read the kit's technology LEF and took a via's layer line for a
  layer definition, which overwrote Metal1. Only blocks whose next line is TYPE are
  read as layers.
- An extraction can swap drain and source of the header's fingers, which would cancel
  their currents in a sum. The supply and model benches add each finger's magnitude.
- The first turned inner plates abutted in pairs, so their top plates stood 1.2 um
  apart on TopMetal1, and Magic's DRC gave 8 TM1.b spacings (1.64 um). A second
  TopMetal1 bridge in each quarter joins the abutting pair, and the grid is back to its
  4 known TV1.d marks, with KLayout's DRC of the part clean.
- The paused-run tests of the reading bench took the bench's step for their own case
  deck, which steps at 10 ps; when the bench moved to 20 ps they counted half the
  points and failed. They now pass the case deck's step.
- The inner VDDM plates were redrawn in the layout but not in
  `spice/frecon_analog.spice`, whose single plate list still summed 2852.5 um2 against
  the 2155.6 um2 drawn, and LVS of the part failed in the clean-clone run. `signoff sim`
  does not run LVS. The schematic now lists the twelve plates as drawn.
- The prescaler's routing of ring1 to the front on Metal4 cost it 3 GHz at the slow
  corners, as above, and half1 was moved next to ring1 (s1_n 12.0 to 10.5 fF).

### Phase yield

`make yield YIELD_JOBS=8` ran the phase bench at ss_cold with 300 fixed mismatch
seeds on the whole extraction with the redrawn inner VDDM plates (the sources of
44894af), outside CI (61 minutes of wall time on 8 jobs):

| mode | samples | mean (deg) | sigma (deg) | mean + 3 sigma (deg) | above 4 deg | worst (deg) |
|---|---|---|---|---|---|---|
| m3 | 300 | 1.884 | 0.479 | 3.322 | 0 of 300 | 3.397 (sample 92) |
| m5 | 300 | 1.894 | 0.501 | 3.398 | 0 of 300 | 3.597 (sample 276) |

Both modes keep mean plus three sigma within the 4 deg of the phase rows, against
4.29 to 4.30 deg estimated from 12 seeds on a640e68, so no device was resized for
yield. The run before the plates were redrawn (`make yield YIELD_JOBS=5`, 93 minutes
on 5 jobs) gave 1.865 and 0.471 deg (m3, mean plus three sigma 3.278 deg, worst 3.857)
and 1.969 and 0.497 deg (m5, 3.460 deg, worst 3.783), also with none above 4 deg. The
12 seeds of the clean-clone run gave 3.04 and 3.35 deg at worst at ss_cold.

### Cost of the whole run

The clean-clone `.ci/run` of this version, alone on the machine's 8 cores, took 62
minutes of wall time and 330 CPU minutes (`/usr/bin/time -v`, user 328.5 and system
1.3 minutes); all five configurations gave SIGNOFF PASS and 226 tests passed. The
time of each bench, summed over its run folders (first to last file written, one
ngspice thread a folder), was:

| bench | minutes | before the three steps below (8 shared cores) |
|---|---|---|
| phase (48 samples) | 75.3 | 71.8 |
| startup | 61.1 | 96.3 |
| reading_m3 | 44.1 | 104.0 |
| reading_m5 | 42.6 | 101.3 |
| model | 16.5 | 13.0 |
| freq | 10.4 | 15.5 |
| flow | 9.2 | 7.3 |
| fastslow | 4.8 | 4.1 |
| ctrl | 3.8 | 2.7 |
| supply | 2.5 | 2.2 |
| standby | 1.0 | 0.8 |
| startup_enable | 0.8 | 0.9 |

The benches sum to 272 minutes; the planted faults (about 13 minutes of wall time over
the configurations, most of it the freq and model benches run again on patched
copies), con_core, the part's own benches, the tests and the build make up the rest.
Three steps were taken against the 170 CPU minute aim, none of which changes a corner,
window, seed or start:

1. KLU solves every bench deck (freq -22%, fastslow -23%, a phase sample -15% at tt,
   one core each, on the extracted core).
2. The reading, start-up, phase and fast-slow runs keep only the vectors they write.
   On the part bench's deck at ff_cold (32 ns, gear at 5 ps) this cut the CPU time by
   5% (257 against 269 s) and the memory from 314 to 112 MB, with the same output.
3. The reading and start-up benches run the trapezoidal rule at twice the step they
   had with gear. On the part bench's deck at ff_cold the mesh ran at 1.22559 GHz with
   gear at 2.5 ps and with trapezoidal at 5 ps, at 1.22494 and 1.22490 GHz with gear at
   5 ps and trapezoidal at 10 ps, and at 1.22245 and 1.22219 GHz with gear at 10 ps and
   trapezoidal at 20 ps (one run each), so the trapezoidal rule at twice the step keeps
   the frequency of gear. It does not keep the tap phases at 20 ps: the m5 step without
   mismatch read 0.605 deg there against 0.785 to 0.793 deg in every other run, so the
   phase, freq and part benches keep gear at their steps. The reading bench at 20 ps
   gave read errors of 0.001 to 0.033% at the four corners (`signoff sim
   signoff/frecon.toml reading_m3` and `reading_m5`), in 45 CPU minutes a mode against
   about 100 before. The start-up bench at 40 ps gave a worst settle of 4.430 against
   4.428 ns and named-state settles of 4.846 against 4.843 ns at ss_hot, and 1.828
   against 1.826 and 1.930 against 1.923 ns at ff_cold, with 36% and 23% less CPU
   time (`signoff sim signoff/frecon.toml startup --corner C`, both versions side by
   side); of the 54 runs compared, 50 settled within 0.01 ns of each other and the
   other four within 0.15 ns.

The extraction of the whole part holds 1,118 transistors, where the core alone holds 190,
and every time point evaluates each of them, so the run stays about twice the aim:
phase alone takes 75 minutes, and its 48 samples need the gear steps. The aim is not met and
`signoff/pending` lists it.

Four more steps keep every corner, window, seed, start and row, and two rows of the
locked specification bound a fifth. Each was timed against the version before it
(`base`, the sources of ca7aada) in the same session on this machine, with three other
agents sharing its 8 cores (load 5 to 9). Figures come from the extracted part.

**Phase samples that begin wound.** All but the first sample of each corner now start
with the supply and en up and the 12 outer nodes set by `.ic` and `uic` on the ideal
wound pattern (n_k at vdd/2 (1 + sin(-210 k deg))), and run their mode change, clock and
windows 6.5 ns earlier, 18.5 ns in all against 25. The windows keep their lengths (6.5 ns
in m3, 7 ns in m5 from 3 ns after the mode change). The deck reads its sample from
`$rndseed`, which `.option seed` sets to signoff's sample number (10000 S + n under
`--seed S`), and takes the first sample and every nominal run back to the start from
enable with `alterparam wound=0` and `reset`, which keep the sample's draws. Note that
signoff does not map an `.ic` from its schematic path in a deck (ngspice stops with ".ic
syntax error" on `xfix.xdut.xcore.n0`), so `benches/phase.sp` names the flat extraction's
nets and runs on the extracted part alone. `make yield` and `make crossings` run
`benches/phase_enable.sp` (`-D phase_deck=phase_enable`), the deck from enable as it was,
so every one of their samples starts from enable, and sample 2 at ss_cold gave 2.1484 and
2.6229 deg there as before. A wound run settles within 2 ns: on samples 1 and 2 run
wound with no settling time before the window, the m3 figure over a window opened 2 ns after the start lay
within the spread of the figures over later windows (0.05 deg at ss_cold and tt, 0.13
deg at ss_hot). `signoff sim signoff/frecon.toml phase --corner C` on
both versions gave:

| sample | ss_cold m3, before / now (deg) | ss_cold m5 | tt m3 | tt m5 |
|---|---|---|---|---|
| 1 (from enable) | 1.618 / 1.618 | 1.479 / 1.479 | 1.928 / 1.928 | 1.768 / 1.768 |
| 2 | 2.148 / 2.116 | 2.623 / 2.655 | 1.871 / 1.867 | 2.303 / 2.336 |
| 3 | 1.354 / 1.351 | 1.198 / 1.196 | 0.960 / 0.931 | 1.136 / 1.109 |
| 4 | 2.018 / 2.017 | 2.052 / 2.061 | 1.889 / 1.887 | 1.923 / 1.915 |
| 5 | 3.037 / 3.042 | 3.346 / 3.336 | 2.699 / 2.685 | 2.949 / 2.952 |
| 6 | 1.251 / 1.249 | 1.112 / 1.107 | 1.262 / 1.283 | 1.103 / 1.101 |
| 7 | 1.625 / 1.598 | 1.191 / 1.199 | 1.474 / 1.428 | 1.211 / 1.219 |
| 8 | 1.263 / 1.222 | 1.127 / 1.127 | 1.532 / 1.551 | 1.572 / 1.576 |
| 9 | 2.558 / 2.583 | 2.522 / 2.548 | 2.592 / 2.614 | 2.580 / 2.576 |
| 10 | 2.347 / 2.332 | 1.812 / 1.816 | 2.139 / 2.129 | 1.676 / 1.679 |
| 11 | 1.924 / 1.921 | 1.922 / 1.921 | 1.856 / 1.861 | 1.855 / 1.848 |
| 12 | 1.275 / 1.283 | 1.212 / 1.216 | 1.534 / 1.577 | 1.494 / 1.509 |

No sample moved by more than 0.046 deg, and the worst of each corner and mode moved by
0.014 deg at most. A wound sample takes 1903 time points against 2553. Run side by side
from the same run folders (`/usr/bin/time -v ngspice -b run.sp`, two at once), sample 2
took 52.7 against 68.4 s of CPU at tt and 43.3 against 57.2 s at ss_cold, and the first
sample 75.5 against 71.2 s at tt, which is the second parse after `reset`. The 12 samples
of a corner took 648 against 794 s at ss_cold and 735 against 833 s at tt (user time of
`signoff sim`, the new runs at the higher load), so the 48 samples should take about 59
of the clean-clone run's 75 minutes.

**Start-up runs ended by count.** The start-up bench now runs each start in ngspice's
pipe mode and pauses it on counted time points (`stop after`), which keeps the steps of
a run in one piece, as the paused-run tests show. At each pause the settle measure and
the winding are read on the waveforms so far. A start that reads as settled and wound
ends four periods after its settle point, three for the measure and one so that the
final period comes from settled edges alone, and any other start runs its old length.
The starts, their lengths and what counts as settled are unchanged. `signoff sim
signoff/frecon.toml startup --corner C` on both versions gave the same settle time, to
the printed 0.01 ns, for every one of the 48 starts of each corner:

| corner | settle_ns | named_settle_ns | header drop (mV) | simulated (ns) | CPU, before / now (s) |
|---|---|---|---|---|---|
| ss_hot | 4.4298 / 4.4298 | 4.8462 / 4.8462 | 4.613 / 4.615 | 530 of 756 | 803 / 624 |
| ff_cold | 1.8282 / 1.8282 | 1.9299 / 1.9299 | 6.533 / 6.536 | 256 of 342 | 592 / 482 |

`signoff sim signoff/frecon.toml startup_enable` gave 3.0573 ns both ways, in 27
against 39 s. The bench should take about 48 of its 61 minutes.

**The typical reading's clock shift from a shorter first run.** At tt the first run now
stops at 52 ns, a clk period before the window opens, in place of 82 ns. The q edges
after it are counted on from a straight line fitted to those of its last 15 ns, which
begin 5 ns after the controller applies m5 at the third clk edge after reset (about
32 ns). Fitted over 27 to 42 ns, across the mode change, the m5 shift came 24 ps early. `signoff sim
signoff/frecon.toml reading_m3 --corner tt` and `reading_m5` on both versions gave:

| mode | clk shift, before / now (ns) | q lead (ps) | periods_x12 | err_pct | first run (min) | CPU of the bench (s) |
|---|---|---|---|---|---|---|
| m3 | 4.4777 / 4.4774 | 73.89 / 74.19 | 1971 / 1971 | 0.02636 / 0.02636 | 2.89 / 1.57 | 607 / 546 |
| m5 | 4.5303 / 4.5307 | 83.14 / 82.76 | 1967 / 1967 | 0.02029 / 0.02023 | 2.87 / 1.56 | 607 / 509 |

The shift moved by 0.4 ps, well under the 20 ps step of the run, and the reading kept
its count. The two first runs cost about 2.6 minutes less.

**The crossed-mode fault on the mode lines.** The fault reran the freq bench at its four
corners (about 10 minutes). The new bench `mode` runs the part for 4 ns with en low, so
the mesh and prescaler rest, and reads mode and mode_b before and after mode_in rises.
Row mode_lines wants each line to swing at least 0.9 of the supply in its own sense
(figure `mode.polarity`), at every corner, and the fault now aims there. On the design
`signoff sim signoff/frecon.toml mode --corner C` gave 0.9999 to 1.0 at the four
corners, in about 15 s each, and on a copy with `tests/faults/crossed_mode.patch` applied
and `make netlists layout` it gave -1 at tt. The row costs the run about a minute and
the fault about a minute, against 10 for the fault before. mode_gate_m3 and
mode_gate_m5 still judge the gates at every corner in freq.

**Both readings in one deck is not possible.** Rows read_err_m3, read_err_m5 and
reading_tt of the locked limits name `reading_m3.err_pct` and `reading_m5.err_pct`, and
a figure BENCH.NAME can only come from the bench of that name. Benches share no results
and nothing writes a cache, so a deck that runs m3 and m5 back to back can feed only one
of the two benches, and the other would run its mode again or read a run folder that is
not its own. Saving the second lead-in and tail needs a change of the locked interface.

Together the four steps should take about 40 CPU minutes (phase 16, start-up 13, the
first readings 3, the fault 8) off the 330 of the clean-clone run. They were not timed
in a whole run.

The clean-clone `.ci/run` of 842e6cc, with the four steps, the track and mode benches and
the drawn mesh of ca7aada, took 41.2 minutes of wall time and 210 CPU minutes (`/usr/bin/time
-v`, user 208.8 and system 1.4 minutes) alone on this session's 8 cores: 276 tests
passed, SIGNOFF PASS for con_core, frecon_analog, hdr and tspc, and SIGNOFF OPEN for
frecon with track_temp alone open. The time of each bench, first to last file of each run
folder, summed:

| bench | minutes |
|---|---|
| reading_m5 | 55.1 |
| reading_m3 | 47.9 |
| phase (48 samples) | 42.6 |
| startup | 33.8 |
| model | 11.7 |
| freq | 7.3 |
| track | 6.5 |
| flow | 6.2 |
| fastslow | 3.7 |
| ctrl | 2.2 |
| supply | 1.8 |
| standby | 0.7 |
| mode | 0.6 |
| startup_enable | 0.4 |

A second clean-clone run, of f1454d7 (docs changed only), took 39.0 minutes and 198 CPU
minutes (user 196.3, system 1.4) with the same verdicts, so the run's CPU time varies by
about 6% between two runs of one design on this machine. The clean-clone run of ca7aada
was not repeated on this machine, so the whole run is not compared side by side. Its 330 CPU minutes came from another session's machine, and a
clean-clone run of ca7aada on another 8-core machine is reported at 224 CPU minutes and
42 minutes, so the 210 minutes here do not show a cut of a fifth. The benches that the
steps changed were timed side by side above (phase 794 against 648 s at ss_cold, start-up
803 against 624 s at ss_hot, the two first reading runs 2.6 minutes less, the fault about
9 minutes less), about 12% of the whole run. The readings are now the largest part, and
the next lever is the capture rank's 640 transistors (design review, case 35).

The clean-clone `.ci/run` of 0f41e2a, on the 8 cores of this session's machine with
nothing else running, took 54.4 minutes of wall time and 271.7 CPU minutes (user 269.9,
system 1.7); that of 01d6b52, on an earlier session's machine, took 57.6 and 282.6. The
verdicts of both were those of 842e6cc's run: 276 tests passed, SIGNOFF PASS for
con_core, frecon_analog, hdr and tspc, and SIGNOFF OPEN for frecon with track_temp alone
open. 6a9edd6 and 0f41e2a were then run side by side on this session's machine. The
second sets the capture words' input delay to 2.0 ns and checks the reading bench's q
edges one by one; the rest of what it changes is documents. Each clone ran `make all
rules` and then `signoff run -j 4` of every configuration under `taskset` on 4 cores of
its own (`/usr/bin/time -v`). All 25 figures of frecon's report were equal in the two
runs, and so were the verdicts of all its 28 items. Run-folder minutes are counted from
the first to the last file written in each corner's folder, links not followed, summed
over the bench's folders:

| bench | 6a9edd6 | 0f41e2a |
|---|---|---|
| phase (48 samples) | 52.9 | 53.9 |
| startup | 42.9 | 42.8 |
| reading_m3 | 37.0 | 35.7 |
| reading_m5 | 37.0 | 36.4 |
| model | 14.1 | 14.6 |
| freq | 8.7 | 9.0 |
| track | 8.6 | 8.3 |
| flow | 7.4 | 7.3 |
| fastslow | 4.6 | 4.6 |
| ctrl | 2.6 | 2.5 |
| supply | 2.4 | 2.3 |
| standby | 0.9 | 0.8 |
| mode | 0.9 | 0.8 |
| startup_enable | 0.5 | 0.4 |
| signoff run of frecon, CPU | 237.4 | 236.7 |
| con_core, frecon_analog, hdr and tspc, CPU | 23.4 | 22.6 |

The same pair on the earlier session's machine (6a9edd6 against dd2856c, which differs
from 0f41e2a in documents alone) gave 248.3 and 249.0 CPU minutes for frecon. The
readings' folders hold a link to the controller image that `make all` builds. A count
that follows the link takes the image's time as a folder's first file, and so adds the
wait before the bench: on the earlier machine that count gave 58.6 and 97.5 minutes for
reading_m3 and reading_m5 of dd2856c. The tables here take the link's own time. The
script that counted 842e6cc's table is not in the project, so it is not known whether
its readings (47.9 and 55.1) carry the same error.

## Tracking kit logic

The speed reading should move with temperature as logic of the kit's own cells does.
The bench `track` runs the mesh (the whole extracted part through the fixture, mode m3)
beside a fan-out-4 ring of 11 `sg13g2_inv_1` at tt, at 1.2 V and -40, 27 and 125 C, at
27 C and 1.08 and 1.32 V, and at ss and ff at 1.2 V and 27 C. It gives each one's
temperature coefficient, (f(125 C) - f(-40 C)) / f(27 C) per 100 K, its supply
coefficient, (f(1.32 V) - f(1.08 V)) / f(1.2 V) per 100 mV, and ff over ss. The row
`track_temp` wants the two temperature coefficients within 3 points. On the drawn part
of ca7aada, `signoff sim signoff/frecon.toml track --corner tt` gave:

| figure | mesh | ring |
|---|---|---|
| f at -40, 27, 125 C (GHz) | 0.9016, 0.8211, 0.7267 | 0.5913, 0.5800, 0.5630 |
| temperature coefficient (%/100 K) | -12.91 | -2.96 |
| supply coefficient (%/100 mV) | +14.14 | +16.46 |
| ff over ss (%) | 36.54 | 48.06 |
| track_temp (points) | 9.95 | |

### What sets the coefficient

Each variant below is the extraction of ca7aada's whole part (from `signoff sim
signoff/frecon.toml freq --corner tt`) with the sizes of one group of devices edited,
run in m3 for 14 ns with the frequency taken at t0 from 6 ns on, and the mean VDD
current of the analog blocks over the same span (VDDC apart). The links and the tap
buffers keep their sizes unless a row says otherwise. Ring and chord always keep one
length and their 2:1 widths.

| variant | f at -40, 27, 125 C (GHz) | coefficient (%/100 K) | I at tt (mA) |
|---|---|---|---|
| as drawn (ring and chord at L 0.22 um) | 0.9016, 0.8211, 0.7267 | -12.91 | 1.837 |
| links a quarter as wide | 0.8970, 0.8142, 0.7154 | -13.51 | |
| links twice as wide | 0.9006, 0.8233, 0.7355 | -12.16 | |
| ring and chord at L 0.17 um, same W/L | 0.8789, 0.8266, 0.7610 | -8.64 | 1.731 |
| ring and chord at L 0.15 um, same W/L | 0.8526, 0.8156, 0.7655 | -6.47 | 1.668 |
| ring and chord at L 0.13 um, same W/L | 0.8231, 0.8027, 0.7685 | -4.12 | 1.600 |
| ring and chord at L 0.13 um, same W | 1.2608, 1.2298, 1.1766 | -4.15 | |
| NMOS at 0.22 um, PMOS at 0.13 um | 1.0992, 1.0266, 0.9326 | -9.83 | 2.113 |
| NMOS at 0.13 um, PMOS at 0.22 um | 0.7630, 0.7244, 0.6730 | -7.53 | 1.586 |
| both at 0.13 um, NMOS 2.3 and PMOS 1.0 times the same-W/L width | 1.1786, 1.1512, 1.1176 | -3.22 | 2.346 |

The channel length of the ring and chord inverters sets the coefficient. At 0.22 um their
current is set by mobility, which falls with temperature; at the kit cells' 0.13 um it
is closer to saturated velocity, and the falling threshold makes up most of the rest.
Both device types must be short, and an NMOS stronger against its PMOS moves the
coefficient another point towards the ring's. The width does not move it at a given
length. The links move it by 1.35 points over a factor of eight in width. The ring
to chord ratio and the header cannot set it (design review, case 34).

### Phase spread of the candidates

A shorter channel costs matching, because the kit spreads every device's length by a
fixed 2 nm (1.54% at 0.13 um, 0.91% at 0.22 um) and its threshold by 3.9 mV um (NMOS)
over the root of the gate area, which shrinks with the square of the length at the same
W/L. The phase deck (`benches/phase.sp` from enable) was run on the same edited
extractions at ss_cold with the kit's mismatch, seeds 1 to 8, either on every device or
with `mm_ok=0` on all but ring and chord. The table gives the rms error of the 12 tap
phases on the rising edge and the worst sorted step (rising edge only) over the seeds.
Where a device is split into two separate instances of half the width, each gets its own
draw, which averages the length spread; copies made with `m` would share one.

| candidate | ring and chord only, rms m3, m5 (deg) | all devices, rms m3, m5 (deg) | worst step m3, m5 (deg) |
|---|---|---|---|
| as drawn | 0.437, 0.471 | 0.617, 0.610 | 2.82, 3.07 |
| L 0.13 um, same W/L, 15% wider (s115) | 0.772, 0.801 | 0.823, 0.830 | 2.81, 3.36 |
| s115 with links of twice the area | | 0.816, 0.816 | 3.00, 3.45 |
| L 0.13 um, NMOS 1.75, PMOS 0.76 times the W/L (c2) | 0.660, 0.729 | 0.834, 0.814 | 3.96, 4.17 |
| c2 with each device split in two (c2s2) | 0.578, 0.577 | 0.798, 0.783 | 2.81, 2.70 |
| as c2s2 at L 0.15 um (c3s2) | 0.487, 0.490 | 0.731, 0.719 | 2.69, 2.46 |

For s115 the other groups were also run alone: tap buffer first stage 0.330 and 0.342
deg, links 0.393 and 0.405 deg. At 0.13 um the ring and chord take two to three times
their variance of the drawn mesh, which the current allows no area to buy back (design
review, case 32), and the weaker PMOS of c2 slows the node's rising edge, so the tap
buffers' own spread counts for more. Seeds 9 to 24 were then run on the drawn mesh and
on c3s2 (all devices). Over the 24 seeds the worst step has a mean of 1.608 and 1.594
deg and a sigma of 0.487 and 0.551 deg on the drawn mesh (mean plus three sigma 3.07 and
3.25 deg, m3 and m5), and 2.016 and 1.983 deg with a sigma of 0.431 and 0.463 deg on
c3s2 (3.31 and 3.37 deg). The mean grows and the spread shrinks, so mean plus three sigma
rises by 4 to 8%. Scaled from the 300-seed yield of the drawn mesh (3.32 and 3.40 deg,
which takes the worse of the rising edge and the fundamental), c3s2 would give about 3.5
to 3.6 deg. This is an estimate from 24 seeds of the rising edge, not a yield run.

### Attempts

| attempt | coefficient (%/100 K), track_temp | f at tt, slowest of ss_hot, ss_cold and ss at 1.08 V, 27 C (GHz) | I at tt (mA) | phase |
|---|---|---|---|---|
| 1: L 0.13 um, same W/L, 15% wider (s115) | -4.13, 1.17 | 0.900, 0.551 | 1.813 | ring and chord variance about 3 times, worst of 8 seeds 3.36 deg |
| 2: L 0.13 um, NMOS-heavy (c2) | -3.11, 0.15 | 0.911, 0.566 | 1.836 | worst of 8 seeds 4.17 deg, over the row |
| 3: L 0.15 um, NMOS-heavy, split in two (c3s2), drawn 3% narrower | -5.18, 2.22 (drawn: -5.11, 2.28) | 0.907, 0.570 (drawn: 0.898, 0.564) | 1.866 (drawn: 1.838) | ss_cold estimate about 3.5 deg; drawn: 4.02 deg at tt, over the row |

The netlist attempts are taken against the ring's -2.96%/100 K of the first track run,
and the drawn one against the -2.83%/100 K of its own run. The duty of t0 is 53.1% at tt
for c3s2 against 54.6% as drawn, and 52.4 to 52.9% at the ss points. Attempt 3 was drawn (commit 79c7b99): ring and chord at L 0.15 um, each device
as two separate instances stacked in its column, and the widths 3% below c3s2's so that
the drawn part keeps room under 1.9 mA (ring NMOS 2 x 0.67 um and PMOS 2 x 1.06 um, chord
NMOS 2 x 0.34 um and PMOS 2 x 0.53 um). The mesh rows kept the height of the first
drawing, so the core stayed 94.1 um square with its channel, pads and node wiring.

### Attempt 3 drawn

`signoff run signoff/con_core.toml` gave SIGNOFF PASS (zero DRC errors, an LVS match,
core_step 0.41 to 0.65 deg, n4_padded caught), and `signoff run
signoff/frecon_analog.toml` gave SIGNOFF PASS with part_step 0.73 deg at tt, a leaf clock
skew of 0.64 ps at ff_cold and a tap load spread of 0.168 fF. On the extracted part, one
`signoff sim signoff/frecon.toml BENCH` each, and the phase, start-up and reading benches
of the clean-clone `.ci/run` of e3d2c19, which was stopped once phase_m5 had failed:

| figure | tt | ss_hot | ss_cold | ff_cold | drawn mesh (ca7aada) |
|---|---|---|---|---|---|
| freq m3, m5 (GHz) | 0.8975, 0.8961 | 0.5649, 0.5643 | 0.5845, 0.5831 | 1.3729, 1.3705 | 0.821, 0.517, 0.613, 1.222 (m3) |
| split of the modes (%) | 0.161 | 0.114 | 0.240 | 0.175 | 0.156 at tt |
| t6 duty (%) | 52.9 | 52.7 to 52.8 | 52.3 to 52.4 | 53.9 | 54.6 at tt |
| phase, worst of 12 seeds m3, m5 (deg) | 3.46, 4.02 | 3.02, 3.45 | 2.96, 3.18 | 3.21, 3.15 | 2.70, 2.95 at tt |
| read_err m3, m5 (%) | 0.008, 0.029 | 0.016, 0.017 | 0.059, 0.038 | 0.004, 0.003 | at most 0.033 |
| startup, worst start (ns) | 2.73 | 4.39 | 5.64 | 1.76 | 4.43 at ss_hot |

ss at 1.08 V and 27 C gave 0.5706 and 0.5695 GHz (`signoff sim benches/crossings.toml
freq --corner ss_typ_lv --samples 0`, whole part), the supply bench 1.838 mA at tt (mesh
and header 1.056, tap buffers 0.529, prescaler 0.253) against 1.842 mA, and the track
bench (`signoff sim signoff/frecon.toml track --corner tt`):

| figure | mesh | ring of kit cells |
|---|---|---|
| temperature coefficient (%/100 K) | -5.11 | -2.83 |
| supply coefficient (%/100 mV) | +16.43 | +16.85 |
| ff over ss (%) | 51.22 | 51.67 |
| track_temp (points) | 2.28 | |

The ring reads -2.83 rather than -2.96%/100 K because its kit inverters are now taken
from the kit's layout, extracted, where the first run of the bench used the kit's SPICE.
`make yield YIELD_JOBS=5` was stopped with the clean-clone run after 152 of its 300
seeds at ss_cold, from enable: mean 2.104 and 2.122 deg, sigma 0.500 and 0.515 deg, mean
plus three sigma 3.61 and 3.67 deg (m3, m5), and one sample above 4 deg (4.08 deg in m5).

**phase_m5 missed 4 deg at tt with the tracking mesh.** Symptom: sample 11 at tt read
4.02 deg on the rising edge in m5 (3.46 deg in m3). The worst of 12 seeds rose at tt from
2.70 and 2.95 deg (m3, m5) to 3.46 and 4.02 deg and at ff_cold from 2.57 and 2.72 to 3.21
and 3.15 deg, while ss_cold fell from 3.04 and 3.35 to 2.96 and 3.18 deg. Cause:
the candidates were compared at ss_cold alone, where the threshold spread dominates,
but at the higher overdrive of tt and ff_cold the current follows the channel length
more, and the fixed 2 nm length spread of a 0.15 um device is 1.33% against 0.91% at
0.22 um, so the worst corner of the phase rows moved to tt. Fix: none in this step. The
drawn mesh returns to the ring and chord at L 0.22 um (842e6cc), which keeps every locked
row met, and `track_temp` stays pending with attempt 3's 2.28 points as its best figure.
A further attempt must run the grouped mismatch split at tt and ff_cold as well, and
needs more channel area than 1.9 mA buys at the tap buffers' and prescaler copies'
present current, which is where current must be freed first (design review, case 32).

The crossings now run on the whole drawn part, like the sign-off benches, and include ss
at 1.08 V and 27 C (`ss_typ_lv`). On the mesh as kept, `signoff sim benches/crossings.toml
freq --corner ss_typ_lv --samples 0` gave 0.5674 and 0.5666 GHz (m3, m5), above ss_hot's
0.517 GHz, so ss_hot stays the slowest point. `make crossings` was not run whole in this
step.

### The loop delay

The split of the two modes is the mesh frequency times the m5 loop's extra delay
(design review, case 30), which the temperature reading will need. From runs of 26 ns
in each mode at tt and 1.2 V on the same extractions (frequency from 6 ns on):

| mesh | -40 C: split (ppm), loop delay (ps) | 27 C | 125 C | loop delay coefficient (%/100 K) |
|---|---|---|---|---|
| as drawn | 1796, 1.992 | 1561, 1.901 | 1318, 1.814 | -5.7 |
| c3s2 | 2048, 2.170 | 1518, 1.673 | 959, 1.107 | -38.5 |

As drawn, the loop delay barely moves, so the split carries the mesh's own -12.9%/100 K
with the supply taken out (-2.9 ppm/K). With the shorter ring and chord the mode loop's
starved inverters, whose 1 um devices stay mobility-bound, give the loop delay a
coefficient of its own, and the split moves -6.6 ppm/K, more than twice as much as
today, although the mesh now moves only -5.2%/100 K.
