* con_core as an extraction writes it: flat, devices renumbered
.subckt con_core t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 mode mode_b VDDM VDD VSS
X0 VDD n1 xb1_mid VDD sg13_lv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=0.3u
X1 xmesh_x2_sn n8 xmesh_l3 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X4 n4 mode_b xmesh_l5 VDDM sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
+ w=0.15u l=0.13u
X7 xmesh_l3 mode n4 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X9 n4 mode_b xmesh_l3 VDDM sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X12 xmesh_l5 mode n4 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X13 n4 mode xmesh_l5 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
C0 n4 VSS 1.2f
.ends
