* frecon_analog, extracted by Magic
.subckt frecon_analog en VDD VSS
X0 VDD en VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
