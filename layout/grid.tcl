# frecon_grid layout

# Strap plan, um from the part's centre. Rings and straps over the core are square
# rings at the given half-width r; spokes sit at side-local x on every side.
#
# | net  | layer              | position                                  | width |
# |------|--------------------|-------------------------------------------|-------|
# | VDD  | Metal5 + TopMetal2 | ring over the core, r 45.97               | 2.0   |
# | VSS  | Metal5 + TopMetal2 | ring over the core, r 39.17               | 3.0   |
# | VDDM | Metal5 + TopMetal2 | ring over the core, r 31.1                | 3.0   |
# | VSS  | TopMetal1          | spokes at x -4.5 and 21.5, r 38.6 to 83.9 | 2.0   |
# | VSS  | TopMetal1          | bars at x 0 from the centre to r 40.5     | 3.2   |
# | VDD  | TopMetal1          | spoke at x 8.5, r 45.0 to 90.0            | 2.0   |
# | VDDC | TopMetal1          | spoke at x 34.5, r 47.07 to 89.95         | 2.0   |
# | VSS  | TopMetal2          | outer ring, r 82.0 to 84.0                | 2.0   |
# | VDD  | TopMetal1          | outer ring, r 85.6 to 90.0, open at x 31.8 to 37.2 | 4.4 |
# | VDDC | TopMetal2          | outer ring, r 88.0 to 90.0                | 2.0   |
# | VDDM | TopMetal1          | feed from the header: y 55.6 to 58.6, x -52 to -44.07; x -47.07 to -44.07, y 29.6 to 58.6; y 29.6 to 32.6, x -47.07 to -29.6 | 3.0 |
# | VDD  | TopMetal1          | header to the left outer ring, y 51.5 to 53.5 | 2.0 |
# | VSS  | TopMetal2          | header to the top outer ring, x -61 to -59 | 2.0  |
# | en   | Metal2             | header pin down to the pad at x -80.4, y 50.0 | 0.4 |

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
cd $out
file delete -force $out/frecon_grid.mag

source $root/layout/paint.tcl

# Plan (um)
set core_edge 47.07
set spoke_width 2.0
set spokes {-4.5 VSS 8.5 VDD 21.5 VSS 34.5 VDDC}
set header_x -81.0
set header_y 51.0


# Paint a side-local band from radius r1 to r2 (the bottom side faces y < 0)
proc band {q layer x1 x2 r1 r2} { qrect $q $layer $x1 -$r1 $x2 -$r2 }

# Paint a via area, which Magic writes as an array of cuts
proc cuts {q n x1 x2 r1 r2} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    band $q [lindex $metals [expr {$n - 1}]] $x1 $x2 $r1 $r2
    band $q [lindex $metals $n] $x1 $x2 $r1 $r2
    band $q via$n $x1 $x2 $r1 $r2
}

# Place a MIM whose bottom plate covers a side-local band
# The generator puts the bounding box, which is the bottom plate, at the box.
set mims {}
proc plate {name x1 y1 x2 y2} {
    set w [expr {abs($x2 - $x1) - 1.2}]
    set l [expr {abs($y2 - $y1) - 1.2}]
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {min($x1, $x2)}] [expr {min($y1, $y2)}]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    lappend ::mims [list $name $w $l]
}
proc mim {name q x1 x2 r1 r2} {
    lassign [turn $q $x1 -$r1] a b
    lassign [turn $q $x2 -$r2] c d
    plate $name $a $b $c $d
}

gds readonly true
gds read $root/build/layout/hdr.gds
load frecon_grid -force

for {set q 0} {$q < 4} {incr q} {

    # Run a ring over the core on metal5 and topmetal2 for each core supply
    foreach {r width} {45.97 2.0 39.17 3.0 31.1 3.0} {
        set r1 [expr {$r - $width / 2.0}]
        set r2 [expr {$r + $width / 2.0}]
        foreach layer {metal5 metal7} { band $q $layer -$r2 $r2 $r1 $r2 }
    }

    # Decouple VDDM to VSS between their rings
    # The bottom plate joins the VSS ring and the top plate reaches in over the VDDM
    # ring, where it lands on both of its layers.
    foreach {x1 x2} {-27.5 -3.4 3.4 27.5} {
        mim vddm_cap[llength $mims] $q [expr {$x1 - 0.6}] [expr {$x2 + 0.6}] 33.2 37.7
        band $q metal6 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 30.6 36.9
        cuts $q 5 [expr {$x1 + 0.55}] [expr {$x2 - 0.55}] 30.95 32.45
        cuts $q 6 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 30.6 32.6
    }

    # Decouple VDD to VSS between their rings, clear of the VSS spokes and VDDC spoke
    foreach {x1 x2} {-25.0 -8.0 3.5 18.0 25.0 31.5} {
        mim vdd_cap[llength $mims] $q [expr {$x1 - 0.6}] [expr {$x2 + 0.6}] 40.07 44.37
        band $q metal6 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 40.87 46.97
        cuts $q 5 [expr {$x1 + 0.55}] [expr {$x2 - 0.55}] 45.07 46.45
        cuts $q 6 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 44.97 46.97
    }

    # Carry VSS from the core's centre to the VSS ring for the top plates inside
    band $q metal6 -1.6 1.6 0.0 40.5
    cuts $q 5 -1.28 1.28 38.95 40.2
    cuts $q 6 -1.6 1.6 38.0 40.5

    # Run the spokes from the core to the outer rings, each landing on its own rings
    foreach {x net} $spokes {
        set x1 [expr {$x - $spoke_width / 2.0}]
        set x2 [expr {$x + $spoke_width / 2.0}]
        switch $net {
            VSS {
                band $q metal6 $x1 $x2 38.6 83.9
                cuts $q 5 [expr {$x1 + 0.32}] [expr {$x2 - 0.32}] 38.95 40.55
                cuts $q 6 $x1 $x2 38.6 40.67
                cuts $q 6 $x1 $x2 82.0 83.9
            }
            VDD {
                band $q metal6 $x1 $x2 45.0 90.0
            }
            VDDC {
                band $q metal6 $x1 $x2 $core_edge 89.95
                cuts $q 6 $x1 $x2 88.0 89.95
            }
        }
    }

    # Draw the outer rings, VDD on topmetal1 and open where the VDDC spoke passes
    band $q metal7 -84.0 84.0 82.0 84.0
    band $q metal7 -90.0 90.0 88.0 90.0
    band $q metal6 -90.0 31.8 85.6 90.0
    band $q metal6 37.2 90.0 85.6 90.0

    # Label the ring ports on every side
    foreach {net layer r index use} {VDD metal6 87.8 1 power VSS metal7 83.0 2 ground VDDC metal7 89.0 3 power} {
        lassign [turn $q 0 -$r] x y
        pin $net $layer $x $y $index $use
    }
}

# Decouple VDDM to VSS inside the VDDM ring, with the core's quarter-turn symmetry
# The plates are given for the first quarter and drawn turned in all four, so every
# node's wiring in the channel sees the same plate above it. The holes keep 2 um
# round the core's n4 line on metal5 (first quarter) and its n0 line (third quarter,
# turned back here); each hole is repeated in every quarter. One outer edge of each
# quarter stops 1.2 um short of the ring, which keeps the top-left top plate clear of
# the VDDM feed. Bottom plates reach the VDDM ring or abut a plate that does; top
# plates reach the VSS bars through the centre or a bridge on topmetal1.
foreach {x1 y1 x2 y2} {0.6 0.6 15.05 12.15  15.05 0.6 28.4 7.85  7.0 12.15 28.4 29.6} {
    for {set q 0} {$q < 4} {incr q} {
        lassign [turn $q $x1 $y1] a b
        lassign [turn $q $x2 $y2] c d
        plate vddm_inner[llength $mims] $a $b $c $d
    }
}
for {set q 0} {$q < 4} {incr q} {
    qrect $q metal6 7.8 11.3 14.25 13.0
    qrect $q metal6 14.25 1.4 15.85 7.05
}

# Place the header in the top-left corner square
getcell hdr child 0 0 parent $header_x $header_y
identify header

# Join the header's VDD to the left outer ring on topmetal1
rect metal6 -90.0 [expr {$header_y + 0.5}] [expr {$header_x + 3.0}] [expr {$header_y + 2.5}]

# Join the header's VSS to the top outer ring on topmetal2
set x [expr {$header_x + 21.0}]
rect metal7 [expr {$x - 1.0}] [expr {$header_y + 0.6}] [expr {$x + 1.0}] 84.0
rect via6 [expr {$x - 1.0}] [expr {$header_y + 0.6}] [expr {$x + 1.0}] [expr {$header_y + 2.5}]

# Feed VDDM from the header to the VDDM ring over the core
# It crosses the band at the corner of the core, where no spoke runs.
set feed_x [expr {$header_x + 29.0}]
rect metal6 $feed_x 55.6 -44.07 58.6
rect metal6 -47.07 29.6 -44.07 58.6
rect metal6 -47.07 29.6 -29.6 32.6
rect via5 -32.25 29.95 -29.95 32.25
rect via6 -32.6 29.6 -29.6 32.6

# Carry en down to a pad on the corner square's lower edge
set en_x [expr {$header_x + 0.6}]
rect metal2 [expr {$en_x - 0.2}] 50.0 [expr {$en_x + 0.2}] [expr {$header_y + 0.6}]
pin en metal2 $en_x 50.2 4 signal
pin VDDM metal6 -45.57 40.0 5 power

# Report the decoupling from the kit model's 1.5 fF/um2 and 0.04 fF/um of edge
foreach {net pattern} {vddm vddm_* vdd vdd_cap*} {
    set area 0.0
    set edge 0.0
    set count 0
    foreach cap $mims {
        lassign $cap name w l
        if {![string match $pattern $name]} continue
        set area [expr {$area + $w * $l}]
        set edge [expr {$edge + 2 * ($w + $l)}]
        incr count
    }
    puts [format "frecon_grid: %s to VSS, %d MIMs, %.0f um2, %.3f pF" [string toupper $net] $count $area \
        [expr {($area * 1.5 + $edge * 0.04) / 1000.0}]]
}

# Write the views
select top cell
drc catchup
puts "frecon_grid: Magic DRC count [drc listall count total]"
writeall force
gds write frecon_grid.gds
puts "frecon_grid: wrote $out/frecon_grid.gds"
quit -noprompt
