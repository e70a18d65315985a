# frecon datasheet

frecon is a process monitor for IHP SG13G2. It measures the speed of the die as the
frequency of an on-chip oscillator and reports it to a twelfth of a period, so that
voltage scaling and speed binning can act on a figure that tracks real logic. You give
it a 100 MHz clock and a start pulse, and about 300 ns later it returns the number of
mesh periods in a 200 ns window, in twelfths.

The oscillator is a mesh of 30 ratioed inverters. Twelve form an outer ring whose wave
winds once, twelve chords close four inner loops of three, and six more form a mode
loop that two transmission gates close as a loop of three (mode m3) or of five (mode
m5). The 12 outer nodes carry 12 phases 30 deg apart, which equal tap buffers bring
out. A TSPC divide-by-4 prescaler counts the mesh, and the controller captures the 12
taps and the prescaler at both edges of the window.

![frecon_analog layout](frecon_analog_layout.png)

## How a reading works

1. Raise en. The header turns the mesh on, and the mesh settles within 4.5 ns at
   every sign-off corner (4.43 ns at ss_hot, the startup row in Results).
2. Choose the mode on mode_req and raise start. The controller synchronizes start and
   takes the mode, waits until it has seen en high at two clk edges in a row (so en
   has been high for more than 20 ns), and then lets the mesh settle for two clk
   cycles.
3. The window opens at a rising clk edge t_a and closes 20 cycles later at t_b. At both
   edges the capture rank takes the 12 taps, the prescaler state s and its copy s_half,
   and the controller samples its coarse counters R and F.
4. The controller takes a majority of three over each sorted tap and its two
   neighbours, and decodes the fine phase r (0 to 11) from the one front that remains.
   It takes the prescaler state k from s for r of 0 to 4 and from s_half for r of 5 to
   11, and the coarse count from R or F as k selects.
5. Two cycles after t_b it sets periods_x12 = 12 (4 dN + dk) + dr and raises done.

The mesh frequency is then

```
f = periods_x12 / (12 x 200 ns)
```

A twelfth of a period is 0.07% of a reading at 0.6 GHz and 0.04% at 1 GHz. A change of
en, test_en or mode_req during a reading ends it with done and err high. err also
rises with done when a capture cannot be decoded, and periods_x12 then reads 0. A
reading takes 28 clk cycles from the start pulse to done.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.08 to 1.32 V |
| clk | input | reference clock, 100 MHz |
| rst_n | input | asynchronous reset of the controller, active low |
| en | input | turns the header and the mesh on |
| start | input | starts one reading on its rising edge |
| mode_req | input | 0 selects m3, 1 selects m5 |
| test_en | input | test mode |
| scan_en, scan_in | input | shift the raw words of the last reading, on clk |
| periods_x12[15:0] | output | mesh periods in the window, in twelfths |
| done | output | the reading is complete |
| err | output | the reading was disturbed or its capture could not be decoded |
| tout | output | the mesh frequency divided by 256 in test mode, low otherwise |
| scan_out | output | scan chain output |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clk | 100 MHz |
| mesh frequency, every corner | 0.5 to 3 GHz (0.54 to 1.28 GHz at the sign-off corners) |
| supply current of the analog blocks at tt, 1.2 V, 27 C, faster mode | at most 2 mA |

The sign-off corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V,
-40 C) and ff_cold (1.32 V, -40 C).

## Speed against kit logic

The reading should follow logic made of the kit's own cells. The bench `track` runs the
mesh beside a fan-out-4 ring of 11 `sg13g2_inv_1` at tt and gives each one's
sensitivities (whole sign-off run of Results, extracted part, the ring's cells from the
kit's own layout):

| sensitivity | mesh | ring of kit cells |
|---|---|---|
| temperature, tt, 1.2 V, (f(125 C) - f(-40 C)) / f(27 C) (%/100 K) | -12.91 | -2.83 |
| supply, tt, 27 C, (f(1.32 V) - f(1.08 V)) / f(1.2 V) (%/100 mV) | +14.14 | +16.85 |
| process, ff over ss at 1.2 V and 27 C (%) | 36.5 | 51.7 |

Over supply the mesh moves a little less than the ring and over process clearly less,
but over temperature it moves about four times as fast, because the ring and chord inverters use a channel of
0.22 um for matching, where the kit cells use 0.13 um. If you hold the reading constant
with an adaptive supply, the supply rises by about 80 mV from 27 to 125 C, where logic of
the kit's cells needs about 16 mV (each figure is the fall of frequency over the supply
slope at 27 C). The row `track_temp`, the two temperature coefficients within 3 points,
is not met (10.08 points) and stands in `signoff/pending`. A mesh with its ring and
chord at 0.15 um met it (2.28 points, -5.11 against -2.83%/100 K) but missed the phase rows at tt, so it is
not the drawn design (design notes, "Tracking kit logic").

![mesh and kit ring against temperature](track_temp.png)

## Prescaler read region

The choice between s and s_half holds only inside a region of the prescaler's delays.
s changes d_s after t6 rises, s_half changes d_h after t6 falls, and each must stay a
whole setup and hold window w of the capture flop clear of the slots in which it is
read. In twelfths of a period at the mesh frequency f:

| copy | edge | condition |
|---|---|---|
| s | after its last read slot (r = 4) | 12 f d_s + 1 > 12 f w |
| s | before its first read slot (r = 0) | 12 f d_s + 12 f w < 6 |
| s_half | after its last read slot (r = 11) | 12 f d_h + 12 (duty - 0.5) > 12 f w |
| s_half | before its first read slot (r = 5) | 12 f d_h + 12 (duty - 0.5) + 12 f w < 5 |

At every sign-off corner the transistor delays lie inside the region. The margins in
picoseconds are the least over both modes and both bits, less the window, from the freq
bench of the a640e68 sign-off run, where only the core was drawn. The taps run at a duty
of about 55%, and the controller bench sweeps each corner's delays at that duty. On the
drawn part the freq bench of Results gives s 119.3, 191.6, 198.7 and 78.2 ps after t6
rises and s_half 231.6, 363.7, 356.3 and 158.2 ps after t6 falls (tt, ss_hot, ss_cold,
ff_cold), before the window is taken off; the table was not worked out again from them.

| corner | f (GHz) | duty of t6 (%) | window w (ps) | s after r = 4 | s before r = 0 | s_half after r = 11 | s_half before r = 5 |
|---|---|---|---|---|---|---|---|
| tt | 0.859 | 54.7 | 78 | 101.1 | 368.1 | 109.2 | 160.8 |
| ss_hot | 0.542 | 54.8 | 142 | 141.3 | 566.3 | 153.4 | 238.4 |
| ss_cold | 0.643 | 54.6 | 142 | 121.1 | 411.4 | 138.8 | 131.9 |
| ff_cold | 1.277 | 55.3 | 54 | 65.9 | 247.6 | 76.6 | 102.1 |

The controller bench covers each edge with cases 5 ps inside and outside at 2.4 GHz.
At 2.4 GHz and 55% duty a d_h of 190 ps already breaks the last condition, and a
reading then loses one whole period.

## Test mode and scan

With test_en high the controller applies mode_req to the mesh at once, and tout carries
the prescaled output divided by 64, which is the mesh frequency divided by 256, for the
tester's counter. A reading still runs in test mode.

The scan chain holds the 64 raw bits that the last reading took at t_a and t_b. While
scan_en is high and no reading runs, every rising clk edge shifts the chain one bit
towards scan_out, and scan_in enters at the far end. Before the first shift scan_out
shows shift 0.

| shift | register | bits, first to last |
|---|---|---|
| 0 to 11 | taps at t_a | t11 down to t0 |
| 12 to 13 | s at t_a | s1, s0 |
| 14 to 15 | s_half at t_a | h1, h0 |
| 16 to 23 | R at t_a | bit 7 down to bit 0 |
| 24 to 31 | F at t_a | bit 7 down to bit 0 |
| 32 to 43 | taps at t_b | t11 down to t0 |
| 44 to 45 | s at t_b | s1, s0 |
| 46 to 47 | s_half at t_b | h1, h0 |
| 48 to 55 | R at t_b | bit 7 down to bit 0 |
| 56 to 63 | F at t_b | bit 7 down to bit 0 |

You can form the reading again from the chain with the decoding of steps 4 and 5.

## Results

Every figure comes from the whole sign-off run of the clean-clone `.ci/run` of 842e6cc,
with the whole analog part (`frecon_analog`: core, tap sites, capture rank, clock tree,
prescaler and its switch, header and grid) extracted from its layout with capacitance
only, and the fixture's kit inverters extracted from the kit's own layout (each deck's
`cells.spice` names both as extracted by Magic). The model rows compare the model with
those runs, and the controller rows come from Icarus and from the routed controller. The
last column gives the worst figure of the clean-clone run of ca7aada, the same drawn
part before the benches were shortened.

| row | limit | tt | ss_hot | ss_cold | ff_cold | margin | ca7aada |
|---|---|---|---|---|---|---|---|
| freq_m3 (GHz) | 0.5 to 3 | 0.821 | 0.517 | 0.613 | 1.223 | 3.5% | 0.517 |
| freq_m5 (GHz) | 0.5 to 3 | 0.820 | 0.517 | 0.612 | 1.220 | 3.4% | 0.517 |
| read_err_m3 (%) | at most 0.2 | 0.026 | 0.013 | 0.003 | 0.010 | 87% | 0.026 |
| read_err_m5 (%) | at most 0.2 | 0.020 | 0.030 | 0.033 | 0.001 | 83% | 0.033 |
| startup (ns) | at most 10 | 2.71 | 4.43 | 4.38 | 1.83 | 56% | 4.43 |
| startup_ff_hot_lv (ns), ff at 1.08 V and 125 C | at most 10 | | | | 3.06 | 69% | 3.06 |
| phase_m3, worst of 12 seeds (deg) | at most 4 | 2.69 | 2.83 | 3.04 | 2.59 | 24% | 3.04 |
| phase_m5, worst of 12 seeds (deg) | at most 4 | 2.95 | 3.07 | 3.34 | 2.73 | 17% | 3.35 |
| fast_slow (%) | at least 20 | 36.5 | | | | 83% | 36.5 |
| supply_current (mA) | at most 2 | 1.842 | | | | 8% | 1.842 |
| idd_en_low (uA), ff at 1.32 V and 125 C | at most 10 | | | | 9.10 | 9% | 9.10 |
| mode_gate_m3, m5 | at least 10 | 8.4e6, 4.6e7 | 6.9e5, 2.3e6 | 2.0e10, 3.7e11 | 4.3e7, 2.1e8 | large | 6.9e5 |
| mode_lines | at least 0.9 | 0.9999 | 0.9999 | 1.0 | 0.9999 | 11% | no row |
| model_m3 (%) | at most 2 | 0.069 | 0.032 | 0.065 | 0.080 | 96% | 0.080 |
| model_m5 (%) | at most 2 | 0.062 | 0.027 | 0.065 | 0.080 | 96% | 0.080 |
| ctrl_bench, failures | 0 | 0 | | | | met | 0 |
| ctrl_reset, unknown outputs | 0 | 0 | | | | met | 0 |
| flow_violations | 0 | 0 | | | | met | 0 |
| flow_setup_slack (ns) | at least 0 | 0.104 | | | | met | 0.104 |
| flow_hold_slack (ns) | at least 0 | 0.089 | | | | met | 0.089 |
| track_temp (points, %/100 K) | at most 3 | 10.08 | | | | missed, pending | no row |

The stretch rows (phase within 2 deg) are missed, and so is the project's own row
track_temp, which stands in `signoff/pending` (see the speed against kit logic); every
other row is met, and the run's verdict for frecon is SIGNOFF OPEN. The phase rows at 12
seeds have little margin at ss_cold, so the phase step was also run with 300 seeds there,
outside CI, on this drawn mesh (`make yield` of 44894af): mean plus three sigma is 3.32
deg in m3 and 3.40 deg in m5, and none of the 300 samples exceeds 4 deg (worst 3.40 and
3.60 deg). The slowest corner runs 3.4% above the 0.5 GHz floor.

`signoff run signoff/frecon_analog.toml` signs off the drawn part alone: zero DRC
errors, an LVS match, a tap load spread of 0.17 fF (at most 0.5 fF), a leaf clock skew of
0.55 ps at ff_cold (at most 5 ps, capacitance only) and a tap step without mismatch of
0.70 deg at tt (at most 1 deg; 0.56 to 0.79 deg at the other corners in one run each
of `signoff sim`, within the 1.0 deg systematic budget).
The planted faults of frecon (crossed mode lines in the layout and schematic, a
narrow header in the schematic, the counter read in the wrong prescaler state) are
caught, the layout faults of con_core (n4 padded like the plain nodes) and of the part
(a leftover stub on one tap of each plain side) are caught by core_step and
tap_load_spread, and `signoff/pending` lists what stays open.

## Curves

Every plot below is drawn by `doc/plots.py` (`make plots`) from the whole sign-off run
of Results (the `signoff run signoff/frecon.toml` of `.ci/run`), with the whole analog
part extracted, and from the model's fitted parameters. The caption of each plot names the file of that
run it was drawn from.

![frequency against supply](freq_supply.png)

The points are the model bench's transistor runs at each corner (spec/model of the
run, extracted part), and the lines are the model fitted at that corner.

![phase step error over the mismatch samples](phase_mismatch.png)

The points are the 12 mismatch samples of rows phase_m3 and phase_m5 at each corner
(extracted part).

![start from enable in mode m5 at ss_hot](startup_ss_hot.png)

The start from enable in mode m5 at ss_hot settles 4.43 ns after en rises, which is
the startup row at ss_hot and the slowest start from enable; the named states at
ss_hot settle within 4.85 ns (extracted part).

![supply current by block](supply_current.png)

The currents are the supply bench's at tt in the faster mode (extracted part).

## Layout

The whole analog part is drawn and extracted as one cell of 180 by 180 um (32,427 um2),
with its pins on the bottom edge and its supply rings on all four sides.

| block | size | area (um2) |
|---|---|---|
| con_core: mesh, mode loop, 12 tap buffers | 94.1 x 94.1 um | 8,862 |
| prescaler and 11 clock-input copies | 37.9 x 8.2 um and 9.0 x 8.2 um | 1,119 |
| capture rank: 20 flops in 5 rank cells, q buffer | 56.2 x 4.5 um a rank | 1,270 |
| header with its MIM | 30 x 30 um | 900 |
| prescaler supply switch with its MIM | 20 x 16 um | 320 |

The 12 taps carry 6.01 to 6.19 fF of wiring each (spread 0.18 fF) and the five clock
leaves the same wire, from `signoff sim signoff/frecon_analog.toml part --corner tt`
(extracted part). The grid keeps the estimated supply gradient between sites within
0.43 mV at ff_cold and holds 5.9 pF of decoupling. The controller is a separate block
of 265.6 by 265.6 um from the kit's stock OpenROAD flow.
