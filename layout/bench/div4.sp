* tspc_div4 divides a 2 GHz clock by 4
.param vdd=1.2
.param period=500p

vdd vdd 0 pwl(0 0 0.5n {vdd})
vclk clk 0 pulse(0 {vdd} 1n 30p 30p {period/2-30p} {period})
xdut clk s0 s1 h0 h1 vdd 0 tspc_div4

* Loads: one kit flip-flop input on each output
xf0 q0 0 s0 vdd vdd 0 sg13g2_dfrbpq_1
xf1 q1 0 s1 vdd vdd 0 sg13g2_dfrbpq_1
xf2 q2 0 h0 vdd vdd 0 sg13g2_dfrbpq_1
xf3 q3 0 h1 vdd vdd 0 sg13g2_dfrbpq_1

.tran 5p 16n
.control
set num_threads=1
save v(clk) v(s1) v(vdd)
run

* Time four periods of s1 and of the clock after the start has settled
meas tran supply find v(vdd) at=2n
let half = supply / 2
meas tran t1 when v(s1)=half rise=1 td=6n
meas tran t2 when v(s1)=half rise=5 td=6n
meas tran c1 when v(clk)=half rise=1 td=6n
meas tran c2 when v(clk)=half rise=5 td=6n
let ratio = (t2 - t1) / (c2 - c1)
echo "ratio = $&ratio"
.endc
.end
