* con_core
.subckt con_core t0 t1 VDD VSS
xmesh t0 t1 VDD VSS con_mesh
.ends
