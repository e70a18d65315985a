# frecon_analog layout

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
cd $out
source $root/layout/paint.tcl

# Start from empty cells, since load reads any old view from the folder
foreach cell {frecon_rank frecon_side frecon_side_top frecon_analog} {
    file delete $out/$cell.mag
}

# Side plan (um), in the frame of the core's bottom side, outward is -y
set core_edge 47.07
set tap_pitch 13.0
set tap_x 2.345        ;# tap pin from its site centre
set copy_y -48.3       ;# clock input of the copies, just off the core edge
set copy_height 8.0
set vddp_y -57.4       ;# prescaler supply ring, between the copies and the rank
set rank_gap 2.3       ;# copy row to capture rank
set rank_y [expr {$copy_y - $copy_height - $rank_gap}]
set flop 12.96         ;# kit flop width, so the rank abuts
set track_first 19.0   ;# first word track from the core edge
set track_pitch 0.6
set edge 90.0          ;# half size of the part
set bottom_row -80.5   ;# rail of the mode and root buffers

# Read the kit cells and the drawn children
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
gds read $out/con_core.gds
gds read $out/tspc_clkin.gds
gds read $out/tspc_div4.gds
gds read $out/frecon_grid.gds
gds read $out/psw.gds

# Place a cell by its origin
proc place {cell name orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
    select clear
}


# Drop a via onto a kit pin, whose metal1 encloses the cut
proc kit_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad metal2 $x $y
}

# Join metal2 to metal3 with pads for their minimum area
proc up {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad metal2 $x $y
    pad metal3 $x $y
}
proc qup {q x y} { up {*}[turn $q $x $y] }

# Stack a rail up to the grid's TopMetal1 spoke above it, or on to a TopMetal2 ring
proc supply_stack {x y {top metal6} {from metal1}} {
    if {$from eq "metal1"} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    foreach n {2 3 4} metal {metal2 metal3 metal4} {
        pad $metal $x $y
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    if {$top eq "metal7"} {
        rect metal6 [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
        rect via6 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
        rect metal7 [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    }
}

# Tap pin of site i on the bottom side
proc tap {i} { expr {($i - 1) * $::tap_pitch + $::tap_x} }

# Capture rank: four flops, the leaf buffer and the reset tie, one cell for every leaf
# so that the five leaves carry the same clock wire. The flops are flipped to put
# their VSS rail next to the copies above. Origin at the first flop's VSS rail.
set leaf_x [expr {4 * $flop}]
set tie_x [expr {$leaf_x + 2.4}]
load frecon_rank -silent
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$k * $flop}]
    place sg13g2_dfrbpq_1 xff$k v $x 0
    kit_via [expr {$x + 0.4275}] -1.48
    kit_via [expr {$x + 6.72}] -1.68
    up [expr {$x + 6.72}] -1.68
    kit_via [expr {$x + 2.45}] -1.74
    wire metal2 [expr {$x + 2.45}] -1.74 [expr {$x + 2.45}] -3.0 0.4
    up [expr {$x + 2.45}] -3.0
    kit_via [expr {$x + 12.5}] -2.6
}
place sg13g2_buf_2 xleaf v $leaf_x 0
place sg13g2_tiehi xtie v $tie_x 0

# Wire the leaf to the flop clocks and the tie to the resets
kit_via [expr {$leaf_x + 1.105}] -1.68
up [expr {$leaf_x + 1.105}] -1.68
wire metal3 6.72 -1.68 [expr {$leaf_x + 1.105}] -1.68
box values 20.0 -1.68 20.0 -1.68
label clk_leaf c metal3
kit_via [expr {$leaf_x + 1.9475}] -1.68
kit_via [expr {$tie_x + 1.4425}] -2.54
wire metal2 [expr {$tie_x + 1.4425}] -2.54 [expr {$tie_x + 1.4425}] -3.0 0.4
up [expr {$tie_x + 1.4425}] -3.0
wire metal3 2.45 -3.0 [expr {$tie_x + 1.4425}] -3.0
save frecon_rank

# Points of the rank in the side frame
set rank_x [expr {[tap 0] - 0.4275}]
proc rank_point {what k {shift 0}} {
    set x [expr {$::rank_x + $shift + $k * $::flop}]
    switch $what {
        d { list [expr {$x + 0.4275}] [expr {$::rank_y - 1.48}] }
        q { list [expr {$x + 12.5}] [expr {$::rank_y - 2.6}] }
        leaf { list [expr {$::rank_x + $shift + $::leaf_x + 1.9475}] [expr {$::rank_y - 1.68}] }
        reset { list [expr {$x + 2.45}] [expr {$::rank_y - 3.0}] }
    }
}

# Side: three tap wires to their flops, the fourth flop a clock load
# On the top side the prescaler's rank sits to the left, one rank length away.
set prescaler_shift [expr {-($tie_x + 1.92)}]
set q_x [expr {$rank_x + $prescaler_shift - 1.92}]
foreach side {frecon_side frecon_side_top} {
    load $side -silent
    place frecon_rank xrank 0 $rank_x $rank_y
    for {set i 0} {$i < 3} {incr i} {
        lassign [rank_point d $i] x y
        wire metal2 [tap $i] [expr {-$core_edge + 0.45}] [tap $i] $y
        wire metal2 [tap $i] $y $x $y
    }
    lassign [rank_point d 3] x y
    lassign [rank_point reset 3] xr yr
    wire metal2 $x $y $x $yr 0.4
    wire metal3 $x $yr $xr $yr
    up $x $yr
    # Tie the rails to the grid's spokes
    foreach x {-4.5 21.5} {
        supply_stack $x $rank_y
    }
    supply_stack 34.5 [expr {$rank_y - 3.78}]

    # Clock-input copies, the prescaler in the first site of the top side
    set first 0
    if {$side eq "frecon_side_top"} {
        place tspc_div4 xdiv 0 [tap 0] $copy_y
        set first 1
    }
    for {set i $first} {$i < 3} {incr i} {
        place tspc_clkin xcopy$i 0 [tap $i] $copy_y
    }

    # Join the copy rails, tie VSS to the spokes and drop VDDP to its ring
    set left [expr {$first ? [tap 0] - 34.5 : [tap 0] - 5.0}]
    set vss_y [expr {$copy_y - 0.22}]
    set vddp_rail [expr {$copy_y - $copy_height + 0.22}]
    wire metal1 $left $vss_y 22.0 $vss_y 0.44
    wire metal1 $left $vddp_rail [expr {[tap 2] + 4.0}] $vddp_rail 0.44
    foreach x {-4.5 21.5} {
        supply_stack $x $vss_y
    }
    foreach x {-4.5 8.85} {
        wire metal1 $x $vddp_rail $x $vddp_y 0.44
        via 1 $x $vddp_y
        up $x $vddp_y
        if {$side eq "frecon_side_top"} {
            rect via3 [expr {$x - 0.1}] [expr {$vddp_y - 0.1}] [expr {$x + 0.1}] [expr {$vddp_y + 0.1}]
            pad metal4 $x $vddp_y
        }
    }

    # Prescaler outputs to their flops and q buffer
    # Each link drops on metal2, crosses on metal3 at its own height in the gap above
    # the rank, and drops again onto the flop's D pin.
    if {$side eq "frecon_side_top"} {
        place frecon_rank xrank_prescaler 0 [expr {$rank_x + $prescaler_shift}] $rank_y
        place sg13g2_buf_1 xq v $q_x $rank_y
        kit_via [expr {$q_x + 1.45}] [expr {$rank_y - 2.6}]
        kit_via [expr {$q_x + 0.4825}] [expr {$rank_y - 2.095}]
        set pad_y [expr {$copy_y - 7.2}]
        # Under the right side's word tracks the links stay on metal2
        set link_limit [expr {-$core_edge - $track_first + 0.6}]
        foreach {net offset targets height} [list s0 -33.375 {3} -56.8 s1 -13.875 {2 xq} -57.6 \
                                                h0 -31.135 {1} -58.4 h1 -28.095 {0} -59.2] {
            set x0 [expr {[tap 0] + $offset}]
            set ends [list $x0]
            wire metal2 $x0 $pad_y $x0 $height
            up $x0 $height
            foreach target $targets {
                if {$target eq "xq"} {
                    lassign [list [expr {$q_x + 0.4825}] [expr {$rank_y - 2.095}]] x y
                } else {
                    lassign [rank_point d $target $prescaler_shift] x y
                }
                wire metal2 $x $height $x $y
                if {$x < $link_limit} {
                    wire metal2 $link_limit $height $x $height
                    set x $link_limit
                }
                lappend ends $x
                up $x $height
            }
            wire metal3 [tcl::mathfunc::min {*}$ends] $height [tcl::mathfunc::max {*}$ends] $height
            box values $x0 $height $x0 $height
            label $net c metal3
        }
    }
    save $side
}

# Top cell: the core and its four sides
load frecon_analog -silent
place con_core xcore 0 0 0
place frecon_grid xgrid 0 0 0
foreach q {0 1 2 3} orient {0 270 180 90} {
    place [expr {$q == 2 ? "frecon_side_top" : "frecon_side"}] xside$q $orient 0 0
}

# Prescaler supply ring, open at the header's corner
# It runs on metal3, and on metal4 along the top side, where the prescaler's links
# take metal3 in the same gap.
set r [expr {-$vddp_y}]
wire metal3 -$r -$r $r -$r 0.4
wire metal3 $r -$r $r 50.0 0.4
wire metal3 -$r -$r -$r 8.85 0.4
rect via3 [expr {$r - 0.1}] 49.9 [expr {$r + 0.1}] 50.1
wire metal4 $r 50.0 $r $r 0.4
wire metal4 $r $r -8.85 $r 0.4
box values 0 -$r 0 -$r
label VDDP c metal3

# Word tracks, one a net, concentric with the core
proc track {k} { expr {$::core_edge + $::track_first + $k * $::track_pitch} }

# Route a word from a point of side q to its pin on the bottom edge
# Each net keeps its own track, so tracks never cross, and only metal2 drops cross them.
proc route {q x y k pin_x} {
    if {$q == 0} {
        wire metal2 $x $y $x -$::edge
        return $x
    }
    set r [track $k]
    qwire $q metal2 $x $y $x -$r
    qup $q $x -$r
    lassign [turn $q $x -$r] gx gy
    switch $q {
        1 { wire metal3 $gx $gy $r -$r }
        2 { wire metal3 $gx $gy $r $r ; wire metal3 $r $r $r -$r }
        3 { wire metal3 $gx $gy -$r -$r }
    }
    wire metal3 [expr {$q == 3 ? -$r : $r}] -$r $pin_x -$r
    up $pin_x -$r
    wire metal2 $pin_x -$r $pin_x -$::edge
    return $pin_x
}

# Assign tracks and pins
# Track 0 carries the root clock. The right side's words come next, then the top's,
# which pass the prescaler's rank on the way to the right side, then the left's.
set words {}
foreach {net q slot shift k pin_x} [list \
    c0 0 0 0 0 0  c1 0 1 0 0 0  c2 0 2 0 0 0 \
    c3 1 0 0 1 36.0  c4 1 1 0 2 38.0  c5 1 2 0 3 40.0 \
    c6 2 0 0 4 42.0  c7 2 1 0 5 44.0  c8 2 2 0 6 46.0 \
    cs0 2 3 $prescaler_shift 7 48.0  cs1 2 2 $prescaler_shift 8 50.0 \
    ch0 2 1 $prescaler_shift 9 52.0  ch1 2 0 $prescaler_shift 10 54.0 \
    c9 3 0 0 12 -36.0  c10 3 1 0 13 -38.0  c11 3 2 0 14 -40.0] {
    lappend words $net [route $q {*}[rank_point q $slot $shift] $k $pin_x]
}
lappend words q [route 2 [expr {$q_x + 1.45}] [expr {$rank_y - 2.6}] 11 56.0]

# Clock root: buffer by the clk pin, one track to the five leaves
set root_x 29.5
place sg13g2_buf_4 xroot 0 $root_x $bottom_row
set r [track 0]
kit_via [expr {$root_x + 0.875}] [expr {$bottom_row + 2.5}]
wire metal2 [expr {$root_x + 0.875}] [expr {$bottom_row + 2.5}] [expr {$root_x + 0.875}] -$r
up [expr {$root_x + 0.875}] -$r
wire metal3 -$r -$r $r -$r
wire metal3 $r -$r $r $r
wire metal3 $r $r [lindex [turn 2 [lindex [rank_point leaf 0] 0] 0] 0] $r
wire metal3 -$r -$r -$r [lindex [turn 3 [lindex [rank_point leaf 0] 0] 0] 1]
foreach {q shift} [list 0 0 1 0 2 0 3 0 2 $prescaler_shift] {
    lassign [rank_point leaf 0 $shift] x y
    qwire $q metal2 $x $y $x -$r
    qup $q $x -$r
}
kit_via [expr {$root_x + 2.925}] [expr {$bottom_row + 1.68}]
wire metal2 [expr {$root_x + 2.925}] [expr {$bottom_row + 1.68}] [expr {$root_x + 2.925}] -$edge
set clk_x [expr {$root_x + 2.925}]

# Mode buffers under the core's mode pins
# The buffer sits left of the inverter, so that neither metal4 line crosses the other.
# The lines pass the copy row on metal5, because the copy's own lines take metal4.
set mode_under -57.0
set mode_x 4.0
set mode_b_x [expr {$mode_x + 1.92}]
place sg13g2_buf_1 xmode 0 $mode_x $bottom_row
place sg13g2_inv_1 xmode_b 0 $mode_b_x $bottom_row
foreach {net x pin_x pin_y} [list mode 6.2 [expr {$mode_x + 1.45}] [expr {$bottom_row + 2.6}] \
                                   mode_b 6.8 [expr {$mode_b_x + 0.97}] [expr {$bottom_row + 2.8}]] {
    kit_via $pin_x $pin_y
    up $pin_x $pin_y
    rect via3 [expr {$pin_x - 0.1}] [expr {$pin_y - 0.1}] [expr {$pin_x + 0.1}] [expr {$pin_y + 0.1}]
    pad metal4 $pin_x $pin_y
    wire metal4 $x $mode_under $x $pin_y
    wire metal4 $x $pin_y $pin_x $pin_y
    foreach y [list -48.07 $mode_under] {
        rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    wire metal5 $x -48.07 $x $mode_under
}
set mode_in_x [expr {$mode_x + 0.4825}]
set low [expr {$bottom_row + 0.8}]
kit_via $mode_in_x [expr {$bottom_row + 2.095}]
kit_via [expr {$mode_b_x + 0.4675}] [expr {$bottom_row + 1.685}]
wire metal2 [expr {$mode_b_x + 0.4675}] [expr {$bottom_row + 1.685}] [expr {$mode_b_x + 0.4675}] $low
wire metal2 [expr {$mode_b_x + 0.4675}] $low $mode_in_x $low
wire metal2 $mode_in_x [expr {$bottom_row + 2.095}] $mode_in_x -$edge

# Tie the buffer rails to the grid's spokes
set vdd_rail [expr {$bottom_row + 3.78}]
wire metal1 -4.7 $bottom_row $mode_x $bottom_row 0.44
supply_stack -4.5 $bottom_row
wire metal1 [expr {$mode_b_x + 1.44}] $vdd_rail 8.7 $vdd_rail 0.44
supply_stack 8.5 $vdd_rail
wire metal1 21.3 $bottom_row $root_x $bottom_row 0.44
supply_stack 21.5 $bottom_row
wire metal1 [expr {$root_x + 3.84}] $vdd_rail 35.3 $vdd_rail 0.44
supply_stack 34.5 $vdd_rail

# Prescaler supply switch below the bottom side, clear of the root track above it
set psw_x -29.0
set psw_y -81.0
place psw xpsw 0 $psw_x $psw_y

# Feed VDDP up beside the bottom rank to its ring
set x [expr {$psw_x + 19.7}]
set y [expr {$psw_y + 2.5}]
wire metal2 $x $y -8.0 $y
wire metal2 -8.0 $y -8.0 $vddp_y
up -8.0 $vddp_y

# Tie the switch to VSS on the outer ring and to VDD on the left outer ring
set x [expr {$psw_x + 0.5}]
set y [expr {$psw_y + 11.95}]
wire metal2 $x $y -31.3 $y
wire metal2 -31.3 $y -31.3 -82.0
supply_stack -31.3 -82.0 metal7 metal2
set y [expr {$psw_y + 15.73}]
wire metal2 $x $y $x -63.5
supply_stack $x -63.5 metal6 metal2
rect metal6 -86.0 -64.5 [expr {$x + 0.82}] -62.5

# Enable to the switch, and on its own track up the left side to the header
set en_x -33.0
set y [expr {$psw_y + 13.485}]
wire metal2 $en_x -$edge $en_x $y
wire metal2 $en_x $y [expr {$psw_x + 0.3}] $y
set r [track 15]
set en_pad_y 50.3
up $en_x -$r
wire metal3 $en_x -$r -$r -$r
wire metal3 -$r -$r -$r $en_pad_y
wire metal3 -$r $en_pad_y -80.4 $en_pad_y
up -80.4 $en_pad_y
lappend words en $en_x

# Pins on the bottom edge
proc edge_pin {net x index} {
    rect metal2 [expr {$x - 0.15}] -$::edge [expr {$x + 0.15}] [expr {-$::edge + 1.0}]
    pin $net metal2 $x [expr {-$::edge + 0.5}] $index signal
}
set index 1
foreach {net x} [concat [list clk $clk_x mode_in $mode_in_x] $words] {
    edge_pin $net $x $index
    incr index
}

# Label the supply rings of the grid in the top cell
foreach {net layer r index use} {VDD metal6 87.8 1 power VSS metal7 83.0 2 ground VDDC metal7 89.0 3 power} {
    rect $layer -0.5 [expr {-$r - 0.5}] 0.5 [expr {-$r + 0.5}]
    pin $net $layer 0 -$r [expr {$index + 30}] $use
}

# Name the taps and the part's own nets
for {set k 0} {$k < 12} {incr k} {
    lassign [turn [expr {$k / 3}] [tap [expr {$k % 3}]] [expr {-$core_edge - 0.6}]] x y
    box values $x $y $x $y
    label t$k c metal2
}

# Write the views
select top cell
drc catchup
puts "frecon_analog: Magic DRC count [drc listall count total]"
writeall force frecon_analog
gds write frecon_analog.gds
puts "frecon_analog: wrote $out/frecon_analog.gds"
quit -noprompt
