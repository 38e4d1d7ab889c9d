source [file join [file dirname [info script]] common.tcl]

set ports {vdd vss en ch inp inn trimp trimn vbp vbn out}

set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8
set q sky130_fd_pr__pfet_01v8_lvt

# rows from the top: name, the ring centred on the axis (-1 for rings from the block's left edge), rings,
# and "above" for a row whose gate contacts and gate tracks lie above its diffusion;
# a ring is its body net and its devices from the left: name, device, w, l, fingers, drain, gate,
# source, 1 for a mirror image; a dummy D has every terminal on its ring's net.
# MC1 and MC2 are four 16 um fingers, because the middle of a 32 um finger lies more than 15 um from
# its ring's taps (LU.2). With an even number of fingers both ends are sources, so MC2 is not flipped.
set first_stage [subst {
    {logic_n 0 {{vss {{MI1N $n 0.42 1 1 chb ch vss 0} {MI2N $n 0.42 1 1 chd chb vss 0}
                      {MNR1N $n 0.42 0.15 1 gxp ch vss 0} {MNR2N $n 0.42 0.15 1 gxp chd vss 1}
                      {MI3N $n 0.42 0.15 1 gxn gxp vss 0} {MND1N $n 0.42 0.15 1 gsn ch nd 1}
                      {MND2N $n 0.42 0.15 1 nd chd vss 1} {MI4N $n 0.42 0.15 1 gsp gsn vss 0}}}}}
    {logic_p 0 {{vdd {{MI1P $p 0.42 1 1 chb ch vdd 0} {MI2P $p 0.42 1 1 chd chb vdd 0}
                      {MNR1P $p 0.42 0.15 1 nr ch vdd 0} {MNR2P $p 0.42 0.15 1 gxp chd nr 0}
                      {MI3P $p 0.42 0.15 1 gxn gxp vdd 0} {MND1P $p 0.42 0.15 1 gsn ch vdd 1}
                      {MND2P $p 0.42 0.15 1 gsn chd vdd 0} {MI4P $p 0.42 0.15 1 gsp gsn vdd 0}}}}}
    {mirror_chopper 0 {{vdd {{D $p 2 0.5 1} {MYA $p 2 0.5 1 ya gsp ta 0} {MYD $p 2 0.5 1 ya gxp tb 1}
                             {MYC $p 2 0.5 1 yb gxp ta 0} {MYB $p 2 0.5 1 yb gsp tb 1} {D $p 2 0.5 1}}}} above}
    {mirror_1 0 {{vdd {{D $p 6 4 1} {ML1A $p 6 4 1 ta oa vdd 0} {ML2A $p 4 1 1 oa vcp ya 0}
                       {ML4A $p 4 1 1 ob vcp yb 1} {ML3A $p 6 4 1 tb oa vdd 1} {D $p 6 4 1}}}}}
    {mirror_2 1 {{vdd {{MDISA $p 0.42 4 1 oa vdd vdd 0}}}
                 {vdd {{D $p 6 4 1} {ML3B $p 6 4 1 tb oa vdd 0} {ML4B $p 4 1 1 ob vcp yb 0}
                       {ML2B $p 4 1 1 oa vcp ya 1} {ML1B $p 6 4 1 ta oa vdd 1} {D $p 6 4 1}}}
                 {vdd {{MDIS $p 0.42 4 1 ob en vdd 1}}}}}
    {trim_1 0 {{vdd {{D $q 0.75 10 1} {MQ1A $q 0.75 10 1 q1 trimn ttail 1}
                     {MQ2A $q 0.75 10 1 q2 trimp ttail 0} {D $q 0.75 10 1}}}}}
    {trim_2 0 {{vdd {{D $q 0.75 10 1} {MQ2B $q 0.75 10 1 fb trimp q2 0}
                     {MQ1B $q 0.75 10 1 fa trimn q1 1} {D $q 0.75 10 1}}}}}
    {input_1 1 {{vdd {{MT2A $p 32 1 1 tail vbp x1 0} {MT2B $p 32 1 1 tail vbp x1 1} {MT2C $p 32 1 1 tail vbp x1 0}
                      {MT2D $p 32 1 1 tail vbp x1 1} {MT2E $p 32 1 1 tail vbp x1 0}}}
                {tail {{D $p 32 3 1} {MP1A $p 32 3 1 fa inn tail 1} {MP2A $p 32 3 1 fb inp tail 0} {D $p 32 3 1}}}
                {vdd {{MTT2A $p 32 1 1 ttail vbp x2 0} {MTT2B $p 32 1 1 ttail vbp x2 1}}}
                {vdd {{MCBB $p 8 4 1 vcn vbp vdd 1}}}}}
    {input_2 1 {{vdd {{MT1A $p 8 4 1 x1 vbp vdd 0} {MT1B $p 8 4 1 x1 vbp vdd 1} {MT1C $p 8 4 1 x1 vbp vdd 0}
                      {MCBA $p 8 4 1 vcn vbp vdd 1}}}
                {tail {{D $p 32 3 1} {MP2B $p 32 3 1 fb inp tail 1} {MP1B $p 32 3 1 fa inn tail 0} {D $p 32 3 1}}}
                {vdd {{MT1D $p 8 4 1 x1 vbp vdd 0} {MT1E $p 8 4 1 x1 vbp vdd 1} {MTT1A $p 8 4 1 x2 vbp vdd 0}
                      {MTT1B $p 8 4 1 x2 vbp vdd 1}}}}}
    {cascode 0 {{vss {{D $n 16 4 4} {MC1 $n 16 4 4 oa vcn sa 0} {MC2 $n 16 4 4 ob vcn sb 0} {D $n 16 4 4}}}}}
    {bias 1 {{vdd {{MCPD $p 0.42 16 1 vcp vcp vdd 0}}}
             {vss {{MCPSA $n 2 8 1 vcp vbn vss 0} {MCPSB $n 2 8 1 vcp vbn vss 1} {MCPSC $n 2 8 1 vcp vbn vss 0}}}
             {vss {{MCD $n 0.42 16 1 vcn vcn vss 0}}}}}
    {sinks_1 0 {{vss {{D $n 8.5 16 1} {MS1A $n 8.5 16 1 fa vbn vss 0} {MS2A $n 8.5 16 1 fb vbn vss 1} {D $n 8.5 16 1}}}}}
    {sinks_2 0 {{vss {{D $n 8.5 16 1} {MS2B $n 8.5 16 1 fb vbn vss 0} {MS1B $n 8.5 16 1 fa vbn vss 1} {D $n 8.5 16 1}}}}}
    {fold_chopper 0 {{vss {{D $n 1 0.5 1} {MFC $n 1 0.5 1 sa gxn fb 0} {MFA $n 1 0.5 1 sa gsn fa 1}
                           {MFB $n 1 0.5 1 sb gsn fb 0} {MFD $n 1 0.5 1 sb gxn fa 1} {D $n 1 0.5 1}}}}}
}]

# second stage: 24 copies of the mirror's lower unit, four to a row in one well, and 18 sink copies
set output_stage {}
for {set row 0} {$row < 6} {incr row} {
    set devices {}
    for {set i [expr {4 * $row + 1}]} {$i <= 4 * $row + 4} {incr i} {
        lappend devices [list MOT$i $p 6 4 1 out ob vdd 0]
    }
    lappend output_stage [list source_[expr {$row + 1}] -1 [list [list vdd $devices]]]
}
foreach letters {{A B C D} {E F G H} {I J K L} {M N O} {P Q R}} {
    lappend output_stage [list sink_[lindex $letters 0] -1 [list [list vss [lmap letter $letters {
        list MO2$letter $n 2 8 1 out vbn vss 0 }]]]]
}

# metal3 lanes in um: from the axis (first), left of the first stage's left edge (left), from its
# right edge (edge), from the output stage's left edge (output). A pair's lanes are mirror images, each
# on the side where its net's track does not cross the axis in the row that sets its length (the lower
# quad row for gates, the upper one for stubbed drains), so that both halves come out equally long.
# The chopper gates leave their rows on the side away from every fold and mirror node: gsp and gxp
# upwards to the logic, gsn and gxn along the bottom and up the left edge.
set lanes {
    {first tail 0} {first vbn 0} {first sa -1.5} {first sb 1.5} {first fa 3} {first fb -3}
    {first oa -5} {first ob 5} {first ya -6} {first yb 6} {first q1 -7} {first q2 7} {first inn 7}
    {first inp -7} {first trimn 9} {first trimp -9} {first ta -4} {first tb 4} {first ttail -11}
    {first ttail 11} {first vcn -12.5} {first vcn 12.5} {first x1 -14} {first x2 14} {first vbp -16.5}
    {first vcp 16.5}
    {first ch -5.5} {first chb -3.5} {first chd -1.5} {first gxp 1.5} {first gsp 3.5}
    {left gsn 1.0} {left gxn 2.2}
    {edge vss 0.8} {edge vdd 2.0} {edge en 3.2} {edge vbn 4.4}
    {output sb -0.6} {output vss 0.6} {output ob 1.8} {output out 3.0} {output vdd 4.2} {output vbn 5.4}
}
set pairs {{fa fb} {sa sb} {oa ob} {ta tb} {ya yb} {q1 q2} {inn inp} {trimn trimp}}

# metal4 links from a net's first-stage lane to its output-stage lane, at its track in a row
set links {{vdd input_2} {ob mirror_2} {sb cascode} {vss sinks_2} {vbn sinks_2}}

# track order in a row
set net_order {vdd vss tail ttail fa fb sa sb oa ob ta tb ya yb q1 q2 x1 x2 vcn inn inp trimn trimp
               vbn vbp vcp en out ch chb chd nr nd gxp gxn gsp gsn}

# halves of every matched pair, by device name, and their straps as net or net.kind
set matched {
    {input_pair {MP1A MP1B} {MP2A MP2B}}
    {trim_pair {MQ1A MQ1B} {MQ2A MQ2B}}
    {sinks {MS1A MS1B} {MS2A MS2B}}
    {mirror_lower {ML1A ML1B} {ML3A ML3B}}
    {mirror_upper {ML2A ML2B} {ML4A ML4B}}
}
set halves {
    {input_pair {fa inn} {fb inp}}
    {trim_pair {q1 trimn} {q2 trimp}}
    {mirror {ya ta oa.sd oa.lane} {yb tb ob.sd ob.lane}}
    {fold {sa.sd sa.lane} {sb.sd sb.lane}}
}

# pairs that must be mirror images about the axis, and the nets that may not meet the switches' gate nets:
# the fold and mirror nodes and vcp, the gate of the mirror's cascodes
set images {
    {fold_chopper {MFA MFB} {MFC MFD}}
    {mirror_chopper {MYA MYB} {MYD MYC}}
    {cascode {MC1 MC2}}
}
set gate_logic {ch chb chd nr nd gsn gxn gsp gxp}
set quiet_nets {fa fb sa sb ta tb ya yb oa ob vcp}

set gap 0.5
set ring_margin 0.55
set ring_gap 2.0
set pitch 0.8
set cap_side 27.0

# rectangles of some layers in a saved cell, in um
proc mag_rects {def layers} {
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set found {}
    set current ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {[lsearch -exact $layers $current] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [lmap v [list $x1 $y1 $x2 $y2] { expr {$v * 0.005} }]
        }
    }
    return [lsort -real -index 0 $found]
}

# one generated cell for each distinct device, with its bounding box and terminals
set defs [dict create]
proc device_def {device w l fingers {side below}} {
    global defs
    set key "$device $w $l $fingers $side"
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    load ota_scratch -silent
    box values 0 0 0 0
    switch -glob $device {
        *res_* { set params [dict create l $l guard 1 viagl 100] }
        *cap_* { set params [dict create w $w l $l] }
        default { set params [dict create w $w l $l nf $fingers guard 0 topc [expr {$side eq "above"}] botc [expr {$side ne "above"}]] }
    }
    magic::gencell sky130::$device unit {*}[dict merge [sky130::${device}_defaults] $params]
    set def [instance list celldef unit]
    load $def
    select top cell
    set info [dict create def $def bbox [lmap v [box values] { expr {$v * 0.005} }]]
    save $def
    load ota -silent
    switch -glob $device {
        *res_* {
            dict set info ends [lsort -real -index 1 [lmap e [mag_rects $def xpolycontact] {
                list [expr {([lindex $e 0] + [lindex $e 2]) / 2}] [expr {([lindex $e 1] + [lindex $e 3]) / 2}] }]]
            dict set info ring [lindex [mag_rects $def psubdiffcont] 0]
        }
        *cap_* {
            dict set info plate [lindex [mag_rects $def mimcapcontact] 0]
            dict set info metal3 [mag_rects $def metal3]
        }
        default {
            set columns [mag_rects $def {ndiffc pdiffc}]
            set gates [mag_rects $def polycont]
            if {[llength $columns] != $fingers + 1 || [llength $gates] != $fingers} {
                error "$def: [llength $columns] contact columns and [llength $gates] gate contacts for $fingers fingers"
            }
            dict set info columns $columns
            dict set info gates $gates
            dict set info bottom [expr {[lindex $columns 0 1] - 0.06}]
            dict set info top [expr {[lindex $columns 0 3] + 0.06}]
        }
    }
    dict set defs $key $info
    return $info
}

proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via12 {x y} { square m1 $x $y 0.215; square m2 $x $y 0.215; contact_box via1 $x $y 0.26 0.26 }
proc via23 {x y} { square m2 $x $y 0.225; square m3 $x $y 0.23; contact_box via2 $x $y 0.28 0.28 }
proc via34 {x y} { square m3 $x $y 0.3; square m4 $x $y 0.3; contact_box via3 $x $y 0.32 0.32 }

# a horizontal or vertical strap, counted in its net's length of that kind
proc strap {layer net kind x1 y1 x2 y2 width} {
    global straps
    global wires
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        set shape [list [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x2 + $half}] [expr {max($y1, $y2)}]]
    } else {
        set shape [list [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y2 + $half}]]
    }
    paint_box $layer {*}$shape
    lappend wires [list $net $layer {*}$shape]
    dict set straps $net.$kind [expr {abs($x2 - $x1) + abs($y2 - $y1) + \
        ([dict exists $straps $net.$kind] ? [dict get $straps $net.$kind] : 0)}]
}

proc block_lanes {block} {
    global resolved
    return [lmap lane $resolved { if {[lindex $lane 0] ne $block} continue; lrange $lane 1 2 }]
}

# places one row's rings side by side; device x and the ring edges in um
proc place_row {row axis} {
    global gap ring_margin ring_gap
    lassign $row name centre rings side
    set widths {}
    set placed {}
    foreach ring $rings {
        lassign $ring net devices
        set x $ring_margin
        set items {}
        set well psub
        foreach entry $devices {
            lassign $entry device_name device w l fingers drain gate source mirrored
            if {$device_name eq "D"} { lassign [list $net $net $net 0] drain gate source mirrored }
            if {[string match *pfet* $device]} { set well nwell }
            set info [device_def $device $w $l $fingers [expr {$side eq "above" ? "above" : "below"}]]
            lassign [dict get $info bbox] left - right
            lappend items [list $device_name $info [expr {$x - $left}] $drain $gate $source $mirrored $w]
            set x [expr {$x + $right - $left + $gap}]
        }
        lappend widths [expr {$x - $gap + $ring_margin}]
        lappend placed [list $net $well $items]
    }
    set x $axis
    if {$centre >= 0} {
        set x [expr {$axis - [lindex $widths $centre] / 2.0}]
        foreach width [lrange $widths 0 [expr {$centre - 1}]] { set x [expr {$x - $width - $ring_gap}] }
    }
    set rings {}
    foreach ring $placed width $widths {
        lassign $ring net well items
        lappend rings [list $net $well $x [expr {$x + $width}] [lmap item $items { lset item 2 [expr {[lindex $item 2] + $x}] }]]
        set x [expr {$x + $width + $ring_gap}]
    }
    return $rings
}

# source and drain columns with ties on the ring's sides, and gates, heights from the diffusion's
# edge on the gate side (side is its base, the bottom or the top); every device's nets are kept
proc row_terminals {rings side} {
    global device_nets
    set columns {}
    set gates {}
    foreach ring $rings {
        lassign $ring ring_net well left right devices
        lappend columns [list $ring_net $left 0 0 tie] [list $ring_net $right 0 0 tie]
        foreach item $devices {
            lassign $item device_name info ox drain gate source mirrored
            set base [dict get $info $side]
            set index $mirrored
            set nets {}
            foreach column [dict get $info columns] {
                lassign $column x1 y1 x2 y2
                lappend nets [expr {[incr index] % 2 ? $source : $drain}]
                lappend columns [list [lindex $nets end] [expr {$ox + ($x1 + $x2) / 2}] \
                                     [expr {$y1 - 0.06 - $base}] [expr {$y2 + 0.06 - $base}] column]
            }
            if {$device_name eq "D"} continue
            dict set device_nets $device_name [list $gate $nets]
            lassign [dict get $info gates] first
            lassign [lindex [dict get $info gates] end] - - x2
            lappend gates [list $gate [expr {$ox + ([lindex $first 0] + $x2) / 2}] \
                               [expr {([lindex $first 1] + [lindex $first 3]) / 2 - $base}]]
        }
    }
    return [list $columns $gates]
}

# tracks of one kind packed into the fewest heights, each reaching the lanes of its net;
# the nets of a pair share a height where they do not cross, so that they stay mirror images
proc pack_tracks {terminals lanes} {
    global net_order pairs
    set spans [dict create]
    foreach terminal [concat $terminals $lanes] {
        lassign $terminal net x
        if {[lsearch -exact $net_order $net] < 0} { error "net $net has no place in the track order" }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } elseif {[lsearch -index 0 $terminals $net] >= 0} {
            dict set spans $net [list $x $x]
        }
    }
    set slots {}
    set tracks {}
    foreach net $net_order {
        if {![dict exists $spans $net] || [lsearch -index 0 $tracks $net] >= 0} continue
        lassign [dict get $spans $net] a b
        set group [list $net]
        set partner [lindex [lsearch -inline -index 0 $pairs $net] 1]
        if {$partner ne "" && [dict exists $spans $partner]} {
            lassign [dict get $spans $partner] c d
            if {$a > $d + 0.7 || $c > $b + 0.7} { lappend group $partner }
        }
        for {set slot 0} {$slot < [llength $slots]} {incr slot} {
            set free 1
            foreach member $group {
                lassign [dict get $spans $member] a b
                foreach used [lindex $slots $slot] {
                    if {$a < [lindex $used 1] + 0.7 && $b > [lindex $used 0] - 0.7} { set free 0 }
                }
            }
            if {$free} break
        }
        if {$slot == [llength $slots]} { lappend slots {} }
        foreach member $group {
            lassign [dict get $spans $member] a b
            lset slots $slot [concat [lindex $slots $slot] [list [list $a $b]]]
            lappend tracks [list $member $a $b $slot]
        }
    }
    return [list $tracks [llength $slots]]
}

# draws a block's rows downwards from top: rings, devices, tracks and their vias; a row with its
# gates above is the mirror image in y of one with its gates below
proc draw_block {block rows axis top} {
    global pitch ring_margin ring_gap centre stops track_y
    set lanes [block_lanes $block]
    set previous {}
    foreach row $rows {
        lassign $row name - - above
        set s [expr {$above eq "above" ? -1 : 1}]
        set side [expr {$s > 0 ? "bottom" : "top"}]
        set rings [place_row $row $axis]
        lassign [row_terminals $rings $side] columns gates
        lassign [pack_tracks $columns $lanes] sd_tracks sd_count
        lassign [pack_tracks $gates $lanes] gate_tracks gate_count

        # gate tracks outside the diffusion's gate-side edge, source and drain tracks from 0.6 um inside it
        set outside [expr {0.32 + $pitch * max($gate_count, 1) + 0.6}]
        set tracks_inside [expr {0.6 + $pitch * ($sd_count - 1) + 0.6}]
        set depths [lmap ring $rings {
            tcl::mathfunc::max $tracks_inside {*}[lmap item [lindex $ring 4] { expr {[lindex $item 7] + $ring_margin} }]
        }]
        set inside [tcl::mathfunc::max {*}$depths]
        set nets [lmap ring $rings { lindex $ring 0 }]
        if {$previous ne "" && $nets ne $previous} { set top [expr {$top - $ring_gap}] }
        set previous $nets
        set edge [expr {$top - ($s > 0 ? $inside : $outside)}]

        # a ring far shallower than its row keeps its own depth; dummies get every terminal on their ring
        foreach ring $rings depth $depths {
            lassign $ring ring_net well left right_edge devices
            if {$inside - $depth < 2 * $ring_gap} { set depth $inside }
            lassign [lsort -real [list [expr {$edge - $s * $outside}] [expr {$edge + $s * $depth}]]] y1 y2
            box values [um $left] [um $y1] [um $right_edge] [um $y2]
            if {$well eq "nwell"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
            foreach item $devices {
                lassign $item device_name info ox
                set oy [expr {$edge - [dict get $info $side]}]
                box values [um $ox] [um $oy] [um $ox] [um $oy]
                getcell [dict get $info def] child 0 0
                dict set centre $device_name [list $ox $oy]
                lassign [lindex [dict get $info gates] 0] gx1 gy1
                lassign [lindex [dict get $info gates] end] - - gx2 gy2
                paint_box m1 [expr {$ox + $gx1 - 0.06}] [expr {$oy + $gy1 - 0.03}] [expr {$ox + $gx2 + 0.06}] [expr {$oy + $gy2 + 0.03}]
                if {$device_name ne "D"} continue
                lassign [lindex [dict get $info columns] 0] cx1
                lassign [lindex [dict get $info columns] end] - - cx2
                paint_box m1 [expr {$ox + $cx1 - 0.03}] [expr {$oy + $gy1 - 0.03}] [expr {$ox + $cx2 + 0.03}] [expr {$oy + $gy2 + 0.03}]
                set far [expr {$s > 0 ? $oy + $gy1 - 0.03 : $oy + $gy2 + 0.03}]
                foreach cx [list $cx1 [expr {$cx2 - 0.17}]] {
                    paint_box m1 [expr {$ox + $cx - 0.03}] $far [expr {$ox + $cx + 0.2}] [expr {$edge + $s * 0.1}]
                }
            }
        }

        # tracks with vias to their terminals, metal1 stubs where a terminal ends short of its track
        foreach kind {sd gate} tracks [list $sd_tracks $gate_tracks] terminals [list $columns $gates] {
            set tag [expr {$block eq "first" ? $kind : "out"}]
            foreach track $tracks {
                lassign $track net a b slot
                set y [expr {$kind eq "sd" ? $edge + $s * (0.6 + $pitch * $slot) : $edge - $s * (0.32 + $pitch * ($slot + 1))}]
                strap m2 $net $tag $a $y $b $y 0.46
                paint_box m2 [expr {$a - 0.25}] [expr {$y - 0.23}] [expr {$b + 0.25}] [expr {$y + 0.23}]
                dict set track_y "$net $name" $y
                foreach lane $lanes {
                    if {[lindex $lane 0] eq $net} { dict lappend stops "$block $lane" [list $y via] }
                }
                foreach terminal [lsearch -all -inline -index 0 $terminals $net] {
                    lassign $terminal - x low high type
                    if {$kind eq "gate"} {
                        strap m1 $net $tag $x $y $x [expr {$edge + $low}] 0.23
                        via12 $x $y
                    } elseif {$type eq "tie"} {
                        contact_box mcon $x $y 0.17 0.17
                        via12 $x $y
                    } else {
                        lassign [lsort -real [list [expr {$edge + $low}] [expr {$edge + $high}]]] bottom_end top_end
                        if {$y > $top_end - 0.1} {
                            strap m1 $net $tag $x [expr {$top_end - 0.1}] $x $y 0.23
                        } elseif {$y < $bottom_end + 0.1} {
                            strap m1 $net $tag $x [expr {$bottom_end + 0.1}] $x $y 0.23
                        }
                        # narrow pads, since a full one breaks metal1 spacing to the next column of a logic device
                        via1_at $x $y y
                    }
                }
            }
        }
        set top [expr {$edge - ($s > 0 ? $outside : $inside)}]
    }
}

proc draw_ota {} {
    global first_stage output_stage lanes links pairs matched halves images gate_logic quiet_nets ports cap_side
    global centre straps stops track_y resolved device_nets wires
    foreach name {centre straps stops track_y device_nets} { set $name [dict create] }
    set wires {}

    start_cell ota

    # lanes in um, once the first stage's right edge is known
    set placed [lmap row $first_stage { place_row $row 0.0 }]
    set edge [tcl::mathfunc::max {*}[lmap rings $placed { lindex $rings end 3 }]]
    set left_edge [tcl::mathfunc::min {*}[lmap rings $placed { lindex $rings 0 2 }]]
    set output_left [expr {$edge + 6.0}]
    set resolved [lmap lane $lanes {
        lassign $lane block net x
        switch $block {
            edge { list first $net [expr {$edge + $x}] }
            left { list first $net [expr {$left_edge - $x}] }
            output { list output $net [expr {$output_left + $x}] }
            default { set lane }
        }
    }]
    draw_block first $first_stage 0.0 0.0

    # Cc as two MIM units stacked at the top of the output stage, bottom plates joined on metal3 and
    # top plates on metal4; Rz on their left
    set cap [device_def sky130_fd_pr__cap_mim_m3_1 $cap_side $cap_side 1]
    set rz [device_def sky130_fd_pr__res_high_po_0p35 0.35 20 1]
    lassign [dict get $cap bbox] cl cb - ct
    lassign [dict get $rz bbox] rl rb rr rt
    set metal3 [dict get $cap metal3]
    set plate_left [tcl::mathfunc::min {*}[lmap b $metal3 { lindex $b 0 }]]
    set plate_bottom [tcl::mathfunc::min {*}[lmap b $metal3 { lindex $b 1 }]]
    set plate_top [tcl::mathfunc::max {*}[lmap b $metal3 { lindex $b 3 }]]
    lassign [dict get $cap plate] px1 py1 px2 py2
    set rz_x [expr {$output_left + 4.2 - $rl}]
    set rz_y [expr {-$rt - 1.0}]
    set cap_x [expr {$rz_x + $rr + 1.5 - $cl}]
    set upper_y [expr {-$ct}]
    set lower_y [expr {$upper_y - ($ct - $cb + 3.0)}]
    foreach oy [list $upper_y $lower_y] {
        box values [um $cap_x] [um $oy] [um $cap_x] [um $oy]
        getcell [dict get $cap def] child 0 0
    }
    set cap_left [expr {$cap_x + $plate_left}]
    set cap_bottom [expr {$lower_y + $cb}]
    paint_box m3 $cap_left [expr {$lower_y + $plate_top - 0.5}] [expr {$cap_left + 1.0}] [expr {$upper_y + $plate_bottom + 0.5}]
    set px [expr {$cap_x + ($px1 + $px2) / 2}]
    paint_box m4 [expr {$px - 1.0}] [expr {$lower_y + $py2 - 1.0}] [expr {$px + 1.0}] [expr {$upper_y + $py1 + 1.0}]
    box values [um $rz_x] [um $rz_y] [um $rz_x] [um $rz_y]
    getcell [dict get $rz def] child 0 0

    # z from Rz's upper end to the top plates on metal4; sb from its lower end, its ring to vss and
    # out to the bottom plates to their lanes
    lassign [dict get $rz ends] lower upper
    set zx [expr {$rz_x + [lindex $upper 0]}]
    set zy [expr {$rz_y + [lindex $upper 1]}]
    via12 $zx $zy
    via23 $zx $zy
    via34 $zx $zy
    strap m4 z out $zx $zy $px $zy 0.6
    lassign [dict get $rz ring] tx1 - tx2
    set middle [expr {$rz_y + ([lindex $lower 1] + [lindex $upper 1]) / 2}]
    set ends [list sb [expr {$rz_x + [lindex $lower 0]}] [expr {$rz_y + [lindex $lower 1]}] m2 \
                  vss [expr {$rz_x + ($tx1 + $tx2) / 2}] $middle m2 out [expr {$cap_left + 0.5}] [expr {$middle + 3.0}] m3]
    foreach {net x y layer} $ends {
        set lane_x [lindex [lsearch -inline -index 0 [block_lanes output] $net] 1]
        if {$layer eq "m2"} {
            via12 $x $y
            strap m2 $net out $lane_x $y $x $y 0.46
            dict lappend stops "output $net $lane_x" [list $y via]
        } else {
            strap m3 $net out $lane_x $y $x $y 0.6
            dict lappend stops "output $net $lane_x" [list $y]
        }
    }

    draw_block output $output_stage $output_left [expr {$cap_bottom - 2.0}]

    # metal4 links between the two blocks
    foreach link $links {
        lassign $link net row
        set y [dict get $track_y "$net $row"]
        set from [lindex [lsort -real -index 1 [lsearch -all -inline -index 0 [block_lanes first] $net]] end 1]
        set to [lindex [lsort -real -index 1 [lsearch -all -inline -index 0 [block_lanes output] $net]] 0 1]
        via34 $from $y
        via34 $to $y
        strap m4 $net link $from $y $to $y 0.3
        dict lappend stops "output $net $to" [list $y]
    }

    # lanes from their lowest to their highest stop; no two nets' lanes meet, none crosses Cc or Rz
    foreach pair $pairs {
        lassign $pair a b
        foreach lane [block_lanes first] {
            lassign $lane net x
            if {$net eq $a && [lsearch -exact [block_lanes first] [list $b [expr {-$x}]]] < 0} { error "lane of $a at $x has no mirror image" }
        }
    }
    foreach lane $resolved {
        if {![dict exists $stops $lane]} { error "lane [lrange $lane 1 2] meets no track" }
    }
    set drawn {}
    set label_at [dict create]
    dict for {key points} $stops {
        lassign $key block net x
        set ys [lsort -real -unique [lmap point $points { lindex $point 0 }]]
        set low [lindex $ys 0]
        set high [lindex $ys end]
        foreach other $drawn {
            lassign $other other_net other_x other_low other_high
            if {$other_net ne $net && abs($other_x - $x) < 1.0 && $low < $other_high + 0.8 && $high > $other_low - 0.8} {
                error "lanes of $net and $other_net meet at x = $x"
            }
        }
        if {$block eq "output" && $x > $output_left + 3.5 && $high > $cap_bottom - 1.0} { error "lane of $net crosses Cc or Rz" }
        lappend drawn [list $net $x $low $high]
        if {$high - $low < 0.6} {
            # a lane of one stop is a pad long enough for metal3's least area
            set low [expr {$low - 0.3}]
            set high [expr {$high + 0.3}]
        }
        strap m3 $net [expr {$block eq "first" ? "lane" : "out"}] $x $low $x $high 0.46
        foreach point [lsort -unique $points] {
            if {[lindex $point 1] eq "via"} { via23 $x [lindex $point 0] }
        }
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            if {![dict exists $label_at $net] || $y2 - $y1 > [lindex [dict get $label_at $net] 2]} {
                dict set label_at $net [list $x [expr {($y1 + $y2) / 2}] [expr {$y2 - $y1}]]
            }
        }
        if {![dict exists $label_at $net]} { dict set label_at $net [list $x [expr {$low + 0.19}] 0.0] }
    }

    # ports in the schematic's order, other nets named too, each between two vias of a lane
    set index 0
    foreach net $ports {
        if {![dict exists $label_at $net]} { error "port $net has no lane" }
        lassign [dict get $label_at $net] x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c m3
        port make [incr index]
    }
    dict for {net place} $label_at {
        if {[lsearch -exact $ports $net] >= 0} continue
        lassign $place x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c m3
    }

    # centroid of each half of every matched pair
    set failed 0
    foreach group $matched {
        lassign $group label first second
        set points {}
        foreach half [list $first $second] {
            set xs [lmap name $half { lindex [dict get $centre $name] 0 }]
            set ys [lmap name $half { lindex [dict get $centre $name] 1 }]
            lappend points [list [expr {[tcl::mathop::+ {*}$xs] / [llength $half]}] [expr {[tcl::mathop::+ {*}$ys] / [llength $half]}]]
        }
        lassign $points a b
        set ok [expr {abs([lindex $a 0] - [lindex $b 0]) < 5e-4 && abs([lindex $a 1] - [lindex $b 1]) < 5e-4}]
        if {!$ok} { set failed 1 }
        puts [format "centroid %-12s %-10s (%8.3f, %8.3f) um  %-10s (%8.3f, %8.3f) um  %s" $label \
                  [join $first +] {*}$a [join $second +] {*}$b [expr {$ok ? "ok" : "FAIL, halves must share a centroid"}]]
    }

    # strap length of each half, which must agree within 1 %
    foreach group $halves {
        lassign $group label first second
        set lengths [lmap half [list $first $second] {
            set total 0.0
            dict for {key length} $straps {
                foreach part $half {
                    if {$key eq $part || [string match $part.* $key]} { set total [expr {$total + $length}] }
                }
            }
            set total
        }]
        lassign $lengths a b
        set ok [expr {abs($a - $b) <= 0.01 * max($a, $b)}]
        if {!$ok} { set failed 1 }
        puts [format "strap    %-12s %-20s %8.2f um  %-20s %8.2f um  %s" $label [join $first +] $a [join $second +] $b \
                  [expr {$ok ? "ok" : "FAIL, halves differ by more than 1 %"}]]
    }

    # each device and its partner mirror images about the axis, in place and in their terminals' nets
    set swap [dict create]
    foreach pair $pairs {
        lassign $pair a b
        dict set swap $a $b
        dict set swap $b $a
    }
    foreach group $images {
        set label [lindex $group 0]
        foreach pair [lrange $group 1 end] {
            lassign $pair a b
            lassign [dict get $centre $a] ax ay
            lassign [dict get $centre $b] bx by
            lassign [dict get $device_nets $a] gate nets
            set image [list [expr {[dict exists $swap $gate] ? [dict get $swap $gate] : $gate}] \
                           [lmap net [lreverse $nets] { expr {[dict exists $swap $net] ? [dict get $swap $net] : $net} }]]
            set ok [expr {abs($ax + $bx) < 5e-4 && abs($ay - $by) < 5e-4 && $image eq [dict get $device_nets $b]}]
            if {!$ok} { set failed 1 }
            puts [format "mirror   %-14s %-4s (%8.3f, %8.3f) um  %-4s (%8.3f, %8.3f) um  %-22s %s" $label $a $ax $ay $b $bx $by \
                      [join [dict get $device_nets $b]] [expr {$ok ? "ok" : "FAIL, not a mirror image about x = 0"}]]
        }
    }

    # no strap of ch or its complements meets one of a quiet net in plan view, on any layer
    set logic_wires [lsearch -all -inline -regexp $wires "^([join $gate_logic |]) "]
    set node_wires [lsearch -all -inline -regexp $wires "^([join $quiet_nets |]) "]
    set crossings 0
    foreach a $logic_wires {
        lassign $a a_net a_layer ax1 ay1 ax2 ay2
        foreach b $node_wires {
            lassign $b b_net b_layer bx1 by1 bx2 by2
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                incr crossings
                puts [format "crossing %s on %s and %s on %s at (%.2f, %.2f) um" $a_net $a_layer $b_net $b_layer \
                          [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
            }
        }
    }
    if {$crossings > 0 || [llength $logic_wires] == 0 || [llength $node_wires] == 0} { set failed 1 }
    puts [format "crossing %d straps of %s against %d of %s: %d crossings  %s" [llength $logic_wires] [join $gate_logic ,] \
              [llength $node_wires] [join $quiet_nets ,] $crossings [expr {$crossings == 0 ? "ok" : "FAIL"}]]

    write_cell ota
    return $failed
}

run_cell ota.tcl { draw_ota }
