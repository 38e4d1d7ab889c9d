# bias_ref: MN1 amid the eight MN2 units, the PMOS mirror crossed, then the start-up, enable
# and ready circuits, the reference resistors and the filter capacitor, row above row
source [file join [file dirname [info script]] common.tcl]

# each row has a channel above it with one metal3 track per net, reached by metal2 stubs;
# nets of several rows are joined by metal4 spines right of the rows
set track_width 0.5
set track_pitch 1.0
set stub_width 0.26
set stub_space 0.14
set ring_gap 1.2
set row_margin 1.5
set spine_width 0.6
set spine_pitch 1.2
set centroid_bound_um 0.001

# Magic extracts a snake of 20 folds on the 10 nm grid 1.69 um shorter than drawn (19.58 um
# folds give 389.91 um), so the folds are drawn that much longer. Some lengths extract 10 um
# shorter again (19.5 um folds gave 378.31 um), and LVS holds the value within 1 %.
set snake_allowance 1.69

proc via1_at {x y along} {
    lassign [expr {$along eq "x" ? {0.16 0.13} : {0.13 0.16}}] half_x half_y
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} {
        paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# a generated device placed with the lower left of its fixed box at x, y
proc generate {name device params x y} {
    load ${name}_scratch -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name \
        {*}[dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
    set child [instance list celldef $name]
    load bias_ref -silent
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $child child ll
}

proc body_tap {x y} {
    contact_box mcon $x $y 0.17 0.17
    paint_box m1 [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y + 0.17}]
}

proc fold {length fingers} {
    return [format %.2f [expr {($length + $::snake_allowance) / $fingers}]]
}

# sizes of a row item from its description, before it is drawn: ring width and half height
proc extent {item} {
    lassign $item type name
    switch $type {
        fet {
            lassign $item type name kind w l nf
            return [list [expr {$nf * ($l + 0.29) + 1.14}] [expr {$w / 2.0 + ([string match p* $kind] ? 0.83 : 0.785)}]]
        }
        res {
            lassign $item type name length fingers
            return [list [expr {$fingers * 0.83 + 0.65}] [expr {([fold $length $fingers]) / 2.0 + 0.565}]]
        }
        cap {
            lassign $item type name w l
            return [list [expr {$w + 3.86}] [expr {$l / 2.0 + 2.1}]]
        }
    }
}

# terminals as {net x y kind}; a fet's diffusion columns alternate between its two channel ends
proc draw_fet {item cx cy} {
    lassign $item type name kind w l nf drain gate source body
    lassign [extent $item] width half_y
    set half_x [expr {$width / 2.0}]
    set pitch [expr {$l + 0.29}]
    generate $name $kind [dict create w $w l $l nf $nf] [expr {$cx - $half_x}] [expr {$cy - $half_y}]

    set terminals {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        lappend terminals [list [expr {$k % 2 ? $source : $drain}] $column [expr {$cy + $w / 2.0 - 0.16}] diffusion]
    }

    # gate pads joined on metal1 at both ends, reached beside the last column unless the gate is long enough
    set pad [expr {$w / 2.0 + 0.275}]
    set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
    set gate_x [expr {$nf == 1 && $l >= 0.6 ? $cx : $cx + $nf * $pitch / 2.0 + 0.45}]
    foreach y [list [expr {$cy + $pad}] [expr {$cy - $pad}]] {
        paint_box m1 [expr {min($first, $gate_x) - 0.145}] [expr {$y - 0.115}] \
            [expr {max($last, $gate_x) + 0.145}] [expr {$y + 0.115}]
    }
    lappend terminals [list $gate $gate_x [expr {$cy + $pad}] gate]

    body_tap [expr {$cx - $half_x}] [expr {$cy + $half_y}]
    lappend terminals [list $body [expr {$cx - $half_x}] [expr {$cy + $half_y}] body]
    return $terminals
}

# both ends of an even number of folds sit at the bottom of the ring, 0.74 um in from its sides
proc draw_res {item cx cy} {
    lassign $item type name length fingers upper lower body
    lassign [extent $item] width half_y
    set half_x [expr {$width / 2.0}]
    generate $name res_high_po_0p35 [dict create l [fold $length $fingers] nx $fingers snake 1 guard 1] \
        [expr {$cx - $half_x}] [expr {$cy - $half_y}]
    set terminals {}
    set bottom [expr {$cy - $half_y}]
    foreach net [list $upper $lower] x [list [expr {$cx - $half_x + 0.74}] [expr {$cx + $half_x - 0.74}]] {
        contact_box mcon $x [expr {$bottom + 1.645}] 0.17 1.8
        paint_box m1 [expr {$x - 0.13}] [expr {$bottom + 0.645}] [expr {$x + 0.13}] [expr {$bottom + 2.645}]
        lappend terminals [list $net $x [expr {$bottom + 2.4}] diffusion]
    }
    body_tap [expr {$cx - $half_x}] [expr {$cy + $half_y}]
    lappend terminals [list $body [expr {$cx - $half_x}] [expr {$cy + $half_y}] body]
    return $terminals
}

# MIM capacitor: the bottom plate is reached on a metal3 tab at its left, the top plate by a
# metal4 tab over the top edge down to a metal3 pad 1.2 um clear of the bottom plate
proc draw_cap {item cx cy} {
    lassign $item type name w l top bottom
    generate $name cap_mim_m3_1 [dict create w $w l $l] [expr {$cx - $w / 2.0 - 0.93}] [expr {$cy - $l / 2.0 - 0.2}]
    set plate_left [expr {$cx - $w / 2.0 - 0.93}]
    set plate_y [expr {$cy + $l / 2.0 - 0.5}]
    paint_box m3 [expr {$plate_left - 1.0}] [expr {$plate_y - 0.5}] [expr {$plate_left + 0.1}] [expr {$plate_y + 0.5}]
    set plate_x [expr {$plate_left - 0.5}]
    contact_box via2 $plate_x $plate_y 0.28 0.28
    set tab_y [expr {$cy + $l / 2.0 + 1.8}]
    paint_box m4 [expr {$cx - 0.5}] [expr {$cy + $l / 2.0 - 1.0}] [expr {$cx + 0.5}] [expr {$tab_y + 0.3}]
    contact_box via3 $cx $tab_y 0.32 0.32
    paint_box m3 [expr {$cx - 0.3}] [expr {$tab_y - 0.3}] [expr {$cx + 0.3}] [expr {$tab_y + 0.3}]
    contact_box via2 $cx $tab_y 0.28 0.28
    return [list [list $bottom $plate_x $plate_y plate] [list $top $cx $tab_y plate]]
}

run_cell bias_ref.tcl {
    start_cell bias_ref

    # rows from the bottom; a dummy's every terminal is on its rail
    set rows [list \
        passive {
            {res R1 390 20 rm rs vss}
            {res R2 390 20 vss rm vss}
            {cap CF 16 16 r vss}
        } array {
            {fet MD00 nfet_01v8 2 8 1 vss vss vss vss}
            {fet MN2A nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN2B nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN2C nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MD01 nfet_01v8 2 8 1 vss vss vss vss}
        } array {
            {fet MD10 nfet_01v8 2 8 1 vss vss vss vss}
            {fet MN2D nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN1 nfet_01v8 2 8 1 vbn vbn vss vss}
            {fet MN2E nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MD11 nfet_01v8 2 8 1 vss vss vss vss}
        } array {
            {fet MD20 nfet_01v8 2 8 1 vss vss vss vss}
            {fet MN2F nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN2G nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN2H nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MD21 nfet_01v8 2 8 1 vss vss vss vss}
        } nmos {
            {fet MEN nfet_01v8 0.42 1 1 enb en vss vss}
            {fet MOFFN nfet_01v8 0.42 1 1 vbn enb vss vss}
            {fet MSU3 nfet_01v8 2 1 1 s vbn vss vss}
            {fet MSU4 nfet_01v8 0.42 1 1 s enb vss vss}
            {fet MSU5 nfet_01v8 0.42 8 1 vbp s vss vss}
            {fet MC2 nfet_01v8 2 8 1 c vbn k1 vss}
            {fet MC3 nfet_01v8 2 8 1 k1 vbn vss vss}
            {fet MV2 nfet_01v8_lvt 2 16 1 v1 v1 vss vss}
            {fet MD2 nfet_01v8 1 16 1 d vbn vss vss}
            {fet MD4 nfet_01v8 0.42 1 1 d db h vss}
            {fet MD3 nfet_01v8 1 16 1 h vbn vss vss}
        } nmos {
            {fet MI2 nfet_01v8 0.42 1 1 ab a vss vss}
            {fet MI4 nfet_01v8 0.42 1 1 db d vss vss}
            {fet MR4 nfet_01v8 0.42 0.5 1 flag c vss vss}
            {fet MR5 nfet_01v8 0.42 0.5 1 flag db vss vss}
            {fet MR6 nfet_01v8 0.42 0.5 1 flag enb vss vss}
            {fet MR8 nfet_01v8 0.42 0.5 1 flag ab vss vss}
            {fet MA2 nfet_01v8 2 8 1 a vbn q1 vss}
            {fet MA3 nfet_01v8 2 8 1 q1 vbn q2 vss}
            {fet MA4 nfet_01v8 2 8 1 q2 vbn q3 vss}
            {fet MA5 nfet_01v8 2 8 1 q3 vbn vss vss}
            {fet MA6 nfet_01v8 0.42 1 1 a enb vss vss}
            {fet MF8 nfet_01v8 0.42 0.5 1 flagb flag vss vss}
            {fet MF1 nfet_01v8 0.42 0.5 1 r flagb vss vss}
            {fet MF2 nfet_01v8 0.42 0.5 1 p readyb n1 vss}
            {fet MF3 nfet_01v8 0.42 0.5 1 n1 flag g1 vss}
            {fet MF4 nfet_01v8 2 8 1 g1 vbn vss vss}
            {fet MG2 nfet_01v8 0.42 2 1 readyb r vss vss}
            {fet MG4 nfet_01v8 0.42 0.5 1 ready readyb vss vss}
        } mirror {
            {fet MDP0 pfet_01v8 8 4 1 vdd vdd vdd vdd}
            {fet MP1A pfet_01v8 8 4 1 y1 vbp vdd vdd}
            {fet MP2A pfet_01v8 8 4 1 y2 vbp vdd vdd}
            {fet MDP1 pfet_01v8 8 4 1 vdd vdd vdd vdd}
        } mirror {
            {fet MDP2 pfet_01v8 32 1 1 vdd vdd vdd vdd}
            {fet MP2B pfet_01v8 32 1 1 vbn vbp y2 vdd}
            {fet MP1B pfet_01v8 32 1 1 vbp vbp y1 vdd}
            {fet MDP3 pfet_01v8 32 1 1 vdd vdd vdd vdd}
        } pmos {
            {fet MEP pfet_01v8 0.42 1 1 enb en vdd vdd}
            {fet MOFFP pfet_01v8 0.42 1 1 vbp en vdd vdd}
            {fet MC7 pfet_01v8 0.42 1 1 c en vdd vdd}
            {fet MSU1 pfet_01v8 0.5 10 1 s1 enb vdd vdd}
            {fet MSU2 pfet_01v8 0.5 10 1 s ready s1 vdd}
            {fet MC1 pfet_01v8 8 16 1 c vbp vdd vdd}
            {fet MV1 pfet_01v8 8 16 1 v1 vbp vdd vdd}
            {fet MA1 pfet_01v8 8 8 1 a vbp vdd vdd}
            {fet MD1 pfet_01v8 1 2 1 d v1 vdd vdd}
            {fet MI1 pfet_01v8 0.42 1 1 ab a vdd vdd}
            {fet MI3 pfet_01v8 0.42 1 1 db d vdd vdd}
            {fet MR1 pfet_01v8 0.42 0.5 1 r1 c vdd vdd}
            {fet MR2 pfet_01v8 0.42 0.5 1 r2 db r1 vdd}
            {fet MR7 pfet_01v8 0.42 0.5 1 r3 ab r2 vdd}
            {fet MR3 pfet_01v8 0.42 0.5 1 flag enb r3 vdd}
            {fet MF7 pfet_01v8 0.42 0.5 1 flagb flag vdd vdd}
            {fet MF5 pfet_01v8 1 4 1 p p vdd vdd}
            {fet MF6 pfet_01v8 1 4 1 r p vdd vdd}
            {fet MK pfet_01v8 0.42 4 1 r readyb vdd vdd}
            {fet MG1 pfet_01v8 0.42 2 1 readyb r vdd vdd}
            {fet MG3 pfet_01v8 0.42 0.5 1 ready readyb vdd vdd}
        }]

    # The mirror stays in whole units, because halves of half the width shift the threshold
    # and moved the reference current by 4 %. The 8/4 pair and the 32/1 pair are crossed in
    # two rows at the same two centres, so each side of the mirror, one 8/4 and one 32/1 of
    # equal gate area, has the same centroid.
    set mirror_pitch 6.63
    set pinned [dict create MP1A 12.0 MP2A [expr {12.0 + $mirror_pitch}] MP2B 12.0 MP1B [expr {12.0 + $mirror_pitch}]]
    dict set pinned MDP0 [expr {12.0 - $mirror_pitch}]
    dict set pinned MDP1 [expr {12.0 + 2 * $mirror_pitch}]
    dict set pinned MDP2 [expr {12.0 - 3.63}]
    dict set pinned MDP3 [expr {12.0 + $mirror_pitch + 3.63}]

    # nets of each row, and channels as wide as their nets; the array's rows share one width
    # so that they stay evenly spaced
    set row_nets {}
    set array_tracks 0
    foreach {group items} $rows {
        set nets {}
        foreach item $items {
            lassign $item type
            switch $type {
                fet { lappend nets {*}[lrange $item 6 9] }
                res { lappend nets {*}[lrange $item 4 6] }
                cap { lappend nets {*}[lrange $item 4 5] }
            }
        }
        set nets [lsort -unique $nets]
        lappend row_nets $nets
        if {$group eq "array"} { set array_tracks [expr {max($array_tracks, [llength $nets])}] }
    }

    # draw the rows
    set centres [dict create]
    set channels {}
    set stubs {}
    set right 0.0
    set y_floor 0.0
    set index 0
    foreach {group items} $rows {
        set nets [lindex $row_nets $index]
        set half 0.0
        set width [expr {-$ring_gap}]
        foreach item $items {
            lassign [extent $item] w h
            set half [expr {max($half, $h)}]
            set width [expr {$width + $w + $ring_gap}]
        }
        set cy [expr {$y_floor + $row_margin + $half}]
        set x 0.0
        foreach item $items {
            lassign [extent $item] w h
            set name [lindex $item 1]
            set cx [expr {$x + $w / 2.0}]
            if {[dict exists $pinned $name]} {
                if {[dict get $pinned $name] < $cx - 1e-6} { error "$name cannot sit at its pinned centre" }
                set cx [dict get $pinned $name]
                set x [expr {$cx - $w / 2.0}]
            }
            foreach t [draw_[lindex $item 0] $item $cx $cy] { lappend stubs [list {*}$t $name $index] }
            dict set centres $name [list $cx $cy]
            set x [expr {$x + $w + $ring_gap}]
        }
        set width [expr {$x - $ring_gap}]
        set right [expr {max($right, $width)}]
        if {$group in {mirror pmos}} {
            set well [expr {$half + 0.265}]
            paint_box nwell -0.265 [expr {$cy - $well}] [expr {$width + 0.265}] [expr {$cy + $well}]
        }
        set tracks [expr {$group eq "array" ? $array_tracks : [llength $nets]}]
        set base [expr {$cy + $half + 1.0}]
        lappend channels [list $base $nets]
        set y_floor [expr {$base + $tracks * $track_pitch}]
        incr index
    }

    # which rows each net is in; a net of two or more rows gets a spine
    set net_rows [dict create]
    set index 0
    foreach nets $row_nets {
        foreach net $nets { dict lappend net_rows $net $index }
        incr index
    }
    set spine [dict create]
    set spine_x [expr {$right + 2.0}]
    foreach net [lsort [dict keys $net_rows]] {
        if {[llength [dict get $net_rows $net]] > 1} {
            dict set spine $net $spine_x
            set spine_x [expr {$spine_x + $spine_pitch}]
        }
    }

    # stubs up to the tracks, each clear of its neighbours in the row
    set track_y [dict create]
    set index 0
    foreach channel $channels {
        lassign $channel base nets
        set xs [lsort -real [lmap s $stubs { expr {[lindex $s 5] == $index ? [lindex $s 1] : [continue]} }]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] < $stub_width + $stub_space - 1e-6} {
                error "stubs at [lindex $xs $i] um in row $index are too close"
            }
        }
        foreach net $nets {
            dict set track_y $index $net [expr {$base + ([lsearch -exact $nets $net] + 0.5) * $track_pitch}]
        }
        incr index
    }
    set span [dict create]
    foreach s $stubs {
        lassign $s net x y kind owner row
        set ty [dict get $track_y $row $net]
        if {$kind ne "plate"} {
            via1_at $x $y [expr {$kind eq "gate" ? "x" : "y"}]
        }
        paint_box m2 [expr {$x - $stub_width / 2}] [expr {$y - 0.13}] [expr {$x + $stub_width / 2}] [expr {$ty + 0.14}]
        contact_box via2 $x $ty 0.28 0.28
        dict lappend span "$row $net" $x
    }
    dict for {key xs} $span {
        lassign $key row net
        set ty [dict get $track_y $row $net]
        if {[dict exists $spine $net]} {
            lappend xs [dict get $spine $net]
            contact_box via3 [dict get $spine $net] $ty 0.32 0.32
        }
        paint_box m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - $track_width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ty + $track_width / 2}]
    }
    dict for {net sx} $spine {
        set ys [lmap row [dict get $net_rows $net] { dict get $track_y $row $net }]
        paint_box m4 [expr {$sx - $spine_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$sx + $spine_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }

    # ports on their spines, or on their one track, off the vias
    set index 0
    foreach net {vdd vss en vbp vbn ready} {
        if {[dict exists $spine $net]} {
            set ys [lmap row [dict get $net_rows $net] { dict get $track_y $row $net }]
            set x [dict get $spine $net]
            set y [expr {[tcl::mathfunc::max {*}$ys] + 0.24}]
            box values [um $x] [um $y] [um $x] [um $y]
            label $net c m4
        } else {
            set row [lindex [dict get $net_rows $net] 0]
            set y [expr {[dict get $track_y $row $net] + 0.2}]
            set x [expr {[tcl::mathfunc::min {*}[dict get $span "$row $net"]] - 0.2}]
            box values [um $x] [um $y] [um $x] [um $y]
            label $net c m3
        }
        port make [incr index]
    }

    # centroids of the matched groups
    set failed 0
    proc centroid {centres names} {
        set sx 0.0
        set sy 0.0
        foreach name $names {
            lassign [dict get $centres $name] x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        return [list [expr {$sx / [llength $names]}] [expr {$sy / [llength $names]}]]
    }
    foreach {label first second} {
        "MN2 against MN1" {MN2A MN2B MN2C MN2D MN2E MN2F MN2G MN2H} {MN1}
        "mirror side 2 against side 1" {MP2A MP2B} {MP1A MP1B}
    } {
        lassign [centroid $centres $first] x1 y1
        lassign [centroid $centres $second] x2 y2
        set dx [expr {abs($x1 - $x2) < 5e-4 ? 0.0 : $x1 - $x2}]
        set dy [expr {abs($y1 - $y2) < 5e-4 ? 0.0 : $y1 - $y2}]
        set verdict [expr {abs($dx) <= $centroid_bound_um && abs($dy) <= $centroid_bound_um ? "ok" : "FAIL"}]
        if {$verdict ne "ok"} { set failed 1 }
        puts [format "centroid %-30s dx %8.3f um  dy %8.3f um  %s" $label $dx $dy $verdict]
    }

    write_cell bias_ref
    set failed
}
