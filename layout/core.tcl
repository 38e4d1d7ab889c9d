# placement and routing of the resistor arrays, sourced by layout/gain_network.tcl and layout/ladder_array.tcl

source [file join [file dirname [info script]] common.tcl]

# unit tile
set fingers 22
set finger_length 18.27
# margin from the guard ring's centre line to the cell's bounding box
set implant_margin 0.265
# terminal contacts measured on the generated tile, from the ring's lower-left centre line
set terminal_inset 0.74
set terminal_bottom 0.565

# routing
set stub_width 0.8
set spine_width 1.0
set spine_pitch 1.6
set spine_slots 5
set channel_margin 0.6

# A gradient of 1e-5 per um (1 % per mm) across 240 um moves series4, the most
# sensitive single tile at 4.1 LSB of DNL and INL per unit dR/R, by 0.01 LSB.
# The divider's bottom sets only vmid, where 0.24 % moves the trim centre by 0.3 LSB.
set single_bound_um 240.0
set arm_bound_ohm 100.0
set arm_match_ohm 10.0

proc add {name key value} {
    upvar $name table
    if {![dict exists $table $key]} { dict set table $key 0.0 }
    dict set table $key [expr {[dict get $table $key] + $value}]
}

# units from the generated schematic: device, top net, bottom net, length
proc read_units {path} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set pins [dict create]
    set resistors {}
    set ports {}
    foreach line $lines {
        if {[regexp {^C \{devices/lab_pin.sym\} (\S+) (\S+) .*lab=([^\s\}]+)} $line -> x y net]} {
            dict set pins "$x $y" $net
        } elseif {[regexp {^C \{devices/(?:io|i|o)pin.sym\} .*lab=([^\s\}]+)} $line -> net]} {
            lappend ports $net
        } elseif {[regexp {^C \{sky130_fd_pr/res_high_po_0p35.sym\} (\S+) (\S+) .*name=R(\S+)_\d+_\d+ L=(\S+)} \
                       $line -> x y device length]} {
            lappend resistors [list $x $y $device $length]
        }
    }
    set units {}
    foreach resistor $resistors {
        lassign $resistor x y device length
        set top [dict get $pins "$x [expr {$y - 30}]"]
        set bottom [dict get $pins "$x [expr {$y + 30}]"]
        if {[dict get $pins "[expr {$x - 20}] $y"] ne "vss"} { error "$device body is not on vss" }
        lappend units [list $device $top $bottom $length]
    }
    if {![llength $units]} { error "no res_high_po_0p35 units in $path" }
    return [list $units $ports]
}

# placement

proc neg {p} { return [list [expr {-[lindex $p 0]}] [expr {-[lindex $p 1]}]] }
proc flip {p} { return [list [expr {-[lindex $p 0]}] [lindex $p 1]] }

# the inner grid, centre first, then ring by ring clockwise from the top
proc spiral {half_x half_y} {
    set order {{0 0}}
    for {set r 1} {$r <= max($half_x, $half_y)} {incr r} {
        set ring {}
        for {set x 0} {$x < $r} {incr x} { lappend ring [list $x $r] }
        for {set y $r} {$y > -$r} {incr y -1} { lappend ring [list $r $y] }
        for {set x $r} {$x > -$r} {incr x -1} { lappend ring [list $x -$r] }
        for {set y -$r} {$y < $r} {incr y} { lappend ring [list -$r $y] }
        for {set x -$r} {$x < 0} {incr x} { lappend ring [list $x $r] }
        foreach p $ring {
            if {abs([lindex $p 0]) <= $half_x && abs([lindex $p 1]) <= $half_y} { lappend order $p }
        }
    }
    return $order
}

proc usable {positions} {
    global free
    foreach p $positions { if {[lsearch -exact $free $p] < 0} { return 0 } }
    return [expr {[llength [lsort -unique $positions]] == [llength $positions]}]
}

proc take {p device} {
    global sites free
    dict set sites $p $device
    set free [lsearch -all -inline -not -exact $free $p]
}

# Interleaved two-arm spiral after M. Košťál, "Area Allocation for Yield
# Optimization in Integrated Circuit", section 4.4: the largest and the
# smallest device left take turns at the next point-symmetric pair of free
# sites along the spiral. A pair cannot centre a device with an odd number
# of tiles, so each such device first takes a zero-sum triple near the
# centre, in rows r, -r and 0, and the triple's reflection goes to the next
# odd device or to single tiles. With twins, every site of a device is
# copied to its twin, mirrored about the vertical axis, and the centre
# column stays dummy.
proc place {half_x half_y counts singles twins} {
    global sites free
    set sites [dict create]
    set free [spiral $half_x $half_y]
    if {[dict size $twins]} {
        set free [lsearch -all -inline -not -regexp $free {^0 }]
    }

    set left $counts
    set mirrored [dict size $twins]

    if {[llength $singles] && [usable {{0 0}}]} {
        take {0 0} [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }

    set spare {}
    set odd {}
    dict for {device count} $counts {
        if {$count % 2 && $count >= 3} { lappend odd [list $device $count] }
    }
    foreach entry [lsort -integer -decreasing -index 1 $odd] {
        set device [lindex $entry 0]
        if {[llength $spare]} {
            set triple $spare
            set spare {}
        } else {
            set triple {}
            foreach c $free {
                foreach a $free {
                    if {$a eq $c} break
                    set b [list [expr {-[lindex $a 0] - [lindex $c 0]}] [expr {-[lindex $a 1] - [lindex $c 1]}]]
                    set candidate [list $a $b $c]
                    # rows r, -r and 0 keep the centroid at zero whatever the channel widths
                    set rows [lsort -integer [lmap p $candidate { lindex $p 1 }]]
                    if {[lindex $rows 1] != 0 || [lindex $rows 0] != -[lindex $rows 2]} continue
                    set reflection [lmap p $candidate { neg $p }]
                    if {$mirrored} {
                        set image [lmap p $candidate { flip $p }]
                        if {[lsort $image] ne [lsort $reflection]} continue
                        if {[usable [concat $candidate $image]]} { set triple $candidate; break }
                    } elseif {[usable [concat $candidate $reflection]]} {
                        set triple $candidate
                        set spare $reflection
                        break
                    }
                }
                if {[llength $triple]} break
            }
            if {![llength $triple]} { error "no zero-sum triple left for $device" }
        }
        foreach p $triple {
            take $p $device
            if {$mirrored} { take [flip $p] [dict get $twins $device] }
        }
        dict incr left $device -3
    }
    foreach p $spare {
        if {![llength $singles]} break
        take $p [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }
    foreach p $free {
        if {![llength $singles]} break
        if {$p eq [neg $p] || ![usable [list $p [neg $p]]]} continue
        foreach q [list $p [neg $p]] {
            if {[llength $singles]} {
                take $q [lindex $singles 0]
                set singles [lrange $singles 1 end]
            }
        }
    }

    set turn 0
    foreach p $free {
        set group [list $p [neg $p]]
        if {$mirrored} { lappend group [flip $p] [neg [flip $p]] }
        if {![usable $group]} continue
        set waiting {}
        dict for {device count} $left { if {$count > 0} { lappend waiting [list $device $count] } }
        if {![llength $waiting]} break
        set waiting [lsort -integer -index 1 $waiting]
        set device [lindex [expr {$turn ? [lindex $waiting 0] : [lindex $waiting end]}] 0]
        set turn [expr {!$turn}]
        foreach q [list $p [neg $p]] {
            take $q $device
            if {$mirrored} { take [flip $q] [dict get $twins $device] }
        }
        dict incr left $device -2
    }
    dict for {device count} $left {
        if {$count != 0} { error "$device has $count tiles without a site" }
    }
    return $sites
}

# drawing

# lower-left corner of a tile's ring, from the caller's tile size and row positions
proc tile_x {column} { upvar tile_width w; return [expr {$column * $w - $w / 2.0}] }
proc tile_y {row} { upvar row_y r tile_height h; return [expr {[dict get $r $row] - $h / 2.0}] }

proc draw {cell schematic half_x half_y track_width track_space singles twins arms} {
    global fingers finger_length implant_margin terminal_inset terminal_bottom
    global stub_width spine_width spine_pitch spine_slots channel_margin
    global single_bound_um arm_bound_ohm arm_match_ohm

    lassign [read_units $schematic] units ports
    set counts [dict create]
    foreach unit $units { dict incr counts [lindex $unit 0] }
    set placed $counts
    foreach twin [dict values $twins] { dict unset placed $twin }
    foreach single $singles {
        if {[dict get $counts $single] != 1} { error "$single is not a single tile" }
        dict unset placed $single
    }
    dict for {device count} $placed {
        if {$count == 1} { error "$device is a single tile with no impact rank" }
    }
    set sites [place $half_x $half_y $placed $singles $twins]

    # unit cell from the kit's generator, made in a scratch cell that is never saved
    load ${cell}_scratch -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 unit \
        {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
                [dict create l $finger_length nx $fingers snake 1 guard 1]]
    set tile [instance list celldef unit]
    lassign [lmap v [box values] { expr {$v * 0.005} }] left bottom right top
    load $cell -silent
    set tile_width [expr {$right - $left - 2 * $implant_margin}]
    set tile_height [expr {$top - $bottom - 2 * $implant_margin}]

    # units of each device in tile order, terminals as left and right
    set pool [dict create]
    foreach unit $units {
        lassign $unit device upper lower length
        if {abs($length - [lindex $units 0 3]) > 1e-6} { error "units of $cell differ in length" }
        dict lappend pool $device [list $upper $lower]
    }
    set tiles [dict create]
    set mirror_of [dict create]
    dict for {device twin} $twins { dict set mirror_of $twin $device }
    foreach p [lsort -dictionary [dict keys $sites]] {
        set device [dict get $sites $p]
        if {[dict exists $mirror_of $device]} continue
        dict set tiles $p [list $device {*}[lindex [dict get $pool $device] 0]]
        dict set pool $device [lrange [dict get $pool $device] 1 end]
        # a twin's tile is the mirror image, so its terminals swap sides
        if {[dict exists $twins $device]} {
            set twin [dict get $twins $device]
            dict set tiles [flip $p] [list $twin {*}[lreverse [lindex [dict get $pool $twin] 0]]]
            dict set pool $twin [lrange [dict get $pool $twin] 1 end]
        }
    }

    # terminals per inner row
    set row_nets [dict create]
    for {set y -$half_y} {$y <= $half_y} {incr y} { dict set row_nets $y {} }
    dict for {p entry} $tiles {
        foreach net [lrange $entry 1 2] {
            if {$net ne "vss"} { dict lappend row_nets [lindex $p 1] $net }
        }
    }
    set net_rows [dict create]
    dict for {y nets} $row_nets {
        set nets [lsort -unique $nets]
        dict set row_nets $y $nets
        foreach net $nets { dict lappend net_rows $net $y }
    }

    # channels below each inner row, equal for rows y and 1 - y so that the rows stay symmetric
    set track_pitch [expr {$track_width + $track_space}]
    set channel [dict create]
    for {set y -$half_y} {$y <= $half_y} {incr y} {
        set pair [expr {1 - $y}]
        set count [llength [dict get $row_nets $y]]
        if {$pair <= $half_y && $pair > -$half_y} {
            set count [expr {max($count, [llength [dict get $row_nets $pair]])}]
        }
        dict set channel $y [expr {$count * $track_pitch + 2 * $channel_margin}]
    }
    # the top dummy row keeps the gap of the bottom one's channel, so that the ring is
    # as far from the inner grid on every side
    set row_y [dict create 0 0.0]
    for {set y 1} {$y <= $half_y + 1} {incr y} {
        set gap [dict get $channel [expr {$y <= $half_y ? $y : -$half_y}]]
        dict set row_y $y [expr {[dict get $row_y [expr {$y - 1}]] + $tile_height + $gap}]
        dict set row_y -$y [expr {-[dict get $row_y $y]}]
    }
    set dummy_gap [expr {[dict get $row_y [expr {$half_y + 1}]] - [dict get $row_y $half_y] - $tile_height}]
    puts [format "dummy ring %.2f um from the inner grid at top and bottom, abutting at the sides" $dummy_gap]

    # every site of the grid and its ring
    for {set column [expr {-$half_x - 1}]} {$column <= $half_x + 1} {incr column} {
        for {set row [expr {-$half_y - 1}]} {$row <= $half_y + 1} {incr row} {
            set x [tile_x $column]
            set y [tile_y $row]
            box values [um $x] [um $y] [um $x] [um $y]
            getcell $tile child ll
            if {![dict exists $tiles "$column $row"]} {
                dict set tiles "$column $row" {dummy vss vss}
            }
        }
    }

    # centroids
    puts "$cell: tile [format %.2f $tile_width] x [format %.2f $tile_height] um, sites at [format %.2f $tile_width] um across"
    set failed 0
    set centroid [dict create]
    dict for {p entry} $tiles {
        set device [lindex $entry 0]
        if {$device eq "dummy"} continue
        set x [expr {[tile_x [lindex $p 0]] + $tile_width / 2.0}]
        set y [expr {[tile_y [lindex $p 1]] + $tile_height / 2.0}]
        dict lappend centroid $device [list $x $y]
    }
    foreach device [lsort -dictionary [dict keys $centroid]] {
        set points [dict get $centroid $device]
        set sx 0.0
        set sy 0.0
        foreach point $points { set sx [expr {$sx + [lindex $point 0]}]; set sy [expr {$sy + [lindex $point 1]}] }
        set dx [expr {$sx / [llength $points]}]
        set dy [expr {$sy / [llength $points]}]
        if {abs($dx) < 5e-4} { set dx 0.0 }
        if {abs($dy) < 5e-4} { set dy 0.0 }
        if {[llength $points] >= 2} {
            set verdict [expr {$dx == 0 && $dy == 0 ? "ok" : "FAIL, must be zero"}]
        } else {
            set distance [expr {hypot($dx, $dy)}]
            set verdict [expr {$distance <= $single_bound_um ? "ok" : "FAIL"}]
            append verdict [format ", single tile, %.1f um from the centre against %.0f um" $distance $single_bound_um]
        }
        if {[string match FAIL* $verdict]} { set failed 1 }
        puts [format "centroid %-12s %2d tiles  dx %8.3f um  dy %8.3f um  %s" $device [llength $points] $dx $dy $verdict]
    }

    # terminals on vss, dummies' too, go straight to the guard ring on li
    dict for {p entry} $tiles {
        set x0 [tile_x [lindex $p 0]]
        set y0 [tile_y [lindex $p 1]]
        foreach tx [list [expr {$x0 + $terminal_inset}] [expr {$x0 + $tile_width - $terminal_inset}]] net [lrange $entry 1 2] {
            if {$net ne "vss"} continue
            paint_box li [expr {$tx - 0.175}] $y0 [expr {$tx + 0.175}] [expr {$y0 + $terminal_bottom + 0.1}]
        }
    }

    # guard rings joined across every channel on li
    for {set column [expr {-$half_x - 1}]} {$column <= $half_x + 2} {incr column} {
        set x [tile_x $column]
        for {set row -$half_y} {$row <= $half_y + 1} {incr row} {
            paint_box li [expr {$x - 0.085}] [expr {[tile_y $row] + 0.05}] [expr {$x + 0.085}] \
                [expr {[tile_y [expr {$row - 1}]] + $tile_height - 0.05}]
        }
    }

    # spine slots: over tile bodies, clear of the terminal stubs at the tile edges
    set slots {}
    for {set column [expr {-$half_x - 1}]} {$column <= $half_x + 1} {incr column} {
        for {set k 0} {$k < $spine_slots} {incr k} {
            foreach side {-1 1} {
                lappend slots [expr {$column * $tile_width + $side * ($spine_pitch / 2.0 + $k * $spine_pitch)}]
            }
        }
    }

    # terminals of each net
    set terminals [dict create]
    dict for {p entry} $tiles {
        lassign $entry device west east
        if {$device eq "dummy"} continue
        set x0 [tile_x [lindex $p 0]]
        set y0 [tile_y [lindex $p 1]]
        dict lappend terminals $west [list [expr {$x0 + $terminal_inset}] $y0 [lindex $p 1]]
        dict lappend terminals $east [list [expr {$x0 + $tile_width - $terminal_inset}] $y0 [lindex $p 1]]
    }
    set twin_net [dict create]
    dict for {p entry} $tiles {
        lassign $entry device west east
        if {![dict exists $twins $device]} continue
        set image [dict get $tiles [flip $p]]
        dict set twin_net $west [lindex $image 2]
        dict set twin_net $east [lindex $image 1]
    }

    # a spine for each net with terminals in two or more rows, nearest its terminals
    set spine [dict create]
    foreach net [lsort -dictionary [dict keys $terminals]] {
        if {$net eq "vss" || [llength [lsort -unique [dict get $net_rows $net]]] < 2} continue
        if {[dict exists $spine $net]} continue
        set mean 0.0
        foreach t [dict get $terminals $net] { set mean [expr {$mean + [lindex $t 0]}] }
        set mean [expr {$mean / [llength [dict get $terminals $net]]}]
        set best ""
        foreach slot $slots {
            if {[dict exists $twin_net $net] && abs($slot) < 1e-6} continue
            if {$best eq "" || abs($slot - $mean) < abs($best - $mean)} { set best $slot }
        }
        if {$best eq ""} { error "no spine slot left for $net" }
        set slots [lsearch -all -inline -not -exact $slots $best]
        dict set spine $net $best
        if {[dict exists $twin_net $net]} {
            set image [expr {-$best}]
            set index [lsearch -exact $slots $image]
            if {$index < 0} { error "mirror slot of $net is taken" }
            set slots [lreplace $slots $index $index]
            dict set spine [dict get $twin_net $net] $image
        }
    }

    # tracks: one slot per net in the channel below its row, a net beside its twin
    set m2 [sheet_resistance m2]
    set m3 [sheet_resistance m3]
    set wire [dict create]
    set low [dict create]
    set high [dict create]
    for {set row -$half_y} {$row <= $half_y} {incr row} {
        set order {}
        foreach net [dict get $row_nets $row] {
            if {[lsearch -exact $order $net] >= 0} continue
            if {![dict exists $twin_net $net]} {
                lappend order $net
            } elseif {$row % 2} {
                lappend order [dict get $twin_net $net] $net
            } else {
                lappend order $net [dict get $twin_net $net]
            }
        }
        set top_edge [expr {[tile_y $row] - $channel_margin}]
        set slot 0
        foreach net $order {
            set y [expr {$top_edge - ($slot + 0.5) * $track_pitch}]
            incr slot
            set xs {}
            foreach t [dict get $terminals $net] {
                lassign $t tx ty trow
                if {$trow != $row} continue
                lappend xs $tx
                # terminal: li to m1 to m2 to m3, then an m3 stub down to the track
                contact_box mcon $tx [expr {$ty + $terminal_bottom + 1.08}] 0.17 1.8
                contact_box via1 $tx [expr {$ty + 1.0}] 0.26 0.26
                contact_box via2 $tx [expr {$ty + 2.2}] 0.28 0.28
                paint_box m2 [expr {$tx - 0.14}] [expr {$ty + 0.82}] [expr {$tx + 0.14}] [expr {$ty + 2.39}]
                paint_box m3 [expr {$tx - $stub_width / 2}] [expr {$ty + 2.39}] [expr {$tx + $stub_width / 2}] [expr {$y - 0.2}]
                contact_box via2 $tx $y 0.28 0.28
                add wire $net [expr {($ty + 2.39 - $y + 0.2) / $stub_width * $m3}]
            }
            if {[dict exists $spine $net]} {
                set sx [dict get $spine $net]
                lappend xs $sx
                contact_box via2 $sx $y 0.28 0.28
                if {![dict exists $low $net] || $y < [dict get $low $net]} { dict set low $net $y }
                if {![dict exists $high $net] || $y > [dict get $high $net]} { dict set high $net $y }
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_width / 2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_width / 2}]
            paint_box m2 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
            add wire $net [expr {($x2 - $x1) / $track_width * $m2}]
            if {![dict exists $spine $net]} { dict set port_at $net [list m3 [lindex $xs 0] [expr {$y + 1.0}]] }
        }
    }
    dict for {net sx} $spine {
        set y1 [expr {[dict get $low $net] - $spine_width / 2}]
        set y2 [expr {[dict get $high $net] + $spine_width / 2}]
        paint_box m3 [expr {$sx - $spine_width / 2}] $y1 [expr {$sx + $spine_width / 2}] $y2
        add wire $net [expr {($y2 - $y1) / $spine_width * $m3}]
        dict set port_at $net [list m3 $sx [expr {[dict get $low $net] + 1.0}]]
    }

    # ports on metal: each net on its spine or track, vss on the corner ring
    set x0 [tile_x [expr {-$half_x - 1}]]
    set y0 [tile_y [expr {-$half_y - 1}]]
    box values [um [expr {$x0 + 2.0}]] [um [expr {$y0 - 0.085}]] [um [expr {$x0 + 4.0}]] [um [expr {$y0 + 0.085}]]
    sky130::mcon_draw
    paint_box m1 [expr {$x0 + 2.0}] [expr {$y0 - 0.6}] [expr {$x0 + 4.0}] [expr {$y0 + 0.6}]
    dict set port_at vss [list m1 [expr {$x0 + 3.0}] [expr {$y0 - 0.4}]]
    set index 0
    foreach net $ports {
        if {![dict exists $port_at $net]} { error "port $net of $cell has no metal" }
        lassign [dict get $port_at $net] layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
        port make [incr index]
    }

    # inner nodes between devices are labelled too, so that an extraction names every device's ends
    dict for {net place} $port_at {
        if {[lsearch -exact $ports $net] >= 0 || [regexp {_\d+_\d+$} $net]} continue
        lassign $place layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }

    # track resistance; every unit end has the same contact and via stack, which leaves the ratios alone
    set arm_total [dict create]
    foreach net [lsort -dictionary [dict keys $wire]] {
        set arm ""
        dict for {name devices} $arms {
            foreach t [dict values $tiles] {
                if {[lsearch -exact $devices [lindex $t 0]] >= 0 && [lsearch -exact [lrange $t 1 2] $net] >= 0} {
                    set arm $name
                }
            }
        }
        if {$arm ne ""} { add arm_total $arm [dict get $wire $net] }
        puts [format "track %-14s %7.2f ohm  %s" $net [dict get $wire $net] $arm]
    }
    if {[dict size $arm_total]} {
        set values [dict values $arm_total]
        dict for {arm total} $arm_total {
            set verdict [expr {$total < $arm_bound_ohm ? "ok" : "FAIL"}]
            if {$verdict ne "ok"} { set failed 1 }
            puts [format "arm %-8s %7.2f ohm against %.0f ohm  %s" $arm $total $arm_bound_ohm $verdict]
        }
        set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        set verdict [expr {$spread <= $arm_match_ohm ? "ok" : "FAIL"}]
        if {$verdict ne "ok"} { set failed 1 }
        puts [format "arms differ by %.2f ohm against %.0f ohm  %s" $spread $arm_match_ohm $verdict]
    }

    write_cell $cell
    return $failed
}
