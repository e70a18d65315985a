Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it and reported only faults they could show. A second
reading of the plan added cases R1 to R3, and a review of the macro as built on
transistors added cases 16 to 21 and the check of the node links (L), and a review
of the signed-off macro added cases 22 to 26. A review of the temperature step added
cases 27 to 31, a review of the tracking step cases 32 to 36, and a reading of the
controller's constraints and the datasheet against the drawn part case 37. The table keeps
each failing case, its severity, the fix and the test or run that covers it. Where
the part that a case concerns is not built yet, the row says so and
``signoff/pending`` lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The coarse count was gated by a window flip-flop one clock-to-output delay
       after the taps were captured. A window opening 0.10 ns before a q edge
       at 1.40 GHz loses 4 periods (1.43% at typical).
     - serious
     - The counter R runs free on q and its copy F is taken on the falling edge
       of q. Both are captured on the same clk edge as the taps.
     - Controller testbench (``sim/tb_frecon_ctrl.sv``, run by
       ``tests/test_ctrl.py``), which steps the window across one q period.
       Bench ``reading_m3`` opens the window 0.1 ns before a q edge and prints
       how long before the q edge it opened.
   * - 2
     - The header gate was driven from en through a buffer, so the header was
       off with en high and the mesh never started.
     - serious
     - A kit inverter drives the header gate from en.
     - Bench ``startup`` from enable, which prints the header drop.
   * - 3
     - With equal ring and chord strengths, a static state with mid-rail nodes
       caught 10% of random starts. Ratios of 1.3 to 1.6 let a three-phase
       oscillation catch some starts, which frequency and swing alone pass.
     - serious
     - Ring to chord ratio near 2. On transistors the three-phase state still
       caught 3 of 20 random starts at every ratio from 1.5 to 3, so every node
       is also tied to the node five sites on by an always-on pass pair, which
       loads every unwanted state about 3.3 times as hard as the wanted one.
       The links were reviewed with the macro as built (case L).
     - Bench ``startup`` (``settle_ns``, and ``named_unsettled`` for the named
       states).
   * - 4
     - A deck with XSPICE devices runs with trtol forced to 1, and the whole
       sign-off run came to about 500 CPU minutes.
     - serious
     - CPU budget for each bench. Only the reading benches co-simulate, with
       ``set xtrtol=7``.
     - First transistor run of each bench timed, and xtrtol checked against
       trtol 1, in ``doc/design_notes.md``.
   * - 5
     - The phase budget missed 4 deg at ss_cold, where the gate overdrive is
       lowest and the tap buffers' mismatch was in no budget line.
     - serious
     - Mismatch share budgeted at ss_cold with the tap buffers. Mode loop and
       tap skew get 1.0 deg at the worst corner.
     - Rows ``phase_m3`` and ``phase_m5``, 12 seeds at every corner.
   * - 6
     - The node load that matching needs took the current over 2 mA at
       1.4 to 1.6 GHz.
     - serious
     - Typical band moved down to 1.0 to 1.2 GHz.
     - Row ``supply_current``, whose bench prints each block's share.
   * - 7
     - At 53% duty seven taps are high for a third of the captures, so a
       decoder built for six ones treats them as bubbles.
     - moderate
     - Fine phase from the 0 to 1 front in the sorted order. Five to seven
       ones are normal.
     - Controller testbench at 47% and 53% duty.
   * - 8
     - A change of en, test_en or mode_req inside a reading went unseen and
       gave a wrong result with done.
     - moderate
     - en is synchronized, the mode is held, and a change ends the reading
       with done and err.
     - Controller testbench, err cases.
   * - 9
     - A 25 mV header drop moves the frequency by 3.5 to 4%, beyond the
       model's 2%.
     - moderate
     - Header drop budgeted at 10 mV. The model is fitted to header and core
       together.
     - Bench ``startup`` prints the drop. The model rows wait for the model
       (pending).
   * - 10
     - The prescaler state changes at a fine position of 6.6 to 7.5 twelfths,
       so a capture with r of 7 can be one period off.
     - serious
     - A copy s_half is taken on the falling edge of t6, and the controller
       reads whichever copy is steady at the captured r.
     - Controller testbench and the reading benches.
   * - 11
     - Two free counters on the two edges of q have no fixed offset, so the
       two window edges selected different counters and every reading was
       48 twelfths off.
     - serious
     - F is a copy of R taken on the falling edge of q.
     - Controller testbench from several prescaler start states.
   * - 12
     - With the counter chosen by r, the switch lands on a q edge that moves
       with the corner, and a counter was read 0.04 ns before it settled.
     - serious
     - The counter is chosen by the prescaler state alone. Each counter must
       settle within 1.25 mesh periods of its q edge.
     - Controller testbench with the kit's clock-to-output delays. The flow's
       timing of the q domain waits for the flow (pending).
   * - 13
     - Reading s for r of 0 to 5 left 21 ps of margin at 2.4 GHz.
     - serious
     - The plan read s for r from 10 through 11 to 3 and s_half for r from 4 to
       9. On transistors s changes at r 7.6 to 8.5 and s_half at 1.9 to 3.7,
       later than the plan assumed, so s was read for r of 0 to 5 and s_half
       for r of 6 to 11. On the extracted core s is read for r of 0 to 4 and
       s_half for r of 5 to 11 (case 21). Every read is then 1.59 twelfths or
       more from a change, short of the plan's 2 twelfths.
     - Controller testbench at 0.6 and 2.4 GHz, 47 to 53% duty and s changing
       at 7.3 to 8.8 twelfths. Bench ``freq`` prints the gap from each change
       of s to the rise of t6 and t0 and from each change of s_half to the
       rise of t0 and t6 at every corner. On the extracted core, less the kit
       flop's whole setup and hold window, the least margins are 65.9 ps for s
       and 76.6 ps for s_half at ff_cold, 101.1 and 109.2 ps at tt, 141.3 and
       153.4 ps at ss_hot, and 121.1 and 131.9 ps at ss_cold.
   * - 14
     - The s_half flip-flops loaded t6 alone, making it 4 to 8 ps late.
     - moderate
     - Each dummy copies the whole clock input of the prescaler.
     - Rows ``phase_m3`` and ``phase_m5``.
   * - 15
     - The current budget held only at the bottom of the typical band.
     - moderate
     - Typical band 1.0 to 1.2 GHz, current budgeted at its top.
     - Row ``supply_current``.
   * - R1
     - With q taken from s, R steps at k = 3 and r = 6, yet step 7 read R
       through the whole of k = 3, so a window closing late in k = 3 came out
       4 periods high.
     - serious
     - q stays s1. R is read in states 1 and 2, F in state 3 and F plus one
       in state 0, so every read is at least 5.5 twelfths from a step of the
       counter read.
     - Controller testbench, which steps both window edges across one q
       period. With the plan's selection it gave 172 failures of 48
       twelfths.
   * - R2
     - The phase of the fundamental hides threshold mismatch that moves rising
       edges in opposite directions, which the capture sees.
     - serious
     - The phase bench reports the worse of the fundamental and the rising
       mid-supply crossings.
     - ``tests/test_meas.py`` (a threshold skew of 2.1 deg that only the
       rising edges show) and the phase rows.
   * - R3
     - Crossed or dead mode selection passes every row, because both modes
       still run with 12 phases and the model is fitted to the same circuit.
     - serious
     - The freq bench measures the rms channel current of both mode gates in
       each mode, and the rows ``mode_gate_m3`` and ``mode_gate_m5`` need the
       selected gate to carry at least 10 times the other's.
     - Rows ``mode_gate_m3`` and ``mode_gate_m5`` at every corner, and the
       planted fault ``crossed_mode``.
   * - 16
     - The macro drew 1.989 mA at tt against the 2 mA row, and a drawn core
       with less wire than estimated would raise the frequency and the
       current past it.
     - serious
     - The tap buffer and the mesh were resized with the current as a target
       of 1.8 mA. The drawn core carries more wire than estimated, so it runs
       slower. The extracted core draws 1.829 mA at 0.859 GHz after the phase
       resizing of case 17, which meets the row but misses the 1.8 mA target
       (``doc/design_notes.md``).
     - Row ``supply_current`` on the extracted core.
   * - 17
     - phase_m5 reached 4.21 deg at ss_cold (sample 7). The rising edges, set
       by the tap buffers' threshold and delay mismatch, carried the error.
     - serious
     - First stage of the tap buffer at L 0.4 um (0.9/2.7 um), second stage
       1.5 times wider, mesh 4% narrower. The drawn core balances its nodes so
       that the systematic step error stays within 1 deg. New mismatch draws
       later gave 4.16 deg in m3 at ss_cold, so the first stage's NMOS is now
       1.8/0.4 um and the links 0.85/0.18 um, which gives at most 3.59 deg.
     - Rows ``phase_m3`` and ``phase_m5`` (12 seeds at every corner) on the
       extracted core, and row ``core_step`` of ``signoff/con_core.toml``
       with the planted fault ``n4_padded``.
   * - 18
     - The sign-off run took about 180 CPU minutes before the drawn core,
       the model and the flow were added, against 170.
     - moderate
     - Capacitance-only extraction, so the node count stays. Each bench is
       timed on the extracted core. The run on the extracted core took 190 CPU
       minutes with 8 jobs on 8 cores, and the run after the phase resizing
       234 CPU minutes, so the budget is still missed. The two reading
       benches alone took about 100. On the whole drawn part, after the
       reading and start-up benches moved to the trapezoidal rule at twice
       the step and every run kept only its written vectors, the run took
       330 CPU minutes alone on 8 cores, still about twice the budget.
     - CPU times in ``doc/design_notes.md`` (Simulation cost).
   * - 19
     - The m3 phase window opened 5.0 ns after enable while the slowest start
       settled 5.2 ns after it.
     - moderate
     - The m3 window opens 7.5 ns after enable and the m5 window 3 ns after
       the mode change.
     - Bench ``phase``.
   * - 20
     - The controller's bridges switched at 0.6 V and drove 1.2 V at every
       corner, also at 1.08 V.
     - moderate
     - Both bridges take their levels from the corner's vdd.
     - Benches ``reading_m3`` and ``reading_m5`` at every corner.
   * - L
     - The links between nodes five apart have the smallest gate area in the
       mesh and each shunts one sorted step, so their mismatch share was not
       known.
     - moderate
     - Measured by rerunning the same 12 seeds at ss_cold with the link
       devices at four times the gate area. The links carry 27 to 29% of the
       variance of the step error (about 0.55 deg rms a step). Larger links
       would cut the worst step by about 0.4 deg but slow the mesh by 4.8%,
       so they were first kept. They now have twice the area, together with
       the tap buffer's larger first NMOS (case 17).
     - Rows ``phase_m3`` and ``phase_m5``, and the run recorded in
       ``doc/design_notes.md``.
   * - 21
     - On the extracted core s changes 83.0, 131.4, 134.9 and 55.1 ps after t6
       rises (tt, ss_hot, ss_cold, ff_cold), against setup and hold windows of
       78, 142 and 54 ps for the kit flop (typical, slow and fast). A capture
       that decodes r = 5 just before t6 rises read s inside the window by
       10.7 ps at ss_hot and 7.2 ps at ss_cold, and 14 and 8 of 49 readings at
       those delays lost a whole period.
     - serious
     - s is read for r of 0 to 4 and s_half for r of 5 to 11, which moves one
       twelfth of margin from s_half to s. Less the whole window, s keeps
       101.1, 141.3, 121.1 and 65.9 ps and s_half 109.2, 153.4, 131.9 and
       76.6 ps (tt, ss_hot, ss_cold, ff_cold).
     - Bench ``ctrl``, with a case 5 ps inside and 5 ps outside each edge of
       the region at 2.3958 GHz, and the earliest and latest delays of each
       corner stepped across t11 and t0 and swept over a q period. Bench
       ``reading_m3`` at ss_hot with the new split and the extracted core
       (periods_x12 1384, error 0.0156%).
   * - 22
     - Every bench loaded each tap with a 2 fF stub, while drawn routes from the 12
       tap pins to a compact capture rank would add 0 to 19 fF a tap at 0.38 to
       0.43 deg a fF (7.4 to 8.4 deg of step error without mismatch).
     - serious
     - Each tap's loads are drawn in a site of their own beside its pin, with the
       core's quarter-turn symmetry (``layout/frecon_analog.tcl``): the clock-input
       copy (the prescaler itself on t6) and the capture flip-flop, five identical
       rank cells of four flops with their clock leaf, and the words, not the taps,
       routed to the part's edge.
     - Rows ``tap_load_spread`` (0.18 fF), ``clk_skew`` and ``part_step`` of
       ``signoff/frecon_analog.toml`` on the whole extraction, with the planted
       fault ``tap_stub``. The phase rows and the freq bench's read margins run on
       the same extraction.
   * - 23
     - The core's VDD, VSS and VDDM were one-pin Metal1 rings 0.6 um wide, never
       extracted with resistance. As resistors they raised the step error without
       mismatch to 1.6 to 2.1 deg at ff_cold and ss_cold.
     - serious
     - 396 via stacks from the rings to Metal5, a Metal5 and TopMetal2 ring over each
       core rail, TopMetal1 spokes over the tap band to outer rings with pins on all
       four sides, and 5.9 pF of MIM decoupling (``layout/grid.tcl``), the plates
       inside the VDDM ring drawn with the core's quarter-turn symmetry.
     - ``layout/rails.py`` with ``tests/test_rails.py`` (worst gradient between sites
       0.43 mV at ff_cold, 0.43 of the Metal1 current density limit), and the core
       step with the rails as resistors, run once outside CI
       (``layout/bench/core_step_rails.py``), both recorded in
       ``doc/design_notes.md``.
   * - 24
     - The phase rows passed on the worst of 12 seeds, while the mean plus three
       sigma at ss_cold was 4.3 deg.
     - moderate
     - A recorded run of 300 fixed seeds at ss_cold in both modes on the whole drawn
       part.
     - ``make yield`` with ``meas/yield.py`` (``tests/test_yield.py``), outside CI;
       its result is in ``doc/design_notes.md``, and ``signoff/pending`` lists the
       row while mean plus three sigma exceeds 4 deg.
   * - 25
     - With en low the TSPC dynamic nodes floated into conduction, 118.8 uA at ff,
       1.32 V and 125 C.
     - moderate
     - The prescaler and its copies sit on VDDP, which a 64 um PMOS switches off
       with en while a small NMOS discharges it (``xschem/psw.sch``,
       ``layout/psw.tcl``).
     - Row ``idd_en_low`` (9.10 uA, bench ``standby``), the freq bench's prescaler
       delays and margins, and the switch drop and wake-up rows of
       ``signoff/tspc.toml``.
   * - 26
     - The speed reading moves -12.9%/100 K at tt, against about -3%/100 K for
       rings of kit logic, so it is a poor stand-in for logic speed over
       temperature.
     - moderate
     - Not fixed. Ring and chord at L 0.15 um, NMOS-heavy and split in two,
       moved -5.11%/100 K against -2.83%/100 K for a fan-out-4 ring of 11
       ``sg13g2_inv_1``, but missed phase_m5 at tt (4.02 deg), so the drawn
       mesh keeps L 0.22 um (design notes, "Tracking kit logic").
     - Bench ``track`` and its row ``track_temp`` (at most 3 points), which
       also print both supply coefficients and ff over ss. The row stands in
       ``signoff/pending`` with three recorded attempts.
   * - 27
     - Reading the two modes one after the other turns supply drift into
       temperature. Each mode's reading moves 1409 ppm/mV and the split -2.54
       ppm/K at tt, so 1 mV between the m3 and the m5 window reads as about
       560 K. The header (about 2.9 ohm into 5 pF) passes any drift below
       GHz, and a bench with a clean supply passes.
     - serious
     - The modes are read in alternated windows (m3 m5 m5 m3 ...) whose counts
       are added up per mode, so drift slower than the alternation cancels.
       The window length is chosen against the quantization, which grows as
       the square root of the number of windows, and the datasheet states the
       supply noise allowed.
     - Not built yet. The temperature reading will cover it with its rows
       ``temp_err_c`` and ``temp_res_c``, and ``signoff/pending`` lists it.
   * - 28
     - After a trim at one point (27 C) one straight law leaves -14 K at tt
       and -40 C and up to -36 K at fs and -40 C, because the split's slope
       runs from -2.18 ppm/K (sf) to -3.09 ppm/K (fs) at 1.2 V and bends at
       27 C. The speed reading at the trim cannot tell the slopes apart, and a
       larger coefficient changes nothing.
     - serious
     - The design target is the spread of the slope over the five process
       corners, each within 3% of one law with a fixed curvature term. The
       error after a two-point trim is printed beside the one-point figure.
     - Not built yet. The temperature reading will cover it with its rows
       ``temp_err_c`` and ``temp_res_c``.
   * - 29
     - One kelvin is 2.5 ppm of split, yet the model gives the split as
       GAIN_M3/GAIN_M5 at every temperature and supply. The freq bench takes
       12 ns windows at a 10 ps step, which moved the part's frequency by
       2560 ppm against a 2.5 ps step at ff_cold, and no run shows that this
       cancels in the split.
     - serious
     - A split bench on the extracted core with its header, both modes in one
       run, shown once to converge within 0.5 ppm over 10, 5 and 2.5 ps steps
       and printing eight digits. The model's law gets a temperature term for
       each mode, fitted from block runs, and measured CPU times decide which
       points CI runs.
     - Not built yet. The temperature reading will cover it with its rows
       ``temp_err_c`` and ``temp_res_c``.
   * - 30
     - The m5 period is longer than the m3 period by a loop delay that moves
       little with temperature (2.32 to 2.34 ps at tt on the landed mesh,
       2.00 to 1.82 ps on the whole drawn part, against +35% for the period)
       and follows the period over supply, so the split is the mesh frequency
       times that delay. A mesh
       that tracks kit logic would then cut the split's coefficient fourfold.
       At today's coefficient 0.5 C a count needs a 102.4 us window a mode,
       and 17-bit R, F and dN at 3 GHz.
     - moderate
     - The loop delay gets a temperature coefficient of its own through its
       starved devices, and the window and the alternation are chosen before
       the counters are sized. R is extended by a wrap count in the clk
       domain, which leaves the q-domain timing as it is.
     - The loop delay's own coefficient is recorded in ``doc/design_notes.md``
       with the resized mesh. The temperature reading that needs it is not
       built yet.
   * - 31
     - Trimmed at 1.2 V and read at 1.08 V and 27 C, the split shifts by -19
       ppm (ss) to +78 ppm (fs), 0.6 to 2.1 K per 10 mV. An adaptive supply
       that rises about 80 mV from 27 to 125 C gives 17 K of error at fs, and
       no row sees it, because the temperature rows are taken at 1.2 V.
     - moderate
     - The conversion takes the supply in, with offsets recorded at the trim,
       or the datasheet restricts the reading to the trim supply. K per 10 mV
       is printed at every corner.
     - Not built yet. The temperature reading will cover it with its rows
       ``temp_err_c`` and ``temp_res_c``.
   * - 32
     - The kit varies every device's length by 2 nm (one sigma) whatever its
       area, which is 1.54% of 0.13 um against 0.91% of 0.22 um. At the kit
       cells' length with today's drive the ring and chord inverters, 41 to
       49% of the phase variance at ss_cold, take mean plus three sigma from
       3.32 and 3.40 deg to about 4.0 to 4.5 deg. Kept at today's gate area
       they need about twice the mesh's charge a cycle.
     - serious
     - Current is freed first from the tap buffers and the prescaler's
       copies. The length spread is averaged over separate parallel
       instances, because copies made with m share one draw.
     - The grouped mismatch split run at ss_cold on each candidate before it
       was drawn, and the phase rows and ``make yield`` on the one that was
       drawn (design notes, "Tracking kit logic"). The drawn candidate kept the
       ss_cold yield (mean plus three sigma 3.61 and 3.67 deg over 152 seeds)
       but read 4.02 deg at tt, so the split must also be run at tt and
       ff_cold.
   * - 33
     - Rings of kit logic buy their flat temperature curve with larger supply
       and process sensitivity, so a mesh that tracks them gains only 0.3 to
       1.7% at its slowest point. That point moves to ss_cold, or to ss at
       1.08 V and 27 C, which no locked corner runs. The part drawn whole had
       already missed the plan's 0.6 GHz at ss_hot and 1.8 mA (0.517 GHz,
       1.842 mA).
     - moderate
     - Both ss corners and ss at 1.08 V and 27 C must reach 0.515 GHz within
       1.9 mA at tt, and ss at 1.08 V and 27 C joins the crossings. The plan's
       budgets are restated.
     - Rows ``freq_m3`` and ``freq_m5`` at ss_hot and ss_cold, and ss at
       1.08 V and 27 C (``ss_typ_lv``) added to ``make crossings``
       (``benches/crossings.toml``), each at least 0.515 GHz.
   * - 34
     - Ring and chord share one length in 2:1 widths, so their ratio is 2 at
       every temperature. With unequal lengths, 7 points of coefficient need a
       ratio of 1.43 at 125 C, inside the band (1.3 to 1.6) where the
       three-phase state caught starts, and a ratio of 1.8 to 2.2 gives at most 2.4 points. The
       header's whole drop (5.3 mV at tt) is worth under half a point.
     - moderate
     - Ring and chord keep one length, and the coefficient is sought in that
       length and the links. Unequal lengths, if tried, get the 20 random and 3 named
       starts at tt, -40 C and 125 C.
     - One length kept for ring and chord.
   * - 35
     - The known levers bring the run to about 270 to 300 CPU minutes, not
       200, which is at least 135 minutes on 2 cores against CI's 120. Phase
       and start-up hold 136 of the 330 minutes, a phase sample that begins
       wound saves about 17, and the readings (86.7) and the model (16.5) have
       no lever yet.
     - serious
     - The readings get levers of their own (m3 and m5 back to back in one
       deck a corner, about 13 minutes, and the tt clock shift timed from a
       shorter deck, about 6). The aim is set from the measured figures.
     - The bench times in ``doc/design_notes.md`` (Cost of the whole run). The
       row ``ci_cpu`` stays pending.
   * - 36
     - The startup row runs nominal devices only, so the phase samples and the
       yield seeds, which all start from enable, are the only starts with
       mismatch. Phase samples that begin wound would lose them, while the
       resizing changes the very devices that decide the winding.
     - moderate
     - The wound states are made in the build, and the figures are shown to
       hold on the same seeds.
     - One phase sample a corner still starts from enable, and ``make yield``
       starts all 300 seeds from enable.
   * - 37
     - The capture words' 0.8 ns input delay was below their delay on the drawn
       part, and the datasheet's decoding omitted the majority of three.
     - moderate
     - Input delay 2.0 ns; datasheet step 4 names the majority.
     - Bench ``flow`` times it; no bench measures the delay.
