# ladder_switch: eight equal bit slices in bit order under one vref rail
source [file join [file dirname [info script]] common.tcl]

set cell ladder_switch

# height of a transistor's guard ring, outer edges of its contacts
proc ring_height {model w l nf pads} {
    set found [shapes [kit_cell sky130_fd_pr__$model [mos_params $w $l $nf $pads]]]
    lassign [bounds [dict get $found [expr {[string index $model 0] eq "n" ? "psubdiffcont" : "nsubdiffcont"}]]] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc mos_params {w l nf pads} {
    if {$pads eq "top"} {
        return [dict create w $w l $l nf $nf topc 1 botc 0 viagb 100 viagt 0]
    }
    return [dict create w $w l $l nf $nf topc 0 botc 1 viagb 0 viagt 100]
}

# A transistor placed so that the centre line of its guard ring's metal1 side lies on
# the rail y; its gate contacts face away from the rail.
proc mos {model w l nf x rail pads} {
    set name [kit_cell sky130_fd_pr__$model [mos_params $w $l $nf $pads]]
    set found [shapes $name]
    set kind [string index $model 0]
    set tap [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [bounds [dict get $found $tap]] x1 y1 x2 y2
    set y [expr {$pads eq "top" ? $rail - $y1 - 0.085 : $rail - $y2 + 0.085}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
    set ring [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    lassign [contacts $found $kind $x $y] stripes pad
    set well {}
    if {[dict exists $found nwell]} {
        lassign [bounds [dict get $found nwell]] x1 y1 x2 y2
        set well [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return [dict create stripes [lsort -real -index 0 $stripes] pad $pad ring $ring rail $rail pads $pads well $well]
}

# drawing

proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# pin at the end of a source or drain stripe next to the gate contacts
proc stripe_pin {device index top} {
    lassign [lindex [dict get $device stripes] $index] x y1 y2
    set y [expr {[dict get $device pads] eq "top" ? $y2 - 0.13 : $y1 + 0.13}]
    stack $x $y m1 $top
    return [list $x $y]
}

# a source on the rail: its stripe runs on metal1 to the ring's metal1 side
proc supply_source {device index} {
    lassign [lindex [dict get $device stripes] $index] x y1 y2
    set rail [dict get $device rail]
    if {$rail < $y1} {
        paint_box m1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $y1
    } else {
        paint_box m1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] $rail
    }
}

proc ohms {layer length width} {
    return [expr {[sheet_resistance $layer] * $length / $width}]
}

# 2R of the ladder: a leg is two units of the allocation
proc two_r {} {
    set handle [open scripts/allocate.py]
    set text [read $handle]
    close $handle
    if {![regexp {\nUNIT_OHMS = ([0-9.e+]+)} $text -> unit]} { error "no UNIT_OHMS in scripts/allocate.py" }
    return [expr {2.0 * $unit}]
}

run_cell ladder_switch.tcl {
    set leg_2r [two_r]
    set leg_bound [expr {2e-4 * $leg_2r}]
    start_cell $cell
    set failed 0

    # rails from the top: vref over the output pmos, vss between the nmos, vdd under the driver pmos
    set slice 4.6
    set vref_rail 0.0
    set rail_width 1.0
    # between the rings of the output pair and of the drivers, wells included
    set gap 1.5
    set wells {}
    set legs {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set x [expr {(7 - $bit) * $slice}]

        # output pmos, four fingers: sources on vref, drains joined on metal2
        set up [mos pfet_01v8_lvt 9.5 0.35 4 $x $vref_rail bottom]
        foreach index {0 2 4} { supply_source $up $index }
        set drain_left [stripe_pin $up 1 m2]
        lassign [stripe_pin $up 3 m3] leg_x up_y
        wire m2 [lindex $drain_left 0] $up_y $leg_x $up_y
        set link [expr {$leg_x - [lindex $drain_left 0]}]

        # output nmos under it, its drain under the pmos's right drain
        set down_rail [expr {[lindex [dict get $up well] 1] - $gap - [ring_height nfet_01v8_lvt 2.8 0.15 1 top] + 0.085}]
        set down_x [expr {$leg_x - 0.22}]
        set down [mos nfet_01v8_lvt 2.8 0.15 1 $down_x $down_rail top]
        supply_source $down 0
        lassign [stripe_pin $down 1 m3] x2 down_y
        wire m3 $leg_x $down_y $leg_x $up_y
        set drive_x [expr {$leg_x - 1.12}]
        lassign [gate_pin $down $drive_x] x2 drive_top
        lassign [gate_pin $up $drive_x] x2 drive_top

        # driver nmos hangs from the same vss rail, the driver pmos stands on vdd below it
        set driver_x [expr {$drive_x - 0.22}]
        set driver_n [mos nfet_01v8 1 0.15 1 $driver_x [expr {$down_rail - 0.8}] bottom]
        supply_source $driver_n 0
        stripe_pin $driver_n 1 m3
        set vdd_rail [expr {[lindex [dict get $driver_n ring] 1] - $gap - [ring_height pfet_01v8 1 0.15 1 top] + 0.085}]
        set driver_p [mos pfet_01v8 1 0.15 1 $driver_x $vdd_rail top]
        supply_source $driver_p 0
        lassign [stripe_pin $driver_p 1 m3] x2 drive_bottom
        wire m3 $drive_x $drive_bottom $drive_x $drive_top
        set trim_x [expr {$driver_x - 0.9}]
        lassign [gate_pin $driver_n $trim_x] x2 trim_top
        lassign [gate_pin $driver_p $trim_x] x2 trim_bottom
        wire m3 $trim_x $trim_bottom $trim_x $trim_top

        lappend wells [dict get $up well] [dict get $driver_p well]
        dict set legs $bit [list $leg_x $up_y $down_y $link]
        dict set trims $bit [list $trim_x [expr {($trim_top + $trim_bottom) / 2.0}]]
    }

    # one nwell for the output pmos on vref and one for the drivers on vdd
    paint_box nwell {*}[bounds [lmap {up driver} $wells { set up }]]
    paint_box nwell {*}[bounds [lmap {up driver} $wells { set driver }]]

    # rails over the rings' metal1, past both end slices
    set left [expr {-$slice / 2.0}]
    set right [expr {7.5 * $slice}]
    set vss_y [expr {$down_rail - 0.4}]
    # the outer rails grow away from the devices, whose stripes end close to the ring
    set vref_y [expr {$vref_rail - 0.115 + $rail_width / 2.0}]
    set vdd_y [expr {$vdd_rail + 0.115 - $rail_width / 2.0}]
    wire m1 $left $vref_y $right $vref_y $rail_width
    wire m1 $left $vss_y $right $vss_y [expr {0.8 + 0.23}]
    wire m1 $left $vdd_y $right $vdd_y $rail_width
    set middle [expr {($left + $right) / 2.0}]

    # ports in the schematic's order: supplies at the middle of their rails, trims and legs on their straps
    label_port vdd m1 $middle $vdd_y 1
    label_port vss m1 $middle $vss_y 2
    label_port vref m1 $middle $vref_y 3
    set index 3
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        label_port trim$bit m3 {*}[dict get $trims $bit] [incr index]
    }
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lassign [dict get $legs $bit] x up_y down_y
        label_port leg$bit m3 $x [expr {($up_y + $down_y) / 2.0}] [incr index]
    }

    # strap resistance of each leg: metal from the output devices to the leg pin, and the
    # rail from the port to the slice; contacts and the devices' own metal are not counted
    puts [format "leg bound %.1f ohm (0.02 %% of 2R = %.0f kohm)" $leg_bound [expr {$leg_2r / 1e3}]]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lassign [dict get $legs $bit] x up_y down_y link
        set pin [expr {($up_y + $down_y) / 2.0}]
        set strap_up [expr {[ohms m3 [expr {$up_y - $pin}] 0.4] + [ohms m2 $link 0.4] / 2.0}]
        set strap_down [ohms m3 [expr {$pin - $down_y}] 0.4]
        set vref_share [ohms m1 [expr {abs($x - $middle)}] $rail_width]
        set vss_share [ohms m1 [expr {abs($x - $middle)}] [expr {0.8 + 0.23}]]
        set worst [expr {max($strap_up + $vref_share, $strap_down + $vss_share)}]
        set verdict [expr {$worst <= $leg_bound ? "ok" : "FAIL"}]
        if {$verdict ne "ok"} { set failed 1 }
        puts [format "leg%d  up %6.2f + vref rail %6.2f ohm  down %6.2f + vss rail %6.2f ohm  worst %6.2f ohm  %s" \
                  $bit $strap_up $vref_share $strap_down $vss_share $worst $verdict]
    }

    write_cell $cell
    set failed
}
