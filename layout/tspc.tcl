# Prescaler and clock-input copy layout

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
cd $out
file delete {*}[glob -nocomplain $out/tspc_*.mag]
source $root/layout/paint.tcl

# Read the kit inverters
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Rows and tracks (um)
# The clock spine runs down x = 0, VSS along the top edge and VDD along the
# bottom. NMOS sit under VSS, PMOS above VDD, and gate contacts in the gap.
set height 8.0
set right 4.0
set y_vss -0.22
set y_vdd [expr {-$height + 0.22}]
set y_n -1.6
set y_p -5.7
array set track {
    n1 -1.0  n2 -1.6  n3 -2.2
    g1 -2.85 g2 -3.45 g3 -4.05 g4 -4.65
    p1 -5.3  p2 -5.7  p3 -6.2
    pad -7.2
}
# The well's top edge meets the bottom edge of the upside-down kit inverters' wells.
set well_top -4.39
set pitch 1.06

# Metal4 lines across the prescaler
array set line {
    y_r1 -0.55  z_r1 -1.15  h1_n -2.2  h0_n -2.75  a_r1 -3.3  b_r1 -3.9
    s0_i -4.4   s1_n -4.95  s0_n -5.5  x_r1 -6.6   clk_n -7.15
}

# Device sizes (w, um), all at l = 0.13
array set size {
    mp1 1.4 mp2 1.4 mp3 0.6 mp4 1.6 mpq 1.2
    mn1 0.7 mn2 1.6 mn3 1.6 mn4 1.6 mn5 1.6 mnq 0.8
}

# Place one NMOS or PMOS of a column
proc device {name kind x} {
    set w $::size($kind)
    if {[string match mp* $kind]} {
        transistor $name sg13_lv_pmos $w 0.13 $x $::y_p
    } else {
        transistor $name sg13_lv_nmos $w 0.13 $x $::y_n
    }
}

# Run a shared gate from the NMOS down to the PMOS
proc gate {x kind_n kind_p} {
    set top [expr {$::y_n - $::size($kind_n) / 2.0 - 0.18}]
    set bottom [expr {$::y_p + $::size($kind_p) / 2.0 + 0.18}]
    rect poly [expr {$x - 0.065}] $bottom [expr {$x + 0.065}] $top
}

# Contact a gate on a gap track
proc gate_contact {x y kind_n} {
    set top [expr {$::y_n - $::size($kind_n) / 2.0 - 0.18}]
    rect poly [expr {$x - 0.065}] [expr {$y - 0.15}] [expr {$x + 0.065}] $top
    polycontact $x $y
}

# Tie a contact column to a rail
proc to_vss {x kind} {
    set edge [expr {$::y_n + $::size($kind) / 2.0 - 0.1}]
    rect metal1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $::y_vss
}
proc to_vdd {x kind} {
    set edge [expr {$::y_p - $::size($kind) / 2.0 + 0.1}]
    rect metal1 [expr {$x - 0.13}] $::y_vdd [expr {$x + 0.13}] $edge
}

# Land a metal3 hop on metal1, with metal2 and metal3 pads for their minimum area
proc land {x y} {
    via 1 $x $y
    via 2 $x $y
    pad metal2 $x $y
}

# Land a metal3 hop with its metal2 pad stretched downward, clear of pads beside it
proc land_low {x y} {
    via 1 $x $y
    via 2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Draw a metal3 hop, with a via onto metal2 at the far end
proc hop {x y1 y2} {
    wire metal3 $x $y1 $x $y2
    via 2 $x $y2
}

# Draw a metal3 hop up to a metal4 line
proc rise {x y1 y2} {
    wire metal3 $x $y1 $x $y2
    via 3 $x $y2
}

# Draw a metal4 line
proc line {name x1 x2} {
    set y $::line($name)
    wire metal4 $x1 $y $x2 $y 0.26
}

# Draw a metal2 track segment
proc track {name x1 x2} {
    wire metal2 $x1 $::track($name) $x2 $::track($name)
}

# --- Front: the clocked columns of both ring flip-flops and the clock inverter ---
# Both cells draw it alike, so that every tap sees the same load. Columns from
# the spine outward: ring1 c3, ring1 c1, ring0 c3, ring0 c1.
set front [list [expr {-1.05}] [expr {-1.05 - $pitch}] [expr {-1.05 - 2 * $pitch}] [expr {-1.05 - 3 * $pitch}]]
set inverter_x 0.05

proc draw_front {prefix} {
    global front track y_vss y_vdd inverter_x
    foreach x $front kinds {{mp3 mn4} {mp2 mn3} {mp3 mn4} {mp2 mn3}} index {0 1 2 3} {
        lassign $kinds kind_p kind_n
        device ${prefix}p$index $kind_p $x
        device ${prefix}n$index $kind_n $x
        gate $x $kind_n $kind_p
        polycontact $x $track(g4)
    }

    # Join the clocked gates to the spine
    rect metal1 [expr {[lindex $front end] - 0.13}] [expr {$track(g4) - 0.13}] 0 [expr {$track(g4) + 0.13}]
    via 1 0 $track(g4)

    # Clock inverter, upside down under the VSS rail, input under the spine
    getcell sg13g2_inv_2 v child 0 0 parent $inverter_x $y_vss
    identify ${prefix}clk_inv
    set y_a [expr {$y_vss - 1.685}]
    rect metal1 -0.15 [expr {$y_a - 0.15}] [expr {$inverter_x + 0.4}] [expr {$y_a + 0.15}]
    via 1 0 $y_a
    set x_vdd [expr {$inverter_x + 1.44}]
    rect metal1 [expr {$x_vdd - 0.13}] $y_vdd [expr {$x_vdd + 0.13}] [expr {$y_vss - 3.9}]

    # Inverter output down to its metal4 line
    set x_out [expr {$inverter_x + 1.25}]
    land $x_out $y_a
    rise $x_out $y_a $::line(clk_n)

    # Clock spine
    rect metal2 -0.15 -$::height 0.15 0
}

# --- Flip-flop: six columns leftward from c3 at x ---
# Order from the right: c3 and c1 (clocked), c2 (a), c0 (d), c4 (b), c5 (qn).
# mode "drawn" draws the clocked columns with a clock on metal4, "front" routes
# to the front's columns, and "ghost" stops every route at the place where the
# clocked columns would stand, for metal4 lines from the front.
proc flop {prefix x mode} {
    global pitch track
    set c3 $x
    set c1 [expr {$x - $pitch}]
    set c2 [expr {$x - 2 * $pitch}]
    set c0 [expr {$x - 3 * $pitch}]
    set c4 [expr {$x - 4 * $pitch}]
    set c5 [expr {$x - 5 * $pitch}]

    # Unclocked columns
    device ${prefix}mp1 mp1 $c0
    device ${prefix}mn1 mn1 $c0
    gate $c0 mn1 mp1
    device ${prefix}mn2 mn2 $c2
    gate_contact $c2 $track(g1) mn2
    device ${prefix}mp4 mp4 $c4
    device ${prefix}mn5 mn5 $c4
    gate $c4 mn5 mp4
    device ${prefix}mpq mpq $c5
    device ${prefix}mnq mnq $c5
    gate $c5 mnq mpq

    # Clocked columns
    if {$mode eq "drawn"} {
        foreach cx [list $c1 $c3] kinds {{mp2 mn3} {mp3 mn4}} {
            lassign $kinds kind_p kind_n
            device ${prefix}$kind_p $kind_p $cx
            device ${prefix}$kind_n $kind_n $cx
            gate $cx $kind_n $kind_p
            polycontact $cx $track(g4)
            via 1 $cx $track(g4)
        }
        set x_clk [expr {$c3 + 0.55}]
        track g4 $c1 $x_clk
        via 2 $x_clk $track(g4)
        pad metal2 $x_clk $track(g4)
        rise $x_clk $track(g4) $::line(clk_n)
    }
    if {$mode ne "ghost"} {
        to_vss [expr {$c1 + 0.255}] mn3
        to_vdd [expr {$c3 + 0.255}] mp3
    }

    # Rails
    to_vdd [expr {$c0 - 0.255}] mp1
    to_vss [expr {$c0 - 0.255}] mn1
    to_vdd [expr {$c4 - 0.255}] mp4
    to_vss [expr {$c4 + 0.255}] mn5
    to_vdd [expr {$c5 - 0.255}] mpq
    to_vss [expr {$c5 - 0.255}] mnq

    # x: MP1 to MP2
    via 1 [expr {$c0 + 0.255}] $track(p1)
    via 1 [expr {$c1 - 0.255}] $track(p1)
    track p1 [expr {$c0 + 0.255}] [expr {$c1 - 0.255}]

    # y: MN2 to MN3
    rect metal1 [expr {$c2 + 0.255}] [expr {$track(n2) - 0.13}] [expr {$c1 - 0.255}] [expr {$track(n2) + 0.13}]

    # a: MP2 and MN1 to the gate of MN2
    set xa [expr {$c1 + 0.255}]
    land_low $xa $track(p3)
    hop $xa $track(p3) $track(g1)
    via 1 $c2 $track(g1)
    track g1 [expr {$c0 + 0.255}] $xa
    set xa0 [expr {$c0 + 0.255}]
    via 2 $xa0 $track(g1)
    hop $xa0 $track(g1) $track(n2)
    via 1 $xa0 $track(n2)
    pad metal2 $xa0 $track(n2)

    # b: MP3 and MN2 to the gates of MP4 and MN5
    set xb [expr {$c3 - 0.255}]
    land $xb $track(p2)
    hop $xb $track(p2) $track(g2)
    polycontact $c4 $track(g2)
    via 1 $c4 $track(g2)
    track g2 $c4 $xb
    set xb2 [expr {$c2 - 0.255}]
    via 2 $xb2 $track(g2)
    hop $xb2 $track(g2) $track(n1)
    via 1 $xb2 $track(n1)
    pad metal2 $xb2 $track(n1)

    # z: MN4 to MN5
    via 1 [expr {$c3 - 0.255}] $track(n3)
    via 1 [expr {$c4 - 0.255}] $track(n3)
    track n3 [expr {$c4 - 0.255}] [expr {$c3 - 0.255}]

    # qn: MN4 and MP4 to the output inverter
    set xq [expr {$c3 + 0.255}]
    land $xq $track(n2)
    hop $xq $track(n2) $track(g3)
    polycontact $c5 $track(g3)
    via 1 $c5 $track(g3)
    track g3 $c5 $xq
    set xq4 [expr {$c4 + 0.255}]
    via 2 $xq4 $track(g3)
    hop $xq4 $track(g3) $track(p2)
    via 1 $xq4 $track(p2)
    pad metal2 $xq4 $track(p2)

    # q: output inverter drains
    set xo [expr {$c5 + 0.255}]
    land $xo $track(p2)
    hop $xo $track(p2) $track(n2)
    via 1 $xo $track(n2)
    pad metal2 $xo $track(n2)

    # d: gate contact, raised to metal3
    polycontact $c0 $track(g4)
    land $c0 $track(g4)

    return [dict create d $c0 q $xo qn $xq4]
}

# Rails with their ties, skipping the kit cells' own ties
proc rails {left skip} {
    global right y_vss y_vdd height well_top
    rect metal1 $left [expr {$y_vss - 0.22}] $right [expr {$y_vss + 0.22}]
    rect metal1 $left [expr {$y_vdd - 0.22}] $right [expr {$y_vdd + 0.22}]
    set start [expr {$left + 0.3}]
    foreach {x1 x2} [concat $skip [list [expr {$right - 0.3}] {}]] {
        if {$x1 - $start > 1.0} {
            rect psd $start [expr {$y_vss - 0.15}] $x1 [expr {$y_vss + 0.15}]
            rect psc [expr {$start + 0.1}] [expr {$y_vss - 0.08}] [expr {$x1 - 0.1}] [expr {$y_vss + 0.08}]
        }
        set start $x2
    }
    rect nsd [expr {$left + 0.3}] [expr {$y_vdd - 0.15}] [expr {$right - 0.3}] [expr {$y_vdd + 0.15}]
    rect nsc [expr {$left + 0.4}] [expr {$y_vdd - 0.08}] [expr {$right - 0.4}] [expr {$y_vdd + 0.08}]
    rect nwell $left [expr {-$height - 0.17}] $right $well_top
}

# Label the supply and clock ports
proc supply_ports {index} {
    global y_vss y_vdd
    pin clk metal2 0 -0.15 1 signal
    pin VDD metal1 [expr {$::right - 0.15}] $y_vdd $index power
    pin VSS metal1 [expr {$::right - 0.15}] $y_vss [expr {$index + 1}] ground
}

# Write one cell
proc finish {name} {
    select top cell
    drc catchup
    puts "$name: Magic DRC count [drc listall count total]"
    foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 3]" }
    gds write $name.gds
    puts "$name: wrote $::out/$name.gds"
}

# === tspc_clkin: the front alone, every channel tied off ===
load tspc_clkin -force
draw_front copy_
lassign $front f1 f2 f3 f4

# ring1 c3: MP3_1 to VDD, MN4_1 to VDD through metal4
to_vdd [expr {$f1 - 0.255}] mp3
to_vdd [expr {$f1 + 0.255}] mp3
# ring1 c1: MP2_1 to VSS through metal4, MN3_1 to VSS
to_vss [expr {$f2 - 0.255}] mn3
to_vss [expr {$f2 + 0.255}] mn3
# ring0 c3: MP3_0 from VDD to b, MN4_0 to VDD
to_vdd [expr {$f3 + 0.255}] mp3
# ring0 c1: MP2_0 to VSS, MN3_0 from y to VSS
to_vss [expr {$f4 + 0.255}] mn3

# Tie NMOS channels to VDD on one metal4 line
set y_tie_vdd $line(b_r1)
foreach x [list $f1 $f3] {
    via 1 [expr {$x - 0.255}] $track(n2)
    via 1 [expr {$x + 0.255}] $track(n2)
    track n2 [expr {$x - 0.255}] [expr {$x + 0.255}]
    via 2 $x $track(n2)
    rise $x $track(n2) $y_tie_vdd
}

# Tie PMOS channels to VSS on another
set y_tie_vss $line(s1_n)
foreach x [list $f2 $f4] {
    via 1 [expr {$x - 0.255}] $track(p3)
    via 1 [expr {$x + 0.255}] $track(p3)
    track p3 [expr {$x - 0.255}] [expr {$x + 0.255}]
    via 2 $x $track(p3)
    rise $x $track(p3) $y_tie_vss
}

# Precharge copy MN2_0, held on, right of the inverter
set x_mn2 3.0
device copy_mn2 mn2 $x_mn2
gate_contact $x_mn2 $track(g2) mn2
via 1 $x_mn2 $track(g2)
set x_up 3.6
wire metal2 $x_mn2 $track(g2) $x_up $track(g2)
via 2 $x_up $track(g2)
wire metal3 $x_up $track(g2) $x_up $y_vdd
via 3 $x_up $y_tie_vdd
land $x_up $y_vdd
wire metal4 [expr {$f3 - 0.13}] $y_tie_vdd $x_up $y_tie_vdd 0.26

set x_down 2.0
rise $x_down $y_vss $y_tie_vss
land $x_down $y_vss
wire metal4 [expr {$f4 - 0.13}] $y_tie_vss $x_down $y_tie_vss 0.26

# b: MP3_0 to MN2_0
set xb [expr {$f3 - 0.255}]
land $xb $track(p2)
rise $xb $track(p2) $line(x_r1)
set xb2 [expr {$x_mn2 - 0.255}]
land $xb2 $track(n1)
rise $xb2 $track(n1) $line(x_r1)
wire metal4 $xb $line(x_r1) $xb2 $line(x_r1) 0.26

# y: MN3_0 to MN2_0
set xy [expr {$f4 - 0.255}]
land $xy $track(n2)
rise $xy $track(n2) $line(y_r1)
set xy2 [expr {$x_mn2 + 0.255}]
land $xy2 $track(n3)
rise $xy2 $track(n3) $line(y_r1)
wire metal4 $xy $line(y_r1) $xy2 $line(y_r1) 0.26

# Clock inverter output, left open
wire metal4 [expr {$inverter_x + 0.65}] $line(clk_n) [expr {$inverter_x + 1.25}] $line(clk_n) 0.26

set left -5.0
rails $left [list [expr {$inverter_x - 0.4}] [expr {$inverter_x + 2.3}]]
supply_ports 2
finish tspc_clkin

# === tspc_div4: the front, both ring flip-flops, both retiming flip-flops ===
load tspc_div4 -force
draw_front div_

# Ring flip-flops: ring0 on the front, ring1 routed to the front on metal4
set ring0 [flop ring0_ $f3 front]
set x_ghost [expr {$f4 - 5 * $pitch}]
set ring1 [flop ring1_ $x_ghost ghost]
set x_half1 [expr {$x_ghost - 6 * $pitch}]
set half1 [flop half1_ $x_half1 drawn]
set x_half0 [expr {$x_half1 - 6 * $pitch}]
set half0 [flop half0_ $x_half0 drawn]

# ring1 c3 and c1 on the front: rails
to_vdd [expr {$f1 + 0.255}] mp3
to_vss [expr {$f2 + 0.255}] mn3

# ring1 y, clear of the ring0 qn landing beside it
set xg1 [expr {$x_ghost - $pitch}]
land [expr {$f2 - 0.255}] $track(n1)
rise [expr {$f2 - 0.255}] $track(n1) $line(y_r1)
land [expr {$xg1 - 0.255}] $track(n2)
rise [expr {$xg1 - 0.255}] $track(n2) $line(y_r1)
line y_r1 [expr {$xg1 - 0.255}] [expr {$f2 - 0.255}]

# ring1 z
land [expr {$f1 - 0.255}] $track(n3)
via 2 [expr {$x_ghost - 0.255}] $track(n3)
foreach x [list [expr {$f1 - 0.255}] [expr {$x_ghost - 0.255}]] {
    rise $x $track(n3) $line(z_r1)
}
line z_r1 [expr {$x_ghost - 0.255}] [expr {$f1 - 0.255}]

# ring1 b
set x [expr {$f1 - 0.255}]
land $x $track(p2)
rise $x $track(p2) $line(b_r1)
via 3 [expr {$x_ghost - 0.255}] $line(b_r1)
line b_r1 [expr {$x_ghost - 0.255}] $x

# ring1 a
set x [expr {$f2 + 0.255}]
land_low $x $track(p3)
rise $x $track(p3) $line(a_r1)
via 3 [expr {$xg1 + 0.255}] $line(a_r1)
line a_r1 [expr {$xg1 + 0.255}] $x

# ring1 x
set x [expr {$f2 - 0.255}]
via 1 $x $track(p1)
via 2 $x $track(p1)
pad metal2 $x $track(p1)
rise $x $track(p1) $line(x_r1)
via 2 [expr {$xg1 - 0.255}] $track(p1)
rise [expr {$xg1 - 0.255}] $track(p1) $line(x_r1)
line x_r1 [expr {$xg1 - 0.255}] $x

# s1_n: ring1 qn to the d of ring0 and half1
set x [expr {$f1 + 0.255}]
land $x $track(n2)
rise $x $track(n2) $line(s1_n)
rise [expr {$x_ghost + 0.255}] $track(g3) $line(s1_n)
foreach flop [list $ring0 $half1] {
    rise [dict get $flop d] $track(g4) $line(s1_n)
}
line s1_n [dict get $half1 d] $x

# s0_i: ring0 q to the d of ring1
via 3 [dict get $ring0 q] $line(s0_i)
rise [dict get $ring1 d] $track(g4) $line(s0_i)
line s0_i [dict get $ring1 d] [dict get $ring0 q]

# Kit output inverters, upside down under the VSS rail
set x_out2 [expr {$x_half0 - 5 * $pitch - 0.405 - 0.31 - 0.24 - 1.44 - 0.05}]
set x_out1 [expr {$x_out2 - 1.44}]
set x_out0 [expr {$x_out1 - 1.44}]
set y_a [expr {$y_vss - 1.685}]
set y_y [expr {$y_vss - 2.6}]
foreach {name x0} [list out0 $x_out0 out1 $x_out1 out2 $x_out2] {
    getcell sg13g2_inv_1 v child 0 0 parent $x0 $y_vss
    identify $name
    set x_vdd [expr {$x0 + 0.46}]
    rect metal1 [expr {$x_vdd - 0.13}] $y_vdd [expr {$x_vdd + 0.13}] [expr {$y_vss - 3.9}]
    land [expr {$x0 + 0.4}] $y_a
    land [expr {$x0 + 1.0}] $y_y
}

# s0_n: ring0 qn to half0 d and the s0 inverter
via 3 [dict get $ring0 qn] $line(s0_n)
rise [dict get $half0 d] $track(g4) $line(s0_n)
rise [expr {$x_out0 + 0.4}] $y_a $line(s0_n)
line s0_n [expr {$x_out0 + 0.4}] [dict get $ring0 qn]

# h0_n and h1_n: retiming outputs to their inverters
via 3 [dict get $half0 q] $line(h0_n)
rise [expr {$x_out1 + 0.4}] $y_a $line(h0_n)
line h0_n [expr {$x_out1 + 0.4}] [dict get $half0 q]
via 3 [dict get $half1 q] $line(h1_n)
rise [expr {$x_out2 + 0.4}] $y_a $line(h1_n)
line h1_n [expr {$x_out2 + 0.4}] [dict get $half1 q]

# Clock to the retiming pair
line clk_n [expr {$x_half0 + 0.55}] [expr {$inverter_x + 1.25}]

# Outputs down to their pads above the VDD rail
set pads {}
foreach {net x to} [list s0 [expr {$x_out0 + 1.0}] [expr {$x_out0 - 0.5}] \
                        s1 [dict get $ring1 q] [expr {[dict get $ring1 q] + 0.7}] \
                        h0 [expr {$x_out1 + 1.0}] [expr {$x_out1 + 0.3}] \
                        h1 [expr {$x_out2 + 1.0}] [expr {$x_out2 + 1.9}]] {
    set from [expr {$net eq "s1" ? $track(p2) : $y_y}]
    hop $x $from $track(pad)
    track pad $x $to
    pad metal2 $to $track(pad)
    lappend pads $net $to
}

set left [expr {$x_out0 - 1.0}]
set skip {}
foreach x0 [list $x_out0 $x_out1 $x_out2] { lappend skip [expr {$x0 - 0.4}] [expr {$x0 + 1.84}] }
lappend skip [expr {$inverter_x - 0.4}] [expr {$inverter_x + 2.3}]
rails $left $skip
set index 2
foreach {net x} $pads {
    pin $net metal2 $x $track(pad) $index signal
    incr index
}
supply_ports $index
finish tspc_div4
puts "tspc_div4: x from [format %.2f $left] to $right"
quit -noprompt
