# ============================================================
#  centroid.test   capacitor centroid check on drawn arrays
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel
source [file join $root checks centroid.tcl]

set cen_dir [file join $root build test centroid]
file delete -force $cen_dir
file mkdir $cen_dir

# ------------------------------------------------------------
#  Test layouts
# ------------------------------------------------------------
# Items are {unit x y w h top bottom}, {shape layer x0 y0 x1 y1} and
# {label text layer x0 y0 x1 y1}. A unit is plain paint: capm of w by h
# with its lower left corner at x y, a metal3 plate 0.2 around it, and
# the contact under a metal4 pad. An empty net name leaves that plate
# unlabelled.
proc cen_draw {items} {
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "shape"} {
            dowel::paint_shapes [list [lrange $item 1 end]]
        } elseif {$kind eq "label"} {
            lassign $item - text layer x0 y0 x1 y1
            dowel::put_label $text $layer [list $x0 $y0 $x1 $y1]
        } elseif {$kind eq "unit"} {
            lassign $item - x y w h top bottom
            dowel::paint_shapes [list \
                [list m3     [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $h + 0.2}]] \
                [list mimcap $x $y [expr {$x + $w}] [expr {$y + $h}]] \
                [list m4     [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $w - 0.1}] [expr {$y + $h - 0.1}]] \
                [list mimcc  [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $h - 0.2}]]]
            set middle_x [expr {$x + $w / 2.0}]
            set middle_y [expr {$y + $h / 2.0}]
            if {$top ne ""} {
                dowel::put_label $top m4 [list [expr {$middle_x - 0.1}] [expr {$middle_y - 0.1}] \
                    [expr {$middle_x + 0.1}] [expr {$middle_y + 0.1}]]
            }
            if {$bottom ne ""} {
                dowel::put_label $bottom m3 [list [expr {$x - 0.15}] [expr {$y - 0.15}] \
                    [expr {$x - 0.05}] [expr {$y - 0.05}]]
            }
        } else {
            error "unknown item $item"
        }
    }
}

# Draws a cell, writes its GDS and deletes the cell, so the check reads
# only the file. Returns the GDS path.
proc cen_layout {cell items} {
    dowel::in_new_cell $cell {
        cen_draw $items
    }
    set previous [cellname list window]
    load $cell
    set path [file join $::cen_dir $cell.gds]
    gds write $path
    load $previous
    cellname delete $cell
    return $path
}

proc cen_map {name lines} {
    set path [file join $::cen_dir $name.map]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Metal3 and metal4 bridges between two units of size w by h in one
# row, the second to the right of the first
proc cen_bridge {x1 x2 y w h} {
    return [list \
        [list shape m4 [expr {$x1 + $w - 1}] [expr {$y + 1}] [expr {$x2 + 1}] [expr {$y + 2}]] \
        [list shape m3 [expr {$x1 + $w + 0.1}] [expr {$y + $h - 2}] [expr {$x2 - 0.1}] [expr {$y + $h - 1}]]]
}

# Runs the check as Magic runs it in the build and returns the exit
# status and its own lines. Magic's console text is left out.
proc cen_run {layout map} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on the PATH"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set command [list {*}$magic -dnull -noconsole -rcfile $rcfile \
        [file join $::root checks centroid.tcl]]
    if {$layout ne ""} {
        lappend command $layout $map [file join $::cen_dir work]
    }
    set status 0
    if {[catch {exec {*}$command < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    set lines {}
    foreach line [split $output \n] {
        if {[string match "centroid: *" $line]} {
            lappend lines $line
        }
    }
    return [list $status $lines]
}

proc cen_last {layout map} {
    lassign [cen_run $layout $map] status lines
    return [list $status [lindex $lines end]]
}

# ------------------------------------------------------------
#  Layouts
# ------------------------------------------------------------
# 4 by 4 common-centroid array of p, q, r and s at an 8 um pitch, with
# dummy units at the corners and a narrow capm ring, all on vss. The
# ring is one region of four rectangles. Moving the p unit at column 3,
# row 0 one pitch down gives p 1.5 um and the others 0.5 um.
proc cen_grid_items {moved} {
    set rows {
        {s r q p}
        {q p s r}
        {r s p q}
        {p q r s}
    }
    set items {}
    foreach names $rows row {0 1 2 3} {
        foreach name $names column {0 1 2 3} {
            set x [expr {8 * $column}]
            set y [expr {8 * $row}]
            if {$moved && $column == 3 && $row == 0} {
                set y -8
            }
            lappend items [list unit $x $y 4 4 t$name b$name]
        }
    }
    foreach {x y} {-8 -8 32 -8 -8 32 32 32} {
        lappend items [list unit $x $y 4 4 vss vss]
    }
    foreach {layer grow} {m3 0.2 mimcap 0 m4 -0.1 mimcc -0.2} {
        set low [expr {-12 - $grow}]
        set high [expr {40 + $grow}]
        set width [expr {1.2 + 2 * $grow}]
        lappend items \
            [list shape $layer $low $low $high [expr {$low + $width}]] \
            [list shape $layer $low [expr {$high - $width}] $high $high] \
            [list shape $layer $low $low [expr {$low + $width}] $high] \
            [list shape $layer [expr {$high - $width}] $low $high $high]
    }
    lappend items {label vss m4 -11.5 10 -11.4 10.1} {label vss m3 -12.15 10 -12.05 10.1}
    return $items
}

# a b b a in one row at an 8 um pitch, dummies at both ends. The second
# b unit has no label of its own and is tied to the first by bridges.
# The last a unit sits shift um to the right, which moves a and b by
# shift / 4 from the array centroid.
proc cen_row_items {shift {last_top ta} {last_bottom ba}} {
    set items [list \
        {unit -8 0 4 4 vss vss} \
        {unit 0 0 4 4 ta ba} \
        {unit 8 0 4 4 tb bb} \
        {unit 16 0 4 4 {} {}} \
        [list unit [expr {24 + $shift}] 0 4 4 $last_top $last_bottom] \
        {unit 40 0 4 4 vss vss}]
    return [concat $items [cen_bridge 8 16 0 4 4]]
}

set cen_grid_map {
    "# written by: tests/centroid.test"
    "cell CELL"
    "dummy vss"
    "capacitor p tp bp"
    "capacitor q tq bq"
    "capacitor r tr br"
    "capacitor s ts bs"
}

proc cen_grid_map {name cell} {
    return [cen_map $name [string map [list CELL $cell] $::cen_grid_map]]
}

proc cen_row_map {name cell {extra {}}} {
    return [cen_map $name [concat [list "cell $cell" "dummy vss" \
        "capacitor a ta ba" "capacitor b tb bb"] $extra]]
}

# ------------------------------------------------------------
#  Loading
# ------------------------------------------------------------
test cen-load-1 {sourcing the check runs nothing} {
    list [info exists centroid::limit_um] [cellname list exists t_cen_grid]
} {1 0}

# ------------------------------------------------------------
#  Clean and moved arrays
# ------------------------------------------------------------
test cen-grid-1 {a common-centroid array passes and dummies are left out} -body {
    cen_run [cen_layout t_cen_grid [cen_grid_items 0]] [cen_grid_map grid t_cen_grid]
} -result [list 0 [list \
    "centroid: p          4 units  offset 0.00000 um" \
    "centroid: q          4 units  offset 0.00000 um" \
    "centroid: r          4 units  offset 0.00000 um" \
    "centroid: s          4 units  offset 0.00000 um" \
    "centroid: PASS t_cen_grid"]]

test cen-grid-2 {one unit moved one pitch fails and names its capacitor} -body {
    cen_run [cen_layout t_cen_moved [cen_grid_items 1]] [cen_grid_map moved t_cen_moved]
} -result [list 1 [list \
    "centroid: p          4 units  offset 1.50000 um" \
    "centroid: q          4 units  offset 0.50000 um" \
    "centroid: r          4 units  offset 0.50000 um" \
    "centroid: s          4 units  offset 0.50000 um" \
    "centroid: FAIL t_cen_moved: p is 1.50000 um off the array centroid, limit 0.01 um, 4 of 4 capacitors past it"]]

# ------------------------------------------------------------
#  Limit
# ------------------------------------------------------------
# A shift of 0.035, 0.04 and 0.045 um gives 0.00875, 0.01 (the limit,
# which passes) and 0.01125 um.
foreach {case shift offset verdict status} {
    1 0.035 0.00875 {PASS t_cen_row_1} 0
    2 0.04  0.01000 {PASS t_cen_row_2} 0
    3 0.045 0.01125 {FAIL t_cen_row_3: a is 0.01125 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it} 1
} {
    test cen-limit-$case "a shift of $shift um gives $offset um" -body [list \
        cen_run [cen_layout t_cen_row_$case [cen_row_items $shift]] [cen_row_map row_$case t_cen_row_$case]
    ] -result [list $status [list \
        "centroid: a          2 units  offset $offset um" \
        "centroid: b          2 units  offset $offset um" \
        "centroid: $verdict"]]
}

# ------------------------------------------------------------
#  Hand calculation
# ------------------------------------------------------------
# a: 4 x 4 at 0 0 (area 16, centre 2 2) and 4 x 8 at 9 1 (area 32,
#    centre 11 5), so its centroid is (16 * 2 + 32 * 11) / 48 = 8 and
#    (16 * 2 + 32 * 5) / 48 = 4.
# b: 4 x 4 at 2 10 and at 22 10 (centres 4 12 and 24 12), centroid 14 12.
# Array: ((48 * 8 + 32 * 14) / 80, (48 * 4 + 32 * 12) / 80) = (10.4, 7.2).
# a is off by (-2.4, -3.2), which is 4.0 um, and b by (3.6, 4.8), 6.0 um.
test cen-hand-1 {four units, offsets worked by hand} -body {
    cen_run [cen_layout t_cen_hand {
        {unit 0 0 4 4 ta ba}
        {unit 9 1 4 8 ta ba}
        {unit 2 10 4 4 tb bb}
        {unit 22 10 4 4 tb bb}
    }] [cen_row_map hand t_cen_hand]
} -result [list 1 [list \
    "centroid: a          2 units  offset 4.00000 um" \
    "centroid: b          2 units  offset 6.00000 um" \
    "centroid: FAIL t_cen_hand: b is 6.00000 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it"]]

# ------------------------------------------------------------
#  Worst pick
# ------------------------------------------------------------
# Two units at (2, 2) and (10, 2) against six at x 2, 10, 18 and y 10,
# 18: the two are off by sqrt(90) and the six by sqrt(10). The two units
# are named left and right, and the rows of three low and high.
proc cen_pick_items {left right low high} {
    set items [list [list unit 0 0 4 4 t$left b$left] [list unit 8 0 4 4 t$right b$right]]
    foreach y {8 16} name [list $low $high] {
        foreach x {0 8 16} {
            lappend items [list unit $x $y 4 4 t$name b$name]
        }
    }
    return $items
}

test cen-pick-1 {the worse capacitor is named when it comes first} -body {
    cen_run [cen_layout t_cen_pick_a [cen_pick_items a a b b]] [cen_row_map pick_a t_cen_pick_a]
} -result [list 1 [list \
    "centroid: a          2 units  offset 9.48683 um" \
    "centroid: b          6 units  offset 3.16228 um" \
    "centroid: FAIL t_cen_pick_a: a is 9.48683 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it"]]

test cen-pick-2 {the worse capacitor is named when it comes second} -body {
    cen_run [cen_layout t_cen_pick_b [cen_pick_items b b a a]] [cen_row_map pick_b t_cen_pick_b]
} -result [list 1 [list \
    "centroid: a          6 units  offset 3.16228 um" \
    "centroid: b          2 units  offset 9.48683 um" \
    "centroid: FAIL t_cen_pick_b: b is 9.48683 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it"]]

# ------------------------------------------------------------
#  Pairs
# ------------------------------------------------------------
# 4 by 4 array of 4 um units at an 8 um pitch, every top plate on top. a
# holds the twelve outer cells, c one diagonal of the centre and b0 and
# bt the other. The array centroid is the corner shared by the centre
# cells, at (14, 14), and b0 at (10, 10) and bt at (18, 18) are each
# half a cell diagonal, 4 * sqrt(2) = 5.65685 um, from it.
#
# Moving bt by dx to the right moves the array centroid by dx / 16 and
# the centroid of b0 and bt by dx / 2, so the pair is 7 dx / 16 off and
# a and c are dx / 16 off. A dx of 0.02 um gives 0.00875 um (inside)
# and 0.00125 um, and 0.025 um, the next grid step, gives 0.0109375 um
# (past) and 0.0015625 um. With bt_dummy set, the bt cell holds a
# dummy instead.
proc cen_pair_items {shift {bt_dummy 0}} {
    set items {}
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            set x [expr {8 * $column}]
            set y [expr {8 * $row}]
            if {$row in {0 3} || $column in {0 3}} {
                lappend items [list unit $x $y 4 4 top a]
            } elseif {$row != $column} {
                lappend items [list unit $x $y 4 4 top c]
            } elseif {$row == 1} {
                lappend items [list unit $x $y 4 4 top b0]
            } elseif {$bt_dummy} {
                lappend items [list unit $x $y 4 4 vss vss]
            } else {
                lappend items [list unit [expr {$x + $shift}] $y 4 4 top bt]
            }
        }
    }
    return $items
}

proc cen_pair_map {name cell {extra {"pair b0 bt"}}} {
    return [cen_map $name [concat [list "cell $cell" "dummy vss" "capacitor a top a" \
        "capacitor c top c" "capacitor b0 top b0" "capacitor bt top bt"] $extra]]
}

set cen_pair_gds [cen_layout t_cen_pair [cen_pair_items 0]]

test cen-pair-1 {two single units on opposite centre cells pass as a pair} -body {
    cen_run $cen_pair_gds [cen_pair_map pair t_cen_pair]
} -result [list 0 [list \
    "centroid: a         12 units  offset 0.00000 um" \
    "centroid: c          2 units  offset 0.00000 um" \
    "centroid: b0+bt      2 units  offset 0.00000 um" \
    "centroid: PASS t_cen_pair"]]

test cen-pair-2 {the same units fail when they are not paired} -body {
    cen_run $cen_pair_gds [cen_pair_map unpaired t_cen_pair {}]
} -result [list 1 [list \
    "centroid: a         12 units  offset 0.00000 um" \
    "centroid: c          2 units  offset 0.00000 um" \
    "centroid: b0          1 unit  offset 5.65685 um" \
    "centroid: bt          1 unit  offset 5.65685 um" \
    "centroid: FAIL t_cen_pair: b0 is 5.65685 um off the array centroid, limit 0.01 um, 2 of 4 capacitors past it"]]

test cen-pair-3 {a pair line ahead of its capacitor lines is read} -body {
    cen_last $cen_pair_gds [cen_map pair_first {"cell t_cen_pair" "pair b0 bt" "dummy vss" \
        "capacitor a top a" "capacitor c top c" "capacitor b0 top b0" "capacitor bt top bt"}]
} -result {0 {centroid: PASS t_cen_pair}}

foreach {case shift pair others verdict status} {
    4 0.02  0.00875 0.00125 {PASS t_cen_pair_4} 0
    5 0.025 0.01094 0.00156 {FAIL t_cen_pair_5: b0+bt is 0.01094 um off the array centroid, limit 0.01 um, 1 of 3 capacitors past it} 1
} {
    test cen-pair-$case "bt moved $shift um puts the pair $pair um off" -body [list \
        cen_run [cen_layout t_cen_pair_$case [cen_pair_items $shift]] [cen_pair_map pair_$case t_cen_pair_$case]
    ] -result [list $status [list \
        "centroid: a         12 units  offset $others um" \
        "centroid: c          2 units  offset $others um" \
        "centroid: b0+bt      2 units  offset $pair um" \
        "centroid: $verdict"]]
}

# With bt a dummy the fifteen units sum to (224 - 18, 224 - 18), so the
# array centroid is at 206 / 15 = 13.7333 and a and c are 4 * sqrt(2) /
# 15 = 0.37712 um off.
test cen-pair-6 {a pair member with no unit fails} -body {
    cen_run [cen_layout t_cen_pair_6 [cen_pair_items 0 1]] [cen_pair_map pair_6 t_cen_pair_6]
} -result [list 1 [list \
    "centroid: a         12 units  offset 0.37712 um" \
    "centroid: c          2 units  offset 0.37712 um" \
    "centroid: b0+bt       1 unit  no unit of bt found" \
    "centroid: FAIL t_cen_pair_6: no unit of bt in the layout"]]

test cen-pair-7 {a pair of a capacitor outside the map fails the check} -body {
    cen_last $cen_pair_gds [cen_pair_map pair_7 t_cen_pair {"pair b0 bx"}]
} -result [list 1 "centroid: FAIL pair_7: [file join $cen_dir pair_7.map]:7: pair b0 bx names bx, which is not a capacitor of the map"]

# The worst pick layout with the two units paired as p0 and p1, or the
# two rows of three as u and v. The pair is worse than the lone
# capacitor in the first two cases and better in the last two, and
# comes first in the map and then second.
proc cen_pick_map {name cell order pair} {
    set lines [list "cell $cell" "dummy vss"]
    foreach capacitor $order {
        lappend lines "capacitor $capacitor t$capacitor b$capacitor"
    }
    return [cen_map $name [concat $lines [list "pair $pair"]]]
}

set cen_pick_gds(p) [cen_layout t_cen_pick_p [cen_pick_items p0 p1 b b]]
set cen_pick_gds(u) [cen_layout t_cen_pick_u [cen_pick_items a a u v]]

test cen-pick-3 {a worse pair is named when it comes first} -body {
    cen_run $cen_pick_gds(p) [cen_pick_map pick_3 t_cen_pick_p {p0 p1 b} {p0 p1}]
} -result [list 1 [list \
    "centroid: p0+p1      2 units  offset 9.48683 um" \
    "centroid: b          6 units  offset 3.16228 um" \
    "centroid: FAIL t_cen_pick_p: p0+p1 is 9.48683 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it"]]

test cen-pick-4 {a worse pair is named when it comes second} -body {
    cen_run $cen_pick_gds(p) [cen_pick_map pick_4 t_cen_pick_p {b p0 p1} {p0 p1}]
} -result [list 1 [list \
    "centroid: b          6 units  offset 3.16228 um" \
    "centroid: p0+p1      2 units  offset 9.48683 um" \
    "centroid: FAIL t_cen_pick_p: p0+p1 is 9.48683 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it"]]

test cen-pick-5 {a worse capacitor is named after a better pair} -body {
    cen_run $cen_pick_gds(u) [cen_pick_map pick_5 t_cen_pick_u {u v a} {u v}]
} -result [list 1 [list \
    "centroid: u+v        6 units  offset 3.16228 um" \
    "centroid: a          2 units  offset 9.48683 um" \
    "centroid: FAIL t_cen_pick_u: a is 9.48683 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it"]]

test cen-pick-6 {a worse capacitor is named ahead of a better pair} -body {
    cen_run $cen_pick_gds(u) [cen_pick_map pick_6 t_cen_pick_u {a u v} {u v}]
} -result [list 1 [list \
    "centroid: a          2 units  offset 9.48683 um" \
    "centroid: u+v        6 units  offset 3.16228 um" \
    "centroid: FAIL t_cen_pick_u: a is 9.48683 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it"]]

# ------------------------------------------------------------
#  Units of no capacitor
# ------------------------------------------------------------
test cen-stray-1 {a unit on an unlabelled net fails} -body {
    cen_last [cen_layout t_cen_stray [cen_row_items 0 {} {}]] [cen_row_map stray t_cen_stray]
} -match regexp -result {^1 {centroid: FAIL t_cen_stray: 1 unit of no capacitor, the first at 26\.000 2\.000 um \(top \S+#, bottom \S+#\)}$}

test cen-stray-2 {a unit whose plates are swapped fails} -body {
    cen_last [cen_layout t_cen_swapped [cen_row_items 0 ba ta]] [cen_row_map swapped t_cen_swapped]
} -result {1 {centroid: FAIL t_cen_swapped: 1 unit of no capacitor, the first at 26.000 2.000 um (top ba, bottom ta)}}

test cen-stray-3 {a capacitor of the map with no unit fails} -body {
    cen_last [cen_layout t_cen_extra [cen_row_items 0]] \
        [cen_row_map extra t_cen_extra {"capacitor c tc bc"}]
} -result {1 {centroid: FAIL t_cen_extra: no unit of c in the layout}}

# ------------------------------------------------------------
#  Dummy plates
# ------------------------------------------------------------
# The row with its left dummy's bottom label changed and any extra
# shapes added. The metal3 links join a dummy plate to the plate of the
# nearest a unit, at the left or the right end.
set cen_link_left  {shape m3 -3.9 1 0.1 2}
set cen_link_right {shape m3 28.1 1 39.9 2}

proc cen_dummy_items {bottom args} {
    return [concat [lreplace [cen_row_items 0] 0 0 [list unit -8 0 4 4 vss $bottom]] $args]
}

test cen-dummy-1 {a dummy plate joined to a capacitor plate at the left end fails} -body {
    cen_last [cen_layout t_cen_dummy_1 [cen_dummy_items {} $cen_link_left]] \
        [cen_row_map dummy_1 t_cen_dummy_1]
} -result {1 {centroid: FAIL t_cen_dummy_1: 1 unit of no capacitor, the first at -6.000 2.000 um (top vss, bottom ba)}}

test cen-dummy-2 {a dummy plate joined to a capacitor plate at the right end fails} -body {
    cen_last [cen_layout t_cen_dummy_2 [cen_dummy_items vss $cen_link_right]] \
        [cen_row_map dummy_2 t_cen_dummy_2]
} -result {1 {centroid: FAIL t_cen_dummy_2: 1 unit of no capacitor, the first at 42.000 2.000 um (top vss, bottom ba)}}

test cen-dummy-3 {both dummies joined to capacitor plates are counted} -body {
    cen_last [cen_layout t_cen_dummy_3 [cen_dummy_items {} $cen_link_left $cen_link_right]] \
        [cen_row_map dummy_3 t_cen_dummy_3]
} -result {1 {centroid: FAIL t_cen_dummy_3: 2 units of no capacitor, the first at -6.000 2.000 um (top vss, bottom ba)}}

test cen-dummy-4 {a dummy with its bottom plate on a net outside the map fails} -body {
    cen_last [cen_layout t_cen_dummy_4 [cen_dummy_items vdd]] [cen_row_map dummy_4 t_cen_dummy_4]
} -result {1 {centroid: FAIL t_cen_dummy_4: 1 unit of no capacitor, the first at -6.000 2.000 um (top vss, bottom vdd)}}

test cen-dummy-5 {a dummy between two dummy nets of the map fails} -body {
    cen_last [cen_layout t_cen_dummy_5 [cen_dummy_items vdd]] \
        [cen_row_map dummy_5 t_cen_dummy_5 {"dummy vdd"}]
} -result {1 {centroid: FAIL t_cen_dummy_5: 1 unit of no capacitor, the first at -6.000 2.000 um (top vss, bottom vdd)}}

test cen-dummy-6 {a dummy with its bottom plate left floating fails} -body {
    cen_last [cen_layout t_cen_dummy_6 [cen_dummy_items {}]] [cen_row_map dummy_6 t_cen_dummy_6]
} -match regexp -result {^1 {centroid: FAIL t_cen_dummy_6: 1 unit of no capacitor, the first at -6\.000 2\.000 um \(top vss, bottom \S+#\)}$}

test cen-dummy-8 {a dummy with both plates on its tie net passes} -body {
    cen_last [cen_layout t_cen_dummy_8 [cen_dummy_items vss]] [cen_row_map dummy_8 t_cen_dummy_8]
} -result {0 {centroid: PASS t_cen_dummy_8}}

test cen-dummy-7 {a dummy with its top plate left floating fails} -body {
    cen_last [cen_layout t_cen_dummy_7 [lreplace [cen_row_items 0] 0 0 {unit -8 0 4 4 {} vss}]] \
        [cen_row_map dummy_7 t_cen_dummy_7]
} -match regexp -result {^1 {centroid: FAIL t_cen_dummy_7: 1 unit of no capacitor, the first at -6\.000 2\.000 um \(top \S+#, bottom vss\)}$}

# ------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------
set cen_row_gds [cen_layout t_cen_inputs [cen_row_items 0]]

test cen-input-1 {the row layout passes with a good map} -body {
    cen_last $cen_row_gds [cen_row_map inputs t_cen_inputs]
} -result {0 {centroid: PASS t_cen_inputs}}

test cen-input-2 {a missing layout fails} -body {
    cen_last [file join $cen_dir no_such.gds] [cen_row_map inputs t_cen_inputs]
} -result [list 1 "centroid: FAIL t_cen_inputs: layout [file join $cen_dir no_such.gds] does not exist"]

test cen-input-3 {a missing map fails} -body {
    cen_last $cen_row_gds [file join $cen_dir no_such.map]
} -result [list 1 "centroid: FAIL no_such: map [file join $cen_dir no_such.map] does not exist"]

test cen-input-4 {a garbled map line fails} -body {
    cen_last $cen_row_gds [cen_map garbled {"cell t_cen_inputs" "dummy vss" "capacitor a ta ba" "capacitor b tb"}]
} -result [list 1 "centroid: FAIL garbled: [file join $cen_dir garbled.map]:4: unparsed line 'capacitor b tb', capacitor takes a name, a top net and a bottom net"]

test cen-input-5 {a cell missing from the layout fails} -body {
    cen_last $cen_row_gds [cen_row_map absent t_cen_absent]
} -result [list 1 "centroid: FAIL t_cen_absent: cell t_cen_absent not found in $cen_row_gds"]

test cen-input-6 {a layout that is not GDS fails} -setup {
    set channel [open [file join $cen_dir text.gds] w]
    puts $channel "not a layout"
    close $channel
} -body {
    cen_last [file join $cen_dir text.gds] [cen_row_map inputs t_cen_inputs]
} -match glob -result {1 {centroid: FAIL t_cen_inputs: *}}

test cen-input-7 {a layout with no capm fails} -body {
    cen_last [cen_layout t_cen_empty {{shape m3 0 0 4 4} {label vss m3 1 1 2 2}}] \
        [cen_row_map empty t_cen_empty]
} -result {1 {centroid: FAIL t_cen_empty: no capm in t_cen_empty}}

test cen-input-8 {no arguments fail} -body {
    cen_last "" ""
} -result {1 {centroid: FAIL unknown: expected a layout and a map, got 0 arguments}}

# Magic reports a cut file on its console, reads it up to the cut and
# still finds the cell.
proc cen_bytes {name data} {
    set path [file join $::cen_dir $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc cen_row_bytes {} {
    set channel [open $::cen_row_gds rb]
    set data [read $channel]
    close $channel
    return $data
}

test cen-input-9 {a layout without its ENDLIB record fails} -body {
    cen_last [cen_bytes t_cen_inputs_end [string range [cen_row_bytes] 0 end-4]] \
        [cen_row_map inputs t_cen_inputs]
} -result [list 1 "centroid: FAIL t_cen_inputs: layout [file join $cen_dir t_cen_inputs_end.gds] ends without an ENDLIB record"]

test cen-input-10 {a layout cut inside a record fails} -body {
    cen_last [cen_bytes t_cen_inputs_cut [string range [cen_row_bytes] 0 end-40]] \
        [cen_row_map inputs t_cen_inputs]
} -match regexp -result [format {^1 {centroid: FAIL t_cen_inputs: layout %s is cut short inside the record at byte \d+}$} \
    [file join $cen_dir t_cen_inputs_cut.gds]]

test cen-input-11 {a layout with data after its ENDLIB record fails} -body {
    cen_last [cen_bytes t_cen_inputs_tail "[cen_row_bytes]\x00\x00junk"] [cen_row_map inputs t_cen_inputs]
} -result [list 1 "centroid: FAIL t_cen_inputs: layout [file join $cen_dir t_cen_inputs_tail.gds] holds data after its ENDLIB record"]

test cen-input-12 {a layout with zero padding after its ENDLIB record passes} -body {
    cen_last [cen_bytes t_cen_inputs_pad "[cen_row_bytes][string repeat \x00 2048]"] [cen_row_map inputs t_cen_inputs]
} -result {0 {centroid: PASS t_cen_inputs}}

# ------------------------------------------------------------
#  Map lines
# ------------------------------------------------------------
proc cen_read_map {lines} {
    set path [cen_map parse $lines]
    if {[catch {centroid::read_map $path} result]} {
        return [string map [list $path MAP] $result]
    }
    return $result
}

test cen-map-1 {comments, blank lines and several dummy nets} {
    cen_read_map {"# written by: test" "" "cell c1" "dummy vss" "dummy vdd" "  capacitor cz_ip q_n vi_p  "}
} {cell c1 dummies {vdd vss} capacitors {{cz_ip q_n vi_p}} pairs {}}

test cen-map-2 {a pair line after its capacitor lines} {
    cen_read_map {"cell c1" "dummy vss" "capacitor b0 top b0" "capacitor bt top bt" "pair b0 bt"}
} {cell c1 dummies vss capacitors {{b0 top b0} {bt top bt}} pairs {{b0 bt}}}

test cen-map-15 {pair lines ahead of and between their capacitor lines} {
    cen_read_map {"cell c1" "pair b0 bt" "dummy vss" "capacitor b0 top b0" "pair p q"
        "capacitor p top p" "capacitor q top q" "capacitor bt top bt"}
} {cell c1 dummies vss capacitors {{b0 top b0} {p top p} {q top q} {bt top bt}} pairs {{b0 bt} {p q}}}

foreach {case lines result} {
    3 {"dummy vss" "capacitor a ta ba"}                        {MAP: 0 cell lines, one is needed}
    4 {"cell c1" "cell c2" "dummy vss" "capacitor a ta ba"}    {MAP: 2 cell lines, one is needed}
    5 {"cell c1" "capacitor a ta ba"}                          {MAP: no dummy line}
    6 {"cell c1" "dummy vss"}                                  {MAP: no capacitor line}
    7 {"cell c1" "dummy vss" "capacitor a vss ba"}             {MAP: capacitor a has the dummy net vss on its top plate}
    8 {"cell c1" "capacitor a vss ba" "dummy vss"}             {MAP: capacitor a has the dummy net vss on its top plate}
    9 {"cell c1" "dummy vss" "capacitor a ta ba" "capacitor a tb bb"} {MAP:4: capacitor a is named twice}
    10 {"cell c1" "dummy vss" "capacitor a ta ba" "capacitor b ta ba"} {MAP:4: capacitors a and b share the nets ta and ba}
    11 {"cell c1" "dummy vss" "capacitor a ta ta"}             {MAP:3: capacitor a has ta on both plates}
    12 {"cell c1" "dummy vss" "capacitor a {ta} ba"}           {MAP:3: unparsed line 'capacitor a {ta} ba', '{ta}' is not a name}
    13 {"cell c1" "dummy vss" "capacitor a t\"a ba"}           {MAP:3: unparsed line 'capacitor a t"a ba', 't"a' is not a name}
    14 {"cell c1 c2" "dummy vss" "capacitor a ta ba"}          {MAP:1: unparsed line 'cell c1 c2', cell takes one name}
    16 {"cell c1" "dummy vss" "capacitor a ta ba" "pair a b"}  {MAP:4: pair a b names b, which is not a capacitor of the map}
    17 {"cell c1" "dummy vss" "pair b a" "capacitor a ta ba"}  {MAP:3: pair b a names b, which is not a capacitor of the map}
    18 {"cell c1" "dummy vss" "capacitor a ta ba" "capacitor b tb bb" "capacitor c tc bc" "pair a b" "pair c b"}
        {MAP:7: capacitor b is paired already on line 6}
    19 {"cell c1" "dummy vss" "capacitor a ta ba" "capacitor b tb bb" "pair a b" "pair a b"}
        {MAP:6: capacitor a is paired already on line 5}
    20 {"cell c1" "dummy vss" "capacitor a ta ba" "pair a a"}  {MAP:4: pair a a names one capacitor twice}
    21 {"cell c1" "dummy vss" "capacitor a ta ba" "pair a"}    {MAP:4: unparsed line 'pair a', pair takes two capacitor names}
    22 {"cell c1" "dummy vss" "capacitor a ta ba" "capacitor b tb bb" "pair a b c"}
        {MAP:5: unparsed line 'pair a b c', pair takes two capacitor names}
    23 {"cell c1" "dummy vss" "capacitor a ta ba" "capacitor b tb bb" "pair a+b"}
        {MAP:5: unparsed line 'pair a+b', 'a+b' is not a name}
} {
    test cen-map-$case "map refused: $result" [list cen_read_map $lines] $result
}

tcltest::cleanupTests
