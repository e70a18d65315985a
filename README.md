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
 en ──► kit inv ──► hdr (PMOS header, MIM decap) ──► VDDM
                                                      │
 mode, mode_b ──► con_mesh: ring 12, chords 12, mode loop 6, TGs s1 s2
                    │ n0..n11
                  tapbuf x12 (equal loads)               con_core = con_mesh + 12 tapbuf
                    │ t0..t11                    t6
                    ├──► capture_rank (16 kit DFFs) ◄── clk
                    └──► tspc_div4 (s, s_half) and 11 clock-input copies
                                  │ q = s1
 clk, rst_n, en, start, ──► frecon_ctrl ──► periods_x12, done, err, tout, scan_out
 mode_req, test_en, scan
```

The reported frequency is periods_x12 / (12 x 200 ns).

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

The mesh with its mode gates and the 12 tap buffers (`con_core`) is drawn by one Magic
script, `layout/con_core.tcl` (`make layout`). Twelve identical sites sit on a square
and are placed by quarter turns, so every tap buffer is the same distance from its
node, and the node wires run in a helical channel inside the ring. The mode loop sits
in two rows inside the triangle n0, n8, n4. The plain nodes carry 28.23 fF of wiring
within 0.94 fF, n0 and n8 are 0.5 fF above them and n4 2.6 fF below, which keeps the
systematic step error of the taps within 0.65 deg. `signoff run signoff/con_core.toml`
gives zero DRC errors in the kit's deck, an LVS match and the row `core_step` on the
core alone. The layout is 8971 um2.

![con_core layout](doc/con_core_layout.png)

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

`make layout` draws `con_core` into `build/layout/`, and `make rules` measures two of
the kit's rules on it with `layout/kit_rules.py`: every N+ area outside a well within
20 um of a substrate tie (LU.b), and the space beside wide metal lines. `make flow`
runs the controller through the kit's OpenROAD flow to a routed layout under
`build/flow/` and prints its violations and slack (about 5 CPU minutes). `make
signoff` runs the whole sign-off (about 234 CPU minutes, 37 minutes on 8 cores), and `signoff run
signoff/con_core.toml` signs off the drawn core alone. `make crossings` runs the
shortest bench of each block at the crossings of the specification's ranges, outside
CI. `.ci/run` is what CI runs.

`make reading` takes about 13 minutes on one core. It prints each step of the bench, how far the
transient has got at each tenth of every ngspice run, and then signoff's own verdict and exit
status. The transient pauses after a count of time points (`stop after`), never at a time
(`stop when time > t`), because a stop at a time adds a breakpoint there and moves every later
step. Counted pauses leave the time steps, and so the figures, those of one uninterrupted run.

`make plots` draws the datasheet's plots into `doc/` from a sign-off run (`PLOTS_RUN`, by default
`build/signoff/frecon`) and its model runs (`PLOTS_MODEL`, by default `spec/model` in that run).
The script stops with a message if a run folder, file or figure is missing, and draws nothing
then. The plots in `doc/` come from the whole sign-off run of the results table, with con_core
extracted. Each plot names its source and view under it.

| plot | contents |
|---|---|
| `doc/freq_supply.png` | mesh frequency against supply in both modes, model lines and transistor points at each corner's temperature |
| `doc/phase_mismatch.png` | phase step error of the 12 mismatch seeds at each corner, both modes, against the 4 deg limit |
| `doc/startup_ss_hot.png` | the 12 taps after enable in m5 at ss_hot, the slowest start |
| `doc/supply_current.png` | supply current by block at tt |

| folder | contents |
|---|---|
| `xschem/` | leaf cells (inverters, transmission gate, tap buffer, header, TSPC stage, clock-input copy) |
| `spice/` | the levels above: `con_mesh`, `con_core`, `tspc_div4`, `frecon_analog`, `capture_rank`, `frecon` |
| `rtl/` | `frecon_ctrl`, the controller |
| `flow/` | the controller's flow script, its settings and its constraints |
| `model/` | the real-number model of the header and mesh (`frecon_model`, `frecon_taps`), its testbench and the parameters of the tt fit |
| `sim/` | the controller's co-simulation wrapper, its testbench and that of the tap model |
| `layout/` | the Magic script of `con_core`, its core bench, the kit rule script and the layout picture's generator |
| `benches/` | sign-off benches (ngspice decks and their Python scripts) |
| `meas/` | frequency, phase, settling, current and reading measurements |
| `tests/` | tests, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, the layout picture, and the datasheet plots with their script `plots.py` |
