* Analog macro with its real loads
.include ../spice/frecon_analog.spice
.include ../spice/capture_rank.spice

* Macro and capture rank
.subckt analog_fixture en mode_in clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 s0 s1 h0 h1 VDD VSS
xdut en mode_in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 s0 s1 h0 h1 VDD VSS frecon_analog
xrank clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 s0 s1 h0 h1
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cs0 cs1 ch0 ch1 VDD VSS capture_rank
.ends
