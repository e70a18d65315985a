* frecon macro with co-simulated controller

.include frecon_analog.spice

.subckt frecon clk rst_n en start mode_req test_en scan_en scan_in
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ done err tout scan_out VDD VSS

* Oscillator, header, tap buffers, prescaler and capture rank
* The capture rank and its clock have their own supply pin, which joins VDD here.
Xanalog en mode_d clk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cs0 cs1 ch0 ch1 q VDD VDD VSS frecon_analog

* Bridge the controller inputs
* The threshold follows the corner's supply through the global vdd parameter.
Ain [clk rst_n en start mode_req test_en scan_en scan_in q
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cs0 cs1 ch0 ch1]
+ [d_clk d_rst_n d_en d_start d_mode_req d_test_en d_scan_en d_scan_in d_q
+ d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_cs0 d_cs1 d_ch0 d_ch1] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* Run the controller RTL
* The output delay is the kit flop's clock-to-output time at typical, because every
* output of the RTL comes from a flop.
Actrl [d_clk d_rst_n d_en d_start d_mode_req d_test_en d_scan_en d_scan_in d_q
+ d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_cs0 d_cs1 d_ch0 d_ch1]
+ [d_mode d_window d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_done d_err d_tout d_scan_out] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/ctrl.vvp"] delay=190e-12

* Bridge the controller outputs
Aout [d_mode d_window d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_done d_err d_tout d_scan_out]
+ [mode_d window p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 done err tout scan_out] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12

.ends frecon
