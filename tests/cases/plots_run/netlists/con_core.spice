* con_core, extracted
.subckt con_core t0 t1 VDD VSS
X0 t1 t0 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
