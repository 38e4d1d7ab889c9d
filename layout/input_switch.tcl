# input_switch: S_P, S_C, S_N and the replicas in one row, the break-before-make logic beside them
source [file join [file dirname [info script]] common.tcl]

# channel above the row: one metal3 track per net, reached by metal2 stubs
set track_width 0.5
set track_pitch 1.0
set stub_width 0.26
set stub_space 0.14
set ring_gap 1.2
set switch_match_ohm 10.0

# a device's ring centre lines are its bounding box; terminals as {net x y}
proc fet {name kind w l nf x drain gate source body} {
    global devices
    set pmos [string match p* $kind]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {$nf * $pitch / 2.0 + 0.57}]
    set half_y [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
    set cx [expr {$x + $half_x}]

    load ${name}_scratch -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name \
        {*}[dict merge [sky130::sky130_fd_pr__${kind}_defaults] [dict create w $w l $l nf $nf]]
    set child [instance list celldef $name]
    load [dict get $::cell name] -silent
    box values [um $x] [um -$half_y] [um $x] [um -$half_y]
    getcell $child child ll

    # diffusion columns alternate between the two channel ends
    set terminals {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        lappend terminals [list [expr {$k % 2 ? $source : $drain}] $column [expr {$w / 2.0 - 0.16}] diffusion]
    }

    # gate pads joined on metal1 at both ends, reached beside the last column unless the gate is long enough
    set pad_y [expr {$w / 2.0 + 0.275}]
    set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
    if {$nf == 1 && $l >= 0.6} {
        set gate_x $cx
    } else {
        set gate_x [expr {$cx + $nf * $pitch / 2.0 + 0.45}]
    }
    foreach y [list $pad_y -$pad_y] {
        paint_box m1 [expr {min($first, $gate_x) - 0.145}] [expr {$y - 0.115}] \
            [expr {max($last, $gate_x) + 0.145}] [expr {$y + 0.115}]
    }
    lappend terminals [list $gate $gate_x $pad_y gate]

    # body from the ring's upper left corner
    set body_x [expr {$cx - $half_x}]
    contact_box mcon $body_x $half_y 0.17 0.17
    paint_box m1 [expr {$body_x - 0.15}] [expr {$half_y - 0.17}] [expr {$body_x + 0.15}] [expr {$half_y + 0.17}]
    lappend terminals [list $body $body_x $half_y body]

    dict set devices $name [dict create kind $kind pmos $pmos left $x right [expr {$cx + $half_x}] \
        centre $cx top $half_y terminals $terminals nf $nf]
    return [expr {$cx + $half_x}]
}

# metal2 stub from each terminal to its net's track, one track per net in the given order
proc route {order} {
    global devices track_width track_pitch stub_width stub_space wire_tracks
    set top 0.0
    set stubs {}
    dict for {name device} $devices {
        set top [expr {max($top, [dict get $device top])}]
        foreach t [dict get $device terminals] { lappend stubs [list {*}$t $name] }
    }
    set base [expr {$top + 1.0}]
    set nets [lsort -unique [lmap s $stubs { lindex $s 0 }]]
    foreach net $nets {
        if {[lsearch -exact $order $net] < 0} { error "net $net has no track" }
    }

    set xs [lsort -real [lmap s $stubs { lindex $s 1 }]]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] < $stub_width + $stub_space - 1e-6} {
            error "stubs at [lindex $xs $i] um are too close"
        }
    }

    set span [dict create]
    set wire_tracks [dict create]
    foreach s $stubs {
        lassign $s net x y kind
        set index [lsearch -exact $order $net]
        set track_y [expr {$base + ($index + 0.5) * $track_pitch}]
        via1_at $x $y [expr {$kind eq "gate" ? "x" : "y"}]
        paint_box m2 [expr {$x - $stub_width / 2}] [expr {$y - 0.13}] [expr {$x + $stub_width / 2}] [expr {$track_y + 0.14}]
        contact_box via2 $x $track_y 0.28 0.28
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        set track_y [expr {$base + ([lsearch -exact $order $net] + 0.5) * $track_pitch}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        paint_box m3 $x1 [expr {$track_y - $track_width / 2}] $x2 [expr {$track_y + $track_width / 2}]
        dict set wire_tracks $net [list $track_y $x1 $x2]
    }
    return $stubs
}

# metal from a pin on a track through a device's stubs to another pin: the farthest
# finger's path, since every finger's own path is at most that long
proc path_ohm {stubs device from to} {
    global wire_tracks track_width stub_width
    set m2 [sheet_resistance m2]
    set m3 [sheet_resistance m3]
    set total 0.0
    foreach net [list $from $to] {
        lassign [dict get $wire_tracks $net] track_y
        set label_x [dict get $::pin_x $net]
        set far 0.0
        set rise 0.0
        foreach s $stubs {
            lassign $s stub_net x y kind owner
            if {$stub_net ne $net || $owner ne $device} continue
            set far [expr {max($far, abs($x - $label_x))}]
            set rise [expr {max($rise, $track_y - $y)}]
        }
        set total [expr {$total + $far / $track_width * $m3 + $rise / $stub_width * $m2}]
    }
    return $total
}

run_cell input_switch.tcl {
    set cell [dict create name input_switch]
    start_cell input_switch
    set devices [dict create]

    # switches: 20 fingers of 0.5/0.3, replicas one finger of the same
    set x 0.0
    set x [expr {[fet MSP nfet_01v8 0.5 0.3 20 $x inp gp armp vss] + $ring_gap}]
    set x [expr {[fet MSC nfet_01v8 0.5 0.3 20 $x inn gc armp vss] + $ring_gap}]
    set x [expr {[fet MSN nfet_01v8 0.5 0.3 20 $x inn vdd armn vss] + $ring_gap}]
    set x [expr {[fet MRP nfet_01v8 0.5 0.3 1 $x nodep vdd trackp vss] + $ring_gap}]
    set x [expr {[fet MRN nfet_01v8 0.5 0.3 1 $x noden vdd trackn vss] + $ring_gap}]

    # cross-coupled nor pair and the cal inverter
    set x [expr {[fet MIN nfet_01v8 1 0.15 1 $x calb cal vss vss] + $ring_gap}]
    set x [expr {[fet MAN1 nfet_01v8 1 0.15 1 $x gp cal vss vss] + $ring_gap}]
    set x [expr {[fet MAN2 nfet_01v8 1 0.15 1 $x gp gc vss vss] + $ring_gap}]
    set x [expr {[fet MBN1 nfet_01v8 1 0.15 1 $x gc calb vss vss] + $ring_gap}]
    set x [expr {[fet MBN2 nfet_01v8 1 0.15 1 $x gc gp vss vss] + $ring_gap}]
    set well_left $x
    set x [expr {[fet MIP pfet_01v8 1 0.15 1 $x calb cal vdd vdd] + $ring_gap}]
    set x [expr {[fet MAP1 pfet_01v8 1 0.15 1 $x na cal vdd vdd] + $ring_gap}]
    set x [expr {[fet MAP2 pfet_01v8 1 0.15 1 $x gp gc na vdd] + $ring_gap}]
    set x [expr {[fet MBP1 pfet_01v8 1 0.15 1 $x nb calb vdd vdd] + $ring_gap}]
    set well_right [fet MBP2 pfet_01v8 1 0.15 1 $x gc gp nb vdd]

    # one well under the PMOS group, so that no two wells sit closer than their spacing
    set well_y [expr {[dict get $devices MIP top] + 0.265}]
    paint_box nwell [expr {$well_left - 0.265}] -$well_y [expr {$well_right + 0.265}] $well_y

    # in the order armp inn armn inp the two stubs of S_P rise as far in sum as those of S_N,
    # and the replicas' tracks follow the same pattern
    set stubs [route {armp inn armn inp trackp noden trackn nodep gp gc cal calb na nb vss vdd}]

    # ports: each switch's pins over the middle of its own stubs, off the vias
    set pin_x [dict create]
    foreach {net device} {inp MSP armp MSP inn MSN armn MSN nodep MRP trackp MRP noden MRN trackn MRN} {
        set xs {}
        foreach s $stubs {
            if {[lindex $s 0] eq $net && [lindex $s 4] eq $device} { lappend xs [lindex $s 1] }
        }
        dict set pin_x $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    }
    foreach net {vdd vss cal} { dict set pin_x $net [expr {[lindex [dict get $wire_tracks $net] 1] + 0.5}] }
    set index 0
    foreach net {vdd vss cal inp inn armp armn nodep noden trackp trackn} {
        set y [expr {[lindex [dict get $wire_tracks $net] 0] + 0.2}]
        box values [um [dict get $pin_x $net]] [um $y] [um [dict get $pin_x $net]] [um $y]
        label $net c m3
        port make [incr index]
    }

    # strap resistance of each switch path from its drawn metal
    set failed 0
    set path [dict create]
    foreach {device from to} {MSP inp armp MSN inn armn MRP nodep trackp MRN noden trackn} {
        dict set path $device [path_ohm $stubs $device $from $to]
        puts [format "strap %-4s %-6s to %-6s %6.2f ohm" $device $from $to [dict get $path $device]]
    }
    set spread [expr {abs([dict get $path MSP] - [dict get $path MSN])}]
    set verdict [expr {$spread <= $switch_match_ohm ? "ok" : "FAIL"}]
    if {$verdict ne "ok"} { set failed 1 }
    puts [format "straps of S_P and S_N differ by %.2f ohm against %.0f ohm  %s" $spread $switch_match_ohm $verdict]

    write_cell input_switch
    set failed
}
