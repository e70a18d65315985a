# frecon

frecon is a process-monitor hard macro for IHP SG13G2. It reports the speed of the
die as the frequency of an on-chip oscillator, resolved to a twelfth of a period, so
that voltage scaling and speed binning can act on a reading that tracks real logic.
It runs from the 1.2 V core supply (1.08 to 1.32 V) over -40 to 125 C.

The oscillator is a cellular network of 30 ratioed inverters (the mesh). Twelve form
an outer ring whose wave winds once, and twelve chords close four inner loops of
three, so the 12 outer nodes carry 12 phases 30 deg apart. Six more inverters form a
mode loop that two CMOS transmission gates close either as a loop of three (mode m3)
or as a loop of five (mode m5). A controller captures the 12 phases and a
divide-by-4 prescaler at both edges of a 200 ns window and forms the count of
twelfths of a mesh period in the window.

## Block diagram

```
 en ──► hdr (PMOS header, kit inv, MIM) ──► VDDM         frecon_analog, drawn whole
    └─► psw (PMOS switch, kit inv, MIM) ──► VDDP          VDD, VSS, VDDC grid, pins on four sides
 mode_in ──► mode buffers ──► con_core: con_mesh (ring 12, chords 12, mode loop 6, TGs)
                                        + 12 tapbuf ──► t0..t11
 t_k ──► tap site k: clock-input copy (t6: tspc_div4 itself, on VDDP) + capture flop c_k
 tspc_div4 ──► s0 s1 h0 h1 ──► 4 capture flops cs0 cs1 ch0 ch1, q buffer
 clk ──► root buffer ──► 5 leaf buffers ──► 20 flops (16 capture, 4 clock loads)
 c0..c11, cs0, cs1, ch0, ch1, q ──► frecon_ctrl ──► periods_x12, done, err, tout, scan_out
 clk, rst_n, en, start, mode_req, test_en, scan ──┘
```

The reported frequency is periods_x12 / (12 x 200 ns).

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

The bench `track` runs the mesh beside a fan-out-4 ring of 11 `sg13g2_inv_1` at tt
(same run). The mesh moves -12.91%/100 K in temperature against -2.83%/100 K for the
ring, +14.14 against +16.85%/100 mV in supply, and 36.5 against 51.7% from ss to ff.
The row track_temp wants the temperature coefficients within 3 points. A mesh with its
ring and chord at 0.15 um, NMOS-heavy and each device split in two, met it at 2.28
points within 1.838 mA and 0.564 GHz at ss_hot, but read 4.02 deg on phase_m5 at tt, so
the drawn mesh keeps its 0.22 um channel; `doc/design_notes.md` ("Tracking kit logic")
records the analysis, the three attempts and the loop delay's own coefficient.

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

The datasheet, `doc/datasheet.md`, gives the reading, the ports, the prescaler's read
region, test mode, scan order and the main curves.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.08 to 1.32 V |
| clk | input | reference clock, 100 MHz |
| rst_n | input | asynchronous reset of the controller, active low |
| en | input | turns the header and the mesh on |
| start | input | starts one reading (rising edge) |
| mode_req | input | 0 selects m3, 1 selects m5 |
| test_en | input | test mode |
| scan_en, scan_in | input | shift the raw words of the last reading, synchronous to clk |
| periods_x12[15:0] | output | mesh periods in the window, in twelfths |
| done | output | reading valid |
| err | output | the reading was disturbed or its capture was not decodable |
| tout | output | f/256 in test mode, low otherwise |
| scan_out | output | scan chain output |

## Test mode and scan

With test_en high the controller applies mode_req to the mesh at once, also during a
reading, and tout carries q divided by 64, which is the mesh frequency divided by 256,
for the tester's counter. tout is bit 5 of the coarse counter R gated by the
synchronized test_en, so it is low out of test mode. A reading still runs in test
mode, and a change of test_en or mode_req during it ends it with done and err.

The scan chain is made of the 64 raw words that the last reading took at t_a and t_b.
While scan_en is high and no reading runs, every rising clk edge shifts the chain by
one bit towards scan_out, and scan_in enters at the far end. Before the first shift
scan_out shows shift 0 of the table below, and after 64 shifts the chain holds what
was shifted in. periods_x12, done and err are not changed by a shift, and the next
reading overwrites the chain.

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

The taps, s and s_half are the words of the capture rank. R and F are the coarse
counters as sampled on the same clk edge, so you can form the reading again from the
chain.

## Layout

The whole analog part (`frecon_analog`) is drawn by `layout/frecon_analog.tcl` around
the drawn core (`make layout`), and every bench simulates its flat extraction
(capacitance only). Each tap pin continues on Metal2 through the clock-input copy of
its site (the prescaler itself at t6) to its capture flip-flop, the same 13.2 um on
every tap, and the flops of each side sit in one rank cell with their clock leaf, so
the 12 taps carry 6.01 to 6.19 fF of wiring (spread 0.18 fF) and the five leaves the
same clock wire. The words and q run on concentric Metal3 tracks to pins on the bottom
edge. A TopMetal grid ties every site's rails to rings with pins on all four sides,
with 5.9 pF of MIM decoupling, and the header sits in the top-left corner. The part is
180 x 180 um (32,427 um2).

| block | script | size |
|---|---|---|
| con_core (mesh, mode loop, 12 tap buffers) | `layout/con_core.tcl` | 94.1 x 94.1 um |
| prescaler, clock-input copy | `layout/tspc.tcl` | 37.9 x 8.2 um, 9.0 x 8.2 um (11 copies) |
| prescaler supply switch | `layout/psw.tcl` | 20 x 16 um |
| header | `layout/hdr.tcl` | 30 x 30 um |
| supply grid with the header and decoupling | `layout/grid.tcl` | over the whole part |
| tap sites, capture rank, clock tree, words, pins | `layout/frecon_analog.tcl` | 180 x 180 um in all |

`signoff run signoff/frecon_analog.toml` gives zero DRC errors, an LVS match and the
rows on the whole part: tap load spread (at most 0.5 fF), leaf clock skew at ff_cold
(at most 5 ps) and the tap step without mismatch (at most 1 deg). `signoff/con_core.toml`,
`signoff/tspc.toml` and `signoff/hdr.toml` sign off the core, the prescaler with its
copy and switch, and the header alone.

![frecon_analog layout](doc/frecon_analog_layout.png)

In the core twelve identical sites sit on a square and are placed by quarter turns, so
every tap buffer is the same distance from its node, and the node wires run in a
helical channel inside the ring. The mode loop sits in two rows inside the triangle
n0, n8, n4, and `signoff run signoff/con_core.toml` keeps the row `core_step` on the
core alone.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification
over the corners and mismatch. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the
list of what is not met yet, each row with its reason and best figure.

## Using the project

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
its OSDI models, xschem, Magic, Icarus Verilog, Python 3 with the `klayout` module, and
`signoff`. The controller's flow also needs Yosys, OpenROAD, KLayout and
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`). Two commands do
all the set-up on a fresh machine:

```
make reading    # one reading of the whole macro at typical, mode m3
make test       # the tests of the measurement scripts and the controller
```

`make layout` draws the core, the prescaler, the switch, the header, the grid and the
whole part into `build/layout/`, and `make rules` measures two of the kit's rules on the
core and on the whole part with `layout/kit_rules.py`: every N+ area outside a well within
20 um of a substrate tie (LU.b), and the space beside wide metal lines. `make flow`
runs the controller through the kit's OpenROAD flow to a routed layout under
`build/flow/` and prints its violations and slack (8.7 CPU minutes as the sign-off
bench `flow` of ad53496). `make
signoff` runs the whole sign-off of frecon, and `signoff run signoff/con_core.toml`
signs off the drawn core alone. The clean-clone `.ci/run` of 0f41e2a took 54 minutes
and 272 CPU minutes on 8 cores, and that of 842e6cc 41 and 210 on an earlier session's
machine (the aim is 170, see `signoff/pending`). `make crossings` runs the
shortest bench of each block on the whole drawn part at the crossings of the
specification's ranges, among them ss at 1.08 V and 27 C, outside CI. `make yield` runs the phase bench at ss_cold with 300 fixed mismatch seeds
(`YIELD_SAMPLES`, `YIELD_JOBS`), outside CI, and `meas/yield.py` prints the mean, sigma,
mean plus three sigma and fraction above 4 deg of each mode. `.ci/run` is what CI runs.

`make reading` takes about 13 minutes on one core. It prints each step of the bench, how far the
transient has got at each tenth of every ngspice run, and then signoff's own verdict and exit
status. The transient pauses after a count of time points (`stop after`), never at a time
(`stop when time > t`), because a stop at a time adds a breakpoint there and moves every later
step. Counted pauses leave the time steps, and so the figures, those of one uninterrupted run.

`make plots` draws the datasheet's plots into `doc/` from a sign-off run (`PLOTS_RUN`, by default
`build/signoff/frecon`) and its model runs (`PLOTS_MODEL`, by default `spec/model` in that run).
The script stops with a message if a run folder, file or figure is missing, and draws nothing
then. The plots in `doc/` come from the whole sign-off run of the results table, with the whole
analog part extracted. Each plot names its source and view under it.

| plot | contents |
|---|---|
| `doc/freq_supply.png` | mesh frequency against supply in both modes, model lines and transistor points at each corner's temperature |
| `doc/phase_mismatch.png` | phase step error of the 12 mismatch seeds at each corner, both modes, against the 4 deg limit |
| `doc/startup_ss_hot.png` | the 12 taps after enable in m5 at ss_hot, the slowest start |
| `doc/supply_current.png` | supply current by block at tt |
| `doc/track_temp.png` | mesh and a ring of kit cells against temperature at tt, each normalised to 27 C |

| folder | contents |
|---|---|
| `xschem/` | leaf cells (inverters, transmission gate, tap buffer, header, TSPC stage, clock-input copy, prescaler supply switch) |
| `spice/` | the levels above: `con_mesh`, `con_core`, `tspc_div4`, `frecon_analog`, `frecon` |
| `rtl/` | `frecon_ctrl`, the controller |
| `flow/` | the controller's flow script, its settings and its constraints |
| `model/` | the real-number model of the header and mesh (`frecon_model`, `frecon_taps`), its testbench and the parameters of the tt fit |
| `sim/` | the controller's co-simulation wrapper, its testbench and that of the tap model |
| `layout/` | the Magic scripts of every drawn block, their benches, the rail estimate, the kit rule script and the layout pictures' generator |
| `benches/` | sign-off benches (ngspice decks and their Python scripts) |
| `meas/` | frequency, phase, settling, current and reading measurements |
| `tests/` | tests, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, the layout picture, and the datasheet plots with their script `plots.py` |
