* con_core: mesh and tap buffers

.subckt con_core t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 mode mode_b VDDM VDD VSS

xmesh n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 mode mode_b VDDM VSS con_mesh

* tap buffers, one a node
xb0 n0 t0 VDD VSS tapbuf
xb1 n1 t1 VDD VSS tapbuf
xb2 n2 t2 VDD VSS tapbuf
xb3 n3 t3 VDD VSS tapbuf
xb4 n4 t4 VDD VSS tapbuf
xb5 n5 t5 VDD VSS tapbuf
xb6 n6 t6 VDD VSS tapbuf
xb7 n7 t7 VDD VSS tapbuf
xb8 n8 t8 VDD VSS tapbuf
xb9 n9 t9 VDD VSS tapbuf
xb10 n10 t10 VDD VSS tapbuf
xb11 n11 t11 VDD VSS tapbuf

.ends con_core
