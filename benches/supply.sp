* frecon analog supply current in the faster mode
.include ../spice/con_core.spice
.include ../spice/con_mesh.spice
.include ../spice/tspc_div4.spice
.include ../spice/capture_rank.spice

.param vdd=1.2
.param t_m5=20n t_stop=40n

* One supply for each block so that each share is measured
* The supplies ramp up from 0 V, so the operating point is the trivial one.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vmesh vdd_mesh 0 pwl(0 0 0.5n {vdd})
vbuf vdd_buf 0 pwl(0 0 0.5n {vdd})
vdiv vdd_div 0 pwl(0 0 0.5n {vdd})

* Sources
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 200
vmode mode_src 0 pwl(0 0 {t_m5} 0 {t_m5+50p} {vdd})
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* Blocks wired as in frecon_analog
xmode mode mode_in vdd 0 sg13g2_buf_1
xmode_b mode_b mode_in vdd 0 sg13g2_inv_1
xhdr en vdd_mesh vddm 0 hdr
xcore t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 mode mode_b vddm vdd_buf 0 con_core
xdiv t6 s0 s1 h0 h1 vdd_div 0 tspc_div4
xdummy0 t0 vdd_div 0 tspc_clkin
xdummy1 t1 vdd_div 0 tspc_clkin
xdummy2 t2 vdd_div 0 tspc_clkin
xdummy3 t3 vdd_div 0 tspc_clkin
xdummy4 t4 vdd_div 0 tspc_clkin
xdummy5 t5 vdd_div 0 tspc_clkin
xdummy7 t7 vdd_div 0 tspc_clkin
xdummy8 t8 vdd_div 0 tspc_clkin
xdummy9 t9 vdd_div 0 tspc_clkin
xdummy10 t10 vdd_div 0 tspc_clkin
xdummy11 t11 vdd_div 0 tspc_clkin
* Wire loads of frecon_analog
xw_vddm vddm 0 cparasitic c=40f
xw_t0 t0 0 cparasitic c=2f
xw_t1 t1 0 cparasitic c=2f
xw_t2 t2 0 cparasitic c=2f
xw_t3 t3 0 cparasitic c=2f
xw_t4 t4 0 cparasitic c=2f
xw_t5 t5 0 cparasitic c=2f
xw_t6 t6 0 cparasitic c=2f
xw_t7 t7 0 cparasitic c=2f
xw_t8 t8 0 cparasitic c=2f
xw_t9 t9 0 cparasitic c=2f
xw_t10 t10 0 cparasitic c=2f
xw_t11 t11 0 cparasitic c=2f

xrank clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 s0 s1 h0 h1
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cs0 cs1 ch0 ch1 vdd 0 capture_rank

.tran 10p {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata supply.dat v(t0) i(vmesh) i(vbuf) i(vdiv)
.endc
.end
