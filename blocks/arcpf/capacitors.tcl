# ============================================================
#  capacitors.tcl   capacitor arrays of the polyphase sections
# ============================================================
# The plan, the netlist and the map are plain Tcl. Only draw_capacitors
# needs Magic.
namespace eval arcpf {
    variable capacitor_rows   8
    variable capacitor_bottom east
    variable capacitor_dummy  vss

    # Allowed gap between a capacitor's drawn total and its table value
    variable capacitor_tolerance 0.005

    # Two metal5 tracks cross every unit, so a unit is at least this long
    # across its row.
    variable capacitor_l_min 5.0

    # Space around a unit in the array and the strip with its risers, as
    # the drawn arrays gave them. They only rank the candidate plans by
    # area and aspect, and the drawn size is measured.
    variable capacitor_margin_x 1.86
    variable capacitor_margin_y 1.54
    variable capacitor_frame_x  11.0
    variable capacitor_frame_y  4.0
}

# ------------------------------------------------------------
#  Unit sizes
# ------------------------------------------------------------
# Value in fF of one cap_mim_m3_1 unit of w by l um, from the
# coefficients that build/units.tcl solved from the kit's model.
proc arcpf::mim_value {unit w l} {
    return [expr {[dict get $unit area] * $w * $l + [dict get $unit edge] * ($w + $l) \
        + [dict get $unit offset]}]
}

# Length on the 0.01 um grid that gives value fF at width w
proc arcpf::mim_length {unit w value} {
    set exact [expr {($value - [dict get $unit offset] - [dict get $unit edge] * $w) \
        / ([dict get $unit area] * $w + [dict get $unit edge])}]
    return [format %.2f [expr {round($exact * 100) / 100.0}]]
}

proc arcpf::mim_unit {unit} {
    if {$unit eq {}} {
        if {![info exists ::dowel::mim_unit]} {
            error "arcpf::capacitor_plan: no dowel::mim_unit, source build/units.tcl first"
        }
        set unit $::dowel::mim_unit
    }
    foreach key {area edge offset} {
        if {[catch {dict exists $unit $key} found] || !$found
                || ![string is double -strict [dict get $unit $key]]} {
            error "arcpf::capacitor_plan: the MiM unit {$unit} has no number $key"
        }
    }
    if {[dict get $unit area] <= 0} {
        error "arcpf::capacitor_plan: the MiM unit {$unit} has no positive area value"
    }
    return $unit
}

# ------------------------------------------------------------
#  Plan
# ------------------------------------------------------------
# Each bottom net (virtual ground) holds one Cz and one Cp and owns two
# rows, r and rows - 1 - r, whose cells pair through the array centre,
# so both capacitors of the net have their centroid at the centre. The
# row count is fixed, so only the column count, the unit counts of Cz
# and Cp and one common unit width are searched. The smallest estimated
# array with an aspect within 1.5 wins.
proc arcpf::capacitor_plan {row {unit {}}} {
    variable capacitor_rows
    variable capacitor_bottom
    variable capacitor_dummy
    variable capacitor_tolerance
    variable capacitor_l_min
    variable capacitor_margin_x
    variable capacitor_margin_y
    variable capacitor_frame_x
    variable capacitor_frame_y
    set unit [mim_unit $unit]
    set section [dict get $row section]
    set cz [expr {[dict get $row cz_pf] * 1000.0}]
    set cp [expr {[dict get $row cp_pf] * 1000.0}]
    set rows $capacitor_rows

    set best {}
    for {set columns 2} {$columns <= 24} {incr columns} {
        for {set nz 2} {$nz <= 2 * $columns - 2} {incr nz 2} {
            set np [expr {2 * $columns - $nz}]
            for {set w 2.0} {$w <= 30.0} {set w [expr {$w + 0.5}]} {
                set lz [mim_length $unit $w [expr {$cz / $nz}]]
                set lp [mim_length $unit $w [expr {$cp / $np}]]
                set l_max [expr {max($lz, $lp)}]
                if {min($lz, $lp) < $capacitor_l_min || $l_max > 30.0} {
                    continue
                }
                set width [expr {$columns * ($w + $capacitor_margin_x) + $capacitor_frame_x}]
                set height [expr {$rows * ($l_max + $capacitor_margin_y) + $capacitor_frame_y}]
                if {max($width / $height, $height / $width) > 1.5} {
                    continue
                }
                set area [expr {$width * $height}]
                if {$best eq {} || $area < [lindex $best 0] - 1e-9} {
                    set best [list $area $columns $nz $np $w $lz $lp]
                }
            }
        }
    }
    if {$best eq {}} {
        error "arcpf::capacitor_plan: section $section has no array of $rows rows for\
            Cz [dict get $row cz_pf] pF and Cp [dict get $row cp_pf] pF"
    }
    lassign $best - columns nz np w lz lp

    # drawn totals against the table
    set values {}
    foreach {kind count l target} [list cz $nz $lz $cz cp $np $lp $cp] {
        set total [expr {$count * [mim_value $unit $w $l]}]
        set error [expr {$total / $target - 1}]
        if {abs($error) > $capacitor_tolerance} {
            error "arcpf::capacitor_plan: section $section $kind is [format %.3f [expr {100 * $error}]] %\
                off its table value, allowed [expr {100 * $capacitor_tolerance}] %"
        }
        dict set values $kind [list $count $w $l $total $error]
    }

    # map, one row pair a bottom net from the outside in
    set map [lrepeat $rows [lrepeat $columns $capacitor_dummy]]
    set nets {}
    set unit_w {}
    set unit_l {}
    set index 0
    foreach bottom {vi_p vq_p vi_n vq_n} {
        set pair {}
        foreach {name top net} $arcpf::capacitors {
            if {$net ne $bottom} {
                continue
            }
            set kind [string range $name 0 1]
            dict set pair $name [lindex [dict get $values $kind] 0]
            lappend nets $name $top $net
            lappend unit_w $name $w
            lappend unit_l $name [lindex [dict get $values $kind] 2]
        }
        set part [dowel::centroid_map -counts $pair -rows 2 -columns $columns \
            -dummy $capacitor_dummy]
        lset map $index [lindex $part 0]
        lset map [expr {$rows - 1 - $index}] [lindex $part 1]
        incr index
    }

    return [dict create section $section cell arcpf_cap_s$section rows $rows \
        columns $columns bottom $capacitor_bottom dummy $capacitor_dummy \
        values $values map $map nets $nets unit_w $unit_w unit_l $unit_l]
}

# ------------------------------------------------------------
#  Schematic and map
# ------------------------------------------------------------
# One cap_mim_m3_1 a unit, top plate (capm) first, bottom plate (metal3)
# second, as the kit extracts it
proc arcpf::capacitor_netlist {row {unit {}}} {
    set plan [capacitor_plan $row $unit]
    set cell [dict get $plan cell]
    set counts [dowel::map_counts [dict get $plan map]]
    set lines [list ".subckt $cell [join $arcpf::ports]"]
    foreach {name top bottom} [dict get $plan nets] {
        set w [dict get $plan unit_w $name]
        set l [dict get $plan unit_l $name]
        set count [dict get $counts $name]
        lappend lines "* $name, $count units of $w by $l um from $top to $bottom"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "X${name}_$index $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        }
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# The centroid check's map of one array
proc arcpf::capacitor_map {row {unit {}}} {
    set plan [capacitor_plan $row $unit]
    set lines [list "cell [dict get $plan cell]" "dummy [dict get $plan dummy]"]
    foreach {name top bottom} [dict get $plan nets] {
        lappend lines "capacitor $name $top $bottom"
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------
#  Layout
# ------------------------------------------------------------
proc arcpf::draw_capacitors {row} {
    set plan [capacitor_plan $row]
    set result [dowel::mim_array -cell [dict get $plan cell] -map [dict get $plan map] \
        -nets [dict get $plan nets] -unit_w [dict get $plan unit_w] \
        -unit_l [dict get $plan unit_l] -dummy [dict get $plan dummy] \
        -bottom [dict get $plan bottom] -ports $arcpf::ports]
    return $result
}
