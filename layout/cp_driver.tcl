# cp_driver layout

# Side B (x > 0) is drawn in the coordinates below and side A is its mirror
# about x = 0. The output stages sit on the rails. Every other device sits
# against the channel between the rows, because the split inverter is so weak
# that each femtofarad on XA adds about 20 ps of skew.

set top_rail 12.4
set ring_pitch 1.58
set output_x 8.81

# set the ring edges at the channel from the tallest inverter devices (PMOS 6 um, NMOS 3 um)
set p_floor [expr {$top_rail - 7.31}]
set n_ceiling 4.26
set y_track 4.8

# set the column centres, counted outward from the centre line
set column_x [list 0.79 2.37 3.95 5.53]

# draw one device in its own cell
proc device {name kind w l nf extra} {
    load cp_driver_[string tolower $name] -silent
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [dict create w $w l $l nf $nf] $extra]
    sky130::sky130_fd_pr__${kind}_draw $params
    select top cell
    return [list cp_driver_[string tolower $name] [expr {[lindex [box values] 3] * 0.005}]]
}

# Put every gate contact on the channel side, even on multi-finger devices
# (min_allc 0), where comb joins the crowded pads into one bar.
proc pmos {name kind w l nf} {
    return [device $name $kind $w $l $nf {topc 0 viagt 70 min_allc 0}]
}

proc nmos {name w l nf} {
    return [device $name nfet_01v8 $w $l $nf {botc 0 viagb 70 min_allc 0}]
}

# Draw the device cells first, since each one is its own edit cell.
set cells [dict create]
foreach {name kind w l nf} {
    MSPA pfet_01v8_hvt 2    0.15 1
    MTPB pfet_01v8     4    0.15 1
    MI1PA pfet_01v8_hvt 3   0.15 1
    MI1PB pfet_01v8_hvt 3   0.15 1
    MGPPA pfet_01v8_hvt 6   0.15 1
    MGPPB pfet_01v8_hvt 6   0.15 1
    MGNPA pfet_01v8_hvt 6   0.15 1
    MGNPB pfet_01v8_hvt 6   0.15 1
    MOPA pfet_01v8_hvt 4    0.15 8
    MOPB pfet_01v8_hvt 4    0.15 8
} {
    dict set cells $name [list {*}[pmos $name $kind $w $l $nf] p]
}
foreach {name w l nf} {
    MSNA 0.48 0.15 1
    MTNB 2    0.15 1
    MI1NA 1   0.15 1
    MI1NB 1   0.15 1
    MGPNA 2   0.15 1
    MGPNB 2   0.15 1
    MGNNA 3   0.15 1
    MGNNB 3   0.15 1
    MONA 4    0.25 4
    MONB 4    0.25 4
} {
    dict set cells $name [list {*}[nmos $name $w $l $nf] n]
}

load cp_driver_draft -silent
box values 0 0 0 0

# paint a rectangle on side s (+1 for B, -1 for A), in um
proc rect {s layer x1 y1 x2 y2} {
    set xa [expr {$s * $x1}]
    set xb [expr {$s * $x2}]
    box values [expr {min($xa, $xb)}]um [expr {min($y1, $y2)}]um \
        [expr {max($xa, $xb)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# cut a contact centred at (x, y) on side s
proc cut {s layer x y size} {
    set h [expr {$size / 2.0}]
    rect $s $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# drop a via with its landing pads
proc via1 {s x y} {
    cut $s via1 $x $y 0.26
    rect $s m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect $s m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {s x y} {
    cut $s via2 $x $y 0.28
    rect $s m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect $s m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# run a wire along x or along y
proc hwire {s layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $s $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {s layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $s $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Place a device with its guard ring against the channel, or against its
# rail for the output stage. Side B is flipped so that every drain faces outward.
proc place {name x s {against channel}} {
    global cells top_rail p_floor n_ceiling
    lassign [dict get $cells $name] cell half type
    set ring [expr {$half - 0.265}]
    if {$type eq "p"} {
        if {$against eq "rail"} {
            set y [expr {$top_rail - $ring}]
        } else {
            set y [expr {$p_floor + $ring}]
        }
    } else {
        if {$against eq "rail"} {
            set y $ring
        } else {
            set y [expr {$n_ceiling - $ring}]
        }
    }
    box values 0 0 0 0
    if {$s > 0} {
        getcell $cell h child 0 0 parent [expr {$x}]um ${y}um
    } else {
        getcell $cell child 0 0 parent [expr {-$x}]um ${y}um
    }
}

# set the device edges at the channel, as the kit's generator draws them
set p_pad [expr {$p_floor + 0.515}]
set p_drain_via [expr {$p_floor + 1.035}]
set n_pad [expr {$n_ceiling - 0.51}]
set n_drain_via [expr {$n_ceiling - 0.985}]

# wire an inverter column at x on side s: sources to the rails, gates joined, drains strapped on m2
proc inverter {s x wp wn {strap_top ""}} {
    global top_rail p_floor n_ceiling p_pad n_pad p_drain_via n_drain_via
    set drain [expr {$x + 0.22}]
    set source [expr {$x - 0.22}]
    vwire $s m1 $source [expr {$p_floor + 0.735 + $wp}] $top_rail 0.23
    vwire $s m1 $source 0 [expr {$n_ceiling - 0.685 - $wn}] 0.23
    vwire $s m1 $x [expr {$n_pad + 0.1}] [expr {$p_pad - 0.1}] 0.23
    via1 $s $drain $p_drain_via
    via1 $s $drain $n_drain_via
    if {$strap_top eq ""} { set strap_top [expr {$p_drain_via + 0.13}] }
    vwire $s m2 $drain [expr {$n_drain_via - 0.13}] $strap_top 0.26
}

# connect a drain strap at x_from on m2 to the gate spine at x_to on m1
proc stub {s x_from x_to y} {
    set x_via [expr {$x_to - 0.6}]
    hwire $s m2 [expr {$x_from - 0.13}] [expr {$x_via + 0.13}] $y 0.26
    via1 $s $x_via $y
    hwire $s m1 $x_via $x_to $y 0.23
}

# join the gate pads of a multi-finger device, with an m1 bar from x_end
proc comb {s x y nf pitch x_end} {
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $nf - 1} {incr k} {
        set left [expr {$first + $k * $pitch}]
        set right [expr {$left + $pitch}]
        rect $s poly [expr {$left + 0.16}] [expr {$y - 0.165}] [expr {$right - 0.16}] [expr {$y + 0.165}]
        rect $s li [expr {$left + 0.16}] [expr {$y - 0.085}] [expr {$right - 0.16}] [expr {$y + 0.085}]
    }
    set last [expr {$first + ($nf - 1) * $pitch}]
    hwire $s m1 $x_end [expr {$last + 0.145}] $y 0.23
}

foreach s {1 -1} {
    if {$s > 0} { set side B } else { set side A }
    lassign $column_x x_split x_buffer x_gate_p x_gate_n

    # place the devices
    if {$s > 0} {
        place MTPB $x_split $s
        place MTNB $x_split $s
    } else {
        place MSPA $x_split $s
        place MSNA $x_split $s
    }
    foreach {p n x} [list MI1P MI1N $x_buffer MGPP MGPN $x_gate_p MGNP MGNN $x_gate_n] {
        place $p$side $x $s
        place $n$side $x $s
    }
    place MOP$side $output_x $s rail
    place MON$side $output_x $s rail

    # wire the buffer and gate inverters
    set y_mop_pad [expr {$top_rail - 4.795}]
    set y_mon_pad 4.75
    set y_m3 [expr {$y_mop_pad + 0.45}]
    inverter $s $x_buffer 3 1
    inverter $s $x_gate_p 6 2 [expr {$y_m3 + 0.19}]
    inverter $s $x_gate_n 6 3

    # feed the split stage into the buffer
    stub $s [expr {$x_split + 0.22}] $x_buffer $y_track

    # feed the buffer into both gate inverters
    stub $s [expr {$x_buffer + 0.22}] $x_gate_p $y_track
    hwire $s m1 $x_gate_p $x_gate_n $y_track 0.23

    # route the pull-up gate over the GN column on m3
    set x_drop [expr {$x_gate_n + $ring_pitch / 2.0}]
    via2 $s [expr {$x_gate_p + 0.22}] $y_m3
    hwire $s m3 [expr {$x_gate_p + 0.22}] $x_drop $y_m3 0.33
    via2 $s $x_drop $y_m3
    vwire $s m2 $x_drop [expr {$y_mop_pad - 0.13}] $y_m3 0.28
    via1 $s $x_drop $y_mop_pad
    comb $s $output_x $y_mop_pad 8 0.48 [expr {$x_drop - 0.18}]

    # route the pull-down gate
    set x_via [expr {$x_gate_n + 0.97}]
    hwire $s m2 [expr {$x_gate_n + 0.22 - 0.13}] [expr {$x_via + 0.13}] $y_mon_pad 0.26
    via1 $s $x_via $y_mon_pad
    comb $s $output_x $y_mon_pad 4 0.54 [expr {$x_via - 0.13}]

    # tie the output stage sources to the rails
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$output_x - 1.44 + 0.96 * $k}]
        vwire $s m1 $x [expr {$top_rail - 0.6}] $top_rail 0.23
    }
    foreach x [list [expr {$output_x - 0.54}] [expr {$output_x + 0.54}]] {
        vwire $s m1 $x 0 0.6 0.23
    }

    # collect the output stage drains at the plate pin
    set y_top_bar [expr {$top_rail - 2.475}]
    set y_bottom_bar 2.475
    set x_plate [expr {$output_x + 1.92}]
    for {set k 0} {$k < 5} {incr k} {
        via1 $s [expr {$output_x - 1.92 + 0.96 * $k}] $y_top_bar
    }
    for {set k 0} {$k < 3} {incr k} {
        via1 $s [expr {$output_x - 1.08 + 1.08 * $k}] $y_bottom_bar
    }
    hwire $s m2 [expr {$output_x - 2.05}] [expr {$x_plate + 0.2}] $y_top_bar 0.4
    hwire $s m2 [expr {$output_x - 1.21}] [expr {$x_plate + 0.2}] $y_bottom_bar 0.4
    vwire $s m2 $x_plate [expr {$y_bottom_bar - 0.2}] [expr {$y_top_bar + 0.2}] 0.4
}

# wire the split inverter of side A
inverter -1 0.79 2 0.48

# strap the transmission gate of side B on m2
foreach x {0.57 1.01} {
    via1 1 $x $p_drain_via
    via1 1 $x $n_drain_via
    vwire 1 m2 $x [expr {$n_drain_via - 0.13}] [expr {$p_drain_via + 0.13}] 0.26
}

# tie the transmission gate's PMOS gate to the VSS ring below, its NMOS gate to the VDD ring above
set y_pmos_jog 4.85
set y_nmos_jog 4.45
vwire 1 m1 0.79 [expr {$y_pmos_jog - 0.115}] [expr {$p_pad - 0.1}] 0.23
hwire 1 m1 0.29 0.79 $y_pmos_jog 0.23
vwire 1 m1 0.29 [expr {$n_ceiling - 0.145}] [expr {$y_pmos_jog + 0.115}] 0.23
cut 1 mcon 0.29 $n_ceiling 0.17
vwire 1 m1 0.79 [expr {$n_pad + 0.1}] [expr {$y_nmos_jog + 0.115}] 0.23
hwire 1 m1 0.79 1.29 $y_nmos_jog 0.23
vwire 1 m1 1.29 [expr {$y_nmos_jog - 0.115}] [expr {$p_floor + 0.145}] 0.23
cut 1 mcon 1.29 $p_floor 0.17

# bring P to the split inverter and the transmission gate
hwire 1 m2 -0.32 0.70 $y_track 0.26
via1 1 -0.19 $y_track
hwire 1 m1 -0.79 -0.19 $y_track 0.23

# Fill the n-well between the PMOS, whose notches would break the well spacing.
rect 1 nwell -6.585 [expr {$p_floor - 0.265}] 6.585 [expr {$top_rail + 0.265}]

# draw the rails
set half_width [expr {$output_x + 2.49}]
hwire 1 m1 -$half_width $half_width $top_rail 0.5
hwire 1 m1 -$half_width $half_width 0 0.5

# Flatten, because Magic refuses guard-ring contacts that overlap between subcells.
flatten cp_driver
load cp_driver

# label the ports in the schematic's order
set index 0
foreach {name layer x y} [list P m2 0 $y_track PLA m2 -10.73 6.0 PLB m2 10.73 6.0 \
        VDD m1 0 $top_rail VSS m1 0 0] {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make [incr index]
}

# check and write the GDS
select top cell
drc check
drc catchup
puts "cp_driver: [drc list count total] Magic DRC errors"
puts [drc listall why]
gds write $env(LAYOUT_GDS)
puts "cp_driver: wrote $env(LAYOUT_GDS)"
quit -noprompt
