# drawing helpers shared by the cell scripts; every script runs from the project's root
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/CELL.tcl

set out build/layout

proc um {value} { return [format %.3fum $value] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc contact_box {kind x y w h} {
    box values [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] \
        [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
    sky130::${kind}_draw
}

# sheet resistance in ohm per square from the first extract style of the kit's tech file
proc sheet_resistance {layer} {
    set handle [open $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set text [read $handle]
    close $handle
    if {![regexp "\n\\s*resist\\s+\\(all$layer\\)/\\S+\\s+(\\d+)" $text -> milliohm]} {
        error "no sheet resistance for $layer in the tech file"
    }
    return [expr {$milliohm / 1000.0}]
}

# A session draws one cell and writes it alone: two cells written in one session
# were seen to lose most of the res_high_po implant of the second one's GDS.
proc start_cell {cell} {
    global out
    file mkdir $out
    cd $out
    foreach stale [glob -nocomplain $cell.mag $cell.gds] { file delete $stale }
    load $cell -silent
}

# saves the cell with every subcell that has no .mag yet, and writes its GDS
proc write_cell {cell} {
    load $cell
    select top cell
    lassign [lmap v [box values] { expr {$v * 0.005} }] left bottom right top
    puts [format "%s: %.1f x %.1f um, %.0f um2" $cell [expr {$right - $left}] [expr {$top - $bottom}] \
              [expr {($right - $left) * ($top - $bottom)}]]
    save $cell
    foreach child [cellname list children $cell] {
        if {![file exists $child.mag]} {
            load $child
            save $child
        }
    }
    load $cell
    gds write $cell.gds
}

# runs a cell script's main proc; a broken bound or an error exits non-zero
proc run_cell {script body} {
    if {[catch {uplevel #0 $body} failed]} {
        puts stderr "$script: $failed"
        exit 1
    }
    exit [expr {$failed ? 1 : 0}]
}

# the kit's device generators, each size made once in a scratch cell that is never saved
set generated [dict create]

proc kit_cell {device params} {
    global generated cell
    set key "$device $params"
    if {![dict exists $generated $key]} {
        set instance unit[dict size $generated]
        load ${cell}_scratch -silent
        box values 0 0 0 0
        magic::gencell sky130::$device $instance {*}[dict merge [sky130::${device}_defaults] $params]
        set name [instance list celldef $instance]
        load $name
        save $name
        load $cell
        dict set generated $key $name
    }
    return [dict get $generated $key]
}

# rectangles of a saved cell by layer, in um
proc shapes {name} {
    set handle [open $name.mag]
    set lines [split [read $handle] "\n"]
    close $handle
    set scale 0.01
    set layer ""
    set found [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [lmap v [list $x1 $y1 $x2 $y2] { expr {$v * $scale} }]
        }
    }
    return $found
}

proc bounds {boxes} {
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 0 }]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 1 }]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 2 }]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 3 }]]
    return [list $x1 $y1 $x2 $y2]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_port {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# vias stacked at one point, from bottom up to top
proc stack {x y bottom top} {
    set layers {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set sizes {0.17 0.26 0.28 0.32}
    set pads [list 0.35 0.36 0.38 [expr {$top eq "m4" ? 0.5 : 0.4}] 0.5]
    set from [lsearch $layers $bottom]
    set to [lsearch $layers $top]
    for {set i $from} {$i <= $to} {incr i} {
        if {[lindex $layers $i] ne "li"} { square [lindex $layers $i] $x $y [lindex $pads $i] }
        if {$i < $to} { square [lindex $cuts $i] $x $y [lindex $sizes $i] }
    }
}

# via1 with its long enclosure along x or y, so that neighbours at the finger pitch keep their spacing
proc via1_at {x y along} {
    lassign [expr {$along eq "x" ? {0.16 0.13} : {0.13 0.16}}] half_x half_y
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} {
        paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# pin on the gate contacts of a device from mos, just outside their row and moved to x
proc gate_pin {device x} {
    lassign [dict get $device pad] x1 y1 x2 y2
    if {[dict get $device pads] eq "top"} {
        set y [expr {$y2 + 0.13}]
        paint_box m1 [expr {min($x1, $x - 0.18)}] $y1 [expr {max($x2, $x + 0.18)}] [expr {$y + 0.18}]
    } else {
        set y [expr {$y1 - 0.13}]
        paint_box m1 [expr {min($x1, $x - 0.18)}] [expr {$y - 0.18}] [expr {max($x2, $x + 0.18)}] $y2
    }
    stack $x $y m1 m3
    return [list $x $y]
}

# source and drain stripes (x, bottom, top) and the gate contact row of a generated
# transistor whose shapes are found and whose origin is at x y
proc contacts {found kind x y} {
    set stripes {}
    foreach b [dict get $found ${kind}diffc] {
        lassign $b x1 y1 x2 y2
        lappend stripes [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + $y1}] [expr {$y + $y2}]]
    }
    lassign [bounds [dict get $found polycont]] x1 y1 x2 y2
    set pad [list [expr {$x + $x1 - 0.06}] [expr {$y + $y1 - 0.03}] [expr {$x + $x2 + 0.06}] [expr {$y + $y2 + 0.03}]]
    return [list $stripes $pad]
}
