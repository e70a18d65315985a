* frecon tap phase in both modes
.include fixture.spice

.param vdd=1.2
.param t_m5=15n t_stop=25n

* Supply and sources
* The supply ramps up from 0 V, so the operating point is the trivial one. With
* mismatch at ss_cold a steady supply gave no operating point.
vdd vdd 0 pwl(0 0 0.5n {vdd})
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 200
vmode mode_src 0 pwl(0 0 {t_m5} 0 {t_m5+50p} {vdd})
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50

xfix en mode_in clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 s0 s1 h0 h1 vdd 0 analog_fixture

.tran 10p {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata phase.dat v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
.endc
.end
