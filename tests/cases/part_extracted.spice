* frecon_analog as a whole extraction writes it: flat, devices renumbered, the core's nets under xcore_
.subckt frecon_analog en mode_in clk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cs0 cs1 ch0 ch1 q VDD VDDC VSS
X0 VDD xcore_n1 xcore_xb1_mid VDD sg13_lv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=0.3u
X3 xcore_n4 mode_b xcore_xmesh_l5 VDDM sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
+ w=0.15u l=0.13u
X5 xcore_xmesh_l3 mode xcore_n4 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X8 xcore_n4 mode_b xcore_xmesh_l3 VDDM sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X11 xcore_xmesh_l5 mode xcore_n4 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X20 VDDM gate VDD VDD sg13_lv_pmos w=10u l=0.13u
X21 VDD gate VDDM VDD sg13_lv_pmos w=10u l=0.13u
X22 VDDM gate VSS VSS sg13_lv_nmos w=1u l=0.13u
X30 VDDP en_b VDD VDD sg13_lv_pmos w=5u l=0.13u
C0 xcore_n4 VSS 1.2f
.ends
