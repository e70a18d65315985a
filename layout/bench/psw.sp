* psw wakes VDDP with en and feeds the prescaler with its clock-input copies
.param vdd=1.2
.param mesh_period=746p
.param t_en=2n

vdd vdd 0 pwl(0 0 0.5n {vdd})
ven en 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})
vclk clk 0 pulse(0 {vdd} 4n 50p 50p {mesh_period/2-50p} {mesh_period})
xsw en vdd vddp 0 psw
xdut clk s0 s1 h0 h1 vddp 0 tspc_div4
xcopy0 clk vddp 0 tspc_clkin
xcopy1 clk vddp 0 tspc_clkin
xcopy2 clk vddp 0 tspc_clkin
xcopy3 clk vddp 0 tspc_clkin
xcopy4 clk vddp 0 tspc_clkin
xcopy5 clk vddp 0 tspc_clkin
xcopy6 clk vddp 0 tspc_clkin
xcopy7 clk vddp 0 tspc_clkin
xcopy8 clk vddp 0 tspc_clkin
xcopy9 clk vddp 0 tspc_clkin
xcopy10 clk vddp 0 tspc_clkin

* Loads: one kit flip-flop input on each output
xf0 q0 0 s0 vdd vdd 0 sg13g2_dfrbpq_1
xf1 q1 0 s1 vdd vdd 0 sg13g2_dfrbpq_1
xf2 q2 0 h0 vdd vdd 0 sg13g2_dfrbpq_1
xf3 q3 0 h1 vdd vdd 0 sg13g2_dfrbpq_1

.tran 5p 30n
.control
set num_threads=1
save v(vdd) v(vddp) v(en) v(clk) i(vdd)
run

* Time VDDP to 95% of the supply after en rises
meas tran supply find v(vdd) at=1.5n
let half = supply / 2
meas tran t_on when v(en)=half rise=1
let near = 0.95 * supply
meas tran t_up when v(vddp)=near rise=1
let wake_ns = (t_up - t_on) * 1e9
echo "wake_ns = $&wake_ns"

* Mean drop over eight clock periods once the clock runs
meas tran c1 when v(clk)=half rise=5
meas tran c2 when v(clk)=half rise=13
let drop = v(vdd) - v(vddp)
meas tran drop_mean avg drop from=c1 to=c2
meas tran draw avg i(vdd) from=c1 to=c2
let drop_mv = drop_mean * 1e3
let draw_ua = -draw * 1e6
echo "drop_mv = $&drop_mv"
echo "draw_ua = $&draw_ua"
.endc
.end
