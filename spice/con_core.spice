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

* node to buffer, 5 um stub at every node
xwn0 n0 VSS cparasitic c=1f
xwn1 n1 VSS cparasitic c=1f
xwn2 n2 VSS cparasitic c=1f
xwn3 n3 VSS cparasitic c=1f
xwn4 n4 VSS cparasitic c=1f
xwn5 n5 VSS cparasitic c=1f
xwn6 n6 VSS cparasitic c=1f
xwn7 n7 VSS cparasitic c=1f
xwn8 n8 VSS cparasitic c=1f
xwn9 n9 VSS cparasitic c=1f
xwn10 n10 VSS cparasitic c=1f
xwn11 n11 VSS cparasitic c=1f

* tap outputs, 20 um to the capture rank and prescaler copy
xwt0 t0 VSS cparasitic c=4f
xwt1 t1 VSS cparasitic c=4f
xwt2 t2 VSS cparasitic c=4f
xwt3 t3 VSS cparasitic c=4f
xwt4 t4 VSS cparasitic c=4f
xwt5 t5 VSS cparasitic c=4f
xwt6 t6 VSS cparasitic c=4f
xwt7 t7 VSS cparasitic c=4f
xwt8 t8 VSS cparasitic c=4f
xwt9 t9 VSS cparasitic c=4f
xwt10 t10 VSS cparasitic c=4f
xwt11 t11 VSS cparasitic c=4f

.ends con_core
