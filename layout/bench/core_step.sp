* con_core tap step in both modes, core alone
.param vdd=1.2
.param t_m5=16n t_stop=32n

* Supply and mode, from 0 V so the operating point is the trivial one
vdd vdd 0 pwl(0 0 0.5n {vdd})
vmode mode_src 0 pwl(0 0 {t_m5} 0 {t_m5+50p} {vdd})
rmode mode_src mode_in 200
xmode mode mode_in vdd 0 sg13g2_buf_1
xmode_b mode_b mode_in vdd 0 sg13g2_inv_1

xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 mode mode_b vdd vdd 0 con_core

* Tap loads: a capture flip-flop input and a kit inverter for the prescaler clock input
xf0 q0 0 t0 vdd vdd 0 sg13g2_dfrbpq_1
xf1 q1 0 t1 vdd vdd 0 sg13g2_dfrbpq_1
xf2 q2 0 t2 vdd vdd 0 sg13g2_dfrbpq_1
xf3 q3 0 t3 vdd vdd 0 sg13g2_dfrbpq_1
xf4 q4 0 t4 vdd vdd 0 sg13g2_dfrbpq_1
xf5 q5 0 t5 vdd vdd 0 sg13g2_dfrbpq_1
xf6 q6 0 t6 vdd vdd 0 sg13g2_dfrbpq_1
xf7 q7 0 t7 vdd vdd 0 sg13g2_dfrbpq_1
xf8 q8 0 t8 vdd vdd 0 sg13g2_dfrbpq_1
xf9 q9 0 t9 vdd vdd 0 sg13g2_dfrbpq_1
xf10 q10 0 t10 vdd vdd 0 sg13g2_dfrbpq_1
xf11 q11 0 t11 vdd vdd 0 sg13g2_dfrbpq_1
xc0 c0 t0 vdd 0 sg13g2_inv_2
xc1 c1 t1 vdd 0 sg13g2_inv_2
xc2 c2 t2 vdd 0 sg13g2_inv_2
xc3 c3 t3 vdd 0 sg13g2_inv_2
xc4 c4 t4 vdd 0 sg13g2_inv_2
xc5 c5 t5 vdd 0 sg13g2_inv_2
xc6 c6 t6 vdd 0 sg13g2_inv_2
xc7 c7 t7 vdd 0 sg13g2_inv_2
xc8 c8 t8 vdd 0 sg13g2_inv_2
xc9 c9 t9 vdd 0 sg13g2_inv_2
xc10 c10 t10 vdd 0 sg13g2_inv_2
xc11 c11 t11 vdd 0 sg13g2_inv_2

.tran 10p {t_stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
run
wrdata core_step.dat v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
.endc
.end
