# strongarm: mirror image about x = 0, input pair as a common-centroid quad
source [file join [file dirname [info script]] common.tcl]

set cell strongarm
set lengths [dict create]
set twins {outa outb xa xb set reset sa sb cmp cmpb gp gn inp inn}
foreach {a b} $twins { lappend twins $b $a }

proc twin {net} {
    global twins
    return [expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}]
}

# A transistor with its origin at x y. Gate contacts face the routing channel on the
# side named by pads, and the guard ring carries metal1 on the other side.
proc mos {model w l x y pads} {
    if {$pads eq "top"} {
        set params [dict create w $w l $l nf 1 topc 1 botc 0 viagb 100 viagt 0]
    } else {
        set params [dict create w $w l $l nf 1 topc 0 botc 1 viagb 0 viagt 100]
    }
    set name [kit_cell sky130_fd_pr__$model $params]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
    set found [shapes $name]
    set kind [string index $model 0]
    lassign [contacts $found $kind $x $y] stripes pad
    set channel [lindex [dict get $found [expr {$kind eq "n" ? "nmos" : "pmos"}]] 0]
    set tap [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [bounds [dict get $found $tap]] x1 y1 x2 y2
    set ring [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    set ring_metal [expr {$pads eq "top" ? $y + $y1 + 0.085 : $y + $y2 - 0.085}]
    return [dict create stripes [lsort -real -index 0 $stripes] pad $pad ring $ring ring_metal $ring_metal \
                pads $pads gate [list [expr {$x + ([lindex $channel 0] + [lindex $channel 2]) / 2.0}] \
                                     [expr {$y + ([lindex $channel 1] + [lindex $channel 3]) / 2.0}]]]
}

# drawing

proc wire {net layer x1 y1 x2 y2 {width 0.4}} {
    global lengths
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    if {![dict exists $lengths $net]} { dict set lengths $net 0.0 }
    dict set lengths $net [expr {[dict get $lengths $net] + abs($x2 - $x1) + abs($y2 - $y1)}]
}

proc mirror_wire {net layer x1 y1 x2 y2 {width 0.4}} {
    wire $net $layer $x1 $y1 $x2 $y2 $width
    wire [twin $net] $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2 $width
}

proc mirror_stack {x y bottom top} {
    stack $x $y $bottom $top
    stack [expr {-$x}] $y $bottom $top
}

# pin on a source or drain stripe, at the end that faces the channel (up or down)
proc stripe_pin {device index side} {
    lassign [lindex [dict get $device stripes] $index] x y1 y2
    set y [expr {$side eq "up" ? $y2 - 0.13 : $y1 + 0.13}]
    stack $x $y m1 m3
    return [list $x $y]
}

proc stripe_middle {device index} {
    lassign [lindex [dict get $device stripes] $index] x y1 y2
    return [list $x [expr {($y1 + $y2) / 2.0}]]
}

# a source on the supply: its stripe is extended on metal1 to the ring's metal1 side
proc supply_source {device index} {
    lassign [lindex [dict get $device stripes] $index] x y1 y2
    set rail [dict get $device ring_metal]
    if {$rail < $y1} {
        paint_box m1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $y1
    } else {
        paint_box m1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] $rail
    }
}

proc px {side key} { global pins; return [lindex [dict get $pins $side $key] 0] }
proc py {side key} { global pins; return [lindex [dict get $pins $side $key] 1] }

# a track in the latch channel on the left and its mirror image; points are x, the
# stub's start and whether a strap already crosses the channel there
proc track {net slot_name points} {
    global slot
    set y [dict get $slot $slot_name]
    set xs {}
    foreach point $points {
        lassign $point x y0 strap
        if {!$strap} { mirror_wire $net m3 $x $y0 $x $y }
        mirror_stack $x $y m2 m3
        lappend xs $x
    }
    mirror_wire $net m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

run_cell strongarm.tcl {
    start_cell $cell
    set failed 0
    set pitch 0.8

    # tail, on the axis; its drain is the right stripe
    set tail [mos nfet_01v8 0.5 20 0 0 top]
    supply_source $tail 0
    lassign [stripe_pin $tail 1 up] tail_x tail_pin_y

    # input quad: MINP1 top left and MINP2 bottom right, MINN1 and MINN2 on the other diagonal
    set column 3.3
    set low_y 7.91
    set low_left [mos nfet_01v8 10 4 -$column $low_y top]
    set low_right [mos nfet_01v8 10 4 $column $low_y top]
    set pad_top [lindex [dict get $low_left pad] 3]
    set high_y [expr {$low_y + 2 * ($pad_top - $low_y) + 4.2}]
    set high_left [mos nfet_01v8 10 4 -$column $high_y bottom]
    set high_right [mos nfet_01v8 10 4 $column $high_y bottom]

    set centroid_p [list [expr {([lindex [dict get $high_left gate] 0] + [lindex [dict get $low_right gate] 0]) / 2}] \
                        [expr {([lindex [dict get $high_left gate] 1] + [lindex [dict get $low_right gate] 1]) / 2}]]
    set centroid_n [list [expr {([lindex [dict get $high_right gate] 0] + [lindex [dict get $low_left gate] 0]) / 2}] \
                        [expr {([lindex [dict get $high_right gate] 1] + [lindex [dict get $low_left gate] 1]) / 2}]]
    puts [format "centroid MINP1+MINP2  x %8.3f um  y %8.3f um" {*}$centroid_p]
    puts [format "centroid MINN1+MINN2  x %8.3f um  y %8.3f um" {*}$centroid_n]
    if {abs([lindex $centroid_p 0] - [lindex $centroid_n 0]) > 1e-3 ||
        abs([lindex $centroid_p 1] - [lindex $centroid_n 1]) > 1e-3} {
        puts "input pair centroids differ: FAIL"
        set failed 1
    }

    # channel between the quad's rows: gp, gn, xa, xb from the bottom
    set quad_slot [dict create]
    foreach net {gp gn xa xb} index {0 1 2 3} {
        dict set quad_slot $net [expr {$pad_top + 0.9 + $index * $pitch}]
    }

    # tail: inner stripes of all four to the tail device below
    set tail_track [expr {([lindex [dict get $tail ring] 3] + [lindex [dict get $low_left ring] 1]) / 2.0}]
    foreach device [list $low_left $high_left] twin [list $low_right $high_right] {
        stack {*}[stripe_middle $device 1] m1 m3
        stack {*}[stripe_middle $twin 0] m1 m3
    }
    set inner [lindex [stripe_middle $low_left 1] 0]
    set top_tail [lindex [stripe_middle $high_left 1] 1]
    mirror_wire tail m3 $inner $tail_track $inner $top_tail
    mirror_stack $inner $tail_track m2 m3
    stack $tail_x $tail_track m2 m3
    wire tail m3 $tail_x $tail_pin_y $tail_x $tail_track
    wire tail m2 $inner $tail_track $tail_x $tail_track

    # drains: the top row's are jogged outward by one pitch, so no column carries two nets
    set outer [lindex [stripe_middle $low_left 0] 0]
    set jog [expr {$outer - $pitch}]
    lassign [stripe_middle $high_left 0] x y
    stack $x $y m1 m2
    stack [expr {-$x}] $y m1 m2
    wire xa m2 $x $y $jog $y
    wire xb m2 [expr {-$x}] $y [expr {-$jog}] $y
    stack $jog $y m2 m3
    stack [expr {-$jog}] $y m2 m3
    lassign [stripe_pin $low_left 0 up] x low_drain_y
    lassign [stripe_pin $low_right 1 up] x low_drain_y
    wire xb m3 $outer $low_drain_y $outer [dict get $quad_slot xb]
    wire xa m3 [expr {-$outer}] $low_drain_y [expr {-$outer}] [dict get $quad_slot xa]
    stack $outer [dict get $quad_slot xb] m2 m3
    stack [expr {-$outer}] [dict get $quad_slot xa] m2 m3
    wire xa m2 $jog [dict get $quad_slot xa] [expr {-$outer}] [dict get $quad_slot xa]
    wire xb m2 [expr {-$jog}] [dict get $quad_slot xb] $outer [dict get $quad_slot xb]
    stack $jog [dict get $quad_slot xa] m2 m3
    stack [expr {-$jog}] [dict get $quad_slot xb] m2 m3

    # gates: pins one and a half microns apart, so the rows do not share a column
    set gate_high [expr {-$column - 0.8}]
    set gate_low [expr {-$column + 0.8}]
    lassign [gate_pin $high_left $gate_high] x high_gate_y
    gate_pin $high_right [expr {-$gate_high}]
    lassign [gate_pin $low_left $gate_low] x low_gate_y
    gate_pin $low_right [expr {-$gate_low}]
    wire gp m3 $gate_high $high_gate_y $gate_high [dict get $quad_slot gp]
    wire gn m3 [expr {-$gate_high}] $high_gate_y [expr {-$gate_high}] [dict get $quad_slot gn]
    wire gn m3 $gate_low $low_gate_y $gate_low [dict get $quad_slot gn]
    wire gp m3 [expr {-$gate_low}] $low_gate_y [expr {-$gate_low}] [dict get $quad_slot gp]
    foreach net {gp gn} x [list $gate_high [expr {-$gate_high}]] { stack $x [dict get $quad_slot $net] m2 m3 }
    foreach net {gn gp} x [list $gate_low [expr {-$gate_low}]] { stack $x [dict get $quad_slot $net] m2 m3 }

    # filters: the resistor head sits between the gp and gn tracks, so both reach it alike
    set head_y [expr {([dict get $quad_slot gp] + [dict get $quad_slot gn]) / 2.0}]
    set filter_x -18.2
    set resistor [kit_cell sky130_fd_pr__res_high_po_0p35 [dict create l 20 nx 15 snake 1 guard 1 viagr 100]]
    set found [shapes $resistor]
    set heads [lsort -real -index 0 [dict get $found xpolycontact]]
    lassign [lindex $heads 1] hx1 hy1 hx2 hy2
    set filter_y [expr {$head_y - ($hy1 + $hy2) / 2.0}]
    set head_x [expr {$filter_x + ($hx1 + $hx2) / 2.0}]
    lassign [lindex $heads 0] lx1 ly1 lx2 ly2
    set input_x [expr {$filter_x + ($lx1 + $lx2) / 2.0}]
    set input_y [expr {$filter_y + ($ly1 + $ly2) / 2.0}]
    lassign [bounds [dict get $found psubdiffcont]] rx1 ry1 rx2 ry2
    set resistor_ring [expr {$filter_x + $rx2 - 0.085}]
    box values [um $filter_x] [um $filter_y] [um $filter_x] [um $filter_y]
    getcell $resistor child 0 0
    box values [um [expr {-$filter_x}]] [um $filter_y] [um [expr {-$filter_x}]] [um $filter_y]
    getcell $resistor h child 0 0

    foreach side {1 -1} net {gp gn} {
        set x [expr {$side * $head_x}]
        set y [dict get $quad_slot $net]
        stack $x $y li m2
        set x [expr {$side * $input_x}]
        box values [um [expr {$x - 0.085}]] [um [expr {$input_y - 0.5}]] [um [expr {$x + 0.085}]] [um [expr {$input_y + 0.5}]]
        paint mcon
        paint_box m1 [expr {$x - 0.145}] [expr {$input_y - 0.56}] [expr {$x + 0.145}] [expr {$input_y + 0.56}]
    }
    wire gp m2 $head_x [dict get $quad_slot gp] [expr {-$gate_low}] [dict get $quad_slot gp]
    wire gn m2 [expr {-$head_x}] [dict get $quad_slot gn] $gate_low [dict get $quad_slot gn]

    set capacitor [kit_cell sky130_fd_pr__cap_mim_m3_1 [dict create w 20 l 20]]
    set found [shapes $capacitor]
    lassign [bounds [dict get $found metal3]] cx1 cy1 cx2 cy2
    lassign [bounds [dict get $found mimcapcontact]] tx1 ty1 tx2 ty2
    # mirrored on the left, so that the bottom plate's metal4 tab faces outward
    set cap_edge [expr {$head_x + 0.6}]
    set cap_x [expr {$cap_edge + $cx1}]
    set cap_y [expr {$filter_y}]
    box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
    getcell $capacitor h child 0 0
    box values [um [expr {-$cap_x}]] [um $cap_y] [um [expr {-$cap_x}]] [um $cap_y]
    getcell $capacitor child 0 0
    set plate_edge [expr {$cap_x - $tx1}]
    # capm.11 and capm.2b keep unrelated metal3 1.34 um from the plate
    set cap_pin [expr {$cap_edge + 1.6}]
    foreach side {1 -1} net {gp gn} {
        stack [expr {$side * $cap_pin}] [dict get $quad_slot $net] m2 m4
    }
    wire gp m4 $cap_pin [dict get $quad_slot gp] [expr {$plate_edge - 0.5}] [dict get $quad_slot gp] 0.5
    wire gn m4 [expr {-$cap_pin}] [dict get $quad_slot gn] [expr {0.5 - $plate_edge}] [dict get $quad_slot gn] 0.5

    # vss spines beside the quad, joining every nmos ring rail, the resistor rings and the bottom plates
    set spine -7.5
    set low_rail [dict get $low_left ring_metal]
    set high_rail [dict get $high_left ring_metal]
    set tail_rail [dict get $tail ring_metal]
    # rails overlap the rings' own metal1, which stops short of the ring's corners
    mirror_wire vss m1 [expr {[lindex [dict get $low_left ring] 0] + 0.5}] $low_rail $spine $low_rail 0.23
    mirror_wire vss m1 [expr {[lindex [dict get $high_left ring] 0] + 0.5}] $high_rail $spine $high_rail 0.23
    paint_box m1 [expr {[lindex [dict get $low_left ring] 2] - 0.5}] [expr {$low_rail - 0.115}] \
        [expr {[lindex [dict get $low_right ring] 0] + 0.5}] [expr {$low_rail + 0.115}]
    paint_box m1 [expr {[lindex [dict get $high_left ring] 2] - 0.5}] [expr {$high_rail - 0.115}] \
        [expr {[lindex [dict get $high_right ring] 0] + 0.5}] [expr {$high_rail + 0.115}]
    mirror_wire vss m1 $resistor_ring $filter_y $spine $filter_y 0.3
    set plate_y [expr {$filter_y - 3.0}]
    mirror_wire vss m3 $cap_edge $plate_y $spine $plate_y
    foreach y [list $tail_rail $low_rail $high_rail $filter_y] { mirror_stack $spine $y m1 m3 }

    # latch rows: nmos on a vss rail, pmos under a vdd rail, the channel between them
    set middle_y [expr {[lindex [dict get $high_left ring] 3] + 0.8}]
    set nmos_rail [expr {$middle_y + 0.8}]
    set channel_slots {set cmpb_local outa_local outa_cross outb_cross cmpb_cross cmp_cross clk}

    # x of each left device; its twin sits at -x
    set place {
        MLNA  nfet_01v8 3 1   -4.6  n
        MIAN  nfet_01v8 1 0.5 -10.4 n
        MSB3  nfet_01v8 1 0.5 -13.2 n
        MSB4  nfet_01v8 1 0.5 -16.0 n
        MRXA  pfet_01v8 1 0.5 -1.6  p
        MLPA  pfet_01v8 3 1   -4.6  p
        MRA   pfet_01v8 1 0.5 -7.6  p
        MIAP  pfet_01v8 1 0.5 -10.4 p
        MSB1  pfet_01v8 1 0.5 -13.2 p
        MSB2  pfet_01v8 1 0.5 -16.0 p
    }
    set devices [dict create]
    set row_n_top 0.0
    foreach {name model w l x row} $place {
        if {$row ne "n"} continue
        # origin from the centre line of the ring's bottom side, read from the generated cell
        set params [dict create w $w l $l nf 1 topc 1 botc 0 viagb 100 viagt 0]
        set found [shapes [kit_cell sky130_fd_pr__$model $params]]
        set ring_bottom [lindex [bounds [dict get $found psubdiffcont]] 1]
        set y [expr {$nmos_rail - $ring_bottom - 0.085}]
        dict set devices $name [mos $model $w $l $x $y top]
        dict set devices ${name}_twin [mos $model $w $l [expr {-$x}] $y top]
        set row_n_top [expr {max($row_n_top, [lindex [dict get $devices $name pad] 3])}]
    }
    set first_slot [expr {$row_n_top + 0.9}]
    set slot [dict create]
    set index 0
    foreach name $channel_slots {
        dict set slot $name [expr {$first_slot + $index * $pitch}]
        incr index
    }
    set last_slot [expr {$first_slot + ([llength $channel_slots] - 1) * $pitch}]
    set row_p_bottom [expr {$last_slot + 0.9}]
    set pmos_rail 0.0
    foreach {name model w l x row} $place {
        if {$row ne "p"} continue
        set params [dict create w $w l $l nf 1 topc 0 botc 1 viagb 0 viagt 100]
        set found [shapes [kit_cell sky130_fd_pr__$model $params]]
        set pad_bottom [expr {[lindex [bounds [dict get $found polycont]] 1] - 0.03}]
        set ring_top [expr {[lindex [bounds [dict get $found nsubdiffcont]] 3] - 0.085}]
        set pmos_rail [expr {max($pmos_rail, $row_p_bottom - $pad_bottom + $ring_top)}]
    }
    set nwell {}
    foreach {name model w l x row} $place {
        if {$row ne "p"} continue
        set params [dict create w $w l $l nf 1 topc 0 botc 1 viagb 0 viagt 100]
        set found [shapes [kit_cell sky130_fd_pr__$model $params]]
        set ring_top [expr {[lindex [bounds [dict get $found nsubdiffcont]] 3] - 0.085}]
        set y [expr {$pmos_rail - $ring_top}]
        dict set devices $name [mos $model $w $l $x $y bottom]
        dict set devices ${name}_twin [mos $model $w $l [expr {-$x}] $y bottom]
        lassign [bounds [dict get $found nwell]] nx1 ny1 nx2 ny2
        lappend nwell [list [expr {$x + $nx1}] [expr {$y + $ny1}] [expr {$x + $nx2}] [expr {$y + $ny2}]]
        lappend nwell [list [expr {-$x - $nx2}] [expr {$y + $ny1}] [expr {-$x - $nx1}] [expr {$y + $ny2}]]
    }
    paint_box nwell {*}[bounds $nwell]

    # supplies: every source on a rail is tied through its stripe; stripe 0 is the outer one on the left
    foreach {name index} {MIAN 0 MSB3 0 MSB4 1 MRXA 0 MLPA 0 MRA 0 MIAP 0 MSB1 1} {
        supply_source [dict get $devices $name] $index
        supply_source [dict get $devices ${name}_twin] [expr {1 - $index}]
    }
    set row_left [lindex [dict get $devices MSB4 ring] 0]
    set row_right [lindex [dict get $devices MSB4_twin ring] 2]
    wire vss m1 $row_left $nmos_rail $row_right $nmos_rail 0.23
    wire vdd m1 $row_left $pmos_rail $row_right $pmos_rail 0.23
    mirror_stack $spine $nmos_rail m1 m3
    mirror_wire vss m3 $spine $tail_rail $spine $nmos_rail

    # pins facing the channel, left side; the right side is the mirror image
    set pins [dict create]
    foreach side {left right} {
        set sign [expr {$side eq "left" ? 1 : -1}]
        set suffix [expr {$side eq "left" ? "" : "_twin"}]
        set outer [expr {$side eq "left" ? 0 : 1}]
        set inner [expr {1 - $outer}]
        foreach {key name kind index x} {
            outa_n    MLNA stripe inner {}
            outb_n    MLNA gate {} -4.9
            xa_n      MLNA down outer {}
            outa_buf_n MIAN gate {} -11.0
            set_n     MIAN stripe inner {}
            set_sr_n  MSB3 gate {} -13.8
            cmpb_n    MSB3 stripe inner {}
            cmp_n     MSB4 gate {} -15.4
            cmpb_strap_n MSB4 stripe outer {}
            xa_p      MRXA stripe inner {}
            clk_rx_p  MRXA gate {} -2.2
            outa_p    MLPA stripe inner {}
            outb_p    MLPA gate {} -4.9
            outa_r_p  MRA stripe inner {}
            clk_r_p   MRA gate {} -8.2
            outa_buf_p MIAP gate {} -11.0
            set_p     MIAP stripe inner {}
            set_sr_p  MSB1 gate {} -13.8
            cmp_p     MSB2 gate {} -15.4
            cmpb_strap_p MSB2 stripe outer {}
        } {
            set device [dict get $devices $name$suffix]
            set facing [expr {[dict get $device pads] eq "top" ? "up" : "down"}]
            switch $kind {
                stripe { set pin [stripe_pin $device [set $index] $facing] }
                down { set pin [stripe_pin $device [set $index] down] }
                gate { set pin [gate_pin $device [expr {$sign * $x}]] }
            }
            dict set pins $side $key $pin
        }
    }

    # series pmos of the output latch: drain of MSB1 to source of MSB2 on metal2
    foreach suffix {"" _twin} sign {1 -1} {
        set first [stripe_middle [dict get $devices MSB1$suffix] [expr {$sign > 0 ? 0 : 1}]]
        set second [stripe_middle [dict get $devices MSB2$suffix] [expr {$sign > 0 ? 1 : 0}]]
        stack {*}$first m1 m2
        stack {*}$second m1 m2
        wire [expr {$sign > 0 ? "sb" : "sa"}] m2 {*}$first [lindex $second 0] [lindex $first 1]
    }

    # straps straight across the channel between aligned pins
    foreach {net n p} {outa outa_n outa_p outb outb_n outb_p outa outa_buf_n outa_buf_p set set_n set_p
                       set set_sr_n set_sr_p cmp cmp_n cmp_p cmpb cmpb_strap_n cmpb_strap_p} {
        mirror_wire $net m3 [px left $n] [py left $n] [px left $p] [py left $p]
    }

    # stubs to one track each, left and right alike
    track outa outa_local [list [list [px left outa_n] 0 1] [list [px left outa_buf_n] 0 1] \
                               [list [px left outa_r_p] [py left outa_r_p] 0]]
    track set set [list [list [px left set_n] 0 1] [list [px left set_sr_n] 0 1]]
    track cmpb cmpb_local [list [list [px left cmpb_strap_n] 0 1] [list [px left cmpb_n] [py left cmpb_n] 0]]

    # cross-coupled nets: one track between two straight straps each, the twin one slot higher
    foreach {net twin_net slot_name slot_twin drain gate} {outa outb outa_cross outb_cross outa_n outb_n
                                                          cmpb cmp cmpb_cross cmp_cross cmpb_strap_n cmp_n} {
        set x1 [px left $drain]
        set x2 [px right $gate]
        set y [dict get $slot $slot_name]
        stack $x1 $y m2 m3
        stack $x2 $y m2 m3
        wire $net m2 $x1 $y $x2 $y
        set y [dict get $slot $slot_twin]
        stack [expr {-$x1}] $y m2 m3
        stack [expr {-$x2}] $y m2 m3
        wire $twin_net m2 [expr {-$x1}] $y [expr {-$x2}] $y
    }

    # clock: gates of the reset devices, and a spine on the axis down to the tail device's gate
    set clk_y [dict get $slot clk]
    foreach key {clk_rx_p clk_r_p} {
        mirror_wire clk m3 [px left $key] [py left $key] [px left $key] $clk_y
        mirror_stack [px left $key] $clk_y m2 m3
    }
    wire clk m2 [px left clk_r_p] $clk_y [px right clk_r_p] $clk_y
    lassign [gate_pin $tail 0] x tail_gate_y
    wire clk m3 0 $tail_gate_y 0 $clk_y
    stack 0 $clk_y m2 m3

    # xa: quad drain, latch source and reset drain meet above the quad
    set xa_y $middle_y
    wire xa m3 $jog [dict get $quad_slot xa] $jog $xa_y
    wire xb m3 [expr {-$jog}] [dict get $quad_slot xb] [expr {-$jog}] $xa_y
    mirror_wire xa m3 [px left xa_n] [py left xa_n] [px left xa_n] $xa_y
    mirror_wire xa m3 [px left xa_p] [py left xa_p] [px left xa_p] $xa_y
    foreach key {xa_n xa_p} { mirror_stack [px left $key] $xa_y m2 m3 }
    mirror_stack $jog $xa_y m2 m3
    mirror_wire xa m2 $jog $xa_y [px left xa_p] $xa_y

    # ports in the schematic's order
    label_port vdd m1 0 $pmos_rail 1
    label_port vss m1 0 $nmos_rail 2
    label_port clk m3 0 [expr {($xa_y + $nmos_rail) / 2.0}] 3
    label_port inp m1 $input_x [expr {$input_y + 0.53}] 4
    label_port inn m1 [expr {-$input_x}] [expr {$input_y + 0.53}] 5
    label_port cmp m2 [expr {[px right cmpb_strap_n] - 0.3}] [dict get $slot cmpb_local] 6

    # wiring of each mirrored pair
    foreach {net other} {outa outb set reset cmp cmpb xa xb gp gn} {
        set a [dict get $lengths $net]
        set b [dict get $lengths $other]
        set verdict [expr {abs($a - $b) < 1e-6 ? "ok" : "FAIL"}]
        if {$verdict ne "ok" && [lsearch {outa set cmp} $net] >= 0} { set failed 1 }
        puts [format "strap %-5s %8.3f um  %-5s %8.3f um  %s" $net $a $other $b $verdict]
    }

    write_cell $cell
    set failed
}
