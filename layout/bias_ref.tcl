# bias_ref: the NMOS array, the crossed PMOS mirror and the reference resistors at the left, the
# ready detectors beside them at the right, and the start-up, enable and detector gates in the
# two rows between the array and the mirror
source [file join [file dirname [info script]] common.tcl]

# each row has a channel above it of metal3 tracks, reached by metal2 stubs; nets of several
# rows are joined by metal4 spines placed among their terminals
set track_width 0.5
set track_pitch 1.0
set track_space 0.5
set channel_gap 0.5
set stub_pitch 0.44
set ring_gap 1.2
set row_margin 0.75
set spine_width 0.6
set spine_pitch 1.2
set centroid_bound_um 0.001

# Detector and bias nets never take neighbouring tracks or spines where they overlap, so that
# a trip of one detector does not kick another. Two wires closer than run_space run in parallel,
# and two of these nets may run so for at most run_bound_um in all, their stubs included.
set apart {a ab c d db v1 flag r vbp vbn}
set run_space 1.0
set run_bound_um 20.0

# Magic extracts a snake of 20 folds on the 10 nm grid 1.69 um shorter than drawn (19.58 um
# folds give 389.91 um), so the folds are drawn that much longer. Some lengths extract 10 um
# shorter again (19.5 um folds gave 378.31 um), and LVS holds the value within 1 %.
set snake_allowance 1.69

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

# a fet's gate is reached beside its last column unless the gate is long enough
proc gate_x {item cx} {
    lassign $item type name kind w l nf
    return [expr {$nf == 1 && $l >= 0.6 ? $cx : $cx + $nf * ($l + 0.29) / 2.0 + 0.45}]
}

# terminals as {net x y kind}; a fet's diffusion columns alternate between its two channel ends,
# a resistor's two ends sit at the bottom of its ring, 0.74 um in from its sides
proc terminals {item cx cy} {
    lassign [extent $item] width half_y
    set half_x [expr {$width / 2.0}]
    set found {}
    switch [lindex $item 0] {
        fet {
            lassign $item type name kind w l nf drain gate source
            for {set k 0} {$k <= $nf} {incr k} {
                lappend found [list [expr {$k % 2 ? $source : $drain}] [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}] \
                                   [expr {$cy + $w / 2.0 - 0.16}] diffusion]
            }
            lappend found [list $gate [gate_x $item $cx] [expr {$cy + $w / 2.0 + 0.275}] gate]
        }
        res {
            lassign $item type name length fingers upper lower
            foreach net [list $upper $lower] x [list [expr {$cx - $half_x + 0.74}] [expr {$cx + $half_x - 0.74}]] {
                lappend found [list $net $x [expr {$cy - $half_y + 2.4}] diffusion]
            }
        }
        cap {
            lassign $item type name w l top bottom
            return [list [list $bottom [expr {$cx - $w / 2.0 - 1.43}] [expr {$cy + $l / 2.0 - 0.5}] plate] \
                         [list $top $cx [expr {$cy + $l / 2.0 + 1.8}] plate]]
        }
    }
    lappend found [list [lindex $item end] [expr {$cx - $half_x}] [expr {$cy + $half_y}] body]
    return $found
}

proc draw {item cx cy} {
    lassign [extent $item] width half_y
    set left [expr {$cx - $width / 2.0}]
    set bottom [expr {$cy - $half_y}]
    switch [lindex $item 0] {
        fet {
            lassign $item type name kind w l nf
            generate $name $kind [dict create w $w l $l nf $nf] $left $bottom

            # gate pads joined on metal1 at both ends of the fingers
            set first [expr {$cx + (0.5 - $nf / 2.0) * ($l + 0.29)}]
            set last [expr {$cx + ($nf / 2.0 - 0.5) * ($l + 0.29)}]
            set gate [gate_x $item $cx]
            foreach y [list [expr {$cy + $w / 2.0 + 0.275}] [expr {$cy - $w / 2.0 - 0.275}]] {
                paint_box m1 [expr {min($first, $gate) - 0.145}] [expr {$y - 0.115}] \
                    [expr {max($last, $gate) + 0.145}] [expr {$y + 0.115}]
            }
        }
        res {
            lassign $item type name length fingers
            generate $name res_high_po_0p35 [dict create l [fold $length $fingers] nx $fingers snake 1 guard 1] \
                $left $bottom
            foreach x [list [expr {$left + 0.74}] [expr {$left + $width - 0.74}]] {
                contact_box mcon $x [expr {$bottom + 1.645}] 0.17 1.8
                paint_box m1 [expr {$x - 0.13}] [expr {$bottom + 0.645}] [expr {$x + 0.13}] [expr {$bottom + 2.645}]
            }
        }
        cap {
            # MIM: the bottom plate is reached on a metal3 tab at its left, the top plate by a
            # metal4 tab over the top edge down to a metal3 pad 1.2 um clear of the bottom plate
            lassign $item type name w l
            set plate_left [expr {$cx - $w / 2.0 - 0.93}]
            generate $name cap_mim_m3_1 [dict create w $w l $l] $plate_left [expr {$cy - $l / 2.0 - 0.2}]
            set plate_y [expr {$cy + $l / 2.0 - 0.5}]
            paint_box m3 [expr {$plate_left - 1.0}] [expr {$plate_y - 0.5}] [expr {$plate_left + 0.1}] [expr {$plate_y + 0.5}]
            contact_box via2 [expr {$plate_left - 0.5}] $plate_y 0.28 0.28
            set tab_y [expr {$cy + $l / 2.0 + 1.8}]
            paint_box m4 [expr {$cx - 0.5}] [expr {$cy + $l / 2.0 - 1.0}] [expr {$cx + 0.5}] [expr {$tab_y + 0.3}]
            contact_box via3 $cx $tab_y 0.32 0.32
            paint_box m3 [expr {$cx - 0.3}] [expr {$tab_y - 0.3}] [expr {$cx + 0.3}] [expr {$tab_y + 0.3}]
            contact_box via2 $cx $tab_y 0.28 0.28
            return
        }
    }
    body_tap $left [expr {$cy + $half_y}]
}

proc spread {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

run_cell bias_ref.tcl {
    start_cell bias_ref

    # Rows from the bottom, the core's part first in each. A dummy's every terminal is on its
    # rail. The detectors' sinks sit beside the array and their sources beside the mirror, and
    # the filter's devices under its MIM.
    set rows [list \
        {
            {fet MD00 nfet_01v8 2 8 1 vss vss vss vss}
            {fet MN2A nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN2B nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN2C nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MD01 nfet_01v8 2 8 1 vss vss vss vss}
            flush
            {fet MA4 nfet_01v8 2 8 1 q2 vbn q3 vss}
            {fet MA5 nfet_01v8 2 8 1 q3 vbn vss vss}
            {fet MV2 nfet_01v8_lvt 2 16 1 v1 v1 vss vss}
        } {
            {fet MD10 nfet_01v8 2 8 1 vss vss vss vss}
            {fet MN2D nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN1 nfet_01v8 2 8 1 vbn vbn vss vss}
            {fet MN2E nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MD11 nfet_01v8 2 8 1 vss vss vss vss}
            flush
            {fet MC3 nfet_01v8 2 8 1 k1 vbn vss vss}
            {fet MA3 nfet_01v8 2 8 1 q1 vbn q2 vss}
            {fet MD3 nfet_01v8 1 16 1 h vbn vss vss}
        } {
            {fet MD20 nfet_01v8 2 8 1 vss vss vss vss}
            {fet MN2F nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN2G nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MN2H nfet_01v8 2 8 1 vbp vbn rs vss}
            {fet MD21 nfet_01v8 2 8 1 vss vss vss vss}
            flush
            {fet MC2 nfet_01v8 2 8 1 c vbn k1 vss}
            {fet MA2 nfet_01v8 2 8 1 a vbn q1 vss}
            {fet MD2 nfet_01v8 1 16 1 d vbn vss vss}
        } {
            {fet MEN nfet_01v8 0.42 1 1 enb en vss vss}
            {fet MOFFN nfet_01v8 0.42 1 1 vbn enb vss vss}
            {fet MSU4 nfet_01v8 0.42 1 1 s enb vss vss}
            {fet MSU3 nfet_01v8 2 1 1 s vbn vss vss}
            {fet MSU5 nfet_01v8 0.42 8 1 vbp s vss vss}
            {fet MA6 nfet_01v8 0.42 1 1 a enb vss vss}
            {fet MI2 nfet_01v8 0.42 1 1 ab a vss vss}
            {fet MR8 nfet_01v8 0.42 0.5 1 flag ab vss vss}
            {fet MR4 nfet_01v8 0.42 0.5 1 flag c vss vss}
            {fet MR6 nfet_01v8 0.42 0.5 1 flag enb vss vss}
            {fet MR5 nfet_01v8 0.42 0.5 1 flag db vss vss}
            {fet MI4 nfet_01v8 0.42 1 1 db d vss vss}
            {fet MD4 nfet_01v8 0.42 1 1 d db h vss}
            flush
            {fet MF8 nfet_01v8 0.42 0.5 1 flagb flag vss vss}
            {fet MF1 nfet_01v8 0.42 0.5 1 r flagb vss vss}
            {fet MF3 nfet_01v8 0.42 0.5 1 n1 flag g1 vss}
            {fet MF4 nfet_01v8 2 8 1 g1 vbn vss vss}
            {fet MF2 nfet_01v8 0.42 0.5 1 p readyb n1 vss}
            {fet MG2 nfet_01v8 0.42 2 1 readyb r vss vss}
            {fet MG4 nfet_01v8 0.42 0.5 1 ready readyb vss vss}
        } {
            {fet MEP pfet_01v8 0.42 1 1 enb en vdd vdd}
            {fet MOFFP pfet_01v8 0.42 1 1 vbp en vdd vdd}
            {fet MSU1 pfet_01v8 0.5 10 1 s1 enb vdd vdd}
            {fet MSU2 pfet_01v8 0.5 10 1 s ready s1 vdd}
            {fet MI1 pfet_01v8 0.42 1 1 ab a vdd vdd}
            {fet MR3 pfet_01v8 0.42 0.5 1 flag enb r3 vdd}
            {fet MR7 pfet_01v8 0.42 0.5 1 r3 ab r2 vdd}
            {fet MR2 pfet_01v8 0.42 0.5 1 r2 db r1 vdd}
            {fet MR1 pfet_01v8 0.42 0.5 1 r1 c vdd vdd}
            {fet MC7 pfet_01v8 0.42 1 1 c en vdd vdd}
            {fet MI3 pfet_01v8 0.42 1 1 db d vdd vdd}
            {fet MD1 pfet_01v8 1 2 1 d v1 vdd vdd}
            flush
            {fet MF7 pfet_01v8 0.42 0.5 1 flagb flag vdd vdd}
            {fet MF5 pfet_01v8 1 4 1 p p vdd vdd}
            {fet MF6 pfet_01v8 1 4 1 r p vdd vdd}
            {fet MK pfet_01v8 0.42 4 1 r readyb vdd vdd}
            {fet MG1 pfet_01v8 0.42 2 1 readyb r vdd vdd}
            {fet MG3 pfet_01v8 0.42 0.5 1 ready readyb vdd vdd}
        } {
            {fet MDP0 pfet_01v8 8 4 1 vdd vdd vdd vdd}
            {fet MP1A pfet_01v8 8 4 1 y1 vbp vdd vdd}
            {fet MP2A pfet_01v8 8 4 1 y2 vbp vdd vdd}
            {fet MDP1 pfet_01v8 8 4 1 vdd vdd vdd vdd}
            flush
            {fet MC1 pfet_01v8 8 16 1 c vbp vdd vdd}
            {fet MA1 pfet_01v8 8 8 1 a vbp vdd vdd}
            {fet MV1 pfet_01v8 8 16 1 v1 vbp vdd vdd}
        } {
            {fet MDP2 pfet_01v8 32 1 1 vdd vdd vdd vdd}
            {fet MP2B pfet_01v8 32 1 1 vbn vbp y2 vdd}
            {fet MP1B pfet_01v8 32 1 1 vbp vbp y1 vdd}
            {fet MDP3 pfet_01v8 32 1 1 vdd vdd vdd vdd}
            {res R1 390 20 rm rs vss}
            {res R2 390 20 vss rm vss}
            flush
            {cap CF 16 16 r vss}
        }]

    set array_rows 3

    # The mirror stays in whole units, because halves of half the width shift the threshold
    # and moved the reference current by 4 %. The 8/4 pair and the 32/1 pair are crossed in
    # two rows at the same two centres, so each side of the mirror, one 8/4 and one 32/1 of
    # equal gate area, has the same centroid.
    set mirror_pitch 6.63
    set mirror_x [expr {2.715 + $mirror_pitch}]
    set pinned [dict create MP1A $mirror_x MP2A [expr {$mirror_x + $mirror_pitch}] \
                    MP2B $mirror_x MP1B [expr {$mirror_x + $mirror_pitch}]]
    dict set pinned MDP0 [expr {$mirror_x - $mirror_pitch}]
    dict set pinned MDP1 [expr {$mirror_x + 2 * $mirror_pitch}]
    dict set pinned MDP2 [expr {$mirror_x - 3.63}]
    dict set pinned MDP3 [expr {$mirror_x + $mirror_pitch + 3.63}]

    # places along each row, the items after "flush" moved to end at the cell's right edge
    set placed {}
    foreach items $rows {
        set x 0.0
        set row {}
        set split ""
        foreach item $items {
            if {$item eq "flush"} {
                set split [llength $row]
                continue
            }
            lassign [extent $item] w h
            set name [lindex $item 1]
            set cx [expr {$x + $w / 2.0}]
            if {[dict exists $pinned $name]} {
                if {[dict get $pinned $name] < $cx - 1e-6} { error "$name cannot sit at its pinned centre" }
                set cx [dict get $pinned $name]
            }
            lappend row [list $item $cx]
            set x [expr {$cx + $w / 2.0 + $ring_gap}]
        }
        lappend placed [list $row $split [expr {$x - $ring_gap}]]
    }
    set right [tcl::mathfunc::max {*}[lmap entry $placed { lindex $entry 2 }]]
    set placed [lmap entry $placed {
        lassign $entry row split width
        if {$split eq ""} { set split [llength $row] }
        concat [lrange $row 0 [expr {$split - 1}]] [lmap place [lrange $row $split end] {
            lassign $place item cx
            list $item [expr {$cx + $right - $width}]
        }]
    }]

    # terminals with their height from the row's top, since every item hangs from the top of
    # its row to keep the stubs short
    set row_terminals [lmap row $placed {
        concat {*}[lmap place $row {
            lassign $place item cx
            terminals $item $cx [expr {-[lindex [extent $item] 1]}]
        }]
    }]

    # rows of each net
    set net_rows [dict create]
    set index 0
    foreach found $row_terminals {
        foreach net [lsort -unique [lmap t $found { lindex $t 0 }]] { dict lappend net_rows $net $index }
        incr index
    }

    # Spines: the rails just outside the rows, every other net of two or more rows at the median
    # of its terminals, moved along the pitch until it clears the spines that share its rows,
    # and the MIM plates of the rows that it crosses
    set spines [dict create]
    set multi [dict filter $net_rows script {net list} { expr {[llength $list] > 1} }]
    set order [lmap entry [lsort -integer -decreasing -index 1 [lmap net [dict keys $multi] {
        lassign [spread [dict get $multi $net]] low high
        list $net [expr {$net in {vss vdd} ? 100 : $high - $low}]
    }]] { lindex $entry 0 }]
    foreach net $order {
        lassign [spread [dict get $multi $net]] low high
        switch $net {
            vss { set want -1.5 }
            vdd { set want [expr {$right + 1.5}] }
            default {
                set xs [lsort -real [concat {*}[lmap found $row_terminals {
                    lmap t $found { expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]} }
                }]]]
                set want [lindex $xs [expr {[llength $xs] / 2}]]
            }
        }
        for {set k 0} {1} {incr k} {
            set x [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $spine_pitch}]
            set clear 1
            dict for {other spine} $spines {
                lassign $spine other_x other_low other_high
                if {$other_low > $high || $other_high < $low} continue
                set space [expr {$net in $apart && $other in $apart ? 2 : 1}]
                if {abs($x - $other_x) < $space * $spine_pitch - 1e-6} { set clear 0 }
            }
            for {set row [expr {$low + 1}]} {$row <= $high} {incr row} {
                foreach entry [lindex $placed $row] {
                    lassign $entry item cx
                    if {[lindex $item 0] ne "cap"} continue
                    set half [expr {[lindex [extent $item] 0] / 2.0 + 1.0}]
                    if {abs($x - $cx) < $half} { set clear 0 }
                }
            }
            if {$clear} break
        }
        dict set spines $net [list $x $low $high]
    }

    # Tracks: each net's track spans its terminals and spine, and the channel's levels are
    # filled from the left, skipping a level where a track would lie beside one it is kept from
    set levels {}
    set channel_levels {}
    foreach found $row_terminals {
        set spans {}
        foreach net [lsort -unique [lmap t $found { lindex $t 0 }]] {
            set xs [lmap t $found { expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]} }]
            if {[dict exists $spines $net]} { lappend xs [lindex [dict get $spines $net] 0] }
            lassign [spread $xs] low high
            lappend spans [list $net [expr {$low - $track_width / 2}] [expr {$high + $track_width / 2}]]
        }
        set taken {}
        set level_of [dict create]
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net low high
            for {set level 0} {1} {incr level} {
                set clear 1
                foreach other $taken {
                    lassign $other other_net other_low other_high other_level
                    set overlap [expr {$other_low < $high && $other_high > $low}]
                    if {$other_level == $level && $other_low < $high + $track_space && $other_high > $low - $track_space} {
                        set clear 0
                    } elseif {abs($other_level - $level) == 1 && $overlap && $net in $apart && $other_net in $apart} {
                        set clear 0
                    }
                }
                if {$clear} break
            }
            lappend taken [list $net $low $high $level]
            dict set level_of $net [list $level $low $high]
        }
        lappend levels $level_of
        lappend channel_levels [expr {[tcl::mathfunc::max -1 {*}[lmap t $taken { lindex $t 3 }]] + 1}]
    }

    # the channels between the array's rows are equally wide, so that its rows stay evenly spaced
    set widest [tcl::mathfunc::max {*}[lrange $channel_levels 0 [expr {$array_rows - 2}]]]
    set channel_levels [lreplace $channel_levels 0 [expr {$array_rows - 2}] {*}[lrepeat [expr {$array_rows - 1}] $widest]]

    # draw the rows with their stubs and tracks; every drawn wire is kept as {net layer box}
    set wires {}
    set track_y [dict create]
    set centres [dict create]
    set y_floor 0.0
    set index 0
    foreach row $placed {
        set half [tcl::mathfunc::max {*}[lmap entry $row { lindex [extent [lindex $entry 0]] 1 }]]
        set top [expr {$y_floor + $row_margin + 2 * $half}]
        foreach entry $row {
            lassign $entry item cx
            set cy [expr {$top - [lindex [extent $item] 1]}]
            draw $item $cx $cy
            dict set centres [lindex $item 1] [list $cx $cy]
        }

        # one n-well over each run of neighbouring PMOS in the row
        set wells {}
        set edge -inf
        foreach entry $row {
            lassign $entry item cx
            lassign [extent $item] w h
            set pmos [expr {[lindex $item 0] eq "fet" && [string match p* [lindex $item 2]]}]
            if {$pmos && $cx - $w / 2 - $edge < $ring_gap + 1e-6} {
                lset wells end [list [lindex $wells end 0] [expr {$cx + $w / 2}] [expr {max([lindex $wells end 2], $h)}]]
            } elseif {$pmos} {
                lappend wells [list [expr {$cx - $w / 2}] [expr {$cx + $w / 2}] $h]
            }
            set edge [expr {$pmos ? $cx + $w / 2 : -inf}]
        }
        foreach well $wells {
            lassign $well left right_edge depth
            paint_box nwell [expr {$left - 0.265}] [expr {$top - 2 * $depth - 0.265}] \
                [expr {$right_edge + 0.265}] [expr {$top + 0.265}]
        }

        # stubs up to the tracks, each clear of its neighbours in the row
        set base [expr {$top + $channel_gap}]
        set found [lindex $row_terminals $index]
        set xs [lsort -real [lmap t $found { lindex $t 1 }]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] < $stub_pitch - 1e-6} {
                error "stubs at [lindex $xs $i] um in row $index are too close"
            }
        }
        dict for {net track} [lindex $levels $index] {
            lassign $track level low high
            set ty [expr {$base + ($level + 0.5) * $track_pitch}]
            dict set track_y $index $net $ty
            paint_box m3 $low [expr {$ty - $track_width / 2}] $high [expr {$ty + $track_width / 2}]
            lappend wires [list $net m3 $low [expr {$ty - $track_width / 2}] $high [expr {$ty + $track_width / 2}]]
        }
        foreach t $found {
            lassign $t net x y kind
            set y [expr {$top + $y}]
            set ty [dict get $track_y $index $net]
            if {$kind ne "plate"} { via1_at $x $y [expr {$kind eq "gate" ? "x" : "y"}] }
            paint_box m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.14}]
            contact_box via2 $x $ty 0.28 0.28
            lappend wires [list $net m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty]
        }
        set y_floor [expr {$base + [lindex $channel_levels $index] * $track_pitch}]
        incr index
    }

    # spines
    dict for {net spine} $spines {
        lassign $spine x low high
        set ys {}
        for {set row $low} {$row <= $high} {incr row} {
            if {![dict exists $track_y $row $net]} continue
            lappend ys [dict get $track_y $row $net]
            contact_box via3 $x [lindex $ys end] 0.32 0.32
        }
        lassign [spread $ys] bottom top
        set box [list [expr {$x - $spine_width / 2}] [expr {$bottom - 0.3}] [expr {$x + $spine_width / 2}] [expr {$top + 0.3}]]
        paint_box m4 {*}$box
        lappend wires [list $net m4 {*}$box]
        dict set spines $net [list $x $bottom $top]
    }

    # ports at the top of their spines
    set index 0
    foreach net {vdd vss en vbp vbn ready} {
        lassign [dict get $spines $net] x bottom top
        box values [um $x] [um [expr {$top + 0.24}]] [um $x] [um [expr {$top + 0.24}]]
        label $net c m4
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

    # Parallel runs: the length over which wires of two signal nets lie side by side on one
    # layer, summed over their wires. Metal3 runs along x, metal2 and metal4 along y.
    set runs [dict create]
    set signals [lmap w $wires { expr {[lindex $w 0] in {vdd vss} ? [continue] : $w} }]
    for {set i 0} {$i < [llength $signals]} {incr i} {
        lassign [lindex $signals $i] net layer x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < [llength $signals]} {incr j} {
            lassign [lindex $signals $j] other other_layer other_x1 other_y1 other_x2 other_y2
            if {$other_layer ne $layer || $other eq $net} continue
            set gap_x [expr {max($x1, $other_x1) - min($x2, $other_x2)}]
            set gap_y [expr {max($y1, $other_y1) - min($y2, $other_y2)}]
            if {$layer eq "m3"} { lassign [list $gap_y $gap_x] gap_x gap_y }
            if {$gap_x >= 0 && $gap_x < $run_space && $gap_y < 0} {
                set pair [lsort [list $net $other]]
                dict set runs $pair [expr {([dict exists $runs $pair] ? [dict get $runs $pair] : 0) - $gap_y}]
            }
        }
    }
    set longest {}
    set longest_apart {}
    dict for {pair length} $runs {
        if {$longest eq "" || $length > [lindex $longest 1]} { set longest [list $pair $length] }
        if {[lindex $pair 0] in $apart && [lindex $pair 1] in $apart &&
            ($longest_apart eq "" || $length > [lindex $longest_apart 1])} { set longest_apart [list $pair $length] }
    }
    foreach {label entry bound} [list "signal nets" $longest inf "kept-apart nets" $longest_apart $run_bound_um] {
        if {$entry eq ""} {
            puts [format "parallel run %-16s none" $label]
            continue
        }
        lassign $entry pair length
        set verdict [expr {$length <= $bound ? "ok" : "FAIL"}]
        if {$verdict ne "ok"} { set failed 1 }
        puts [format "parallel run %-16s %-6s %-6s %7.2f um  %s" $label {*}$pair $length $verdict]
    }

    write_cell bias_ref
    set failed
}
