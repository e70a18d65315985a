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

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.08 to 1.32 V |
| clk | input | reference clock, 100 MHz |
| rst_n | input | asynchronous reset of the controller, active low |
| en | input | turns the header and the mesh on |
| start | input | starts one reading (rising edge) |
| mode_req | input | 0 selects m3, 1 selects m5 |
| test_en | input | test mode (not built yet) |
| scan_en, scan_in | input | scan of the held raw count (not built yet) |
| periods_x12[15:0] | output | mesh periods in the window, in twelfths |
| done | output | reading valid |
| err | output | the reading was disturbed or its capture was not decodable |
| tout | output | f/256 in test mode (not built yet, driven low) |
| scan_out | output | scan chain output (not built yet, driven low) |

## Results

Every figure below comes from the schematic with estimated wire loads, simulated by
the benches of `signoff/frecon.toml` (`signoff sim` on each bench; the phase rows with
12 mismatch seeds at each corner). Nothing is drawn or extracted yet.

| row | specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| freq_m3 (GHz) | 0.5 to 3 | 1.066 | 0.659 | 0.783 | 1.609 |
| freq_m5 (GHz) | 0.5 to 3 | 1.061 | 0.656 | 0.779 | 1.602 |
| read_err_m3 (%) | at most 0.2 | 0.016 | 0.007 | 0.019 | 0.011 |
| read_err_m5 (%) | at most 0.2 | 0.027 | 0.004 | 0.025 | 0.002 |
| startup (ns) | at most 10 | 2.94 | 4.91 | 5.21 | 2.13 |
| phase_m3, worst of 12 seeds (deg) | at most 4 | 3.39 | 3.41 | 3.84 | 3.26 |
| phase_m5, worst of 12 seeds (deg) | at most 4 | 3.78 | 3.70 | 4.21 (missed) | 3.63 |
| fast_slow (%) | at least 20 | 41.8 | | | |
| supply_current (mA) | at most 2 | 1.989 | | | |
| mode_gate_m3, m5 | at least 10 | 1.1e6, 7.5e6 | 9.6e4, 7.6e5 | 2.2e9, 1.7e10 | 4.8e6, 3.0e7 |

The phase step is the worse of the fundamental and the rising mid-supply crossings.
The mode split is 0.42% (m3 faster). At tt the supply current divides into
1.133 mA for the header and mesh, 0.646 mA for the tap buffers and 0.211 mA for the
prescaler with its clock-input copies, and the header drops 5.8 mV. Every start, from
enable, from 20 random states and from the three named states, settled in the wanted
winding at every corner. What is not met stands in `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification
over the corners and mismatch. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the
list of what is not met yet, each row with its reason and best figure.

## Using the project

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
its OSDI models, xschem, Icarus Verilog, Python 3 and `signoff`. Two commands do all
the set-up on a fresh machine:

```
make reading    # one reading of the whole macro at typical, mode m3
make test       # the tests of the measurement scripts and the controller
```

`make signoff` runs the whole sign-off (about 180 CPU minutes). `.ci/run` is
what CI runs.

| folder | contents |
|---|---|
| `xschem/` | leaf cells (inverters, transmission gate, tap buffer, header, TSPC stage, clock-input copy) |
| `spice/` | the levels above: `con_mesh`, `con_core`, `tspc_div4`, `frecon_analog`, `capture_rank`, `frecon` |
| `rtl/` | `frecon_ctrl`, the controller |
| `sim/` | the controller's co-simulation wrapper and its testbench |
| `model/` | the real-number model of the header and mesh (`frecon_model`, `frecon_taps`), its testbench and the parameters of the tt fit |
| `benches/` | sign-off benches (ngspice decks and their Python scripts) |
| `meas/` | frequency, phase, settling, current and reading measurements |
| `tests/` | tests, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
