* frecon tap buffer delay per stage

.param vdd=1.2

* Node driven as in the mesh
* A ring and a chord inverter drive the node together with its wire load, so the
* buffer sees an edge close to that of a mesh node.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vin in_src 0 pulse(0 {vdd} 2n 100p 100p 0.45n 1n)
rin in_src in 200
xring in node vdd 0 con_inv_ring
xchord in node vdd 0 con_inv_chord
xwire node 0 cparasitic c=17f

* Buffer with the loads of one tap
xbuf node tap vdd 0 tapbuf
xcopy tap vdd 0 tspc_clkin
xff q clk tap rst vdd 0 sg13g2_dfrbpq_1
vclk clk 0 0
xtie rst vdd 0 sg13g2_tiehi
xw_tap tap 0 cparasitic c=6f

.tran 2p 6n
.control
run
* Take the levels from the supply, since .control sees no parameters
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let low = supply * 0.2
let high = supply * 0.8
meas tran stage1_rise trig v(node) val=$&half td=3n rise=1 targ v(xbuf.mid) val=$&half td=3n fall=1
meas tran stage2_rise trig v(xbuf.mid) val=$&half td=3n fall=1 targ v(tap) val=$&half td=3n rise=1
meas tran stage1_fall trig v(node) val=$&half td=3n fall=1 targ v(xbuf.mid) val=$&half td=3n rise=1
meas tran stage2_fall trig v(xbuf.mid) val=$&half td=3n rise=1 targ v(tap) val=$&half td=3n fall=1
meas tran node_slew trig v(node) val=$&low td=3n rise=1 targ v(node) val=$&high td=3n rise=1
let stage1_rise_ps = stage1_rise * 1e12
let stage2_rise_ps = stage2_rise * 1e12
let stage1_fall_ps = stage1_fall * 1e12
let stage2_fall_ps = stage2_fall * 1e12
let tap_rise_ps = (stage1_rise + stage2_rise) * 1e12
let tap_fall_ps = (stage1_fall + stage2_fall) * 1e12
let node_rise_ps = node_slew * 1e12
echo "stage1_rise_ps = $&stage1_rise_ps"
echo "stage2_rise_ps = $&stage2_rise_ps"
echo "stage1_fall_ps = $&stage1_fall_ps"
echo "stage2_fall_ps = $&stage2_fall_ps"
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"
echo "node_rise_20_80_ps = $&node_rise_ps"
.endc
.end
