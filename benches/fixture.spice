* Analog part with its real loads
.include ../spice/frecon_analog.spice

* Part with the controller's inputs as loads
.subckt analog_fixture en mode_in clk VDD VDDC VSS
xdut en mode_in clk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cs0 cs1 ch0 ch1 q VDD VDDC VSS frecon_analog
xin_c0 c0_n c0 VDDC VSS sg13g2_inv_1
xin_c1 c1_n c1 VDDC VSS sg13g2_inv_1
xin_c2 c2_n c2 VDDC VSS sg13g2_inv_1
xin_c3 c3_n c3 VDDC VSS sg13g2_inv_1
xin_c4 c4_n c4 VDDC VSS sg13g2_inv_1
xin_c5 c5_n c5 VDDC VSS sg13g2_inv_1
xin_c6 c6_n c6 VDDC VSS sg13g2_inv_1
xin_c7 c7_n c7 VDDC VSS sg13g2_inv_1
xin_c8 c8_n c8 VDDC VSS sg13g2_inv_1
xin_c9 c9_n c9 VDDC VSS sg13g2_inv_1
xin_c10 c10_n c10 VDDC VSS sg13g2_inv_1
xin_c11 c11_n c11 VDDC VSS sg13g2_inv_1
xin_cs0 cs0_n cs0 VDDC VSS sg13g2_inv_1
xin_cs1 cs1_n cs1 VDDC VSS sg13g2_inv_1
xin_ch0 ch0_n ch0 VDDC VSS sg13g2_inv_1
xin_ch1 ch1_n ch1 VDDC VSS sg13g2_inv_1
xin_q q_n q VDDC VSS sg13g2_inv_1
.ends
