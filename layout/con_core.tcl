# con_core layout

# Device sizes (w l, um)
array set size {
    ring_p  {4.22 0.22}  ring_n  {1.15 0.22}
    chord_p {2.11 0.22}  chord_n {0.58 0.22}
    link_p  {0.85 0.18}  link_n  {0.85 0.18}
    buf1_p  {2.7 0.4}    buf1_n  {1.8 0.4}
    buf2_p  {2.4 0.13}   buf2_n  {1.5 0.13}
    loop_ps {0.45 1}     loop_p  {0.3 0.13}
    loop_n  {0.15 0.13}  loop_ns {0.15 1}
    wide_ps {0.9 1}      wide_ns {0.3 1}
    tg_p    {0.15 0.13}  tg_n    {0.15 0.13}
}

# Extra wire on each node net, um of Metal3 in the two pad rows of its site
# The mode loop loads n0, n4 and n8 with its own devices and wire, and the tap
# step is best with n4 lighter than the plain nodes, so every other node gets a pad.
array set pad {
    0 7.6  1 13.8  2 13.8  3 13.8  4 0.8  5 13.8  6 13.8  7 13.8  8 8.2  9 13.8  10 13.8  11 13.8
}
set pad_row 8.5

# Ring and channel plan (um)
set pitch 13.0   ;# site to site along a side
set step 1.6     ;# helix step of the channel along a side
set shift 2.4    ;# helix offset from the site centre
set track 1.6    ;# channel track pitch
set inner 19.0   ;# innermost track from the centre
set gap 1.0      ;# outermost track to the site edge

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
cd $out

# Start from empty cells, since load reads any old view from the folder
file delete {*}[glob -nocomplain $out/*.mag]

proc w {name} { lindex $::size($name) 0 }
proc l {name} { lindex $::size($name) 1 }
proc h {name} { expr {max([w $name], 0.3)} }

source $root/layout/paint.tcl

# Place a device of the size table
proc device {name kind x y} {
    set model [expr {[string match *_p* $kind] ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    transistor $name $model [w $kind] [l $kind] $x $y
}

# Contact columns of a device at x
proc drain {kind x} { expr {$x - [l $kind] / 2.0 - 0.19} }
proc source {kind x} { expr {$x + [l $kind] / 2.0 + 0.19} }

# Draw a metal1 column of a device out to y
proc column {x y1 y2} { rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

# Draw an inverter column: upper and lower device sharing one gate, drains joined
# The gate contact sits in the gap on the source side, where no column runs.
proc inverter {prefix upper lower x top_of_lower bottom_of_upper} {
    set yu [expr {$bottom_of_upper + [h $upper] / 2.0}]
    set yl [expr {$top_of_lower - [h $lower] / 2.0}]
    device ${prefix}_u $upper $x $yu
    device ${prefix}_l $lower $x $yl
    set len [expr {max([l $upper], [l $lower])}]
    rect poly [expr {$x - $len / 2.0}] $yl [expr {$x + $len / 2.0}] $yu
    set yg [expr {($top_of_lower + $bottom_of_upper) / 2.0}]
    set xg [expr {$x + $len / 2.0 + 0.45}]
    rect poly $x [expr {$yg - 0.15}] $xg [expr {$yg + 0.15}]
    polycontact $xg $yg
    column [drain $upper $x] [expr {$top_of_lower - 0.2}] [expr {$bottom_of_upper + 0.2}]
    return [list $xg $yg]
}

# --- Site: one node with its ring and chord inverters, link and tap buffer ---
# Local frame: x along the side, y from the outer edge toward the centre.
# The channel pins sit on the top edge at the helix positions.
load con_site -force
set pin_link  [expr {$shift - 4 * $step}]
set pin_chord [expr {$shift - 3 * $step}]
set pin_ring  $shift
set pin_node  [expr {$shift + $step}]
set half 5.5

# Rows
set y_vdd 1.1
set y_bgap0 [expr {$y_vdd + 0.7 + max([h buf1_p], [h buf2_p])}]
set y_bgap1 [expr {$y_bgap0 + 0.9}]
set y_vss [expr {$y_bgap1 + max([h buf1_n], [h buf2_n]) + 0.7}]
set y_mgap0 [expr {$y_vss + 0.8 + max([h ring_n], [h chord_n], [h link_n] + 0.6)}]
set y_mgap1 [expr {$y_mgap0 + 0.9}]
set y_vddm [expr {$y_mgap1 + max([h ring_p], [h chord_p], [h link_p] + 0.7) + 0.7}]
set y_bus [expr {$y_vddm + 1.1}]
set y_pad [expr {$y_bus + 1.6}]
set y_pad2 [expr {$y_pad + 1.1}]
set site_height [expr {$y_pad2 + 0.9}]

# Rails with their ties
foreach {y kind} [list $y_vdd n $y_vss p $y_vddm n] {
    rect metal1 -$half [expr {$y - 0.3}] $half [expr {$y + 0.3}]
    tie $kind [expr {-$half + 0.5}] [expr {$half - 0.5}] $y
}
rect nwell -$half [expr {$y_vdd - 0.7}] $half [expr {$y_bgap0 + 0.35}]
rect nwell -$half [expr {$y_mgap1 - 0.4}] $half [expr {$y_vddm + 0.6}]

# Ring and chord inverters
set x_ring [expr {$pin_ring - [l ring_p] / 2.0 - 0.45}]
set x_chord [expr {$pin_chord + [l chord_p] / 2.0 + 0.19}]
set ring_gate [inverter ring ring_p ring_n $x_ring $y_mgap0 $y_mgap1]
set chord_gate [inverter chord chord_p chord_n $x_chord $y_mgap0 $y_mgap1]
foreach {kind x} [list ring_p $x_ring chord_p $x_chord] {
    column [source $kind $x] [expr {$y_mgap1 + [h $kind] / 2.0}] $y_vddm
}
foreach {kind x} [list ring_n $x_ring chord_n $x_chord] {
    column [source $kind $x] $y_vss [expr {$y_mgap0 - [h $kind] / 2.0}]
}

# Link: both devices in one column, gates tied off through metal2
set x_link [expr {$pin_link + [l link_p] / 2.0 + 0.19}]
set y_lp [expr {$y_mgap1 + [h link_p] / 2.0}]
set y_ln [expr {$y_mgap0 - [h link_n] / 2.0}]
device link_u link_p $x_link $y_lp
device link_l link_n $x_link $y_ln
column [drain link_p $x_link] [expr {$y_ln - 0.1}] [expr {$y_lp + 0.1}]
column [source link_p $x_link] [expr {$y_ln - 0.1}] [expr {$y_lp + 0.1}]
set len [l link_p]
set y_gp [expr {$y_mgap1 + [h link_p] + 0.3}]
set x_gp [expr {$x_link + 0.8}]
rect poly [expr {$x_link - $len / 2.0}] $y_lp [expr {$x_link + $len / 2.0}] $y_gp
rect poly $x_link [expr {$y_gp - 0.15}] $x_gp [expr {$y_gp + 0.15}]
polycontact $x_gp $y_gp
via 1 $x_gp $y_gp
wire metal2 $x_gp $y_gp $x_gp $y_vss
via 1 $x_gp $y_vss
set y_gn [expr {$y_mgap0 - [h link_n] - 0.3}]
set x_gn [expr {$x_link - 0.8}]
rect poly [expr {$x_link - $len / 2.0}] $y_gn [expr {$x_link + $len / 2.0}] $y_ln
rect poly $x_gn [expr {$y_gn - 0.15}] $x_link [expr {$y_gn + 0.15}]
polycontact $x_gn $y_gn
via 1 $x_gn $y_gn
wire metal2 $x_gn $y_gn $x_gn $y_vddm
via 1 $x_gn $y_vddm

# Tap buffer, upside down below the shared VSS rail
set x_buf1 4.4
set x_buf2 [expr {$x_buf1 - 1.8}]
set buf1_gate [inverter buf1 buf1_n buf1_p $x_buf1 $y_bgap0 $y_bgap1]
set buf2_gate [inverter buf2 buf2_n buf2_p $x_buf2 $y_bgap0 $y_bgap1]
foreach {kind x} [list buf1_n $x_buf1 buf2_n $x_buf2] {
    column [source $kind $x] [expr {$y_bgap1 + [h $kind] / 2.0}] $y_vss
}
foreach {kind x} [list buf1_p $x_buf1 buf2_p $x_buf2] {
    column [source $kind $x] $y_vdd [expr {$y_bgap0 - [h $kind] / 2.0}]
}
lassign $buf2_gate x y
rect metal1 $x [expr {$y - 0.13}] [drain buf1_p $x_buf1] [expr {$y + 0.13}]

# Tap output down to the outer edge
set x_tap [drain buf2_p $x_buf2]
set y_tap [expr {$y_bgap0 - [h buf2_p] / 2.0}]
via 1 $x_tap $y_tap
wire metal2 $x_tap $y_tap $x_tap 0.15
rect metal2 [expr {$x_tap - 0.15}] 0 [expr {$x_tap + 0.15}] 0.6

# Node bus
rect metal3 [expr {$pin_link + 0.51 - 0.15}] [expr {$y_bus - 0.15}] [expr {[lindex $buf1_gate 0] + 0.15}] [expr {$y_bus + 0.15}]
set x_ls [source link_p $x_link]
foreach {x y} [list $x_ls $y_lp [lindex $chord_gate 0] [lindex $chord_gate 1] \
                   [drain ring_p $x_ring] [expr {$y_mgap1 + 0.4}] [lindex $buf1_gate 0] [lindex $buf1_gate 1]] {
    via 1 $x $y
    wire metal2 $x $y $x $y_bus
    via 2 $x $y_bus
}
via 2 $pin_node $y_bus

# Channel pins down to their devices
wire metal2 $pin_link $site_height $pin_link $y_lp
via 1 $pin_link $y_lp
wire metal2 $pin_chord $site_height $pin_chord [expr {$y_mgap1 + 0.4}]
via 1 $pin_chord [expr {$y_mgap1 + 0.4}]
wire metal2 $pin_ring $site_height $pin_ring [lindex $ring_gate 1]
via 1 $pin_ring [lindex $ring_gate 1]
wire metal2 $pin_node $site_height $pin_node $y_bus
foreach x [list $pin_link $pin_chord $pin_ring $pin_node] {
    rect metal2 [expr {$x - 0.15}] [expr {$site_height - 0.3}] [expr {$x + 0.15}] $site_height
}

# Pad rows: each node pad runs between two VDDM shields
set x_shield [expr {-$half + 0.3}]
foreach y [list [expr {$y_pad - 0.55}] [expr {$y_pad + 0.55}] [expr {$y_pad2 + 0.55}]] {
    rect metal3 $x_shield [expr {$y - 0.15}] [expr {$half - 0.3}] [expr {$y + 0.15}]
}
via 1 $x_shield $y_vddm
via 2 $x_shield $y_vddm
rect metal2 [expr {$x_shield - 0.2}] [expr {$y_vddm - 0.2}] [expr {$x_shield + 0.2}] [expr {$y_vddm + 0.2}]
wire metal3 $x_shield $y_vddm $x_shield [expr {$y_pad2 + 0.55}]

# --- Mode loop: two rows, one where n0 and n8 meet, one where n4 and n0 meet ---
set y_lvss 0.3
set y_ngap0 2.0
set y_ngap1 3.2
set y_lvddm 4.8
set y_lgate [expr {($y_ngap0 + $y_ngap1) / 2.0}]
set loop_pitch 3.8
set gate_pitch 2.6

proc to_bus {net x y} {
    global bus_y taps
    via 1 $x $y
    wire metal2 $x $y $x [dict get $bus_y $net]
    via 2 $x [dict get $bus_y $net]
    dict lappend taps $net $x
}

# Loop inverter: input column A (series pair) and tail column B (current starved pair)
proc loop_inverter {name x in out {tail_p loop_ps} {tail_n loop_ns}} {
    global y_ngap0 y_ngap1 y_lvss y_lvddm
    set xb [expr {$x + 2.0}]
    set yu [expr {$y_ngap1 + [h loop_p] / 2.0}]
    set yl [expr {$y_ngap0 - [h loop_n] / 2.0}]
    device ${name}_a_u loop_p $x $yu
    device ${name}_a_l loop_n $x $yl
    rect poly [expr {$x - 0.065}] $yl [expr {$x + 0.065}] $yu
    set yg [expr {($y_ngap0 + $y_ngap1) / 2.0}]
    rect poly $x [expr {$yg - 0.15}] [expr {$x + 0.55}] [expr {$yg + 0.15}]
    polycontact [expr {$x + 0.55}] $yg
    column [drain loop_p $x] [expr {$yl - 0.1}] [expr {$yu + 0.1}]
    if {$in ne ""} { to_bus $in [expr {$x + 0.55}] $yg }
    if {$out ne ""} { to_bus $out [drain loop_p $x] $yg }

    set ybu [expr {$y_ngap1 + [h $tail_p] / 2.0}]
    set ybl [expr {$y_ngap0 - [h $tail_n] / 2.0}]
    device ${name}_b_u $tail_p $xb $ybu
    device ${name}_b_l $tail_n $xb $ybl
    set y1 [expr {$y_ngap1 - 0.35}]
    rect poly [expr {$xb - 0.5}] [expr {$y1 - 0.15}] [expr {$xb + 0.5}] $ybu
    rect poly $xb [expr {$y1 - 0.15}] [expr {$xb + 0.7}] [expr {$y1 + 0.15}]
    polycontact [expr {$xb + 0.7}] $y1
    via 1 [expr {$xb + 0.7}] $y1
    wire metal2 [expr {$xb + 0.7}] $y1 [expr {$xb + 0.7}] $y_lvss
    via 1 [expr {$xb + 0.7}] $y_lvss
    set y2 [expr {$y_ngap0 + 0.35}]
    rect poly [expr {$xb - 0.5}] $ybl [expr {$xb + 0.5}] [expr {$y2 + 0.15}]
    rect poly [expr {$xb - 0.7}] [expr {$y2 - 0.15}] $xb [expr {$y2 + 0.15}]
    polycontact [expr {$xb - 0.7}] $y2
    via 1 [expr {$xb - 0.7}] $y2
    wire metal2 [expr {$xb - 0.7}] $y2 [expr {$xb - 0.7}] $y_lvddm
    via 1 [expr {$xb - 0.7}] $y_lvddm

    # Series nodes and rails
    set ysp [expr {$y_ngap1 + 0.75}]
    column [source loop_p $x] $yu [expr {$ysp + 0.13}]
    column [drain $tail_p $xb] $ybu [expr {$ysp + 0.13}]
    rect metal1 [source loop_p $x] [expr {$ysp - 0.13}] [drain $tail_p $xb] [expr {$ysp + 0.13}]
    set ysn [expr {$y_ngap0 - 0.75}]
    column [source loop_n $x] [expr {$ysn - 0.13}] $yl
    column [drain $tail_n $xb] [expr {$ysn - 0.13}] $ybl
    rect metal1 [source loop_n $x] [expr {$ysn - 0.13}] [drain $tail_n $xb] [expr {$ysn + 0.13}]
    column [source $tail_p $xb] $ybu $y_lvddm
    column [source $tail_n $xb] $y_lvss $ybl
}

# Mode gate: both channels between the same two columns
# The gate contacts go to the side away from the n4 column, and a column whose
# net is empty is joined by the caller.
proc mode_gate {name x a b gate_p gate_n side} {
    global y_ngap0 y_ngap1
    set yu [expr {$y_ngap1 + [h tg_p] / 2.0}]
    set yl [expr {$y_ngap0 - [h tg_n] / 2.0}]
    device ${name}_u tg_p $x $yu
    device ${name}_l tg_n $x $yl
    column [drain tg_p $x] [expr {$yl - 0.1}] [expr {$yu + 0.1}]
    column [source tg_p $x] [expr {$yl - 0.1}] [expr {$yu + 0.1}]
    set yg [expr {($y_ngap0 + $y_ngap1) / 2.0}]
    if {$a ne ""} { to_bus $a [drain tg_p $x] $yg }
    if {$b ne ""} { to_bus $b [source tg_p $x] $yg }
    set ytop [expr {$y_ngap1 + 0.65}]
    set xtop [expr {$x + $side * 0.85}]
    rect poly [expr {$x - 0.065}] $yu [expr {$x + 0.065}] [expr {$ytop + 0.15}]
    rect poly $x [expr {$ytop - 0.15}] $xtop [expr {$ytop + 0.15}]
    polycontact $xtop $ytop
    to_bus $gate_p $xtop $ytop
    set ybot [expr {$y_ngap0 - 0.6}]
    set xbot [expr {$x + $side * 1.4}]
    rect poly [expr {$x - 0.065}] [expr {$ybot - 0.15}] [expr {$x + 0.065}] $yl
    rect poly $x [expr {$ybot - 0.15}] $xbot [expr {$ybot + 0.15}]
    polycontact $xbot $ybot
    to_bus $gate_n $xbot $ybot
}

# Close a loop row: rails with ties, well, supply stacks and the buses
# Each bus runs from its first to its last tap, or further where the top level joins it.
proc loop_rails {left right} {
    global y_lvss y_lvddm y_ngap1 bus_y taps bus_end
    rect metal1 $left [expr {$y_lvss - 0.3}] $right [expr {$y_lvss + 0.3}]
    rect metal1 $left [expr {$y_lvddm - 0.3}] $right [expr {$y_lvddm + 0.3}]
    tie p [expr {$left + 0.5}] [expr {$right - 0.5}] $y_lvss
    tie n [expr {$left + 0.5}] [expr {$right - 0.5}] $y_lvddm
    rect nwell $left [expr {$y_ngap1 - 0.45}] $right [expr {$y_lvddm + 0.6}]
    dict for {net xs} $taps {
        if {[dict exists $bus_end $net]} { lappend xs [dict get $bus_end $net] }
        set y [dict get $bus_y $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    }
}

# Row at the n0 and n8 crossing: x4, x2 and x1 drop straight onto the n8 track below
load con_loop_n8 -force
set bus_y [dict create n8 -1.2 n0 -1.2 l3 7.2 p1 6.0]
set bus_end [dict create]
set taps [dict create]
loop_inverter x4 0.0 "" p1 wide_ps wide_ns
loop_inverter x2 $loop_pitch "" l3
loop_inverter x1 [expr {2 * $loop_pitch}] "" ""
set n8_drops [list 0.55 [expr {$loop_pitch + 0.55}] [drain loop_p [expr {2 * $loop_pitch}]]]
set n0_drop [expr {2 * $loop_pitch + 0.55}]
foreach x $n8_drops {
    via 1 $x $y_lgate
    wire metal2 $x $y_lgate $x 0.0
}
for {set n 1} {$n <= 4} {incr n} { via $n $n0_drop $y_lgate }
foreach layer {metal2 metal3 metal4} { pad $layer $n0_drop $y_lgate }
set taps [dict remove $taps n8 n0]
dict set bus_end l3 12.5
dict set bus_end p1 13.5
loop_rails -2.0 [expr {3 * $loop_pitch - 0.4}]
stack -1.0 $y_lvss
stack -1.6 $y_lvddm

# Row at the n4 and n0 crossing: x5 and x6 finish the five-loop, then s2, s1 and x3
# The buses sit below the row, toward the row at the n8 track. n4 has no bus: the
# two gates face each other with their n4 columns, and one strap in the gap row
# joins them to the gate of x3 and to the exit at the row end.
load con_loop_n4 -force
set bus_y [dict create n0 -2.0 p2 -3.0 l5 -4.0 mode -5.0 mode_b -6.0 l3 -7.0 p1 -8.0]
set bus_end [dict create]
set taps [dict create]
loop_inverter x5 0.0 p1 ""
loop_inverter x6 $loop_pitch "" ""
set x_s2 [expr {2 * $loop_pitch + 1.0}]
set x_s1 [expr {$x_s2 + 1.2}]
set x_x3 [expr {$x_s1 + $gate_pitch}]
mode_gate s2 $x_s2 "" "" mode_b mode -1

# Strap p2 and l5 straight across the row on metal3
# Through the buses they carried 2.8 and 3.8 fF, and the starved x5 then swung p2
# over only two thirds of the supply at ss_hot.
proc strap {x1 x2 y} {
    foreach x [list $x1 $x2] {
        via 1 $x $y
        via 2 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    wire metal3 $x1 $y $x2 $y
}
strap [drain loop_p 0.0] [expr {$loop_pitch + 0.55}] $y_lgate
strap [drain loop_p $loop_pitch] [drain tg_p $x_s2] [expr {$y_ngap1 + 0.1}]
mode_gate s1 $x_s1 "" l3 mode mode_b 1
loop_inverter x3 $x_x3 "" n0
set row_right [expr {$x_x3 + 3.2}]
rect metal1 [source tg_p $x_s2] [expr {$y_lgate - 0.13}] [drain tg_p $x_s1] [expr {$y_lgate + 0.13}]
set n4_exit [expr {$row_right - 0.4}]
foreach x [list [drain tg_p $x_s1] [expr {$x_x3 + 0.55}]] {
    via 1 $x $y_lgate
    via 2 $x $y_lgate
    rect metal2 [expr {$x - 0.15}] [expr {$y_lgate - 0.25}] [expr {$x + 0.15}] [expr {$y_lgate + 0.25}]
}
wire metal3 [drain tg_p $x_s1] $y_lgate $n4_exit $y_lgate
via 3 $n4_exit $y_lgate
via 4 $n4_exit $y_lgate
pad metal4 $n4_exit $y_lgate
dict set bus_end n0 17.0
dict set bus_end mode 4.2
dict set bus_end mode_b 4.8
dict set bus_end l3 -2.5
dict set bus_end p1 -1.5
loop_rails -2.0 $row_right
stack -1.0 $y_lvss
stack -1.6 $y_lvddm

# --- Top: sites on a square ring, channel, rails, mode loop and ports ---
load con_core -force
set outer [expr {$inner + 4 * $track}]
set site_edge [expr {$outer + $gap}]
set site_base [expr {$site_edge + $site_height}]

proc qvia {q n x y} {
    lassign [turn $q $x $y] a b
    via $n $a $b
}

# Sites, numbered counter-clockwise from the left of the bottom side
set orient {0 270 180 90}
for {set k 0} {$k < 12} {incr k} {
    set q [expr {$k / 3}]
    set xc [expr {($k % 3 - 1) * $pitch}]
    lassign [turn $q $xc [expr {-$site_base}]] x y
    getcell con_site [lindex $orient $q] child 0 0 parent $x $y
    identify site$k
}

# Channel: a helix of five tracks, each arc one track further in at every site
proc depth {age} { expr {$::outer - $age * $::track} }
for {set q 0} {$q < 4} {incr q} {
    for {set i 0} {$i < 3} {incr i} {
        set xs [expr {($i - 1) * $pitch + $shift}]
        # jogs of ages 0 to 3 and the drops to the pins
        for {set a 0} {$a < 4} {incr a} {
            set x [expr {$xs - $a * $step}]
            qwire $q metal3 $x [expr {-[depth $a]}] $x [expr {-[depth [expr {$a + 1}]]}]
        }
        foreach {x a} [list [expr {$xs - 4 * $step}] 4 [expr {$xs - 3 * $step}] 3 $xs 0 [expr {$xs + $step}] 0] {
            qwire $q metal2 $x [expr {-$site_edge}] $x [expr {-[depth $a]}]
            qvia $q 2 $x [expr {-[depth $a]}]
        }
        # straight runs up to the next site or the corner
        for {set a 0} {$a <= 4} {incr a} {
            set y [expr {-[depth $a]}]
            set start [expr {$a == 0 ? $xs + $step : $xs - ($a - 1) * $step}]
            set end [expr {$i == 2 ? [depth $a] : $xs + $pitch - $a * $step}]
            qwire $q metal3 $start $y $end $y
            if {$i == 0} {
                qwire $q metal3 [expr {-[depth $a]}] $y [expr {$xs - $a * $step}] $y
            }
        }
    }
}

# Rails, closed rings through every site
foreach y [list $y_vdd $y_vss $y_vddm] {
    set r [expr {$site_base - $y}]
    for {set q 0} {$q < 4} {incr q} {
        qrect $q metal1 [expr {-$r - 0.3}] [expr {-$r - 0.3}] [expr {$r + 0.3}] [expr {-$r + 0.3}]
    }
}

# Supply drops: via stacks from each ring up to a metal5 pad
# The stretches (side-local x of the stack centres) are clear of the core's own
# metal2 to metal5 on all four sides, as measured on its GDS, so every drop keeps
# the quarter-turn symmetry. Drops are spread evenly at about 2 um in each stretch.
set drop_pitch 2.0
set drops [dict create \
    $y_vdd  {{-44.9 -11.3} {-10.0 1.7} {3.0 5.6} {7.4 14.7} {16.0 44.9}} \
    $y_vss  {{-38.1 -16.6} {-15.3 -8.6} {-6.2 -3.6} {-2.3 4.4} {7.4 9.4} {10.7 17.4} {18.7 38.1}} \
    $y_vddm {{-30.1 -18.9} {-13.9 -12.1} {-10.0 -8.6} {-0.9 0.9} {3.0 4.4} {12.1 13.9} {16.0 17.4} {18.7 30.1}}]
set drop_count 0
dict for {y stretches} $drops {
    set r [expr {$site_base - $y}]
    foreach stretch $stretches {
        lassign $stretch from to
        set n [expr {int(floor(($to - $from) / $drop_pitch)) + 1}]
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$n == 1 ? ($from + $to) / 2.0 : $from + $i * ($to - $from) / ($n - 1)}]
            for {set q 0} {$q < 4} {incr q} {
                lassign [turn $q $x -$r] gx gy
                stack $gx $gy
                via 4 $gx $gy
                pad metal4 $gx $gy
                pad metal5 $gx $gy
                incr drop_count
            }
        }
    }
}
puts "con_core: $drop_count supply drops"

# Node pads in the pad rows of its own site, the first row filled first
for {set k 0} {$k < 12} {incr k} {
    set q [expr {$k / 3}]
    set x [expr {($k % 3 - 1) * $pitch + $pin_node}]
    set rest $pad($k)
    foreach y_row [list $y_pad $y_pad2] {
        set length [expr {min($rest, $pad_row)}]
        set rest [expr {$rest - $length}]
        if {$length <= 0} continue
        set y [expr {-$site_base + $y_row}]
        qvia $q 2 $x $y
        qwire $q metal3 $x $y [expr {$x - $length}] $y
    }
}

# Mode loop rows in the triangle n0, n8, n4
set n8_row_x -13.0
set n8_row_y -18.2
getcell con_loop_n8 child 0 0 parent $n8_row_x $n8_row_y
identify loop_n8
set n4_row_x 2.0
set n4_row_y 7.4
getcell con_loop_n4 child 0 0 parent $n4_row_x $n4_row_y
identify loop_n4

# Drop n8 onto its innermost track, and reach n0 on its outermost track below it
foreach x $n8_drops {
    set x [expr {$n8_row_x + $x}]
    wire metal2 $x $n8_row_y $x -[depth 4]
    via 2 $x -[depth 4]
}
# n0 goes down on metal5, well above the n8 track and the other tracks it crosses
set x [expr {$n8_row_x + $n0_drop}]
wire metal5 $x [expr {$n8_row_y + $y_lgate}] $x -[depth 0]
via 4 $x -[depth 0]
via 3 $x -[depth 0]
pad metal4 $x -[depth 0]

# Join n4 on its outermost track across the right side of the channel
# Metal5 keeps the crossing clear of the channel, the loop supplies and the mode
# lines. It passes the innermost track where n0 has left it and n1 not yet come.
set y [expr {$n4_row_y + $y_lgate}]
wire metal5 [expr {$n4_row_x + $n4_exit}] $y [depth 0] $y
via 4 [depth 0] $y
via 3 [depth 0] $y
pad metal4 [depth 0] $y

# Carry l3 and p1 from the n8 row up to the n4 row
foreach {net x_local y_low} [list l3 -2.5 -11.0 p1 -1.5 -12.2] {
    set x [expr {$n4_row_x + $x_local}]
    set y [expr {$n4_row_y + [dict get $bus_y $net]}]
    via 2 $x $y
    wire metal2 $x $y $x $y_low
    via 2 $x $y_low
}

# Loop supplies on metal4, out through the gaps next to site 0 and site 4
foreach {ring x y out_x} [list $y_vss -14.0 -17.9 -6.9 $y_vddm -14.6 -13.4 -6.3] {
    wire metal4 $x $y $out_x $y
    wire metal4 $out_x $y $out_x [expr {$ring - $site_base}]
    stack $out_x [expr {$ring - $site_base}]
}
foreach {ring y side_x out_y} [list $y_vss [expr {$n4_row_y + $y_lvss}] 18.0 -6.9 $y_vddm [expr {$n4_row_y + $y_lvddm}] 18.6 -6.3] {
    set x [expr {$n4_row_x - ($ring == $y_vss ? 1.0 : 1.6)}]
    wire metal4 $x $y $side_x $y
    wire metal4 $side_x $y $side_x $out_y
    wire metal4 $side_x $out_y [expr {$site_base - $ring}] $out_y
    stack [expr {$site_base - $ring}] $out_y
}

# Mode lines on metal4, out through the gap next to site 1
set x_mode 6.2
set x_mode_b 6.8
set port_y [expr {-$site_base - 1.0}]
foreach {net x} [list mode $x_mode mode_b $x_mode_b] {
    set y [expr {$n4_row_y + [dict get $bus_y $net]}]
    via 3 $x $y
    wire metal4 $x $y $x $port_y
}

# Ports
for {set k 0} {$k < 12} {incr k} {
    set q [expr {$k / 3}]
    lassign [turn $q [expr {($k % 3 - 1) * $pitch + $x_tap}] [expr {-$site_base + 0.3}]] x y
    box values [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint metal2
    pin t$k metal2 $x $y [expr {$k + 1}] signal
}

# Name the node nets on their channel drops
for {set k 0} {$k < 12} {incr k} {
    set q [expr {$k / 3}]
    lassign [turn $q [expr {($k % 3 - 1) * $pitch + $pin_node}] [expr {-($site_edge + $outer) / 2.0}]] x y
    box values $x $y $x $y
    label n$k c metal2
}
pin mode metal4 $x_mode $port_y 13 signal
pin mode_b metal4 $x_mode_b $port_y 14 signal
set r [expr {$site_base - $y_vddm}]
box values -0.3 [expr {-$r - 0.3}] 0.3 [expr {-$r + 0.3}]
paint metal1
pin VDDM metal1 0 -$r 15 power
set r [expr {$site_base - $y_vdd}]
box values -0.3 [expr {-$r - 0.3}] 0.3 [expr {-$r + 0.3}]
paint metal1
pin VDD metal1 0 -$r 16 power
set r [expr {$site_base - $y_vss}]
box values -0.3 [expr {-$r - 0.3}] 0.3 [expr {-$r + 0.3}]
paint metal1
pin VSS metal1 0 -$r 17 ground

# Write the views
select top cell
drc catchup
puts "con_core: Magic DRC count [drc listall count total]"
writeall force
gds write con_core.gds
puts "con_core: wrote $out/con_core.gds"
quit -noprompt
