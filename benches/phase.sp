* frecon tap phase in both modes
.include fixture.spice

.param vdd=1.2
.param degree=0.0174532925

* Start of the sample
* A wound sample starts with the supply and en up and the outer nodes on the ideal
* wound pattern (n_k at 210 k deg), so its mode change, clock and windows come 6.5 ns
* (lead) earlier. With wound=0 every source is that of the start from enable.
.param wound=1
.param lead={wound * 6.5n}
.param t_m5={15n - lead} t_stop={25n - lead}
.param t_clk={2n - lead + (lead > 2n ? 10n : 0)}
.csparam wound_now={wound}
.csparam t_stop_now={t_stop}

* Supply and sources
* From enable the supply ramps up from 0 V, so the operating point is the trivial one.
* With mismatch at ss_cold a steady supply gave no operating point.
vdd vdd 0 pwl(0 {wound * vdd} 0.5n {vdd})
ven en_src 0 pwl(0 {wound * vdd} 1n {wound * vdd} 1.05n {vdd})
ren en_src en 200
vmode mode_src 0 pwl(0 0 {t_m5} 0 {t_m5+50p} {vdd})
rmode mode_src mode_in 200
vclk clk_src 0 pulse(0 {vdd} {t_clk} 50p 50p 4.95n 10n)
rclk clk_src clk 50

xfix en mode_in clk vdd vdd 0 analog_fixture

* Wound pattern
* signoff does not map an .ic from its schematic path, so these name the nets of the
* flat extraction, and the deck runs on the extracted part alone (phase_enable.sp
* serves the schematic).
.ic v(xfix.xdut.vddm)={wound * vdd}
.ic v(xfix.xdut.xcore_n0)={wound * vdd / 2 * (1 + sin(-210 * 0 * degree))}
.ic v(xfix.xdut.xcore_n1)={wound * vdd / 2 * (1 + sin(-210 * 1 * degree))}
.ic v(xfix.xdut.xcore_n2)={wound * vdd / 2 * (1 + sin(-210 * 2 * degree))}
.ic v(xfix.xdut.xcore_n3)={wound * vdd / 2 * (1 + sin(-210 * 3 * degree))}
.ic v(xfix.xdut.xcore_n4)={wound * vdd / 2 * (1 + sin(-210 * 4 * degree))}
.ic v(xfix.xdut.xcore_n5)={wound * vdd / 2 * (1 + sin(-210 * 5 * degree))}
.ic v(xfix.xdut.xcore_n6)={wound * vdd / 2 * (1 + sin(-210 * 6 * degree))}
.ic v(xfix.xdut.xcore_n7)={wound * vdd / 2 * (1 + sin(-210 * 7 * degree))}
.ic v(xfix.xdut.xcore_n8)={wound * vdd / 2 * (1 + sin(-210 * 8 * degree))}
.ic v(xfix.xdut.xcore_n9)={wound * vdd / 2 * (1 + sin(-210 * 9 * degree))}
.ic v(xfix.xdut.xcore_n10)={wound * vdd / 2 * (1 + sin(-210 * 10 * degree))}
.ic v(xfix.xdut.xcore_n11)={wound * vdd / 2 * (1 + sin(-210 * 11 * degree))}

* Solve with KLU, which takes the same time points as the default solver and
* factors the matrix faster
.option klu
.control
set wr_singlescale
set wr_vecnames

* Pick the start
* The first sample of each draw (seed 1, or 10000 S + 1 under --seed S) and every
* nominal run start from enable, which is the most symmetric start and reads a wrong
* winding as a large order error. After wound=0 every .ic is 0 V, which is the
* operating point at zero supply anyway.
let first_sample = ($rndseed % 10000) = 1
if first_sample
  if wound_now
    alterparam wound=0
    reset
  end
  save v(xfix.xdut.t0) v(xfix.xdut.t1) v(xfix.xdut.t2) v(xfix.xdut.t3) v(xfix.xdut.t4) v(xfix.xdut.t5) v(xfix.xdut.t6) v(xfix.xdut.t7) v(xfix.xdut.t8) v(xfix.xdut.t9) v(xfix.xdut.t10) v(xfix.xdut.t11)
  tran 10p $&t_stop_now
  wrdata phase.dat v(xfix.xdut.t0) v(xfix.xdut.t1) v(xfix.xdut.t2) v(xfix.xdut.t3) v(xfix.xdut.t4) v(xfix.xdut.t5) v(xfix.xdut.t6) v(xfix.xdut.t7) v(xfix.xdut.t8) v(xfix.xdut.t9) v(xfix.xdut.t10) v(xfix.xdut.t11)
else
  save v(xfix.xdut.t0) v(xfix.xdut.t1) v(xfix.xdut.t2) v(xfix.xdut.t3) v(xfix.xdut.t4) v(xfix.xdut.t5) v(xfix.xdut.t6) v(xfix.xdut.t7) v(xfix.xdut.t8) v(xfix.xdut.t9) v(xfix.xdut.t10) v(xfix.xdut.t11)
  tran 10p $&t_stop_now uic
  wrdata phase_wound.dat v(xfix.xdut.t0) v(xfix.xdut.t1) v(xfix.xdut.t2) v(xfix.xdut.t3) v(xfix.xdut.t4) v(xfix.xdut.t5) v(xfix.xdut.t6) v(xfix.xdut.t7) v(xfix.xdut.t8) v(xfix.xdut.t9) v(xfix.xdut.t10) v(xfix.xdut.t11)
end
.endc
.end
