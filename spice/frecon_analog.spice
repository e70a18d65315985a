* frecon analog part

.include con_core.spice
.include con_mesh.spice
.include tspc_div4.spice

.subckt frecon_analog en mode_in clk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
+ cs0 cs1 ch0 ch1 q VDD VDDC VSS

* Mode lines to the two mode gates
Xmode mode mode_in VDD VSS sg13g2_buf_1
Xmode_b mode_b mode_in VDD VSS sg13g2_inv_1

* Mesh supply
Xhdr en VDD VDDM VSS hdr

* Decoupling under the grid, as drawn by layout/grid.tcl
* A MIM drawn turned on two of the four sides is listed in both shapes. Inside the
* VDDM ring the bottom plates are VDDM and the top plates VSS.
Xvddm_cap0_0 VDDM VSS cap_cmim w=24.1u l=3.3u $ between the VDDM and VSS rings
Xvddm_cap0_1 VDDM VSS cap_cmim w=24.1u l=3.3u
Xvddm_cap0_2 VDDM VSS cap_cmim w=24.1u l=3.3u
Xvddm_cap0_3 VDDM VSS cap_cmim w=24.1u l=3.3u
Xvddm_cap1_0 VDDM VSS cap_cmim w=3.3u l=24.1u
Xvddm_cap1_1 VDDM VSS cap_cmim w=3.3u l=24.1u
Xvddm_cap1_2 VDDM VSS cap_cmim w=3.3u l=24.1u
Xvddm_cap1_3 VDDM VSS cap_cmim w=3.3u l=24.1u
Xvddm_cap2 VSS VDDM cap_cmim w=13.25u l=10.35u $ inside the VDDM ring, the same three plates turned into each quarter
Xvddm_cap3 VSS VDDM cap_cmim w=10.35u l=13.25u
Xvddm_cap4 VSS VDDM cap_cmim w=13.25u l=10.35u
Xvddm_cap5 VSS VDDM cap_cmim w=10.35u l=13.25u
Xvddm_cap6 VSS VDDM cap_cmim w=12.15u l=6.05u
Xvddm_cap7 VSS VDDM cap_cmim w=6.05u l=12.15u
Xvddm_cap8 VSS VDDM cap_cmim w=12.15u l=6.05u
Xvddm_cap9 VSS VDDM cap_cmim w=6.05u l=12.15u
Xvddm_cap10 VSS VDDM cap_cmim w=20.2u l=16.25u
Xvddm_cap11 VSS VDDM cap_cmim w=16.25u l=20.2u
Xvddm_cap12 VSS VDDM cap_cmim w=20.2u l=16.25u
Xvddm_cap13 VSS VDDM cap_cmim w=16.25u l=20.2u
Xvdd_cap0_0 VDD VSS cap_cmim w=17u l=3.1u $ between the VDD and VSS rings, clear of the spokes
Xvdd_cap0_1 VDD VSS cap_cmim w=17u l=3.1u
Xvdd_cap1_0 VDD VSS cap_cmim w=3.1u l=17u
Xvdd_cap1_1 VDD VSS cap_cmim w=3.1u l=17u
Xvdd_cap2_0 VDD VSS cap_cmim w=14.5u l=3.1u
Xvdd_cap2_1 VDD VSS cap_cmim w=14.5u l=3.1u
Xvdd_cap3_0 VDD VSS cap_cmim w=3.1u l=14.5u
Xvdd_cap3_1 VDD VSS cap_cmim w=3.1u l=14.5u
Xvdd_cap4_0 VDD VSS cap_cmim w=6.5u l=3.1u
Xvdd_cap4_1 VDD VSS cap_cmim w=6.5u l=3.1u
Xvdd_cap5_0 VDD VSS cap_cmim w=3.1u l=6.5u
Xvdd_cap5_1 VDD VSS cap_cmim w=3.1u l=6.5u

* Mesh and tap buffers
Xcore t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 mode mode_b VDDM VDD VSS con_core

* Prescaler supply, off with en so that no dynamic node floats
Xpsw en VDD VDDP VSS psw

* Prescaler on t6
Xdiv t6 s0 s1 h0 h1 VDDP VSS tspc_div4

* Clock input copies on the other taps
Xcopy0 t0 VDDP VSS tspc_clkin
Xcopy1 t1 VDDP VSS tspc_clkin
Xcopy2 t2 VDDP VSS tspc_clkin
Xcopy3 t3 VDDP VSS tspc_clkin
Xcopy4 t4 VDDP VSS tspc_clkin
Xcopy5 t5 VDDP VSS tspc_clkin
Xcopy7 t7 VDDP VSS tspc_clkin
Xcopy8 t8 VDDP VSS tspc_clkin
Xcopy9 t9 VDDP VSS tspc_clkin
Xcopy10 t10 VDDP VSS tspc_clkin
Xcopy11 t11 VDDP VSS tspc_clkin

* Clock tree: one leaf for each side's row of four flops, one for the prescaler's row
Xroot clk_root clk VDDC VSS sg13g2_buf_4 $ five leaf inputs and the root wire around the part
Xleaf0 clk_l0 clk_root VDDC VSS sg13g2_buf_2 $ four flop clocks on each leaf
Xleaf1 clk_l1 clk_root VDDC VSS sg13g2_buf_2 $ four flop clocks on each leaf
Xleaf2 clk_l2 clk_root VDDC VSS sg13g2_buf_2 $ four flop clocks on each leaf
Xleaf3 clk_l3 clk_root VDDC VSS sg13g2_buf_2 $ four flop clocks on each leaf
Xleaf4 clk_l4 clk_root VDDC VSS sg13g2_buf_2 $ four flop clocks on each leaf

* Reset held inactive, one tie a row
Xtie0 hi0 VDDC VSS sg13g2_tiehi
Xtie1 hi1 VDDC VSS sg13g2_tiehi
Xtie2 hi2 VDDC VSS sg13g2_tiehi
Xtie3 hi3 VDDC VSS sg13g2_tiehi
Xtie4 hi4 VDDC VSS sg13g2_tiehi

* Capture the taps, three a side
Xff0 c0 clk_l0 t0 hi0 VDDC VSS sg13g2_dfrbpq_1 $ smallest flop keeps the tap load low
Xff1 c1 clk_l0 t1 hi0 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff2 c2 clk_l0 t2 hi0 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff3 c3 clk_l1 t3 hi1 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff4 c4 clk_l1 t4 hi1 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff5 c5 clk_l1 t5 hi1 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff6 c6 clk_l2 t6 hi2 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff7 c7 clk_l2 t7 hi2 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff8 c8 clk_l2 t8 hi2 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff9 c9 clk_l3 t9 hi3 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff10 c10 clk_l3 t10 hi3 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap
Xff11 c11 clk_l3 t11 hi3 VDDC VSS sg13g2_dfrbpq_1 $ same flop on every tap

* Fill each side's leaf to four flops, as the prescaler's leaf
Xdummy0 open0 clk_l0 hi0 hi0 VDDC VSS sg13g2_dfrbpq_1 $ clock load only
Xdummy1 open1 clk_l1 hi1 hi1 VDDC VSS sg13g2_dfrbpq_1 $ clock load only
Xdummy2 open2 clk_l2 hi2 hi2 VDDC VSS sg13g2_dfrbpq_1 $ clock load only
Xdummy3 open3 clk_l3 hi3 hi3 VDDC VSS sg13g2_dfrbpq_1 $ clock load only

* Capture the prescaler state and its copy
Xffs0 cs0 clk_l4 s0 hi4 VDDC VSS sg13g2_dfrbpq_1 $ same flop as the taps
Xffs1 cs1 clk_l4 s1 hi4 VDDC VSS sg13g2_dfrbpq_1 $ same flop as the taps
Xffh0 ch0 clk_l4 h0 hi4 VDDC VSS sg13g2_dfrbpq_1 $ same flop as the taps
Xffh1 ch1 clk_l4 h1 hi4 VDDC VSS sg13g2_dfrbpq_1 $ same flop as the taps

* Buffer q from s1 for the counters
Xq q s1 VDDC VSS sg13g2_buf_1 $ light load on s1, one counter clock net

.ends frecon_analog
