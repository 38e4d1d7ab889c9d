# ota: rows of kit devices with their own guard rings, m2 tracks in the channels between rows,
# m3 stubs from the terminals and m3 spines at the right; Cc beside the output stage
source [file join [file dirname [info script]] common.tcl]

set gap 1.5
set track_pitch 0.8
set track_width 0.3
set stub_width 0.3
set channel_margin 1.2
set spine_pitch 1.5
set spine_width 0.6
set cap_side 27.0

set ports {vdd vss en inp inn trimp trimn vbp vbn out}

# rows from the bottom: name, device, w, l, fingers, then drain gate source body;
# a name starting with D is a dummy, every terminal on its rail
set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8
set q sky130_fd_pr__pfet_01v8_lvt
set r sky130_fd_pr__res_high_po_0p35
set rows [list \
    [list "D1 $n 8.5 16 1 vss vss vss vss" "MS1A $n 8.5 16 1 fa vbn vss vss" "MS2A $n 8.5 16 1 fb vbn vss vss" \
          "MS2B $n 8.5 16 1 fb vbn vss vss" "MS1B $n 8.5 16 1 fa vbn vss vss" "D2 $n 8.5 16 1 vss vss vss vss"] \
    [list "MC1 $n 16 2 1 oa vcn fa vss" "MC2 $n 16 2 1 ob vcn fb vss" "MCD $n 0.5 8 1 vcn vcn vss vss" \
          "MEN $n 0.42 1 1 enb en vss vss" "MDIS $n 0.42 1 1 ob enb vss vss"] \
    [list "D3 $p 32 3 1 vdd vdd vdd vdd" "MP1A $p 32 3 1 fa inn tail tail" "MP2A $p 32 3 1 fb inp tail tail" \
          "D4 $p 32 3 1 vdd vdd vdd vdd"] \
    [list "D5 $p 32 3 1 vdd vdd vdd vdd" "MP2B $p 32 3 1 fb inp tail tail" "MP1B $p 32 3 1 fa inn tail tail" \
          "D6 $p 32 3 1 vdd vdd vdd vdd"] \
    [list "D7 $q 0.75 10 1 vdd vdd vdd vdd" "MQ1A $q 0.75 10 1 q1 trimn ttail vdd" "MQ2A $q 0.75 10 1 q2 trimp ttail vdd" \
          "MQ2B $q 0.75 10 1 fb trimp q2 vdd" "MQ1B $q 0.75 10 1 fa trimn q1 vdd" "D8 $q 0.75 10 1 vdd vdd vdd vdd"] \
    [list "D9 $p 1 8 1 vdd vdd vdd vdd" "ML1A $p 1 8 1 ya oa vdd vdd" "ML3A $p 1 8 1 yb oa vdd vdd" \
          "ML3B $p 1 8 1 yb oa vdd vdd" "ML1B $p 1 8 1 ya oa vdd vdd" "D10 $p 1 8 1 vdd vdd vdd vdd"] \
    [list "D11 $p 4 1 1 vdd vdd vdd vdd" "ML2A $p 4 1 1 oa oa ya vdd" "ML4A $p 4 1 1 ob oa yb vdd" \
          "ML4B $p 4 1 1 ob oa yb vdd" "ML2B $p 4 1 1 oa oa ya vdd" "D12 $p 4 1 1 vdd vdd vdd vdd"] \
    [list "MT1 $p 8 4 5 x1 vbp vdd vdd" "MT2 $p 32 1 5 tail vbp x1 vdd" "MTT1 $p 8 4 2 x2 vbp vdd vdd" \
          "MTT2 $p 32 1 2 ttail vbp x2 vdd" "MCB $p 8 4 1 vcn vbp vdd vdd" "MEP $p 0.42 1 1 enb en vdd vdd"] \
    [list "MO2A $p 8 4 15 out vbp vdd vdd" "MO2B $p 8 4 15 out vbp vdd vdd" "MO1 $n 10 1 8 out ob vss vss" \
          "RZ $r 0.35 20 1 ob z vss vss"] \
]

# halves of every matched pair, by device name
set matched {
    {input_pair {MP1A MP1B} {MP2A MP2B}}
    {trim_pair {MQ1A MQ1B} {MQ2A MQ2B}}
    {sinks {MS1A MS1B} {MS2A MS2B}}
    {mirror_lower {ML1A ML1B} {ML3A ML3B}}
    {mirror_upper {ML2A ML2B} {ML4A ML4B}}
}

# rectangles of one layer in a saved cell, in um
proc mag_rects {def layers} {
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set found {}
    set current ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {[lsearch -exact $layers $current] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    return $found
}

# one generated cell for each distinct device, with its bounding box and terminal places
set defs [dict create]
proc device_def {device w l fingers} {
    global defs
    set key "$device $w $l $fingers"
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    load ota_scratch -silent
    box values 0 0 0 0
    if {[string match *res_* $device]} {
        set params [dict create l $l guard 1 viagl 100]
    } else {
        set params [dict create w $w l $l nf $fingers guard 1 topc 0 botc 1 viagl 100]
    }
    magic::gencell sky130::$device unit {*}[dict merge [sky130::${device}_defaults] $params]
    set def [instance list celldef unit]
    load $def
    select top cell
    set bbox [lmap v [box values] { expr {$v * 0.005} }]
    save $def
    load ota -silent

    # rings: the leftmost column of tap contacts
    set taps [lsort -real -index 0 [mag_rects $def {psubdiffcont nsubdiffcont}]]
    set ring [lindex $taps 0]
    set info [dict create def $def bbox $bbox ring [list [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}] \
                                                       [expr {[lindex $ring 1] + 0.4}]]]
    if {[string match *res_* $device]} {
        set ends [lsort -real -index 1 [mag_rects $def xpolycontact]]
        if {[llength $ends] != 2} { error "$def: expected two resistor ends" }
        dict set info ends [lmap e $ends { list [expr {([lindex $e 0] + [lindex $e 2]) / 2}] [expr {([lindex $e 1] + [lindex $e 3]) / 2}] }]
    } else {
        set columns [lsort -real -index 0 [mag_rects $def {ndiffc pdiffc}]]
        set gates [lsort -real -index 0 [mag_rects $def polycont]]
        if {[llength $columns] != $fingers + 1 || [llength $gates] != $fingers} {
            error "$def: [llength $columns] contact columns and [llength $gates] gate contacts for $fingers fingers"
        }
        dict set info columns $columns
        dict set info gates $gates
    }
    dict set defs $key $info
    return $info
}

proc via12 {x y} {
    paint_box m1 [expr {$x - 0.215}] [expr {$y - 0.215}] [expr {$x + 0.215}] [expr {$y + 0.215}]
    paint_box m2 [expr {$x - 0.215}] [expr {$y - 0.215}] [expr {$x + 0.215}] [expr {$y + 0.215}]
    contact_box via1 $x $y 0.26 0.26
}

proc via23 {x y} {
    paint_box m2 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    paint_box m3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    contact_box via2 $x $y 0.28 0.28
}

proc via34 {x y} {
    paint_box m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    contact_box via3 $x $y 0.32 0.32
}

# a terminal's via stack; returns where its m3 stub starts
proc terminal {x y direction} {
    via12 $x $y
    set y2 [expr {$direction eq "up" ? $y + 0.6 : $y - 0.6}]
    paint_box m2 [expr {$x - 0.215}] $y [expr {$x + 0.215}] $y2
    via23 $x $y2
    return [list $x $y2]
}

proc draw_ota {} {
    global rows matched ports gap track_pitch track_width stub_width channel_margin spine_pitch spine_width cap_side

    start_cell ota

    # device sizes first, so that each row knows its height
    set row_height {}
    foreach row $rows {
        set height 0.0
        foreach entry $row {
            lassign $entry name device w l fingers
            lassign [dict get [device_def $device $w $l $fingers] bbox] left bottom right top
            set height [expr {max($height, $top - $bottom)}]
        }
        lappend row_height $height
    }

    # stubs: up from drains, sources, bodies and upper resistor ends into the channel above;
    # down from gates and lower resistor ends into the channel below
    set up [dict create]
    set down [dict create]
    set centre [dict create]
    set rows_right 0.0
    set row_bottom {}
    set y 0.0
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        lappend row_bottom $y
        set x 0.0
        foreach entry [lindex $rows $index] {
            lassign $entry name device w l fingers drain gate source body
            if {[string match D* $name]} {
                set rail [expr {[string match *nfet* $device] ? "vss" : "vdd"}]
                lassign [list $rail $rail $rail $rail] drain gate source body
            }
            set info [device_def $device $w $l $fingers]
            lassign [dict get $info bbox] left bottom right top
            set ox [expr {$x - $left}]
            set oy [expr {$y + ([lindex $row_height $index] - ($top - $bottom)) / 2 - $bottom}]
            box values [um $ox] [um $oy] [um $ox] [um $oy]
            getcell [dict get $info def] child 0 0
            dict set centre $name [list $ox $oy]

            lassign [dict get $info ring] rx ry
            set rx [expr {$ox + $rx}]
            set ry [expr {$oy + $ry}]
            via12 $rx $ry
            paint_box m2 [expr {$rx - 0.9}] [expr {$ry - 0.215}] $rx [expr {$ry + 0.215}]
            via23 [expr {$rx - 0.9}] $ry
            dict lappend up $index [list $body [expr {$rx - 0.9}] $ry]

            if {[dict exists $info ends]} {
                lassign [dict get $info ends] lower upper
                dict lappend down $index [list $gate {*}[terminal [expr {$ox + [lindex $lower 0]}] [expr {$oy + [lindex $lower 1]}] down]]
                dict lappend up $index [list $drain {*}[terminal [expr {$ox + [lindex $upper 0]}] [expr {$oy + [lindex $upper 1]}] up]]
            } else {
                set column 0
                foreach c [dict get $info columns] {
                    lassign $c x1 y1 x2 y2
                    set net [expr {$column % 2 ? $drain : $source}]
                    dict lappend up $index [list $net {*}[terminal [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y2 - 0.1}] up]]
                    incr column
                }
                set gates [dict get $info gates]
                lassign [lindex $gates 0] gx1 gy1 gx2 gy2
                lassign [lindex $gates end] hx1 hy1 hx2 hy2
                # the generator's gate metal stands 0.03 um over the contact, 0.16 um under the columns
                paint_box m1 [expr {$ox + $gx1 - 0.06}] [expr {$oy + $gy1 - 0.03}] [expr {$ox + $hx2 + 0.06}] [expr {$oy + $gy2 + 0.03}]
                set gx [expr {$ox + ($gx1 + $gx2) / 2}]
                set gy [expr {$oy + $gy2 + 0.03 - 0.215}]
                dict lappend down $index [list $gate {*}[terminal $gx $gy down]]
            }
            set x [expr {$x + $right - $left + $gap}]
        }
        set rows_right [expr {max($rows_right, $x)}]
        set y [expr {$y + [lindex $row_height $index]}]

        # channel above this row: tracks of the stubs rising from it, then of those falling from the next
        set rising [lsort -unique [lmap s [expr {[dict exists $up $index] ? [dict get $up $index] : {}}] { lindex $s 0 }]]
        set next [expr {$index + 1}]
        set falling {}
        if {$next < $count} {
            foreach entry [lindex $rows $next] {
                lassign $entry name device w l fingers drain gate
                if {[string match D* $name]} { set gate [expr {[string match *nfet* $device] ? "vss" : "vdd"}] }
                lappend falling $gate
            }
            set falling [lsort -unique $falling]
        }
        set track_y [dict create]
        set ty [expr {$y + $channel_margin}]
        foreach net $rising { dict set track_y up,$net $ty; set ty [expr {$ty + $track_pitch}] }
        set ty [expr {$ty + $channel_margin}]
        foreach net $falling { dict set track_y down,$net $ty; set ty [expr {$ty + $track_pitch}] }
        dict set channels $index $track_y
        set y [expr {$ty + $channel_margin}]
    }
    # the channel under the first row holds its gates alone
    set falling {}
    foreach entry [lindex $rows 0] {
        lassign $entry name device w l fingers drain gate
        if {[string match D* $name]} { set gate vss }
        lappend falling $gate
    }
    set track_y [dict create]
    set ty [expr {-$channel_margin}]
    foreach net [lsort -unique -decreasing $falling] { dict set track_y down,$net $ty; set ty [expr {$ty - $track_pitch}] }
    dict set channels -1 $track_y

    # stubs to their tracks, and each track's reach
    set reach [dict create]
    set track_count [dict create]
    foreach direction {up down} stubs [list $up $down] {
        dict for {index list} $stubs {
            set channel [expr {$direction eq "up" ? $index : $index - 1}]
            foreach stub $list {
                lassign $stub net sx sy
                set ty [dict get $channels $channel $direction,$net]
                paint_box m3 [expr {$sx - $stub_width / 2}] [expr {min($sy, $ty)}] [expr {$sx + $stub_width / 2}] [expr {max($sy, $ty)}]
                via23 $sx $ty
                set key "$channel $direction $net"
                if {![dict exists $reach $key]} { dict set reach $key [list $sx $sx $ty]; dict incr track_count $net }
                lassign [dict get $reach $key] a b
                dict set reach $key [list [expr {min($a, $sx)}] [expr {max($b, $sx)}] $ty]
            }
        }
    }

    # a spine for every port, for z and Cc, and for every net on two or more tracks
    set spine_nets $ports
    lappend spine_nets z
    dict for {net tracks} $track_count {
        if {$tracks > 1 && [lsearch -exact $spine_nets $net] < 0} { lappend spine_nets $net }
    }
    set spine_x [dict create]
    set sx [expr {$rows_right + 2.0}]
    foreach net $spine_nets {
        dict set spine_x $net $sx
        set sx [expr {$sx + $spine_pitch}]
    }
    set spines_right $sx

    set span [dict create]
    set label_at [dict create]
    dict for {key place} $reach {
        lassign $key channel direction net
        lassign $place a b ty
        if {[dict exists $spine_x $net]} {
            set b [dict get $spine_x $net]
            via23 $b $ty
            if {![dict exists $span $net]} { dict set span $net [list $ty $ty] }
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
        }
        paint_box m2 [expr {$a - 1.0}] [expr {$ty - $track_width / 2}] [expr {$b + 0.2}] [expr {$ty + $track_width / 2}]
        if {![dict exists $label_at $net]} { dict set label_at $net [list m2 [expr {$a - 0.7}] $ty] }
    }

    # Cc as two MIM units stacked beside the output stage, top plates joined on m4
    set output_row [expr {$count - 1}]
    set cap_x [expr {$spines_right + 4.0}]
    set cap_y [expr {[lindex $row_bottom [expr {$output_row - 1}]]}]
    load ota_scratch -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $cap_side l $cap_side]]
    set cap [instance list celldef unit]
    load $cap
    select top cell
    lassign [lmap v [box values] { expr {$v * 0.005} }] cl cb cr ct
    save $cap
    load ota -silent
    set plate [lindex [mag_rects $cap mimcapcontact] 0]
    set bottom_plate [mag_rects $cap metal3]
    set ml [tcl::mathfunc::min {*}[lmap b $bottom_plate { lindex $b 0 }]]
    set mb [tcl::mathfunc::min {*}[lmap b $bottom_plate { lindex $b 1 }]]
    set mt [tcl::mathfunc::max {*}[lmap b $bottom_plate { lindex $b 3 }]]
    set cap_origin {}
    foreach k {0 1} {
        set ox [expr {$cap_x - $cl}]
        set oy [expr {$cap_y + $k * ($ct - $cb + 3.0) - $cb}]
        box values [um $ox] [um $oy] [um $ox] [um $oy]
        getcell $cap child 0 0
        lappend cap_origin [list $ox $oy]
    }
    lassign [lindex $cap_origin 0] ox0 oy0
    lassign [lindex $cap_origin 1] ox1 oy1
    # bottom plates on m3 at the left edge, top plates on m4 over their contacts
    paint_box m3 [expr {$ox0 + $ml}] [expr {$oy0 + $mt - 0.5}] [expr {$ox0 + $ml + 1.0}] [expr {$oy1 + $mb + 0.5}]
    set px [expr {([lindex $plate 0] + [lindex $plate 2]) / 2}]
    paint_box m4 [expr {$ox0 + $px - 1.0}] [expr {$oy0 + [lindex $plate 3] - 1.0}] [expr {$ox0 + $px + 1.0}] [expr {$oy1 + [lindex $plate 1] + 1.0}]

    # straps to the spines of out and z, inside the row below the output stage where no track runs
    set out_y [expr {$oy0 + $cb + 4.0}]
    set z_y [expr {$oy0 + $cb + 8.0}]
    set tab_x [expr {$ox0 + $ml - 1.5}]
    paint_box m3 [expr {$tab_x - 0.3}] [expr {$out_y - 0.3}] [expr {$ox0 + $ml + 0.5}] [expr {$out_y + 0.3}]
    via23 $tab_x $out_y
    set strap_x [dict get $spine_x out]
    paint_box m2 [expr {$strap_x - 0.2}] [expr {$out_y - 0.15}] $tab_x [expr {$out_y + 0.15}]
    via23 $strap_x $out_y
    set top_x [expr {$ox0 + $ml - 3.5}]
    paint_box m4 [expr {$top_x - 0.3}] [expr {$z_y - 0.3}] [expr {$ox0 + [lindex $plate 0] + 1.0}] [expr {$z_y + 0.3}]
    via34 $top_x $z_y
    paint_box m3 [expr {$top_x - 1.1}] [expr {$z_y - 0.3}] $top_x [expr {$z_y + 0.3}]
    via23 [expr {$top_x - 0.8}] $z_y
    set strap_x [dict get $spine_x z]
    paint_box m2 [expr {$strap_x - 0.2}] [expr {$z_y - 0.15}] [expr {$top_x - 0.8}] [expr {$z_y + 0.15}]
    via23 $strap_x $z_y
    foreach net {out z} strap [list $out_y $z_y] {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $strap)}] [expr {max($high, $strap)}]]
    }

    # spines, ports on them in the schematic's order, other nets named on a track
    dict for {net x} $spine_x {
        if {![dict exists $span $net]} { error "net $net has a spine and no track" }
        lassign [dict get $span $net] low high
        paint_box m3 [expr {$x - $spine_width / 2}] [expr {$low - 0.3}] [expr {$x + $spine_width / 2}] [expr {$high + 1.0}]
        dict set label_at $net [list m3 $x [expr {$high + 0.7}]]
    }
    set index 0
    foreach net $ports {
        if {![dict exists $label_at $net]} { error "port $net has no metal" }
        lassign [dict get $label_at $net] layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
        port make [incr index]
    }
    dict for {net place} $label_at {
        if {[lsearch -exact $ports $net] >= 0} continue
        lassign $place layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }

    # centroid of each half of every matched pair
    set failed 0
    foreach group $matched {
        lassign $group label first second
        set points {}
        foreach half [list $first $second] {
            set sx 0.0
            set sy 0.0
            foreach name $half {
                lassign [dict get $centre $name] cx cy
                set sx [expr {$sx + $cx}]
                set sy [expr {$sy + $cy}]
            }
            lappend points [list [expr {$sx / [llength $half]}] [expr {$sy / [llength $half]}]]
        }
        lassign $points a b
        set dx [expr {[lindex $a 0] - [lindex $b 0]}]
        set dy [expr {[lindex $a 1] - [lindex $b 1]}]
        set verdict [expr {abs($dx) < 5e-4 && abs($dy) < 5e-4 ? "ok" : "FAIL, halves must share a centroid"}]
        if {![string equal $verdict ok]} { set failed 1 }
        puts [format "centroid %-12s %-10s (%8.3f, %8.3f) um  %-10s (%8.3f, %8.3f) um  %s" $label \
                  [join $first +] {*}$a [join $second +] {*}$b $verdict]
    }

    write_cell ota
    return $failed
}

run_cell ota.tcl { draw_ota }
