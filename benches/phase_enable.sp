* frecon tap phase in both modes, every sample from enable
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

xfix en mode_in clk vdd vdd 0 analog_fixture

* Solve with KLU, which takes the same time points as the default solver and
* factors the matrix faster
.option klu
.tran 10p {t_stop}
.control
set wr_singlescale
set wr_vecnames
* Keep only the taps, which saves memory and a little time
save v(xfix.xdut.t0) v(xfix.xdut.t1) v(xfix.xdut.t2) v(xfix.xdut.t3) v(xfix.xdut.t4) v(xfix.xdut.t5) v(xfix.xdut.t6) v(xfix.xdut.t7) v(xfix.xdut.t8) v(xfix.xdut.t9) v(xfix.xdut.t10) v(xfix.xdut.t11)
run
wrdata phase.dat v(xfix.xdut.t0) v(xfix.xdut.t1) v(xfix.xdut.t2) v(xfix.xdut.t3) v(xfix.xdut.t4) v(xfix.xdut.t5) v(xfix.xdut.t6) v(xfix.xdut.t7) v(xfix.xdut.t8) v(xfix.xdut.t9) v(xfix.xdut.t10) v(xfix.xdut.t11)
.endc
.end
