# Painting steps shared by the layout scripts

# Paint a rectangle from any two corners
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Paint a wire of width 0.3 between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

# Paint a via with 0.05 um of metal around its cut
proc via {n x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    rect [lindex $metals [expr {$n - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect [lindex $metals $n] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from metal1 to metal4
# Metal2 and metal3 get larger pads for their minimum area.
proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
    via 3 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Paint a square pad of 0.4 um, the least for the minimum area of metal2 to metal5
proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Paint a poly contact
proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Place a kit transistor with its channel centred at x y
# The generator puts the bounding box, not the origin, at the box, so the
# instance is placed again by its origin.
proc transistor {name model w l x y {nf 1}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

# Draw a substrate or well tie under a rail
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {
        rect psd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect psc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    } else {
        rect nsd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    }
}

# Label a port on the shape under x y
proc pin {name layer x y index use} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
    port use $use
    port class bidirectional
}

# Turn a point of the bottom side onto side q, counter-clockwise
proc turn {q x y} {
    switch $q {
        0 { list $x $y }
        1 { list [expr {-$y}] $x }
        2 { list [expr {-$x}] [expr {-$y}] }
        3 { list $y [expr {-$x}] }
    }
}
proc qrect {q layer x1 y1 x2 y2} {
    lassign [turn $q $x1 $y1] a b
    lassign [turn $q $x2 $y2] c d
    rect $layer $a $b $c $d
}
proc qwire {q layer x1 y1 x2 y2} {
    lassign [turn $q $x1 $y1] a b
    lassign [turn $q $x2 $y2] c d
    wire $layer $a $b $c $d
}
