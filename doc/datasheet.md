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

![con_core layout](con_core_layout.png)

## How a reading works

1. Raise en. The header turns the mesh on, and the mesh settles within 4 ns (3.93 ns
   at the slowest corner, ss_hot).
2. Choose the mode on mode_req and raise start. The controller synchronizes start,
   waits until en has been high for at least 12 ns, applies the mode and lets the mesh
   settle for two clk cycles.
3. The window opens at a rising clk edge t_a and closes 20 cycles later at t_b. At both
   edges the capture rank takes the 12 taps, the prescaler state s and its copy s_half,
   and the controller samples its coarse counters R and F.
4. The controller decodes the fine phase r (0 to 11) from the front of the sorted taps,
   takes the prescaler state k from s for r of 0 to 4 and from s_half for r of 5 to 11,
   and the coarse count from R or F as k selects.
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
| supply current at tt, 1.2 V, 27 C, m5 | at most 2 mA |

The sign-off corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V,
-40 C) and ff_cold (1.32 V, -40 C).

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
bench of the sign-off run in Results, on the extracted core. The taps run at a duty of
about 55%, and the controller bench sweeps each corner's delays at that duty.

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

Every figure comes from one whole sign-off run, `signoff run signoff/frecon.toml -j 8`
(37.0 minutes of wall time, 234 CPU minutes), with `con_core` extracted from its layout
(capacitance only). The header, prescaler, capture rank and wiring outside the core are
schematics, so signoff's own table calls the analog figures "on the schematic". The
model rows compare the model with those transistor runs, and the controller rows come
from Icarus and from the routed controller.

| row | limit | tt | ss_hot | ss_cold | ff_cold | margin | view |
|---|---|---|---|---|---|---|---|
| freq_m3 (GHz) | 0.5 to 3 | 0.859 | 0.542 | 0.643 | 1.277 | 8% | extracted core |
| freq_m5 (GHz) | 0.5 to 3 | 0.857 | 0.541 | 0.642 | 1.274 | 8% | extracted core |
| read_err_m3 (%) | at most 0.2 | 0.001 | 0.004 | 0.024 | 0.008 | 88% | extracted core, RTL co-simulated |
| read_err_m5 (%) | at most 0.2 | 0.006 | 0.003 | 0.029 | 0.000 | 85% | extracted core, RTL co-simulated |
| startup (ns) | at most 10 | 2.52 | 4.06 | 4.09 | 1.65 | 59% | extracted core |
| startup_ff_hot_lv (ns), ff at 1.08 V and 125 C | at most 10 | | | | 2.72 | 73% | extracted core |
| phase_m3, worst of 12 seeds (deg) | at most 4 | 2.95 | 3.11 | 3.59 | 2.66 | 10% | extracted core |
| phase_m5, worst of 12 seeds (deg) | at most 4 | 2.90 | 3.11 | 3.58 | 2.61 | 10% | extracted core |
| fast_slow (%) | at least 20 | 36.2 | | | | 81% | extracted core |
| supply_current (mA) | at most 2 | 1.829 | | | | 9% | extracted core |
| mode_gate_m3, m5 | at least 10 | 7.5e6, 4.6e7 | 6.0e5, 2.2e6 | 1.5e10, 3.5e11 | 3.8e7, 2.1e8 | large | extracted core |
| model_m3 (%) | at most 2 | 0.061 | 0.031 | 0.065 | 0.094 | 95% | model against extracted core |
| model_m5 (%) | at most 2 | 0.066 | 0.027 | 0.061 | 0.082 | 96% | model against extracted core |
| ctrl_bench, failures | 0 | 0 | | | | met | RTL in Icarus around the tap model |
| ctrl_reset, unknown outputs | 0 | 0 | | | | met | RTL in Icarus |
| flow_violations | 0 | 0 | | | | met | routed controller |
| flow_setup_slack (ns) | at least 0 | 0.104 | | | | met | routed controller, slow and fast, 5% derate |
| flow_hold_slack (ns) | at least 0 | 0.089 | | | | met | routed controller, slow and fast, 5% derate |
| core_step (deg), con_core alone | at most 1 | 0.42 to 0.65 over the four corners | | | | 35% | extracted core (`signoff run signoff/con_core.toml`) |

The stretch rows (phase within 2 deg) are missed, and every other row is met, so
`signoff/pending` holds no row. The three
planted faults of this configuration (crossed mode lines, a narrow header, the counter
read in the wrong prescaler state) are caught, and the layout fault of con_core
(n4 padded like the plain nodes) is caught by core_step.

## Curves

Every plot below is drawn by `doc/plots.py` (`make plots`) from the sign-off run named
in its caption, and from the model's fitted parameters.

![frequency against supply](freq_supply.png)

![phase step error over the mismatch samples](phase_mismatch.png)

![start from enable at the slowest corner](startup_ss_hot.png)

![supply current by block](supply_current.png)

## Layout

The mesh with its mode gates and the 12 tap buffers (`con_core`) is drawn in one
Magic script and takes 8971 um2. Its node nets carry 28.23 fF of wiring each within
0.94 fF, n0 and n8 0.5 fF more and n4 2.6 fF less, which keeps the systematic step of
the taps within 0.65 deg. The controller is a separate block of 265.6 by 265.6 um
from the kit's stock OpenROAD flow.
