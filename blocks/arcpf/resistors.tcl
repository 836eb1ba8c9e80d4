# ============================================================
#  resistors.tcl   resistor arrays of the polyphase sections
# ============================================================
# The plan and the netlist are plain Tcl. Only draw_resistors needs Magic.
namespace eval arcpf {
    # A 1.41 um unit with its heads stands about four column pitches
    # tall. The column count per string is chosen against this figure to
    # keep each array near square.
    variable resistor_aspect  4
    variable resistor_dummies 1
}

# ------------------------------------------------------------
#  Plan
# ------------------------------------------------------------
# The two strings on one virtual ground sit next to each other, so the
# net they share ends on neighbouring columns of the array.
proc arcpf::resistor_order {} {
    set order {}
    set grouped {}
    foreach {name from to} $arcpf::resistors {
        dict lappend grouped $to [list $name $from $to]
    }
    dict for {net records} $grouped {
        lappend order {*}$records
    }
    return $order
}

# Sizing of one section's array from its table row and the resistor unit
# of build/units.tcl (dowel::res_unit, or the unit dict given).
proc arcpf::resistor_plan {row {unit {}}} {
    variable resistor_aspect
    variable resistor_dummies
    if {$unit eq {}} {
        if {![info exists ::dowel::res_unit]} {
            error "arcpf::resistor_plan: no dowel::res_unit, source build/units.tcl first"
        }
        set unit $::dowel::res_unit
    }
    foreach key {width length ohms target} {
        if {[catch {dict exists $unit $key} found] || !$found
                || ![arcpf::positive [dict get $unit $key]]} {
            error "arcpf::resistor_plan: the resistor unit {$unit} has no positive number $key"
        }
    }
    set section [dict get $row section]
    set r_kohm [dict get $row r_kohm]
    set target [dict get $unit target]

    set exact [expr {$r_kohm * 1000.0 / $target}]
    set units [expr {round($exact)}]
    if {abs($exact - $units) > 1e-6 || $units < 2 || $units % 2} {
        error "arcpf::resistor_plan: section $section, r_kohm $r_kohm is not an even number\
            of [expr {$target / 1000.0}] kohm units"
    }

    # columns per string, nearest a square array
    set strings [arcpf::resistor_order]
    set count [llength $strings]
    set best {}
    for {set columns 2} {$columns <= $units} {incr columns 2} {
        if {$units % $columns} continue
        set rows [expr {$units / $columns}]
        set score [expr {abs(log(double($count * $columns) / ($resistor_aspect * $rows)))}]
        if {$best eq {} || $score < [lindex $best 0] - 1e-9} {
            set best [list $score $rows]
        }
    }
    set rows [lindex $best 1]

    set records {}
    foreach record $strings {
        lassign $record name from to
        lappend records [list $name $units $from $to]
    }
    return [dict create section $section cell arcpf_res_s$section \
        width [dict get $unit width] length [dict get $unit length] \
        ohms [dict get $unit ohms] units $units rows $rows dummies $resistor_dummies \
        dummy_units [expr {2 * $resistor_dummies * $rows}] strings $records]
}

# ------------------------------------------------------------
#  Schematic
# ------------------------------------------------------------
# Each string is its units in series with the body on vss. Dummies have
# both ends and the body on vss. l is the length extraction reports, and
# the kit's subcircuit for a width takes no w.
proc arcpf::resistor_netlist {row {unit {}}} {
    set plan [resistor_plan $row $unit]
    set cell [dict get $plan cell]
    set length [dict get $plan length]
    set device sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f [dict get $plan width]]]

    set lines [list ".subckt $cell [join $arcpf::ports]"]
    foreach record [dict get $plan strings] {
        lassign $record name units from to
        lappend lines "* $name, $units units from $from to $to"
        set previous $from
        for {set index 1} {$index <= $units} {incr index} {
            set next [expr {$index == $units ? $to : "${name}_$index"}]
            lappend lines "X${name}_$index $previous $next vss $device l=$length"
            set previous $next
        }
    }
    lappend lines "* dummies"
    for {set index 1} {$index <= [dict get $plan dummy_units]} {incr index} {
        lappend lines "Xdummy_$index vss vss vss $device l=$length"
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------
#  Layout
# ------------------------------------------------------------
proc arcpf::draw_resistors {row} {
    set plan [resistor_plan $row]
    set result [dowel::resistor_array -cell [dict get $plan cell] \
        -width [dict get $plan width] -unit_length [dict get $plan length] \
        -strings [dict get $plan strings] -rows [dict get $plan rows] \
        -dummies [dict get $plan dummies] -ports $arcpf::ports]
    return $result
}
