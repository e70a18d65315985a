* Capture rank

.subckt capture_rank clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 s0 s1 h0 h1
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cs0 cs1 ch0 ch1 VDD VSS

* Hold reset inactive
* One tie cell is enough because RESET_B only loads gates.
Xtie rst_hi VDD VSS sg13g2_tiehi
Xw_rst rst_hi VSS cparasitic c=6f

* Balance the clock over four leaves of four flops
Xroot clk_root clk VDD VSS sg13g2_buf_4 $ drives four leaf buffers and the root wire
Xleaf0 clk_l0 clk_root VDD VSS sg13g2_buf_2 $ four flop clocks each
Xleaf1 clk_l1 clk_root VDD VSS sg13g2_buf_2 $ four flop clocks each
Xleaf2 clk_l2 clk_root VDD VSS sg13g2_buf_2 $ four flop clocks each
Xleaf3 clk_l3 clk_root VDD VSS sg13g2_buf_2 $ four flop clocks each
Xw_root clk_root VSS cparasitic c=6f
Xw_l0 clk_l0 VSS cparasitic c=3f
Xw_l1 clk_l1 VSS cparasitic c=3f
Xw_l2 clk_l2 VSS cparasitic c=3f
Xw_l3 clk_l3 VSS cparasitic c=3f

* Capture the taps
Xff0 c0 clk_l0 t0 rst_hi VDD VSS sg13g2_dfrbpq_1 $ smallest flop keeps the tap load low
Xff1 c1 clk_l0 t1 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff2 c2 clk_l0 t2 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff3 c3 clk_l0 t3 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff4 c4 clk_l1 t4 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff5 c5 clk_l1 t5 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff6 c6 clk_l1 t6 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff7 c7 clk_l1 t7 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff8 c8 clk_l2 t8 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff9 c9 clk_l2 t9 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff10 c10 clk_l2 t10 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff11 c11 clk_l2 t11 rst_hi VDD VSS sg13g2_dfrbpq_1 $ same flop on every tap

* Capture the prescaler state and its copy
Xffs0 cs0 clk_l3 s0 rst_hi VDD VSS sg13g2_dfrbpq_1 $ leaf load equal to the tap leaves
Xffs1 cs1 clk_l3 s1 rst_hi VDD VSS sg13g2_dfrbpq_1 $ leaf load equal to the tap leaves
Xffh0 ch0 clk_l3 h0 rst_hi VDD VSS sg13g2_dfrbpq_1 $ leaf load equal to the tap leaves
Xffh1 ch1 clk_l3 h1 rst_hi VDD VSS sg13g2_dfrbpq_1 $ leaf load equal to the tap leaves

* Route the words to the controller
Xw_c0 c0 VSS cparasitic c=3f
Xw_c1 c1 VSS cparasitic c=3f
Xw_c2 c2 VSS cparasitic c=3f
Xw_c3 c3 VSS cparasitic c=3f
Xw_c4 c4 VSS cparasitic c=3f
Xw_c5 c5 VSS cparasitic c=3f
Xw_c6 c6 VSS cparasitic c=3f
Xw_c7 c7 VSS cparasitic c=3f
Xw_c8 c8 VSS cparasitic c=3f
Xw_c9 c9 VSS cparasitic c=3f
Xw_c10 c10 VSS cparasitic c=3f
Xw_c11 c11 VSS cparasitic c=3f
Xw_cs0 cs0 VSS cparasitic c=3f
Xw_cs1 cs1 VSS cparasitic c=3f
Xw_ch0 ch0 VSS cparasitic c=3f
Xw_ch1 ch1 VSS cparasitic c=3f

.ends capture_rank
