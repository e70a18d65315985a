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

RESULTS_TABLE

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

`make signoff` runs the whole sign-off (about CPU_MINUTES CPU minutes). `.ci/run` is
what CI runs.

| folder | contents |
|---|---|
| `xschem/` | leaf cells (inverters, transmission gate, tap buffer, header, TSPC stage, clock-input copy) |
| `spice/` | the levels above: `con_mesh`, `con_core`, `tspc_div4`, `frecon_analog`, `capture_rank`, `frecon` |
| `rtl/` | `frecon_ctrl`, the controller |
| `sim/` | the controller's co-simulation wrapper and its testbench |
| `benches/` | sign-off benches (ngspice decks and their Python scripts) |
| `meas/` | frequency, phase, settling, current and reading measurements |
| `tests/` | tests, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
