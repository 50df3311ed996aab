# ---------------------------------------------------------------------------
# bt_core.tcl  drawn core: V-to-I, trim array, ramp
# ---------------------------------------------------------------------------
# Run from build/gds with the PDK's magicrc. Every size below must equal the
# leaf netlists in build/netlist; LVS of bt_core checks that they do.

# ---------------------------------------------------------------------------
# Trim array sizes
# ---------------------------------------------------------------------------
set unit_width          2.85
set segment_length      0.52
set segments_per_unit   3
set fixed_units         99
set units_per_row       16
set dummy_units         1
set switch_length       0.15
# switches in string order, from the bit 6 group down
set switch_pins         {TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}
set switch_width        {2     4     8     16    32    64    128}
set switch_fingers      {1     1     1     2     4     8     16}
set tc_width            16.8
set tc_length           2
set tc_fingers          2

# ---------------------------------------------------------------------------
# V-to-I converter sizes
# ---------------------------------------------------------------------------
set ota_pair_width      160
set ota_pair_length     0.35
set ota_pair_fingers    16
set ota_load_width      4
set ota_load_length     2
set ota_load_fingers    2
set follower_width      48
set follower_length     0.5
set follower_fingers    4
set comp_cap            10
set tc_pair_width       80
set tc_pair_length      0.35
set tc_pair_fingers     8
set tc_load_width       2
set tc_load_length      2
set tc_load_fingers     2
set tc_follower_width   100
set tc_follower_length  0.5
set tc_follower_fingers 10
set tc_comp_cap         8
set divider_width       0.35
set divider_length      50
set divider_count       12
set divider_tap         2
set sense_width         0.42
set sense_length        8
set kick_width          0.42
set kick_length         1
set clamp_width         0.42
set clamp_length        0.15

# ---------------------------------------------------------------------------
# Ramp sizes
# ---------------------------------------------------------------------------
set ramp_cap            23.95
set ramp_contact_cover  +5
set reset_width         4
set reset_length        0.15
set reset_fingers       2

# ---------------------------------------------------------------------------
# Drawing rules of this script
# ---------------------------------------------------------------------------
set finger_gap   0.6
set bus_pitch    1.0
set track_pitch  0.7
set column_pitch 1.0

# ---------------------------------------------------------------------------
# Painting helpers
# ---------------------------------------------------------------------------
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# vias: metals first, cut last, so that the contact survives
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y from to} {
    if {$from <= 1 && $to >= 2} { via1 $x $y }
    if {$from <= 2 && $to >= 4} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    if {$from <= 2 && $to >= 3} { via2 $x $y }
    if {$from <= 3 && $to >= 4} { via3 $x $y }
}

# tap strip along x or y, with metal1 on top
proc tap {type x1 y1 x2 y2} {
    if {$type eq "p"} { lassign {psd psc} diff cont } else { lassign {nsd nsc} diff cont }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.04}] [expr {$c - 0.085}] [expr {$x2 - 0.04}] [expr {$c + 0.085}]
        rect m1 [expr {$x1 + 0.14}] [expr {$c - 0.145}] [expr {$x2 - 0.14}] [expr {$c + 0.145}]
        rect $cont [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$c - 0.085}] [expr {$y1 + 0.04}] [expr {$c + 0.085}] [expr {$y2 - 0.04}]
        rect m1 [expr {$c - 0.145}] [expr {$y1 + 0.14}] [expr {$c + 0.145}] [expr {$y2 - 0.14}]
        rect $cont [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
    }
}

# ---------------------------------------------------------------------------
# Device cells from the PDK generators
# ---------------------------------------------------------------------------
proc device {kind args} {
    global device_cells
    set key "$kind $args"
    if {![info exists device_cells($key)]} {
        # the generators expect internal units
        units internal
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
        units microns
        load bt_core
    }
    return $device_cells($key)
}

proc cell_size {cell} {
    global cell_sizes
    if {![info exists cell_sizes($cell)]} {
        box values 0 0 0 0
        getcell $cell
        lassign [box values] x1 y1 x2 y2
        delete
        set cell_sizes($cell) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    return $cell_sizes($cell)
}

# places a cell with the centre of its bounding box at (x, y)
proc place {cell x y} {
    lassign [cell_size $cell] w h
    set x1 [q [expr {$x - $w / 2.0}]]
    set y1 [q [expr {$y - $h / 2.0}]]
    box values $x1 $y1 $x1 $y1
    getcell $cell
}

# ---------------------------------------------------------------------------
# Buses and columns
# ---------------------------------------------------------------------------
# A bus is a horizontal wire that is painted last, across every point that
# joins it. Columns are metal4 verticals at the right edge, one for each net
# that leaves its row.
set buses {}
set column_nets {}
set labels {}

proc bus {key layer y net} {
    global bus_layer bus_y bus_net bus_x1 bus_x2 buses
    if {![info exists bus_y($key)]} {
        lappend buses $key
        set bus_layer($key) $layer
        set bus_y($key) $y
        set bus_net($key) $net
    }
    return $bus_y($key)
}

proc bus_reach {key x} {
    global bus_x1 bus_x2
    if {![info exists bus_x1($key)]} {
        set bus_x1($key) $x
        set bus_x2($key) $x
    }
    set bus_x1($key) [expr {min($bus_x1($key), $x)}]
    set bus_x2($key) [expr {max($bus_x2($key), $x)}]
}

proc to_column {key} {
    global column_links column_nets bus_net
    set net $bus_net($key)
    if {[lsearch -exact $column_nets $net] < 0} { lappend column_nets $net }
    lappend column_links($net) $key
}

proc draw_buses {} {
    global buses bus_layer bus_y bus_x1 bus_x2
    foreach key $buses {
        if {![info exists bus_x1($key)]} { continue }
        set width [expr {$bus_layer($key) eq "m1" ? 0.29 : 0.4}]
        set x2 [expr {max($bus_x2($key), $bus_x1($key) + 1.0)}]
        hwire $bus_layer($key) $bus_y($key) $bus_x1($key) $x2 $width
    }
}

proc draw_columns {x0 ports} {
    global column_nets column_links bus_layer bus_y column_pitch
    set x $x0
    foreach net $column_nets {
        set ys {}
        foreach key $column_links($net) {
            bus_reach $key $x
            lappend ys $bus_y($key)
            if {$bus_layer($key) eq "m1"} { stack $x $bus_y($key) 1 4 } else { via3 $x $bus_y($key) }
        }
        set top [tcl::mathfunc::max {*}$ys]
        vwire m4 $x [tcl::mathfunc::min {*}$ys] [expr {$top + 2.0}]
        if {[lsearch -exact $ports $net] >= 0} {
            global labels
            lappend labels [list $net metal4 $x [expr {$top + 1.8}]]
        }
        set x [expr {$x + $column_pitch}]
    }
    return $x
}

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
# Every finger is one nf=1 device from the generator. Sources and drains go
# down on metal2 to buses under the row and the tap strip, gates go up on
# metal2 to buses over it. A gate net "tie" ties a dummy's gate to its left
# strip. Returns the top of the row.
proc mos_row {name x0 ybase fingers tapnet well {extra {}}} {
    global finger_gap bus_pitch row_right
    set sd_nets {}
    set gate_nets {}
    set wmax 0
    foreach finger $fingers {
        lassign $finger model length width gate left right
        foreach net [list $left $right] {
            if {$net ne $tapnet && [lsearch -exact $sd_nets $net] < 0} { lappend sd_nets $net }
        }
        if {$gate ne "tie" && [lsearch -exact $gate_nets $gate] < 0} { lappend gate_nets $gate }
        set wmax [expr {max($wmax, $width)}]
    }
    foreach net $extra { if {[lsearch -exact $sd_nets $net] < 0} { lappend sd_nets $net } }

    # bus and device heights
    set y [expr {$ybase + 0.5}]
    foreach net $sd_nets {
        bus "$name/sd/$net" m3 $y $net
        set y [expr {$y + $bus_pitch}]
    }
    set ytap [expr {$y + 0.5}]
    set y0 [expr {$ytap + $wmax / 2.0 + 1.05}]
    set y [expr {$y0 + $wmax / 2.0 + 1.4}]
    foreach net $gate_nets {
        bus "$name/gate/$net" m3 $y $net
        set y [expr {$y + $bus_pitch}]
    }
    set ytop [expr {$y - $bus_pitch + 0.7}]
    bus "$name/tap" m1 $ytap $tapnet

    # fingers
    set x $x0
    foreach finger $fingers {
        lassign $finger model length width gate left right
        set half [expr {$length / 2.0 + 0.29}]
        set xc [expr {$x + $half}]
        place [device $model w $width l $length nf 1 guard 0] $xc $y0

        set top [expr {$y0 + $width / 2.0}]
        set bottom [expr {$y0 - $width / 2.0}]
        set vias [expr {max(1, int(($width - 0.32) / 0.5) + 1)}]
        foreach side {-1 1} net [list $left $right] {
            set xv [expr {$xc + $side * ($length / 2.0 + 0.175)}]
            rect m1 [expr {$xc + $side * ($length / 2.0 + 0.03)}] $bottom [expr {$xc + $side * ($length / 2.0 + 0.32)}] $top
            for {set i 0} {$i < $vias} {incr i} {
                set yv [expr {$vias == 1 ? $y0 : $bottom + 0.16 + $i * ($width - 0.32) / ($vias - 1)}]
                via1 $xv $yv
            }
            if {$net eq $tapnet} {
                set yend $ytap
                via1 $xv $ytap
                bus_reach "$name/tap" $xv
            } else {
                set yend [bus "$name/sd/$net" m3 0 $net]
                via2 $xv $yend
                bus_reach "$name/sd/$net" $xv
            }
            rect m2 [expr {$xv - 0.13}] [expr {$yend - 0.16}] [expr {$xv + 0.13}] $top
        }

        set yv [expr {$top + 0.55}]
        rect m1 [expr {$xc - 0.16}] [expr {$top + 0.2}] [expr {$xc + 0.16}] [expr {$top + 0.72}]
        rect m1 [expr {$xc - 0.16}] [expr {$bottom - 0.72}] [expr {$xc + 0.16}] [expr {$bottom - 0.2}]
        if {$gate eq "tie"} {
            set xo [expr {$xc - $length / 2.0 - 0.32}]
            rect m1 $xo [expr {$top - 0.1}] [expr {$xc - $length / 2.0 - 0.03}] [expr {$top + 0.72}]
            rect m1 $xo [expr {$top + 0.16}] [expr {$xc + 0.16}] [expr {$top + 0.72}]
        } else {
            via1 $xc $yv
            set yg [bus "$name/gate/$gate" m3 0 $gate]
            rect m2 [expr {$xc - 0.13}] [expr {$yv - 0.16}] [expr {$xc + 0.13}] $yg
            via2 $xc $yg
            bus_reach "$name/gate/$gate" $xc
        }
        set x [expr {$x + 2 * $half + $finger_gap}]
    }
    set xend [expr {$x - $finger_gap}]

    # tap strip and well
    set ttype [expr {$well eq "n" ? "n" : "p"}]
    tap $ttype [expr {$x0 - 0.2}] [expr {$ytap - 0.25}] [expr {$xend + 0.2}] [expr {$ytap + 0.25}]
    bus_reach "$name/tap" [expr {$x0 - 0.06}]
    if {$well eq "n"} {
        rect nwell [expr {$x0 - 0.6}] [expr {$ytap - 0.6}] [expr {$xend + 0.6}] [expr {$y0 + $wmax / 2.0 + 0.7}]
    }
    set row_right [expr {max($row_right, $xend)}]
    return $ytop
}

# ABBA order of two matched devices, dummies at the ends
proc interleave {a b fingers dummy} {
    set order [list $dummy]
    for {set i 0} {$i < $fingers} {incr i} {
        if {$i % 2 == 0} { lappend order $a $b } else { lappend order $b $a }
    }
    lappend order $dummy
    return $order
}

# ---------------------------------------------------------------------------
# Capacitor rows
# ---------------------------------------------------------------------------
# The top plate (metal4) rises at the left to its bus, the bottom plate
# (metal3) at the right to the bus under it.
proc cap_row {name x0 ybase size topnet bottomnet} {
    global row_right
    set cell [device cap_mim_m3_1 w $size l $size]
    lassign [cell_size $cell] w h
    set xc [expr {$x0 + $w / 2.0}]
    set yc [expr {$ybase + $h / 2.0}]
    place $cell $xc $yc
    set ycap [expr {$ybase + $h}]
    set ybottom [bus "$name/bottom" m3 [expr {$ycap + 1.0}] $bottomnet]
    set ytop [bus "$name/top" m3 [expr {$ycap + 2.0}] $topnet]
    set xt [expr {$x0 + 1.2}]
    rect m4 [expr {$xt - 0.6}] [expr {$ycap - 3.0}] [expr {$xt + 0.6}] [expr {$ycap - 1.5}]
    vwire m4 $xt [expr {$ycap - 2.0}] $ytop
    via3 $xt $ytop
    bus_reach "$name/top" $xt
    set xb [expr {$x0 + $w - 0.6}]
    vwire m3 $xb [expr {$ycap - 0.5}] $ybottom
    bus_reach "$name/bottom" $xb
    set row_right [expr {max($row_right, $x0 + $w)}]
    return [expr {$ytop + 0.7}]
}

# ---------------------------------------------------------------------------
# Divider row
# ---------------------------------------------------------------------------
# Resistors joined in a meander, bottom then top, so that both ends and the
# tap sit on the top pads. A dummy at each end is tied to VSS on metal1.
proc divider_row {name x0 ybase} {
    global divider_width divider_length divider_count divider_tap row_right
    set count [expr {$divider_count + 2}]
    set cell [device res_high_po_0p35 w $divider_width l $divider_length nx $count guard 0]
    set one [device res_high_po_0p35 w $divider_width l $divider_length nx 1 guard 0]
    lassign [cell_size $cell] w h
    lassign [cell_size $one] w1 h1
    set pitch [expr {($w - $w1) / ($count - 1)}]
    set ytap [expr {$ybase + 0.5}]
    set yc [expr {$ybase + 1.5 + $h / 2.0}]
    set xfirst [expr {$x0 + 0.8 + $w1 / 2.0}]
    place $cell [expr {$x0 + 0.8 + $w / 2.0}] $yc
    set ypad [expr {$h / 2.0 - 1.0825}]
    set yvia [expr {$yc + $h / 2.0 + 0.5}]
    set yvss [bus "$name/vss" m3 [expr {$yvia + 1.0}] VSS]
    set ytapnet [bus "$name/VTAP" m3 [expr {$yvia + 2.0}] VTAP]
    set yvtc [bus "$name/vtc" m3 [expr {$yvia + 3.0}] vtc]

    # meander
    for {set i 1} {$i < $divider_count} {incr i} {
        set xa [expr {$xfirst + $i * $pitch}]
        set side [expr {$i % 2 == 1 ? -1 : 1}]
        rect m1 $xa [expr {$yc + $side * $ypad - 1.0525}] [expr {$xa + $pitch}] [expr {$yc + $side * $ypad + 1.0525}]
    }
    set xlast [expr {$xfirst + $divider_count * $pitch}]
    set xdummy [expr {$xfirst + ($count - 1) * $pitch}]
    rect m1 $xlast [expr {$yc + $ypad - 1.0525}] $xdummy [expr {$yc + $ypad + 1.0525}]

    # ends and tap up to the buses
    foreach xs [list $xfirst [expr {$xfirst + $pitch}] [expr {$xfirst + ($divider_tap + 0.5) * $pitch}] $xlast] \
            key [list vss vtc VTAP vss] {
        rect m1 [expr {$xs - 0.16}] [expr {$yc + $ypad}] [expr {$xs + 0.16}] [expr {$yvia + 0.16}]
        via1 $xs $yvia
        set yb [bus "$name/$key" m3 0 {}]
        rect m2 [expr {$xs - 0.13}] $yvia [expr {$xs + 0.13}] $yb
        via2 $xs $yb
        bus_reach "$name/$key" $xs
    }

    # dummies to VSS and the substrate tap
    foreach xs [list $xfirst $xdummy] dir {-1 1} {
        set xo [expr {$xs + $dir * 0.6}]
        foreach side {-1 1} {
            rect m1 $xs [expr {$yc + $side * $ypad - 1.0525}] $xo [expr {$yc + $side * $ypad + 1.0525}]
        }
        vwire m1 $xo $ytap [expr {$yc + $ypad}] 0.3
    }
    tap p [expr {$x0 + 0.2}] [expr {$ytap - 0.25}] [expr {$xdummy + 0.8}] [expr {$ytap + 0.25}]
    set row_right [expr {max($row_right, $x0 + $w + 1.6)}]
    return [expr {$yvtc + 0.7}]
}

# ---------------------------------------------------------------------------
# Trim array
# ---------------------------------------------------------------------------
# Groups in string order: the fixed units, then bit 6 down to bit 0. Node i
# is the top of group i; node 0 is the top of the string (VR).
proc trim_array {xa ybase} {
    global unit_width segment_length segments_per_unit fixed_units units_per_row dummy_units
    global switch_length switch_pins switch_width switch_fingers tc_width tc_length tc_fingers
    global track_pitch row_right array_right

    if {$segments_per_unit % 2 == 0} { error "segments_per_unit must be odd" }
    set segs $segments_per_unit
    set counts [list $fixed_units]
    for {set bit 6} {$bit >= 0} {incr bit -1} { lappend counts [expr {1 << $bit}] }
    set groups [llength $counts]
    set total [tcl::mathop::+ {*}$counts]
    set nodes {VR}
    for {set g 1} {$g <= $groups} {incr g} { lappend nodes "node$g" }

    # grid with an even number of spare slots
    set cols $units_per_row
    set rows [expr {($total + $cols - 1) / $cols}]
    for {set try 0} {$try < 3 && ($rows * $cols - $total) % 2} {incr try} {
        if {$cols % 2} { incr rows } else { incr cols; set rows [expr {($total + $cols - 1) / $cols}] }
    }
    if {($rows * $cols - $total) % 2} { error "no grid with an even number of spare slots" }
    set spare [expr {($rows * $cols - $total) / 2}]

    # slots in raster order, spare slots at the two far corners
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set index [expr {$r * $cols + $c}]
            if {$index >= $spare && $index < $rows * $cols - $spare} { lappend slots [list $r $c] }
        }
    }

    # point-symmetric assignment: every even group is common centroid
    set odd {}
    set pairs {}
    for {set g 0} {$g < $groups} {incr g} {
        if {[lindex $counts $g] % 2} { lappend odd $g }
        lappend pairs [expr {[lindex $counts $g] / 2}]
    }
    set given [lrepeat $groups 0]
    set half [expr {$total / 2}]
    if {[llength $odd] == 1} {
        set owner($half) [lindex $odd 0]
    } elseif {[llength $odd] == 2} {
        set owner([expr {$half - 1}]) [lindex $odd 1]
        set owner($half) [lindex $odd 0]
    } elseif {[llength $odd] > 2} {
        error "more than two groups with an odd unit count"
    }
    for {set i 0} {$i < $half} {incr i} {
        if {[info exists owner($i)]} { continue }
        set best -1
        set most -1.0
        for {set g 0} {$g < $groups} {incr g} {
            set need [lindex $pairs $g]
            if {$need == 0 || [lindex $given $g] >= $need} { continue }
            set left [expr {double($need - [lindex $given $g]) / $need}]
            if {$left > $most} { set most $left; set best $g }
        }
        set owner($i) $best
        set owner([expr {$total - 1 - $i}]) $best
        lset given $best [expr {[lindex $given $best] + 1}]
    }
    for {set i 0} {$i < $total} {incr i} {
        lassign [lindex $slots $i] r c
        set slot($r,$c) $owner($i)
    }

    # geometry of one stripe and of the rows
    set one [device res_high_po_2p85 w $unit_width l $segment_length nx 1 guard 0]
    set two [device res_high_po_2p85 w $unit_width l $segment_length nx 2 guard 0]
    lassign [cell_size $one] sw hr
    lassign [cell_size $two] w2
    set sp [expr {$w2 - $sw}]
    set stripes [expr {($cols + 2 * $dummy_units) * $segs}]
    set row_cell [device res_high_po_2p85 w $unit_width l $segment_length nx $stripes guard 0]
    set array_width [expr {($stripes - 1) * $sp + $sw}]
    set padc [expr {$hr / 2.0 - 1.08}]

    # groups of each row
    for {set r 0} {$r < $rows} {incr r} {
        set present($r) {}
        for {set c 0} {$c < $cols} {incr c} {
            if {[info exists slot($r,$c)] && [lsearch -exact $present($r) $slot($r,$c)] < 0} {
                lappend present($r) $slot($r,$c)
            }
        }
        set present($r) [lsort -integer $present($r)]
    }

    # switch row under the array, switch g across group g
    set fingers {}
    set g 1
    foreach pin $switch_pins width $switch_width nf $switch_fingers {
        set w [expr {double($width) / $nf}]
        for {set f 0} {$f < $nf} {incr f} {
            lappend fingers [list nfet_01v8 $switch_length $w $pin [lindex $nodes $g] [lindex $nodes [expr {$g + 1}]]]
        }
        incr g
    }
    for {set f 0} {$f < $tc_fingers} {incr f} {
        lappend fingers [list nfet_01v8_lvt $tc_length [expr {double($tc_width) / $tc_fingers}] vtc [lindex $nodes end] VSS]
    }
    set ytop [mos_row switches [expr {$xa + 2.0}] $ybase $fingers VSS p $nodes]
    global bus_y bus_x1 labels
    foreach pin $switch_pins {
        set key switches/gate/$pin
        lappend labels [list $pin metal3 $bus_x1($key) $bus_y($key)]
    }
    to_column switches/gate/vtc
    to_column switches/sd/VR
    to_column switches/tap

    # vertical plan: ring, channels and rows
    set ring_bottom [expr {$ytop + 1.5}]
    set y [expr {$ring_bottom + 1.0}]
    for {set ch 0} {$ch <= $rows} {incr ch} {
        set below [expr {$ch > 0 ? $present([expr {$ch - 1}]) : {}}]
        set above [expr {$ch < $rows ? $present($ch) : {}}]
        set n [expr {[llength $below] + [llength $above]}]
        set t [expr {$y + 1.0}]
        foreach g $below { set track($ch,up,$g) $t; set t [expr {$t + $track_pitch}] }
        foreach g $above { set track($ch,lo,$g) $t; set t [expr {$t + $track_pitch}] }
        set y [expr {$y + 2.0 + max(0, $n - 1) * $track_pitch}]
        if {$ch < $rows} {
            set yrow($ch) [expr {$y + $hr / 2.0}]
            set y [expr {$y + $hr}]
        }
    }
    set ring_top [expr {$y + 1.0}]

    # x plan: dummies, ring, then transition and node verticals at each side
    set xring_left [expr {$xa - 1.0}]
    set xring_right [expr {$xa + $array_width + 1.0}]
    for {set g 0} {$g < $groups} {incr g} {
        set xside($g,left) [expr {$xring_left - 1.5 - $g * 1.0}]
        set xside($g,right) [expr {$xring_right + 1.5 + $g * 1.0}]
    }
    for {set n 0} {$n <= $groups} {incr n} {
        set xnode($n,left) [expr {$xside([expr {$groups - 1}],left) - 1.5 - $n * 1.0}]
        set xnode($n,right) [expr {$xside([expr {$groups - 1}],right) + 1.5 + $n * 1.0}]
    }
    set array_right [expr {$xnode($groups,right) + 1.0}]
    set row_right [expr {max($row_right, $array_right)}]

    # resistor rows, dummies tied to the ring
    proc stripe_x {k} { upvar xa xa sw sw sp sp; return [expr {$xa + $sw / 2.0 + $k * $sp}] }
    for {set r 0} {$r < $rows} {incr r} {
        place $row_cell [expr {$xa + $array_width / 2.0}] $yrow($r)
        set first 0
        while {$first < $cols && ![info exists slot($r,$first)]} { incr first }
        set last [expr {$cols - 1}]
        while {$last >= 0 && ![info exists slot($r,$last)]} { incr last -1 }
        set left_dummies [expr {($dummy_units + $first) * $segs}]
        set right_dummies [expr {($dummy_units + $cols - 1 - $last) * $segs}]
        foreach side {-1 1} {
            set yp [expr {$yrow($r) + $side * $padc}]
            rect m1 $xring_left [expr {$yp - 0.8}] [expr {[stripe_x [expr {$left_dummies - 1}]] + $sw / 2.0 - 0.1}] [expr {$yp + 0.8}]
            rect m1 [expr {[stripe_x [expr {$stripes - $right_dummies}]] - $sw / 2.0 + 0.1}] [expr {$yp - 0.8}] $xring_right [expr {$yp + 0.8}]
        }

        # jumpers inside each unit
        for {set c $first} {$c <= $last} {incr c} {
            set base [expr {($dummy_units + $c) * $segs}]
            for {set k 0} {$k < $segs - 1} {incr k} {
                set side [expr {$k % 2 == 0 ? 1 : -1}]
                set yp [expr {$yrow($r) + $side * $padc}]
                rect m1 [stripe_x [expr {$base + $k}]] [expr {$yp - 0.8}] [stripe_x [expr {$base + $k + 1}]] [expr {$yp + 0.8}]
            }
        }
    }

    # unit terminals: bottom of the first stripe, top of the last
    proc terminal {r c side} {
        upvar xa xa sw sw sp sp segs segs dummy_units dummy_units yrow yrow padc padc
        set base [expr {($dummy_units + $c) * $segs}]
        if {$side eq "top"} {
            return [list [expr {[stripe_x [expr {$base + $segs - 1}]] + 0.8}] [expr {$yrow($r) + $padc}]]
        }
        return [list [expr {[stripe_x $base] - 0.8}] [expr {$yrow($r) - $padc}]]
    }
    proc track_of {r side g} {
        upvar track track
        if {$side eq "top"} { return $track([expr {$r + 1}],up,$g) }
        return $track($r,lo,$g)
    }
    proc reach {r c side g} {
        upvar xa xa sw sw sp sp segs segs dummy_units dummy_units yrow yrow padc padc track track
        lassign [terminal $r $c $side] x yp
        set yt [track_of $r $side $g]
        stack $x $yp 1 3
        vwire m3 $x $yp $yt
        via2 $x $yt
        return [list $x $yt]
    }

    # each group as one series chain, row by row in alternating directions
    for {set g 0} {$g < $groups} {incr g} {
        set grows {}
        for {set r 0} {$r < $rows} {incr r} {
            if {[lsearch -exact $present($r) $g] >= 0} { lappend grows $r }
        }
        set rightward 1
        set previous {}
        foreach r $grows {
            set units {}
            for {set c 0} {$c < $cols} {incr c} {
                if {[info exists slot($r,$c)] && $slot($r,$c) == $g} { lappend units $c }
            }
            if {!$rightward} { set units [lreverse $units] }
            set entry_side [expr {$rightward ? "left" : "right"}]
            set exit_side [expr {$rightward ? "right" : "left"}]

            # entry on the lower track, from the node or from the previous row
            lassign [reach $r [lindex $units 0] bottom $g] x yt
            if {$previous eq {}} {
                set xn $xnode($g,left)
                hwire m2 $yt $x $xn
                stack $xn $yt 2 4
                lappend node_points($g,left) $yt
            } else {
                set xs $xside($g,$entry_side)
                hwire m2 $yt $x $xs
                via2 $xs $yt
                vwire m3 $xs $previous $yt
            }

            # along the row
            set side top
            for {set i 0} {$i < [llength $units] - 1} {incr i} {
                lassign [reach $r [lindex $units $i] $side $g] xa1 yt
                lassign [reach $r [lindex $units [expr {$i + 1}]] $side $g] xa2 yt
                hwire m2 $yt $xa1 $xa2
                set side [expr {$side eq "top" ? "bottom" : "top"}]
            }

            # exit to the next row or to the node under this group
            lassign [reach $r [lindex $units end] $side $g] x yt
            if {$r == [lindex $grows end]} {
                set n [expr {$g + 1}]
                set xn $xnode($n,$exit_side)
                hwire m2 $yt $x $xn
                stack $xn $yt 2 4
                lappend node_points($n,$exit_side) $yt
            } else {
                set xs $xside($g,$exit_side)
                hwire m2 $yt $x $xs
                via2 $xs $yt
                set previous $yt
            }
            set rightward [expr {!$rightward}]
        }
    }

    # node verticals down to the switch row buses
    for {set n 0} {$n <= $groups} {incr n} {
        foreach side {left right} {
            if {![info exists node_points($n,$side)]} { continue }
            set key switches/sd/[lindex $nodes $n]
            set yb [bus $key m3 0 {}]
            set xn $xnode($n,$side)
            vwire m4 $xn $yb [tcl::mathfunc::max {*}$node_points($n,$side)]
            via3 $xn $yb
            bus_reach $key $xn
        }
    }

    # substrate ring, joined to the switch row's tap strip at the left
    tap p [expr {$xring_left - 0.25}] $ring_bottom [expr {$xring_left + 0.25}] $ring_top
    tap p [expr {$xring_right - 0.25}] $ring_bottom [expr {$xring_right + 0.25}] $ring_top
    foreach yr [list $ring_bottom $ring_top] {
        tap p [expr {$xring_left + 0.6}] [expr {$yr - 0.25}] [expr {$xring_right - 0.6}] [expr {$yr + 0.25}]
        hwire m1 $yr $xring_left $xring_right 0.29
    }
    global bus_y
    vwire m1 $xring_left $bus_y(switches/tap) $ring_bottom 0.29
    bus_reach switches/tap $xring_left
    return [expr {$ring_top + 1.0}]
}

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
set ports {VDD VSS VREF IOUT ITAIL ITC ISU RAMP RST RUN RUN_B TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VR VFB VTAP VTFB}
set row_right 0
units microns
cellname create bt_core
load bt_core
box values 0 0 0 0

trim_array 0 0
set x0 [expr {$array_right + 3.0}]
set y [expr {[tcl::mathfunc::max $bus_y(switches/gate/vtc) $bus_y(switches/tap)] + 3.0}]

# ---------------------------------------------------------------------------
# V-to-I converter rows
# ---------------------------------------------------------------------------
# small switches and the start-up sense device
set fingers [list \
    [list nfet_01v8 $sense_length $sense_width VREF sn ISU] \
    [list nfet_01v8 $clamp_length $clamp_width RUN VSS sn] \
    [list nfet_01v8 $clamp_length $clamp_width RUN_B VSS ISU] \
    [list nfet_01v8 $clamp_length $clamp_width RUN_B VSS og] \
    [list nfet_01v8 $clamp_length $clamp_width RUN_B VSS og2]]
set y [mos_row startup $x0 $y $fingers VSS p]
foreach key {startup/sd/ISU startup/sd/og startup/sd/og2 startup/gate/VREF startup/gate/RUN startup/gate/RUN_B startup/tap} {
    to_column $key
}

# NMOS loads of both amplifiers
set fingers {}
set dummy [list nfet_01v8 $ota_load_length [expr {double($ota_load_width) / $ota_load_fingers}] tie VSS VSS]
set a [list nfet_01v8 $ota_load_length [expr {double($ota_load_width) / $ota_load_fingers}] o1 VSS o1]
set b [list nfet_01v8 $ota_load_length [expr {double($ota_load_width) / $ota_load_fingers}] o1 VSS og]
set fingers [concat $fingers [interleave $a $b $ota_load_fingers $dummy]]
set dummy [list nfet_01v8 $tc_load_length [expr {double($tc_load_width) / $tc_load_fingers}] tie VSS VSS]
set a [list nfet_01v8 $tc_load_length [expr {double($tc_load_width) / $tc_load_fingers}] o3 VSS o3]
set b [list nfet_01v8 $tc_load_length [expr {double($tc_load_width) / $tc_load_fingers}] o3 VSS og2]
set fingers [concat $fingers [interleave $a $b $tc_load_fingers $dummy]]
set y [mos_row loads $x0 [expr {$y + 1.0}] $fingers VSS p]
foreach key {loads/sd/o1 loads/sd/og loads/sd/o3 loads/sd/og2 loads/gate/o1 loads/gate/o3 loads/tap} {
    to_column $key
}

# followers
set fingers {}
for {set f 0} {$f < $follower_fingers} {incr f} {
    lappend fingers [list nfet_01v8_lvt $follower_length [expr {double($follower_width) / $follower_fingers}] og VR IOUT]
}
for {set f 0} {$f < $tc_follower_fingers} {incr f} {
    lappend fingers [list nfet_01v8_lvt $tc_follower_length [expr {double($tc_follower_width) / $tc_follower_fingers}] og2 vtc VDD]
}
set y [mos_row followers $x0 [expr {$y + 1.0}] $fingers VSS p]
foreach key {followers/sd/VR followers/sd/IOUT followers/sd/vtc followers/sd/VDD followers/gate/og followers/gate/og2 followers/tap} {
    to_column $key
}

# start-up kick, n-well at VDD
set fingers [list \
    [list pfet_01v8 $clamp_length $kick_width RUN_B VDD kick] \
    [list pfet_01v8 $kick_length $kick_width ISU kick og] \
    [list pfet_01v8 $kick_length $kick_width ISU kick og2]]
set y [mos_row kick $x0 [expr {$y + 2.0}] $fingers VDD n]
foreach key {kick/sd/og kick/sd/og2 kick/gate/RUN_B kick/gate/ISU kick/tap} {
    to_column $key
}

# input pairs, n-well at the common source
proc pair_row {name width length fingers source left right drain_left drain_right y} {
    global x0
    set w [expr {double($width) / $fingers}]
    set a [list pfet_01v8 $length $w $left $source $drain_left]
    set b [list pfet_01v8 $length $w $right $source $drain_right]
    set dummy [list pfet_01v8 $length $w tie $source $source]
    set y [mos_row $name $x0 [expr {$y + 2.0}] [interleave $a $b $fingers $dummy] $source n]
    foreach key [list sd/$drain_left sd/$drain_right gate/$left gate/$right tap] {
        to_column $name/$key
    }
    return $y
}
set y [pair_row ota $ota_pair_width $ota_pair_length $ota_pair_fingers ITAIL VREF VFB o1 og $y]
set y [pair_row tcbias $tc_pair_width $tc_pair_length $tc_pair_fingers ITC VREF VTFB o3 og2 $y]

# divider and compensation capacitors
set y [divider_row divider $x0 [expr {$y + 2.0}]]
foreach key {divider/vss divider/VTAP divider/vtc} { to_column $key }
set y [cap_row comp $x0 [expr {$y + 1.0}] $comp_cap og VSS]
foreach key {comp/top comp/bottom} { to_column $key }
set y [cap_row tccomp $x0 [expr {$y + 1.0}] $tc_comp_cap og2 VSS]
foreach key {tccomp/top tccomp/bottom} { to_column $key }

# ---------------------------------------------------------------------------
# Ramp: timing capacitor with the reset switch over it
# ---------------------------------------------------------------------------
# RAMP never reaches the columns. A metal4 strap joins the top plate to the
# reset drains' bus and carries the port label, so the only RAMP wiring is
# this corner. The top plate's contacts and metal4 cover a strip at its left
# edge (the generator's ccov), because Magic takes metal4 over the plate as
# capacitance to the bottom plate although capm lies between them.
proc ramp_rows {x0 ybase} {
    global ramp_cap ramp_contact_cover reset_width reset_length reset_fingers labels
    set cell [device cap_mim_m3_1 w $ramp_cap l $ramp_cap ccov $ramp_contact_cover]
    lassign [cell_size $cell] w h
    place $cell [expr {$x0 + $w / 2.0}] [expr {$ybase + $h / 2.0}]
    set ycap [expr {$ybase + $h}]

    # bottom plate to VSS at the right
    set ybottom [bus ramp/bottom m3 [expr {$ycap + 1.0}] VSS]
    set xb [expr {$x0 + $w - 0.6}]
    vwire m3 $xb [expr {$ycap - 0.5}] $ybottom
    bus_reach ramp/bottom $xb

    # reset switch
    set fingers {}
    for {set f 0} {$f < $reset_fingers} {incr f} {
        lappend fingers [list nfet_01v8 $reset_length [expr {double($reset_width) / $reset_fingers}] RST VSS RAMP]
    }
    set ytop [mos_row reset $x0 [expr {$ycap + 1.0}] $fingers VSS p]

    # top plate strap, centred on the contact strip
    set strip [expr {max(0.32, ($ramp_cap - 0.4) * abs($ramp_contact_cover) / 100.0)}]
    set xt [expr {$x0 + 0.4 + $strip / 2.0}]
    set yramp [bus reset/sd/RAMP m3 0 RAMP]
    vwire m4 $xt [expr {$ycap - 2.0}] $yramp
    via3 $xt $yramp
    bus_reach reset/sd/RAMP $xt
    lappend labels [list RAMP metal4 $xt [expr {$ycap + 0.5}]]
    return $ytop
}
set y [ramp_rows $x0 [expr {$y + 1.0}]]
foreach key {ramp/bottom reset/gate/RST reset/tap} { to_column $key }

# ---------------------------------------------------------------------------
# Columns, buses and output
# ---------------------------------------------------------------------------
draw_columns [expr {$row_right + 2.0}] $ports
draw_buses
foreach port $ports {
    foreach entry $labels {
        lassign $entry text layer x y
        if {$text ne $port} { continue }
        box values [q [expr {$x - 0.1}]] [q [expr {$y - 0.1}]] [q [expr {$x + 0.1}]] [q [expr {$y + 0.1}]]
        label $text c $layer
        port make
    }
}
gds write bt_core
quit -noprompt
