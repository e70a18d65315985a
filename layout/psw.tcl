# Prescaler supply switch layout

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
cd $out
file delete -force $out/psw.mag
source $root/layout/paint.tcl

# Read the kit inverter
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

load psw -force
set width 20.0

# Plan (um): the MIM fills the lower left, the switch stands to its right, and the
# inverter and discharge device share one row of rails along the top.
set y_vss 11.8
set y_vdd [expr {$y_vss + 3.78}]
set x_inv 1.5
set x_pmos 16.6
set y_pmos 6.0
set x_nmos 4.5
set y_nmos 12.85
set x_tie 19.45

# Rails, substrate tie and the switch's well tie
rect metal1 0 [expr {$y_vss - 0.22}] $width [expr {$y_vss + 0.22}]
rect metal1 0 [expr {$y_vdd - 0.22}] $width [expr {$y_vdd + 0.22}]
rect psd 4.0 [expr {$y_vss - 0.15}] [expr {$width - 0.5}] [expr {$y_vss + 0.15}]
rect psc 4.1 [expr {$y_vss - 0.08}] [expr {$width - 0.6}] [expr {$y_vss + 0.08}]
rect nwell 14.0 1.6 19.95 10.4
rect nsd [expr {$x_tie - 0.2}] 3.0 [expr {$x_tie + 0.2}] 9.8
rect nsc [expr {$x_tie - 0.08}] 3.1 [expr {$x_tie + 0.08}] 9.7
rect metal1 [expr {$x_tie - 0.15}] 3.0 [expr {$x_tie + 0.15}] 9.8

# Invert en with the kit inverter
getcell sg13g2_inv_1 child 0 0 parent $x_inv [expr {$y_vss}]
identify inv
set y_a [expr {$y_vss + 1.685}]
via 1 [expr {$x_inv + 0.45}] $y_a
wire metal2 0.3 $y_a [expr {$x_inv + 0.45}] $y_a
pad metal2 0.3 $y_a

# Discharge device, drain to VDDP and source to VSS
transistor mn1 sg13_lv_nmos 1.0 0.13 $x_nmos $y_nmos
set y_gate [expr {$y_nmos + 1.15}]
rect poly [expr {$x_nmos - 0.065}] [expr {$y_nmos + 0.5}] [expr {$x_nmos + 0.065}] $y_gate
polycontact $x_nmos $y_gate
rect metal1 [expr {$x_nmos + 0.255 - 0.13}] $y_vss [expr {$x_nmos + 0.255 + 0.13}] [expr {$y_nmos + 0.2}]

# Join en_b from the inverter to the discharge gate
rect metal1 [expr {$x_inv + 0.9}] [expr {$y_gate - 0.13}] $x_nmos [expr {$y_gate + 0.13}]

# Switch: eight fingers of 8 um, gates joined above
# Sources (VDD) are the even contact columns from the left, drains (VDDP) the odd.
set fingers 8
set finger_w 8.0
transistor mp1 sg13_lv_pmos $finger_w 0.13 $x_pmos $y_pmos $fingers
set y_bar [expr {$y_pmos + $finger_w / 2.0 + 0.18}]
set half_span [expr {($fingers - 1) * 0.255 + 0.065}]
rect poly [expr {$x_pmos - $half_span}] [expr {$y_bar - 0.06}] [expr {$x_pmos + $half_span}] [expr {$y_bar + 0.32}]
set y_pgate [expr {$y_bar + 0.47}]
polycontact $x_pmos $y_pgate
set sources {}
set drains {}
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$x_pmos + ($k - $fingers / 2.0) * 0.51}]
    if {$k % 2 == 0} { lappend sources $x } else { lappend drains $x }
}

# VDD: switch sources and the well tie up to the rail
foreach x [concat $sources $x_tie] {
    via 1 $x 9.5
    via 1 $x 8.9
}
wire metal2 [lindex $sources 0] 9.5 $x_tie 9.5
wire metal2 [lindex $sources 0] 8.9 $x_tie 8.9
wire metal2 $x_tie 8.9 $x_tie $y_vdd
via 1 $x_tie $y_vdd

# en_b: discharge gate over to the switch gate
set y_en_b [expr {$y_gate}]
via 1 $x_nmos $y_en_b
wire metal2 $x_nmos $y_en_b $x_pmos $y_en_b
wire metal2 $x_pmos $y_en_b $x_pmos $y_pgate
via 1 $x_pmos $y_pgate

# VDDP: switch drains, MIM top plate and discharge drain
foreach x $drains {
    via 1 $x 2.5
    via 1 $x 3.1
}
set x_mim_up 13.0
wire metal2 $x_mim_up 2.5 [expr {$width - 0.3}] 2.5
wire metal2 [lindex $drains 0] 3.1 [lindex $drains end] 3.1
wire metal2 $x_mim_up 2.5 $x_mim_up 10.9
wire metal2 [expr {$x_nmos - 0.255}] 10.9 $x_mim_up 10.9
wire metal2 [expr {$x_nmos - 0.255}] 10.9 [expr {$x_nmos - 0.255}] $y_nmos
via 1 [expr {$x_nmos - 0.255}] $y_nmos
pad metal2 [expr {$width - 0.3}] 2.5

# Decoupling MIM, bottom plate to VSS
# The generator's cell has its origin at the plate's centre.
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim c1 w 10 l 10
select cell c1
set def [instance list celldef]
delete
getcell $def child 0 0 parent 6.6 5.6
identify c1
select clear

# Top plate out on TopMetal1 to a Metal5 island, then down to metal2
rect metal6 11.0 4.9 14.8 6.7
rect metal5 12.6 5.3 14.4 6.3
rect via5 13.69 5.49 14.31 6.11
via 4 $x_mim_up 5.8
via 3 $x_mim_up 5.8
via 2 $x_mim_up 5.8
pad metal3 $x_mim_up 5.8
pad metal4 $x_mim_up 5.8

# Bottom plate out on Metal5 to the VSS rail
rect metal5 0.2 5.0 1.2 6.0
via 4 0.5 5.5
via 3 0.5 5.5
pad metal4 0.5 5.5
wire metal3 0.5 5.5 0.5 $y_vss
via 2 0.5 $y_vss
via 1 0.5 $y_vss
pad metal2 0.5 $y_vss

# VDD pad on the rail
via 1 0.5 $y_vdd
pad metal2 0.5 $y_vdd

# Ports
pin en metal2 0.3 $y_a 1 signal
pin VDD metal2 0.5 [expr {$y_vdd + 0.15}] 2 power
pin VDDP metal2 [expr {$width - 0.3}] 2.5 3 power
pin VSS metal2 0.5 [expr {$y_vss + 0.15}] 4 ground

# Write the view
select top cell
drc catchup
puts "psw: Magic DRC count [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 3]" }
gds write psw.gds
puts "psw: wrote $out/psw.gds"
quit -noprompt
