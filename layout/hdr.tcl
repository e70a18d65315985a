# hdr layout

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
cd $out
file delete -force $out/hdr.mag

source $root/layout/paint.tcl

# Cell plan (um, origin at the lower left corner)
set size 30.0
set p_x 12.5          ;# header PMOS channel centre
set p_y 10.3
set fingers 40
set finger_pitch 0.51
set inv_x 2.0         ;# origin of the kit inverter
set inv_y 18.0
set n_x 23.0          ;# discharge NMOS channel centre
set n_y 19.6
set mim_y 3.8         ;# MIM bottom plate from here up to the top edge
set vddm_x 26.8       ;# VDDM column on the right edge
set vdd_top 3.2       ;# VDD and VSS patches below this on the bottom edge
set vss_x 14.5

# Place a kit device by its origin, with its own gate strap across the fingers
proc place {name model x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

# Paint a via area between two metals, which Magic writes as an array of cuts
proc cuts {n x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    rect [lindex $metals [expr {$n - 1}]] $x1 $y1 $x2 $y2
    rect [lindex $metals $n] $x1 $y1 $x2 $y2
    rect via$n $x1 $y1 $x2 $y2
}

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load hdr -force

# Place the header PMOS, 40 fingers of 10 um
place MP1 sg13_lv_pmos $p_x $p_y w 10 l 0.13 nf $fingers topc 1 botc 0 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0
set column_bottom [expr {$p_y - 5.025}]
set gate_y [expr {$p_y + 5.125}]
proc column_x {i} { expr {$::p_x + ($i - $::fingers / 2) * $::finger_pitch} }

# Draw the well and the VDD rail with its tie below the PMOS
set left [expr {[column_x 0] - 0.4}]
set right [expr {[column_x $fingers] + 0.4}]
rect nwell [expr {$left - 0.6}] 3.3 [expr {$right + 0.6}] [expr {$gate_y + 0.7}]
rect metal1 $left 1.2 $right 4.5
tie n [expr {$left + 0.3}] [expr {$right - 0.3}] 4.2

# Join the source columns to the rail
for {set i 0} {$i <= $fingers} {incr i 2} {
    set x [column_x $i]
    rect metal1 [expr {$x - 0.13}] 4.4 [expr {$x + 0.13}] [expr {$column_bottom + 0.3}]
}

# Strap the drain columns on metal2, out to the VDDM column
set straps {6.6 9.0 11.4 13.8}
for {set i 1} {$i < $fingers} {incr i 2} {
    set x [column_x $i]
    foreach y $straps {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.5}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.45}] [expr {$x + 0.1}] [expr {$y + 0.45}]
    }
}
foreach y $straps {
    rect metal2 [expr {[column_x 1] - 0.2}] [expr {$y - 0.55}] [expr {$vddm_x + 2.8}] [expr {$y + 0.55}]
}

# Raise VDDM to the top metals in the right column
rect metal2 $vddm_x 6.0 [expr {$vddm_x + 3.0}] 27.0
foreach n {2 3 4} {
    cuts $n [expr {$vddm_x + 0.2}] 6.2 [expr {$vddm_x + 2.8}] 26.8
}
rect metal5 $vddm_x 4.4 [expr {$vddm_x + 3.0}] 29.6
cuts 5 [expr {$vddm_x + 0.3}] [expr {$mim_y + 1.4}] [expr {$vddm_x + 2.7}] [expr {$size - 1.4}]

# Raise VDD to its patch on the bottom edge
rect metal5 $left 0.4 [expr {$vss_x - 1.7}] $vdd_top
for {set x [expr {$left + 0.4}]} {$x < $vss_x - 2.2} {set x [expr {$x + 0.8}]} {
    stack $x 1.7
    stack $x 2.6
    foreach y {1.7 2.6} {
        via 4 $x $y
        pad metal4 $x $y
    }
}
rect metal6 $left 0.2 [expr {$vss_x - 1.7}] [expr {$mim_y - 0.9}]
cuts 5 [expr {$left + 0.35}] 0.55 [expr {$vss_x - 2.05}] [expr {$mim_y - 1.25}]

# Place the kit inverter above the PMOS gate strap
getcell sg13g2_inv_4 child 0 0 parent $inv_x $inv_y
identify x1

# Drive the PMOS gates from the inverter output
set y_out_x [expr {$inv_x + 2.39}]
set y_out_y [expr {$inv_y + 1.7}]
# The via sits above the generator's strap, which is too close to the columns for its pad.
set gate_via [expr {$gate_y + 0.45}]
via 1 $y_out_x $y_out_y
wire metal2 $y_out_x $y_out_y $y_out_x $gate_via
via 1 $y_out_x $gate_via
rect metal1 [expr {$y_out_x - 0.15}] [expr {$gate_y - 0.08}] [expr {$y_out_x + 0.15}] $gate_via

# Bring en from the inverter input down the left edge to the bottom edge
set a_x [expr {$inv_x + 1.24}]
set a_y [expr {$inv_y + 1.71}]
set en_x 0.6
via 1 $a_x $a_y
wire metal2 $a_x $a_y $en_x $a_y
wire metal2 $en_x $a_y $en_x 0.15
rect metal2 [expr {$en_x - 0.2}] 0 [expr {$en_x + 0.2}] 0.6

# Tie the inverter rails to VDD and VSS
# VDD comes down on metal3 along the left edge, clear of the drain straps on metal2.
set vdd_x 1.4
via 1 [expr {$inv_x + 0.4}] [expr {$inv_y + 3.78}]
via 2 [expr {$inv_x + 0.4}] [expr {$inv_y + 3.78}]
pad metal2 [expr {$inv_x + 0.4}] [expr {$inv_y + 3.78}]
wire metal3 [expr {$inv_x + 0.4}] [expr {$inv_y + 3.78}] $vdd_x [expr {$inv_y + 3.78}]
wire metal3 $vdd_x [expr {$inv_y + 3.78}] $vdd_x 2.6
rect metal1 [expr {$vdd_x - 0.15}] 1.2 $left 4.5
stack $vdd_x 2.6
pad metal4 $vdd_x 2.6

# Place the discharge NMOS with a substrate tie
place MN1 sg13_lv_nmos $n_x $n_y w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
set n_drain [expr {$n_x - 0.065 - 0.19}]
set n_source [expr {$n_x + 0.065 + 0.19}]
set n_gate_y [expr {$n_y - 0.625}]
tie p [expr {$n_x - 1.2}] [expr {$n_x + 1.2}] [expr {$n_y + 1.3}]
rect metal1 [expr {$n_source - 0.13}] [expr {$n_y - 0.3}] [expr {$n_source + 0.13}] [expr {$n_y + 1.3}]
rect metal1 [expr {$n_x - 1.2}] [expr {$n_y + 1.0}] [expr {$n_x + 1.2}] [expr {$n_y + 1.6}]

# Join the NMOS drain to VDDM and its gate to the inverter output
via 1 $n_drain $n_y
wire metal2 $n_drain $n_y [expr {$vddm_x + 1.0}] $n_y
# The gate strap leaves downward first, since the drain column ends just above the contact.
set n_strap [expr {$n_gate_y - 0.52}]
rect metal1 [expr {$n_x - 0.13}] [expr {$n_strap - 0.15}] [expr {$n_x + 0.13}] [expr {$n_gate_y + 0.08}]
rect metal1 [expr {$n_x - 0.75}] [expr {$n_strap - 0.15}] [expr {$n_x + 0.13}] [expr {$n_strap + 0.15}]
via 1 [expr {$n_x - 0.6}] $n_strap
wire metal2 $y_out_x $gate_via [expr {$n_x - 0.6}] $gate_via
wire metal2 [expr {$n_x - 0.6}] $gate_via [expr {$n_x - 0.6}] $n_strap

# Carry VSS on metal4 from the inverter rail and the NMOS tie to the bottom plate
set vss_line 24.6
stack [expr {$inv_x + 1.0}] $inv_y
wire metal4 [expr {$inv_x + 1.0}] $inv_y $vss_line $inv_y 0.6
stack [expr {$n_x + 0.8}] [expr {$n_y + 1.3}]
wire metal4 [expr {$n_x + 0.8}] [expr {$n_y + 1.3}] $vss_line [expr {$n_y + 1.3}] 0.6
wire metal4 $vss_line [expr {$n_y + 1.3}] $vss_line 1.0 1.2
cuts 4 [expr {$vss_line - 0.5}] 0.6 [expr {$vss_line + 0.5}] 3.0
rect metal5 $vss_x 0 [expr {$vddm_x - 0.6}] $mim_y
rect metal6 $vss_x 0.2 [expr {$vddm_x - 0.6}] [expr {$mim_y - 0.9}]
cuts 5 [expr {$vss_x + 0.35}] 0.55 [expr {$vddm_x - 0.95}] [expr {$mim_y - 1.25}]

# Place the MIM over the devices with VDDM on its top plate
box values 0 $mim_y 0 $mim_y
magic::gencell sg13g2::cap_cmim C1 w 25 l 25
rect metal6 20.0 [expr {$mim_y + 0.8}] $size [expr {$size - 0.8}]

# Label the ports on the edges that face the core
pin en metal2 $en_x 0.3 1 signal
pin VDD metal6 [expr {$left + 1.0}] 0.35 2 power
pin VDDM metal6 [expr {$size - 0.1}] 15.0 3 power
pin VSS metal6 [expr {$vss_x + 1.0}] 0.3 4 ground

# Write the views
select top cell
drc catchup
puts "hdr: Magic DRC count [drc listall count total]"
puts "hdr: bounding box [box values]"
writeall force
gds write hdr.gds
puts "hdr: wrote $out/hdr.gds"
quit -noprompt
