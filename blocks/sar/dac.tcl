# ============================================================
#  dac.tcl   binary MiM DAC of the SAR converter
# ============================================================
# The plan, the netlist and the map are plain Tcl. Only draw_dac needs
# Magic.
namespace eval sar {
    variable dac_cell   sar_dac
    variable dac_top    top
    variable dac_dummy  vss
    variable dac_bottom south
    variable dac_unit_w 2.0
    variable dac_unit_l 2.0
    variable dac_side   16
    variable dac_ports  {top b7 b6 b5 b4 b3 b2 b1 b0 bt vss}

    # Bit 0 and the terminating unit are single units, so they take the
    # two centre cells on one diagonal and are judged as one pair.
    variable dac_bits {b7 128 b6 64 b5 32 b4 16 b3 8 b2 4 b1 2}
    variable dac_pair {b0 bt}
}

# ------------------------------------------------------------
#  Plan
# ------------------------------------------------------------
# A 16 by 16 common-centroid core of active units inside one ring of
# dummy units. Each capacitor is named after its bottom-plate net.
proc sar::dac_plan {} {
    variable dac_cell
    variable dac_top
    variable dac_dummy
    variable dac_bottom
    variable dac_unit_w
    variable dac_unit_l
    variable dac_side
    variable dac_bits
    variable dac_pair

    set core [dowel::centroid_map -counts $dac_bits -pair $dac_pair \
        -rows $dac_side -columns $dac_side -dummy $dac_dummy]
    set edge [lrepeat [expr {$dac_side + 2}] $dac_dummy]
    set map [list $edge]
    foreach row $core {
        lappend map [list $dac_dummy {*}$row $dac_dummy]
    }
    lappend map $edge

    set nets {}
    foreach {name count} $dac_bits {
        lappend nets $name $dac_top $name
    }
    foreach name $dac_pair {
        lappend nets $name $dac_top $name
    }
    return [dict create cell $dac_cell map $map nets $nets pair $dac_pair \
        unit_w $dac_unit_w unit_l $dac_unit_l dummy $dac_dummy bottom $dac_bottom]
}

# ------------------------------------------------------------
#  Schematic and map
# ------------------------------------------------------------
# One cap_mim_m3_1 a unit, top plate (capm) first, bottom plate (metal3)
# second, as the kit extracts it. Dummies have both plates on vss and
# stay out of the schematic.
proc sar::dac_netlist {} {
    variable dac_ports
    set plan [dac_plan]
    set cell [dict get $plan cell]
    set counts [dowel::map_counts [dict get $plan map]]
    set w [dict get $plan unit_w]
    set l [dict get $plan unit_l]
    set lines [list ".subckt $cell [join $dac_ports]"]
    foreach {name top bottom} [dict get $plan nets] {
        set count [dict get $counts $name]
        lappend lines "* $name, [expr {$count == 1 ? "1 unit" : "$count units"}] of $w by $l um from $top to $bottom"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "X${name}_$index $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        }
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc sar::dac_map {} {
    set plan [dac_plan]
    set lines [list "cell [dict get $plan cell]" "dummy [dict get $plan dummy]"]
    foreach {name top bottom} [dict get $plan nets] {
        lappend lines "capacitor $name $top $bottom"
    }
    lappend lines "pair [join [dict get $plan pair]]"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------
#  Layout
# ------------------------------------------------------------
# The array sits in a p+ tap ring, so the substrate under its plates is
# vss and not a floating node of the extraction. An m4 strap takes the
# dummy net from the array's corner tie east to a via stack on the ring,
# which stands one capm_m3_spacing clear of the strip.
proc sar::draw_dac {} {
    variable dac_ports
    set plan [dac_plan]
    set cell [dict get $plan cell]
    set dummy [dict get $plan dummy]
    dowel::refuse_existing sar::draw_dac [list $cell ${cell}_array ${cell}_ring]

    set array [dowel::mim_array -cell ${cell}_array -map [dict get $plan map] \
        -nets [dict get $plan nets] -pair [dict get $plan pair] -plates unit \
        -unit_w [dict get $plan unit_w] -unit_l [dict get $plan unit_l] \
        -dummy $dummy -bottom [dict get $plan bottom] -ports $dac_ports]
    set width [dict get $array width]
    set height [dict get $array height]
    lassign [dict get $array outer] - - outer_x1 -

    # ring far enough out for the tie's metal3 pad
    set ring_w [dowel::tap_ring_min_width p]
    set pad3 [dowel::via_pad m3 1 4]
    set stack_x [expr {$outer_x1 + [dowel::rule capm_m3_spacing] + $pad3 / 2.0}]
    set gap [dowel::snap_up [expr {max([dowel::tap_ring_min_gap p substrate $ring_w], \
        $stack_x - $ring_w / 2.0 - $width)}]]
    set ring [dowel::tap_ring -cell ${cell}_ring -box [list 0 0 $width $height] \
        -kind p -around substrate -width $ring_w -gap $gap]
    set stack_x [dowel::snap [expr {$width + $gap + $ring_w / 2.0}]]

    lassign [dict get $array pins $dummy] layer pin
    lassign $pin px0 py0 px1 py1
    set stack_y [dowel::snap [expr {($py0 + $py1) / 2.0}]]
    set pad4 [dowel::via_pad m4 1 4]

    dowel::in_new_cell $cell {
        dowel::place ${cell}_array 0 0
        dowel::place ${cell}_ring 0 0
        dowel::paint_shapes [list [list m4 $px0 $py0 [expr {$stack_x + $pad4 / 2.0}] $py1]]
        dowel::via -from m4 -to m1 -at [list $stack_x $stack_y]
        set index 0
        foreach net $dac_ports {
            lassign [dict get $array pins $net] layer rect
            dowel::put_label $net $layer $rect [incr index]
        }
    }
    lassign [dict get $ring outer] x0 y0 x1 y1
    return [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        array $array ring $ring cells [list $cell ${cell}_array ${cell}_ring]]
}
