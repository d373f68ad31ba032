# Pump stage drawing procedures

namespace eval stage {}

# Paint a rectangle given in um
proc stage::rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a square of side size centred on x y
proc stage::square {layer x y size} {
    set half [expr {$size / 2.0}]
    stage::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a horizontal wire on its centre line, ends covered by half the width
proc stage::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    stage::rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Draw a vertical wire on its centre line
proc stage::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    stage::rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Place single vias with square landing pads
proc stage::via1 {x y} {
    stage::square m1 $x $y 0.46
    stage::square m2 $x $y 0.46
    stage::square via1 $x $y 0.26
}

# Land a via on a gate contact, whose metal 1 pad is only 0.23 um high
proc stage::gate_via1 {x y} {
    stage::rect m1 [expr {$x - 0.23}] [expr {$y - 0.13}] [expr {$x + 0.23}] [expr {$y + 0.13}]
    stage::rect m2 [expr {$x - 0.23}] [expr {$y - 0.13}] [expr {$x + 0.23}] [expr {$y + 0.13}]
    stage::square via1 $x $y 0.26
}

proc stage::via2 {x y} {
    stage::square m2 $x $y 0.48
    stage::square m3 $x $y 0.48
    stage::square via2 $x $y 0.28
}

proc stage::via3 {x y} {
    stage::square m3 $x $y 0.52
    stage::square m4 $x $y 0.52
    stage::square via3 $x $y 0.32
}

# Draw one kit device into a cell of its own, at the cell origin
proc stage::device {cell device settings} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set parameters [sky130::${device}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    sky130::${device}_draw $parameters
    puts "stage: drew $cell ($device $settings)"
}

# Place a cell with its origin at x y
proc stage::place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

# Label a port on metal, in port order
# Magic's port command is run at global level, because called from inside a
# procedure it failed with an empty message.
proc stage::pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    uplevel #0 [list port make $index]
}

# Cross the gate lines over at x, joining each pump node to the other half's gates
# A runs on metal 2 and B on metal 3 through the crossing, the one place where
# the two halves of a stage differ.
proc stage::crossover {x node_y gate_y} {
    set left [expr {$x - 1.0}]
    set right [expr {$x + 1.0}]
    set jog 0.6
    stage::vwire m2 $left $node_y [expr {-$jog}] 0.3
    stage::hwire m2 [expr {-$jog}] $left $x 0.3
    stage::vwire m2 $x [expr {-$jog}] $jog 0.3
    stage::hwire m2 $jog $x $right 0.3
    stage::vwire m2 $right $jog [expr {-$gate_y}] 0.3
    stage::via1 $right [expr {-$gate_y}]

    stage::vwire m2 $left [expr {-$node_y}] $jog 0.3
    stage::via2 $left $jog
    stage::hwire m3 $jog $left $x 0.4
    stage::vwire m3 $x $jog [expr {-$jog}] 0.4
    stage::hwire m3 [expr {-$jog}] $x $right 0.4
    stage::via2 $right [expr {-$jog}]
    stage::vwire m2 $right [expr {-$jog}] $gate_y 0.3
    stage::via1 $right $gate_y
}

# Draw the deep n-well on box edges with its n-well ring and ntap contacts
proc stage::deep_nwell {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mvdeep_nwell_draw
}

# Draw a substrate ptap ring on its contact centre line
# The tap is widened to 0.3 um first, because the kit's 0.17 um ring gives a
# thick-oxide layer under the 0.6 um minimum width.
proc stage::substrate_ring {x1 y1 x2 y2} {
    stage::rect mvpsd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    stage::rect mvpsd [expr {$x1 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    stage::rect mvpsd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y2 + 0.15}]
    stage::rect mvpsd [expr {$x2 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mvsubconn_guard_draw
}

# Strap a ring side on metal 1 through a column or row of mcon
proc stage::strap {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        stage::rect m1 [expr {$x1 - 0.165}] $y1 [expr {$x1 + 0.165}] $y2
        stage::rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] \
            [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    } else {
        stage::rect m1 $x1 [expr {$y1 - 0.165}] $x2 [expr {$y1 + 0.165}]
        stage::rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] \
            [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    }
}

# Flatten the working cell into the named top cell and return to it
proc stage::flatten_to {work top} {
    load $work
    flatten $top
    load $top
}

# Run Magic's full DRC on the top cell and report the count
proc stage::check {top} {
    load $top
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "stage: $top has $count DRC errors in Magic"
    if {$count > 0} {
        puts [drc listall why]
    }
}

# Write the GDS named by LAYOUT_GDS
proc stage::write {top} {
    load $top
    gds write $::env(LAYOUT_GDS)
    puts "stage: wrote $::env(LAYOUT_GDS)"
}
