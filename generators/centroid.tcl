# ============================================================
#  centroid.tcl   centroid placement maps for matched arrays
# ============================================================
# Pure Tcl. Loads in a plain tclsh after `namespace eval dowel {}`, and
# brings in options.tcl itself when the package is not loaded.
if {![llength [info commands dowel::options]]} {
    source [file join [file dirname [file normalize [info script]]] options.tcl]
}

namespace eval dowel {
    variable map_side_max  64
    variable map_count_max 4096
}

# ------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------
proc dowel::centroid_map_check {argv} {
    variable map_side_max
    variable map_count_max
    set caller dowel::centroid_map
    set options [options $caller $argv {counts rows columns dummy pair}]

    set name_rule {^[A-Za-z][A-Za-z0-9_]*$}
    set allowed "dummy a name of letters, digits and _ that starts with a letter"
    set dummy [given $caller dummy $options dummy $allowed]
    if {![regexp $name_rule $dummy]} {
        error "$caller: -dummy $dummy is not a valid name, allowed $allowed"
    }

    set allowed "counts {name count ...}, names of letters, digits and _,\
        counts even integers from 2 to $map_count_max"
    set text [given $caller counts $options {} $allowed]
    if {[catch {llength $text} length] || $length == 0 || $length % 2} {
        error "$caller: -counts {$text} is not a list of names and counts, allowed $allowed"
    }
    set counts {}
    foreach {name count} $text {
        if {![regexp $name_rule $name]} {
            error "$caller: -counts holds $name, not a valid name, allowed $allowed"
        }
        if {$name eq $dummy} {
            error "$caller: -counts holds $name, the name of the dummies, allowed $allowed"
        }
        if {[dict exists $counts $name]} {
            error "$caller: -counts holds $name twice, allowed $allowed"
        }
        if {![regexp {^[0-9]+$} $count]} {
            error "$caller: -counts $name $count is not an integer, allowed $allowed"
        }
        scan $count %d value
        if {$value < 2 || $value > $map_count_max} {
            error "$caller: -counts $name $count is out of range, allowed $allowed"
        }
        if {$value % 2} {
            error "$caller: -counts $name $count is odd, allowed $allowed"
        }
        dict set counts $name $value
    }
    set pair [map_pair $caller $options $counts $dummy]
    set total [expr {[tcl::mathop::+ {*}[dict values $counts]] + [llength $pair]}]

    set rows {}
    set columns {}
    foreach side {rows columns} {
        if {[dict exists $options $side]} {
            set $side [check_count $caller $side $options 1 $map_side_max]
        }
    }
    lassign [map_grid $total $rows $columns] rows columns
    if {$rows > $map_side_max || $columns > $map_side_max} {
        error "$caller: $total units need a $rows x $columns grid,\
            allowed rows and columns up to $map_side_max"
    }
    if {$rows * $columns < $total} {
        error "$caller: -rows $rows -columns $columns hold [expr {$rows * $columns}] cells,\
            allowed at least $total cells for $total units"
    }
    if {[llength $pair] && ($rows % 2 || $columns % 2)} {
        error "$caller: -pair needs a grid whose centre is a cell corner,\
            allowed an even count of rows and of columns, not $rows x $columns"
    }
    return [dict create counts $counts rows $rows columns $columns dummy $dummy pair $pair]
}

# Two single units, such as a DAC's bit 0 and its terminating unit, that
# are judged as one capacitor
proc dowel::map_pair {caller options counts dummy} {
    set allowed "pair {name name}, two names of letters, digits and _ apart from\
        -counts and the dummy, one unit each"
    if {![dict exists $options pair]} {
        return {}
    }
    set text [dict get $options pair]
    if {[catch {llength $text} length] || $length != 2} {
        error "$caller: -pair {$text} is not two names, allowed $allowed"
    }
    foreach name $text {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$caller: -pair holds $name, not a valid name, allowed $allowed"
        }
        if {$name eq $dummy || [dict exists $counts $name]} {
            error "$caller: -pair holds $name, a name used elsewhere, allowed $allowed"
        }
    }
    if {[lindex $text 0] eq [lindex $text 1]} {
        error "$caller: -pair names [lindex $text 0] twice, allowed $allowed"
    }
    return $text
}

# A missing side is the least that holds every unit. With neither side
# given, the grid with the fewest cells and no side over the limit wins,
# then the squarest, then the one with fewer rows.
proc dowel::map_grid {total rows columns} {
    if {$rows ne {} && $columns ne {}} {
        return [list $rows $columns]
    }
    if {$rows ne {}} {
        return [list $rows [expr {max(1, ($total + $rows - 1) / $rows)}]]
    }
    if {$columns ne {}} {
        return [list [expr {max(1, ($total + $columns - 1) / $columns)}] $columns]
    }
    variable map_side_max
    set best {}
    for {set rows 1} {$rows * $rows <= $total} {incr rows} {
        set columns [expr {($total + $rows - 1) / $rows}]
        if {$columns > $map_side_max} {
            continue
        }
        set key [list [expr {$rows * $columns}] [expr {$columns - $rows}]]
        if {$best eq {} || [lindex $key 0] < [lindex $best 0]
                || ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
            set best [list {*}$key $rows $columns]
        }
    }
    if {$best eq {}} {
        return [list [expr {($total + $map_side_max - 1) / $map_side_max}] $map_side_max]
    }
    return [lrange $best 2 3]
}

# ------------------------------------------------------------
#  Map
# ------------------------------------------------------------
# Cells pair up through the array centre: (r, c) with (R-1-r, C-1-c).
# Each capacitor takes half its count in pairs, so it is point-symmetric
# and its centroid is the centre of the grid. The first half of the
# cells in row order is walked row by row, turning at the end of each
# row, and dealt out to the capacitors in proportion to their counts,
# always to the one furthest behind its share, so no capacitor gathers
# in one place. Dummy pairs come first in that walk, which puts them on
# the outer rows, and an odd grid leaves its centre cell to a dummy.
# A -pair takes the two centre cells on one diagonal, the first name
# south-west of the centre, and stays out of the walk.
proc dowel::centroid_map {args} {
    set params [centroid_map_check $args]
    dict with params {}
    set cells [expr {$rows * $columns}]
    set pairs [expr {$cells / 2}]
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set centre {}
    if {[llength $pair]} {
        set centre [expr {($rows / 2 - 1) * $columns + $columns / 2 - 1}]
    }
    set dummy_pairs [expr {$pairs - $total / 2 - [llength $pair] / 2}]

    # walk over the first half
    set walk {}
    for {set r 0} {$r * $columns < $pairs} {incr r} {
        set row_cells {}
        for {set c 0} {$c < $columns && $r * $columns + $c < $pairs} {incr c} {
            if {$r * $columns + $c != $centre} {
                lappend row_cells [expr {$r * $columns + $c}]
            }
        }
        if {$r % 2} {
            set row_cells [lreverse $row_cells]
        }
        lappend walk {*}$row_cells
    }

    # larger shares first, so ties go to them
    set order {}
    dict for {name count} $counts {
        lappend order [list $name [expr {$count / 2}]]
    }
    set order [lsort -integer -decreasing -index 1 $order]

    set picks {}
    for {set i 0} {$i < $dummy_pairs} {incr i} {
        lappend picks $dummy
    }
    set dealt {}
    foreach item $order {
        dict set dealt [lindex $item 0] 0
    }
    set slots [expr {$total / 2}]
    for {set slot 1} {$slot <= $slots} {incr slot} {
        set pick {}
        set behind {}
        foreach item $order {
            lassign $item name share
            set lag [expr {double($slot) * $share / $slots - [dict get $dealt $name]}]
            if {$pick eq {} || $lag > $behind + 1e-9} {
                set pick $name
                set behind $lag
            }
        }
        dict incr dealt $pick
        lappend picks $pick
    }

    set flat [lrepeat $cells $dummy]
    foreach index $walk name $picks {
        lset flat $index $name
        lset flat [expr {$cells - 1 - $index}] $name
    }
    if {[llength $pair]} {
        lset flat $centre [lindex $pair 0]
        lset flat [expr {$cells - 1 - $centre}] [lindex $pair 1]
    }

    set map {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend map [lrange $flat [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $map
}

# ------------------------------------------------------------
#  Map arithmetic
# ------------------------------------------------------------
# Centroid of each name in cell units, column then row, with cell (0, 0)
# centred on 0.5 0.5
proc dowel::map_centroids {map} {
    set sums {}
    set r 0
    foreach row $map {
        set c 0
        foreach name $row {
            dict lappend sums $name [expr {$c + 0.5}] [expr {$r + 0.5}]
            incr c
        }
        incr r
    }
    set result {}
    dict for {name points} $sums {
        set x 0.0
        set y 0.0
        foreach {px py} $points {
            set x [expr {$x + $px}]
            set y [expr {$y + $py}]
        }
        set count [expr {[llength $points] / 2}]
        dict set result $name [list [expr {$x / $count}] [expr {$y / $count}]]
    }
    return $result
}

proc dowel::map_counts {map} {
    set counts {}
    foreach row $map {
        foreach name $row {
            dict incr counts $name
        }
    }
    return $counts
}
