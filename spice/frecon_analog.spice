* frecon analog blocks

.include con_core.spice
.include con_mesh.spice
.include tspc_div4.spice

.subckt frecon_analog en mode_in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ s0 s1 h0 h1 VDD VSS

* mode lines to the two mode gates
Xmode mode mode_in VDD VSS sg13g2_buf_1
Xmode_b mode_b mode_in VDD VSS sg13g2_inv_1
Xw_mode mode VSS cparasitic c=5f $ 25 um to the core's edge
Xw_mode_b mode_b VSS cparasitic c=5f $ 25 um to the core's edge

* mesh supply
Xhdr en VDD VDDM VSS hdr
Xw_vddm VDDM VSS cparasitic c=40f $ 200 um of VDDM strap around the mesh

* mesh and tap buffers
Xcore t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 mode mode_b VDDM VDD VSS con_core

* prescaler on t6
Xdiv t6 s0 s1 h0 h1 VDD VSS tspc_div4

* clock input copies on the other taps
Xcopy0 t0 VDD VSS tspc_clkin
Xcopy1 t1 VDD VSS tspc_clkin
Xcopy2 t2 VDD VSS tspc_clkin
Xcopy3 t3 VDD VSS tspc_clkin
Xcopy4 t4 VDD VSS tspc_clkin
Xcopy5 t5 VDD VSS tspc_clkin
Xcopy7 t7 VDD VSS tspc_clkin
Xcopy8 t8 VDD VSS tspc_clkin
Xcopy9 t9 VDD VSS tspc_clkin
Xcopy10 t10 VDD VSS tspc_clkin
Xcopy11 t11 VDD VSS tspc_clkin

* tap stubs to the prescaler or its copy, 10 um each
Xw_t0 t0 VSS cparasitic c=2f
Xw_t1 t1 VSS cparasitic c=2f
Xw_t2 t2 VSS cparasitic c=2f
Xw_t3 t3 VSS cparasitic c=2f
Xw_t4 t4 VSS cparasitic c=2f
Xw_t5 t5 VSS cparasitic c=2f
Xw_t6 t6 VSS cparasitic c=2f
Xw_t7 t7 VSS cparasitic c=2f
Xw_t8 t8 VSS cparasitic c=2f
Xw_t9 t9 VSS cparasitic c=2f
Xw_t10 t10 VSS cparasitic c=2f
Xw_t11 t11 VSS cparasitic c=2f

.ends frecon_analog
