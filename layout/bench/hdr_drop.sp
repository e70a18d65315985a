* hdr drop at the mesh current
.param vdd=1.2
.param iload=2m

vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut en vdd vddm 0 hdr
iload vddm 0 {iload}

.control
set num_threads=1
op
let drop = (v(vdd) - v(vddm)) * 1000
print drop
echo "drop_mv = $&drop"
.endc
.end
