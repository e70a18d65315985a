* sine through an RC and an XSPICE inverter, for the reading's paused run
* The sine source puts no breakpoint where the run pauses.
v1 a 0 sin(0.6 0.6 1.37g)
r1 a b 1k
c1 b 0 0.2p
aadc [b] [bd] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
ainv bd bi inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adac [bi] [o] dac1
.model dac1 dac_bridge(t_rise=20p t_fall=20p)
.tran 10p 40n
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
{run}
wrdata {name}.dat v(b) v(o)
.endc
.end
