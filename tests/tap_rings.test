# ============================================================
#  tap_rings.test   tap ring check on drawn sections
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel
source [file join $root checks tap_rings.tcl]

set trs_dir [file join $root build test tap_rings]
file delete -force $trs_dir
file mkdir $trs_dir

# ------------------------------------------------------------
#  Stand-in OTA
# ------------------------------------------------------------
# 8 x 6 um with its own p+ ring on its edge, some metal1 and poly inside
# and the OTA's six pins as ports: vss on the ring's west side, vdd on
# the metal1 and the signal pins on metal3 pads by the west and east
# edges. The check reads its box as 0 0 8 6 once the pwell that GDS
# input adds is gone.
set trs_pins {
    inp  m3 {0.4 1.3 1.2 1.7}
    inn  m3 {6.8 1.3 7.6 1.7}
    outp m3 {6.8 4.3 7.6 4.7}
    outn m3 {0.4 4.3 1.2 4.7}
    vdd  m1 {2 2 6 4}
    vss  m1 {0.05 2.9 0.24 3.1}
}
# The stand-in's ring hugs its box closer than dowel::tap_ring allows,
# so the plan is called without the option check.
set trs_inner [dowel::tap_ring_plan \
    {kit sky130 kind p width 0.29 gap 0 box {0.29 0.29 7.71 5.71}}]

# Draws the stand-in as cell name, with more shapes and labels on only
# the listed ports. Painted in the same order, a copy saves as the same
# tiles.
proc trs_stand_in {name {shapes {}} {ports {inp inn outp outn vdd vss}}} {
    dowel::in_new_cell $name {
        dowel::paint_shapes [dict get $::trs_inner shapes]
        dowel::paint_shapes {{m1 2 2 6 4} {poly 1 1 1.15 5}}
        foreach {pin layer rect} $::trs_pins {
            dowel::paint_shapes [list [list $layer {*}$rect]]
        }
        dowel::paint_shapes $shapes
        set index 0
        foreach {pin layer rect} $::trs_pins {
            incr index
            if {$pin in $ports} {
                dowel::put_label $pin $layer $rect $index
            }
        }
    }
}

if {[dowel::cell_exists ota]} {
    error "a cell named ota exists already"
}
trs_stand_in ota

# ------------------------------------------------------------
#  Test layouts
# ------------------------------------------------------------
# Items are {ota x y}, {place cell x y}, {copy cell x y shapes ports}
# (a stand-in of another name with more shapes and the listed ports),
# {ring x0 y0 x1 y1 gap net} (paint in the top cell), {ring_cell x0 y0
# x1 y1 gap net} (a cell of its own placed at 0 0), {cut x0 y0 x1 y1}
# (every layer erased), {shape layer x0 y0 x1 y1}, {via from to x y}
# and {label text layer x0 y0 x1 y1}. A ring is 0.29 um wide at the
# given gap around the box, and a net other than "" puts that label on
# its left metal1 side, in the top cell.
proc trs_ring_label {item} {
    lassign $item - x0 y0 x1 y1 gap net
    if {$net eq ""} {
        return
    }
    set x [expr {$x0 - $gap - 0.29 + 0.1}]
    set y [expr {($y0 + $y1) / 2.0}]
    dowel::put_label $net m1 [list $x $y [expr {$x + 0.09}] [expr {$y + 0.09}]]
}

proc trs_draw {cell items} {
    set count 0
    foreach item $items {
        set kind [lindex $item 0]
        switch -- $kind {
            ota {
                dowel::place ota {*}[lrange $item 1 2]
            }
            ring {
                lassign $item - x0 y0 x1 y1 gap
                set plan [dowel::tap_ring_plan \
                    [list kit sky130 kind p width 0.29 gap $gap box [list $x0 $y0 $x1 $y1]]]
                dowel::paint_shapes [dict get $plan shapes]
                trs_ring_label $item
            }
            ring_cell {
                lassign $item - x0 y0 x1 y1 gap
                set name ${cell}_ring_[incr count]
                dowel::tap_ring -cell $name -kind p -width 0.29 -gap $gap -box [list $x0 $y0 $x1 $y1]
                dowel::place $name 0 0
                trs_ring_label $item
            }
            place {
                dowel::place {*}[lrange $item 1 3]
            }
            copy {
                dowel::place {*}[lrange $item 1 3]
            }
            cut {
                dowel::set_box [lrange $item 1 4]
                erase
            }
            shape {
                dowel::paint_shapes [list [lrange $item 1 end]]
            }
            via {
                lassign $item - from to x y
                dowel::via -from $from -to $to -at [list $x $y]
            }
            label {
                lassign $item - text layer x0 y0 x1 y1
                dowel::put_label $text $layer [list $x0 $y0 $x1 $y1]
            }
            default {
                error "unknown item $item"
            }
        }
    }
}

# Draws a cell, writes its GDS and deletes the cell and every child but
# ota, so the check reads only the file. Returns the GDS path.
proc trs_layout {cell items} {
    foreach item $items {
        if {[lindex $item 0] eq "copy" && ![dowel::cell_exists [lindex $item 1]]} {
            trs_stand_in [lindex $item 1] [lindex $item 4] [lindex $item 5]
        }
    }
    dowel::in_new_cell $cell {
        trs_draw $cell $items
    }
    set previous [cellname list window]
    load $cell
    set children [cellname list children $cell]
    set path [file join $::trs_dir $cell.gds]
    gds write $path
    load $previous
    cellname delete $cell
    foreach child $children {
        if {$child ne "ota"} {
            cellname delete $child
        }
    }
    return $path
}

# Runs the check as Magic runs it in the build, after the Magic
# options in setup, and returns the exit status and its own lines. Magic's console text is left out.
proc trs_exec {setup args} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on the PATH"
    }
    set command [list {*}$magic -dnull -noconsole {*}$setup \
        [file join $::root checks tap_rings.tcl] {*}$args]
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
        if {[string match "tap_rings: *" $line]} {
            lappend lines $line
        }
    }
    return [list $status $lines]
}

proc trs_run {args} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    return [trs_exec [list -rcfile $rcfile] {*}$args]
}

# Runs the check on a layout with its cell named and the work folder
# under the test folder
proc trs_check {layout} {
    return [trs_run $layout [file rootname [file tail $layout]] [file join $::trs_dir work]]
}

proc trs_final {layout} {
    lassign [trs_check $layout] status lines
    return [list $status [lindex $lines end]]
}

proc trs_last {args} {
    lassign [trs_run {*}$args] status lines
    return [list $status [lindex $lines end]]
}

# Boxes of the stand-ins at 0 0 and 20 0, and their report lines
set trs_a {0 0 8 6}
set trs_b {20 0 28 6}
set trs_line_a "tap_rings: ota_0      box 0.000 0.000 8.000 6.000 um"
set trs_line_b "tap_rings: ota_1      box 20.000 0.000 28.000 6.000 um"

# ------------------------------------------------------------
#  Loading
# ------------------------------------------------------------
test trs-load-1 {sourcing the check runs nothing} {
    list [info exists tap_rings::ota_cell] [cellname list exists t_trs_pass]
} {1 0}

# ------------------------------------------------------------
#  Closed rings on vss
# ------------------------------------------------------------
test trs-pass-1 {two OTAs, each in its own ring cell on vss} -body {
    trs_check [trs_layout t_trs_pass [list {ota 0 0} {ota 20 0} \
        [list ring_cell {*}$trs_a 0.5 vss] [list ring_cell {*}$trs_b 0.5 vss]]]
} -result [list 0 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vss" \
    "tap_rings: PASS t_trs_pass"]]

test trs-pass-2 {two OTAs, each in a ring painted in the top cell} -body {
    trs_check [trs_layout t_trs_paint [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -result [list 0 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vss" \
    "tap_rings: PASS t_trs_paint"]]

# With no gap the outer tap abuts the OTA's own ring, and Magic merges
# the two, so the check must cut the OTA box out of that tap.
test trs-pass-3 {rings drawn against the OTA edge} -body {
    trs_check [trs_layout t_trs_abut [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0 vss] [list ring {*}$trs_b 0 vss]]]
} -result [list 0 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vss" \
    "tap_rings: PASS t_trs_abut"]]

# Each OTA instance must sit inside a closed ring on vss. A ring around
# both is read as enclosing each of them, so it passes.
test trs-pass-4 {one shared ring around both OTAs} -body {
    trs_check [trs_layout t_trs_shared [list {ota 0 0} {ota 20 0} {ring 0 0 28 6 0.5 vss}]]
} -result [list 0 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vss" \
    "tap_rings: PASS t_trs_shared"]]

test trs-pass-5 {a vdd ring inside a vss ring} -body {
    trs_check [trs_layout t_trs_nested [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vdd] [list ring {*}$trs_a 1.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -result [list 0 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vss" \
    "tap_rings: PASS t_trs_nested"]]

# The default work folder is relative, so this run starts in the test
# folder.
test trs-pass-6 {the cell name defaults to the file name} -setup {
    set trs_here [pwd]
    cd $trs_dir
} -body {
    trs_last [trs_layout t_trs_default [list {ota 0 0} [list ring {*}$trs_a 0.5 vss]]]
} -cleanup {
    cd $trs_here
} -result {0 {tap_rings: PASS t_trs_default}}

# ------------------------------------------------------------
#  Gaps
# ------------------------------------------------------------
# The right side of the first ring runs from 8.5 to 8.79 um. A cut of
# one contact pitch (0.34 um) or of one grid step (0.005 um) opens it.
foreach {case cut} {
    pitch {8.45 2.83 8.85 3.17}
    grid  {8.45 3 8.85 3.005}
} {
    test trs-gap-$case "a ring cut by [expr {[lindex $cut 3] - [lindex $cut 1]}] um fails" -body [list \
        trs_check [trs_layout t_trs_gap_$case [list {ota 0 0} {ota 20 0} \
            [list ring {*}$trs_a 0.5 vss] [list cut {*}$cut] [list ring {*}$trs_b 0.5 vss]]]
    ] -result [list 1 [list "$trs_line_a  no closed ring" "$trs_line_b  ring on vss" \
        "tap_rings: FAIL t_trs_gap_$case: ota_0 is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing"]]
}

# Cut at the lower right corner, then a square of tap put back on the
# corner of the cut: it meets the bottom side at a point only.
test trs-gap-corner {tap that meets at a corner only leaves a gap} -body {
    trs_check [trs_layout t_trs_corner [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] {cut 8.5 -0.85 8.85 0} {shape psd 8.5 -0.5 8.79 0} \
        [list ring {*}$trs_b 0.5 vss]]]
} -result [list 1 [list "$trs_line_a  no closed ring" "$trs_line_b  ring on vss" \
    "tap_rings: FAIL t_trs_corner: ota_0 is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing"]]

# ------------------------------------------------------------
#  N-well over a ring
# ------------------------------------------------------------
# The west side of the first ring runs from -0.79 to -0.5 um. GDS input
# keeps p+ tap in n-well as tap but drops its contacts, so a ring in
# n-well on every side would otherwise read as unlabelled.
test trs-well-west {n-well over the west side of a ring fails} -body {
    trs_check [trs_layout t_trs_well_west [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] {shape nwell -1.5 -1.5 -0.1 7.5}]]
} -result [list 1 [list "$trs_line_a  ring in n-well" "$trs_line_b  ring on vss" \
    "tap_rings: FAIL t_trs_well_west: ota_0 is enclosed by a p+ tap ring that lies in n-well on the west side, 1 of 2 OTA instances failing"]]

test trs-well-all {n-well over every side of a ring fails} -body {
    trs_check [trs_layout t_trs_well_all [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] \
        {shape nwell -1.5 -1.5 9.5 -0.1} {shape nwell -1.5 6.1 9.5 7.5} \
        {shape nwell -1.5 -0.1 -0.1 6.1} {shape nwell 8.1 -0.1 9.5 6.1}]]
} -result [list 1 [list "$trs_line_a  ring in n-well" "$trs_line_b  ring on vss" \
    "tap_rings: FAIL t_trs_well_all: ota_0 is enclosed by a p+ tap ring that lies in n-well on the north, east, south and west sides, 1 of 2 OTA instances failing"]]

test trs-well-touch {n-well that touches the ring's outer edge passes} -body {
    trs_check [trs_layout t_trs_well_touch [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] {shape nwell -1.5 -1.5 -0.79 7.5}]]
} -result [list 0 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vss" \
    "tap_rings: PASS t_trs_well_touch"]]

# GDS input grows pwell over this n-well from the rest of the side, so
# the check must take the n-well from its own copy of the layout
test trs-well-step {n-well one grid step into the ring fails} -body {
    trs_final [trs_layout t_trs_well_step [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] {shape nwell -1.5 -1.5 -0.785 7.5}]]
} -result {1 {tap_rings: FAIL t_trs_well_step: ota_0 is enclosed by a p+ tap ring that lies in n-well on the west side, 1 of 2 OTA instances failing}}

test trs-well-corner {n-well over a corner only names the corner} -body {
    trs_final [trs_layout t_trs_well_corner [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] {shape nwell -1.5 -1.5 -0.6 -0.6}]]
} -result {1 {tap_rings: FAIL t_trs_well_corner: ota_0 is enclosed by a p+ tap ring that lies in n-well at the south-west corner, 1 of 2 OTA instances failing}}

test trs-well-other {n-well over the second OTA's ring names that OTA} -body {
    trs_check [trs_layout t_trs_well_other [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] {shape nwell 28.6 -1.5 29.5 7.5}]]
} -result [list 1 [list "$trs_line_a  ring on vss" "$trs_line_b  ring in n-well" \
    "tap_rings: FAIL t_trs_well_other: ota_1 is enclosed by a p+ tap ring that lies in n-well on the east side, 1 of 2 OTA instances failing"]]

# Rings at 0.5 and 1.5 um around one OTA. N-well is named before the
# net of the other ring, whichever of the two it covers.
test trs-well-outer {n-well over the outer of two rings, the inner on vdd} -body {
    trs_check [trs_layout t_trs_well_outer [list {ota 0 0} \
        [list ring {*}$trs_a 0.5 vdd] [list ring {*}$trs_a 1.5 vss] {shape nwell -2.2 -2.2 -1.4 8.2}]]
} -result [list 1 [list "$trs_line_a  ring in n-well" \
    "tap_rings: FAIL t_trs_well_outer: ota_0 is enclosed by a p+ tap ring that lies in n-well on the west side, 1 of 1 OTA instance failing"]]

test trs-well-inner {n-well over the inner of two rings, the outer on vdd} -body {
    trs_check [trs_layout t_trs_well_inner [list {ota 0 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_a 1.5 vdd] {shape nwell -1.2 -1.2 -0.4 7.2}]]
} -result [list 1 [list "$trs_line_a  ring in n-well" \
    "tap_rings: FAIL t_trs_well_inner: ota_0 is enclosed by a p+ tap ring that lies in n-well on the west side, 1 of 1 OTA instance failing"]]

test trs-well-spare {a clear vss ring around a ring in n-well passes} -body {
    trs_check [trs_layout t_trs_well_spare [list {ota 0 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_a 1.5 vss] {shape nwell -1.2 -1.2 -0.4 7.2}]]
} -result [list 0 [list "$trs_line_a  ring on vss" "tap_rings: PASS t_trs_well_spare"]]

test trs-well-both {two rings in n-well on different sides are both named} -body {
    trs_check [trs_layout t_trs_well_both [list {ota 0 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_a 1.5 vss] \
        {shape nwell -1.2 -1.2 -0.4 7.2} {shape nwell 9.4 -2.2 10.2 8.2}]]
} -result [list 1 [list "$trs_line_a  rings in n-well" \
    "tap_rings: FAIL t_trs_well_both: ota_0 is enclosed by p+ tap rings that lie in n-well on the east and west sides, 1 of 1 OTA instance failing"]]

# ------------------------------------------------------------
#  Nets
# ------------------------------------------------------------
test trs-net-vdd {a ring tied to vdd fails} -body {
    trs_check [trs_layout t_trs_vdd [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vdd]]]
} -result [list 1 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vdd" \
    "tap_rings: FAIL t_trs_vdd: ota_1 is enclosed only by a p+ tap ring on vdd, not vss, 1 of 2 OTA instances failing"]]

test trs-net-none {a ring with no label fails} -body {
    trs_check [trs_layout t_trs_floating [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 {}]]]
} -result [list 1 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on an unlabelled net" \
    "tap_rings: FAIL t_trs_floating: ota_1 is enclosed only by a p+ tap ring on an unlabelled net, not vss, 1 of 2 OTA instances failing"]]

test trs-net-short {a ring that carries vss and vdd fails} -body {
    trs_check [trs_layout t_trs_short [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] {label vdd m1 28.6 1 28.69 1.09}]]
} -result [list 1 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vdd+vss" \
    "tap_rings: FAIL t_trs_short: ota_1 is enclosed only by a p+ tap ring on vdd+vss, not vss, 1 of 2 OTA instances failing"]]

test trs-net-two {two rings on other nets are both named} -body {
    trs_final [trs_layout t_trs_two [list {ota 0 0} \
        [list ring {*}$trs_a 0.5 vdd] [list ring {*}$trs_a 1.5 {}]]]
} -result {1 {tap_rings: FAIL t_trs_two: ota_0 is enclosed only by p+ tap rings on an unlabelled net, vdd, not vss, 1 of 1 OTA instance failing}}

# ------------------------------------------------------------
#  Shorts through subcells
# ------------------------------------------------------------
# A metal3 stub leaves the stand-in's inp pad west across the first
# ring, as a section's input does, and a via stack from the ring's
# metal1 at -0.645 um meets it. The net is named only by the port.
set trs_stub_a {{shape m3 -1.5 1.3 0.6 1.7} {via m1 m3 -0.645 1.5}}
set trs_stub_b {{shape m3 18.5 1.3 20.6 1.7} {via m1 m3 19.355 1.5}}

test trs-short-1 {a vss ring shorted to an OTA input fails} -body {
    trs_check [trs_layout t_trs_short_1 [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] {*}$trs_stub_a]]
} -result [list 1 [list "$trs_line_a  ring on ota_0.inp+vss" "$trs_line_b  ring on vss" \
    "tap_rings: FAIL t_trs_short_1: ota_0 is enclosed only by a p+ tap ring on ota_0.inp+vss, not vss, 1 of 2 OTA instances failing"]]

test trs-short-2 {the short on the second OTA names that OTA} -body {
    trs_check [trs_layout t_trs_short_2 [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss] {*}$trs_stub_b]]
} -result [list 1 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on ota_1.inp+vss" \
    "tap_rings: FAIL t_trs_short_2: ota_1 is enclosed only by a p+ tap ring on ota_1.inp+vss, not vss, 1 of 2 OTA instances failing"]]

test trs-short-3 {a ring without a label on an OTA input fails} -body {
    trs_final [trs_layout t_trs_short_3 [list {ota 0 0} \
        [list ring {*}$trs_a 0.5 {}] {*}$trs_stub_a]]
} -result {1 {tap_rings: FAIL t_trs_short_3: ota_0 is enclosed only by a p+ tap ring on ota_0.inp, not vss, 1 of 1 OTA instance failing}}

# A net named in the top cell is named by that label alone
test trs-short-4 {a vdd ring shorted to an OTA input is named vdd} -body {
    trs_final [trs_layout t_trs_short_4 [list {ota 0 0} \
        [list ring {*}$trs_a 0.5 vdd] {*}$trs_stub_a]]
} -result {1 {tap_rings: FAIL t_trs_short_4: ota_0 is enclosed only by a p+ tap ring on vdd, not vss, 1 of 1 OTA instance failing}}

# Against the OTA edge the ring joins the stand-in's own ring, whose vss
# port is its only label
test trs-short-5 {a ring tied to vss through the OTA's vss port passes} -body {
    trs_check [trs_layout t_trs_short_5 [list {ota 0 0} [list ring {*}$trs_a 0 {}]]]
} -result [list 0 [list "$trs_line_a  ring on vss" "tap_rings: PASS t_trs_short_5"]]

# ------------------------------------------------------------
#  Missing rings and OTAs
# ------------------------------------------------------------
test trs-ring-one {a ring around only one of two OTAs fails} -body {
    trs_check [trs_layout t_trs_one [list {ota 0 0} {ota 20 0} [list ring {*}$trs_a 0.5 vss]]]
} -result [list 1 [list "$trs_line_a  ring on vss" "$trs_line_b  no closed ring" \
    "tap_rings: FAIL t_trs_one: ota_1 is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing"]]

# The top cell's vss label sits on the OTA's own ring, which still does
# not count.
test trs-ring-inner {the OTA's own ring alone fails} -body {
    trs_check [trs_layout t_trs_inner {{ota 0 0} {label vss m1 0.1 3 0.19 3.09}}]
} -result [list 1 [list "$trs_line_a  no closed ring" \
    "tap_rings: FAIL t_trs_inner: ota_0 is not enclosed by a closed p+ tap ring, 1 of 1 OTA instance failing"]]

test trs-ring-none {no OTA instance fails} -body {
    trs_check [trs_layout t_trs_no_ota [list [list ring {*}$trs_a 0.5 vss]]]
} -result {1 {{tap_rings: FAIL t_trs_no_ota: no instance of ota in t_trs_no_ota}}}

test trs-ring-nested {an OTA inside another subcell fails} -setup {
    dowel::in_new_cell t_trs_holder {
        dowel::place ota 0 0
    }
} -body {
    trs_final [trs_layout t_trs_deep [list {ota 20 0} {place t_trs_holder 0 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -cleanup {
    if {[dowel::cell_exists t_trs_holder]} {
        cellname delete t_trs_holder
    }
} -result {1 {tap_rings: FAIL t_trs_deep: cell ota is placed inside t_trs_holder, and only instances in t_trs_deep are checked}}

# ------------------------------------------------------------
#  OTAs under other names
# ------------------------------------------------------------
# A copy has the stand-in's paint and no labels, as a flattened copy
# or a merge leaves it. A cell with all six OTA ports is an OTA
# whatever its paint, and the extra metal1 keeps it from being a copy.
set trs_line_copy [format "tap_rings: %-10s box 20.000 0.000 28.000 6.000 um" ota_b_0]
set trs_line_amp [format "tap_rings: %-10s box 20.000 0.000 28.000 6.000 um" t_trs_amp_0]
set trs_extra {{m1 3 4.5 5 5.5}}

test trs-copy-1 {a copy of ota without a ring fails} -body {
    trs_check [trs_layout t_trs_copy_1 [list {ota 0 0} {copy ota_b 20 0 {} {}} \
        [list ring {*}$trs_a 0.5 vss]]]
} -result [list 1 [list "$trs_line_a  ring on vss" "$trs_line_copy  no closed ring" \
    "tap_rings: FAIL t_trs_copy_1: ota_b_0 (ota_b, a copy of ota) is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing"]]

test trs-copy-2 {a copy of ota in its own ring passes} -body {
    trs_check [trs_layout t_trs_copy_2 [list {ota 0 0} {copy ota_b 20 0 {} {}} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -result [list 0 [list "$trs_line_a  ring on vss" "$trs_line_copy  ring on vss" \
    "tap_rings: PASS t_trs_copy_2"]]

test trs-copy-3 {a ringed copy and ota without a ring names ota_0} -body {
    trs_check [trs_layout t_trs_copy_3 [list {ota 0 0} {copy ota_b 20 0 {} {}} \
        [list ring {*}$trs_b 0.5 vss]]]
} -result [list 1 [list "$trs_line_a  no closed ring" "$trs_line_copy  ring on vss" \
    "tap_rings: FAIL t_trs_copy_3: ota_0 is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing"]]

test trs-copy-4 {a cell with the OTA's ports and no ring fails} -body {
    trs_check [trs_layout t_trs_copy_4 [list {ota 0 0} \
        [list copy t_trs_amp 20 0 $trs_extra {inp inn outp outn vdd vss}] [list ring {*}$trs_a 0.5 vss]]]
} -result [list 1 [list "$trs_line_a  ring on vss" "$trs_line_amp  no closed ring" \
    "tap_rings: FAIL t_trs_copy_4: t_trs_amp_0 (t_trs_amp, with the ports of ota) is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing"]]

# With no cell named ota in the layout, the ports still find the OTA
test trs-copy-5 {a cell with the OTA's ports is found without ota} -body {
    trs_check [trs_layout t_trs_copy_5 [list \
        [list copy t_trs_amp 20 0 $trs_extra {inp inn outp outn vdd vss}] [list ring {*}$trs_b 0.5 vdd]]]
} -result [list 1 [list "$trs_line_amp  ring on vdd" \
    "tap_rings: FAIL t_trs_copy_5: t_trs_amp_0 (t_trs_amp, with the ports of ota) is enclosed only by a p+ tap ring on vdd, not vss, 1 of 1 OTA instance failing"]]

test trs-copy-nested {a copy of ota inside another subcell fails} -setup {
    trs_stand_in t_trs_inside {} {}
    dowel::in_new_cell t_trs_holder_copy {
        dowel::place t_trs_inside 0 0
    }
} -body {
    trs_final [trs_layout t_trs_deep_copy [list {ota 20 0} {place t_trs_holder_copy 0 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -cleanup {
    foreach trs_cell {t_trs_holder_copy t_trs_inside} {
        if {[dowel::cell_exists $trs_cell]} {
            cellname delete $trs_cell
        }
    }
} -result {1 {tap_rings: FAIL t_trs_deep_copy: cell t_trs_inside is placed inside t_trs_holder_copy, and only instances in t_trs_deep_copy are checked}}

# ------------------------------------------------------------
#  OTA count against the schematic
# ------------------------------------------------------------
# blocks/arcpf/arcpf_s1.spice places two OTAs, so a layout of that name
# must hold two. One more shape stops a copy from counting, and so does
# one port less on a cell that is not a copy.
test trs-count-1 {a section with its two OTAs ringed passes} -body {
    trs_check [trs_layout arcpf_s1 [list {ota 0 0} {ota 20 0} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -result [list 0 [list "$trs_line_a  ring on vss" "$trs_line_b  ring on vss" \
    "tap_rings: PASS arcpf_s1"]]

test trs-count-2 {a section with one OTA fails} -body {
    trs_check [trs_layout arcpf_s1 [list {ota 0 0} [list ring {*}$trs_a 0.5 vss]]]
} -result [list 1 [list "$trs_line_a  ring on vss" \
    "tap_rings: FAIL arcpf_s1: 1 OTA instance found in arcpf_s1, and its schematic blocks/arcpf/arcpf_s1.spice has 2"]]

test trs-count-3 {a section with no OTA fails} -body {
    trs_check [trs_layout arcpf_s1 [list [list ring {*}$trs_a 0.5 vss]]]
} -result {1 {{tap_rings: FAIL arcpf_s1: no instance of ota in arcpf_s1, and its schematic blocks/arcpf/arcpf_s1.spice has 2}}}

test trs-count-4 {a copy counts as one of the section's OTAs} -body {
    trs_final [trs_layout arcpf_s1 [list {ota 0 0} {copy ota_b 20 0 {} {}} \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -result {0 {tap_rings: PASS arcpf_s1}}

test trs-count-5 {a copy with one more shape and no ports does not count} -body {
    trs_check [trs_layout arcpf_s1 [list {ota 0 0} [list copy ota_c 20 0 $trs_extra {}] \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -result [list 1 [list "$trs_line_a  ring on vss" \
    "tap_rings: FAIL arcpf_s1: 1 OTA instance found in arcpf_s1, and its schematic blocks/arcpf/arcpf_s1.spice has 2"]]

test trs-count-6 {a cell with five of the six OTA ports does not count} -body {
    trs_check [trs_layout arcpf_s1 [list {ota 0 0} [list copy t_trs_five 20 0 $trs_extra {inp inn outp outn vdd}] \
        [list ring {*}$trs_a 0.5 vss] [list ring {*}$trs_b 0.5 vss]]]
} -result [list 1 [list "$trs_line_a  ring on vss" \
    "tap_rings: FAIL arcpf_s1: 1 OTA instance found in arcpf_s1, and its schematic blocks/arcpf/arcpf_s1.spice has 2"]]

test trs-count-7 {too few OTAs is named before a missing ring} -body {
    trs_check [trs_layout arcpf_s1 {{ota 0 0}}]
} -result [list 1 [list "$trs_line_a  no closed ring" \
    "tap_rings: FAIL arcpf_s1: 1 OTA instance found in arcpf_s1, and its schematic blocks/arcpf/arcpf_s1.spice has 2"]]

# ------------------------------------------------------------
#  First failing instance
# ------------------------------------------------------------
# Instances are taken in name order and the first failing one is named,
# wherever it lies.
test trs-pick-1 {only the first instance fails} -body {
    trs_final [trs_layout t_trs_pick_1 [list {ota 0 0} {ota 20 0} [list ring {*}$trs_b 0.5 vss]]]
} -result {1 {tap_rings: FAIL t_trs_pick_1: ota_0 is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing}}

test trs-pick-2 {only the second instance fails} -body {
    trs_final [trs_layout t_trs_pick_2 [list {ota 0 0} {ota 20 0} [list ring {*}$trs_a 0.5 vss]]]
} -result {1 {tap_rings: FAIL t_trs_pick_2: ota_1 is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing}}

test trs-pick-3 {both fail, ota_0 on vdd and ota_1 open} -body {
    trs_check [trs_layout t_trs_pick_3 [list {ota 0 0} {ota 20 0} [list ring {*}$trs_a 0.5 vdd]]]
} -result [list 1 [list "$trs_line_a  ring on vdd" "$trs_line_b  no closed ring" \
    "tap_rings: FAIL t_trs_pick_3: ota_0 is enclosed only by a p+ tap ring on vdd, not vss, 2 of 2 OTA instances failing"]]

test trs-pick-4 {both fail, ota_0 open and ota_1 on vdd} -body {
    trs_check [trs_layout t_trs_pick_4 [list {ota 0 0} {ota 20 0} [list ring {*}$trs_b 0.5 vdd]]]
} -result [list 1 [list "$trs_line_a  no closed ring" "$trs_line_b  ring on vdd" \
    "tap_rings: FAIL t_trs_pick_4: ota_0 is not enclosed by a closed p+ tap ring, 2 of 2 OTA instances failing"]]

# Placed right first, so ota_0 is the right-hand instance
test trs-pick-5 {placement order sets the names} -body {
    trs_check [trs_layout t_trs_pick_5 [list {ota 20 0} {ota 0 0} [list ring {*}$trs_a 0.5 vss]]]
} -result [list 1 [list \
    "tap_rings: ota_0      box 20.000 0.000 28.000 6.000 um  no closed ring" \
    "tap_rings: ota_1      box 0.000 0.000 8.000 6.000 um  ring on vss" \
    "tap_rings: FAIL t_trs_pick_5: ota_0 is not enclosed by a closed p+ tap ring, 1 of 2 OTA instances failing"]]

# ------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------
set trs_gds [trs_layout t_trs_inputs [list {ota 0 0} [list ring {*}$trs_a 0.5 vss]]]

test trs-input-1 {a missing layout fails} -body {
    trs_last [file join $trs_dir no_such.gds]
} -result [list 1 "tap_rings: FAIL no_such: layout [file join $trs_dir no_such.gds] does not exist"]

proc trs_bytes {name data} {
    set path [file join $::trs_dir $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc trs_gds_bytes {} {
    set channel [open $::trs_gds rb]
    set data [read $channel]
    close $channel
    return $data
}

test trs-input-2 {a text file named .gds fails} -body {
    trs_last [trs_bytes garbled "not a layout\n"]
} -result [list 1 "tap_rings: FAIL garbled: layout [file join $trs_dir garbled.gds] is not a GDS file, it does not start with a HEADER record"]

test trs-input-3 {an empty file fails} -body {
    trs_last [trs_bytes empty ""]
} -result [list 1 "tap_rings: FAIL empty: layout [file join $trs_dir empty.gds] is not a GDS file, it does not start with a HEADER record"]

# Magic reads a cut file up to the cut, and this one still holds the
# top cell's name.
test trs-input-4 {a layout cut inside a record fails} -body {
    set data [trs_gds_bytes]
    trs_last [trs_bytes t_trs_inputs_cut [string range $data 0 end-40]] t_trs_inputs [file join $trs_dir work]
} -match regexp -result [format {^1 {tap_rings: FAIL t_trs_inputs: layout %s is cut short inside the record at byte \d+}$} \
    [file join $trs_dir t_trs_inputs_cut.gds]]

test trs-input-5 {a layout without its ENDLIB record fails} -body {
    set data [trs_gds_bytes]
    trs_last [trs_bytes t_trs_inputs_end [string range $data 0 end-4]] t_trs_inputs [file join $trs_dir work]
} -result [list 1 "tap_rings: FAIL t_trs_inputs: layout [file join $trs_dir t_trs_inputs_end.gds] ends without an ENDLIB record"]

test trs-input-6 {a layout with data after ENDLIB fails} -body {
    set data [trs_gds_bytes]
    trs_last [trs_bytes t_trs_inputs_tail "$data\x00\x00junk"] t_trs_inputs [file join $trs_dir work]
} -result [list 1 "tap_rings: FAIL t_trs_inputs: layout [file join $trs_dir t_trs_inputs_tail.gds] holds data after its ENDLIB record"]

test trs-input-7 {a layout with zero padding after ENDLIB passes} -body {
    set data [trs_gds_bytes]
    trs_last [trs_bytes t_trs_inputs_pad "$data[string repeat \x00 2048]"] t_trs_inputs [file join $trs_dir work]
} -result {0 {tap_rings: PASS t_trs_inputs}}

test trs-input-8 {a cell missing from the layout fails} -body {
    trs_last $trs_gds t_trs_absent [file join $trs_dir work]
} -result [list 1 "tap_rings: FAIL t_trs_absent: cell t_trs_absent not found in $trs_gds"]

test trs-input-9 {the layout passes with its own cell named} -body {
    trs_last $trs_gds t_trs_inputs [file join $trs_dir work]
} -result {0 {tap_rings: PASS t_trs_inputs}}

test trs-input-10 {a cell name with a space fails} -body {
    trs_last $trs_gds "t_trs_inputs x" [file join $trs_dir work]
} -result [list 1 "tap_rings: FAIL t_trs_inputs x: cell t_trs_inputs x not found in $trs_gds"]

test trs-input-11 {a work folder that is a file fails} -body {
    trs_last $trs_gds t_trs_inputs $trs_gds
} -match glob -result [list 1 "tap_rings: FAIL t_trs_inputs: can't create directory \"$trs_gds\": *"]

test trs-input-12 {the kit nokit fails} -body {
    lassign [trs_exec {-T nokit} $trs_gds t_trs_inputs [file join $trs_dir work]] status lines
    list $status [lindex $lines end]
} -result {1 {tap_rings: FAIL t_trs_inputs: Magic runs the technology minimum, and the tap layers are those of sky130A}}

test trs-input-13 {no arguments fail} -body {
    trs_last
} -result {1 {tap_rings: FAIL unknown: expected a layout, a cell and a work folder at most, got 0 arguments}}

test trs-input-14 {four arguments fail} -body {
    trs_last $trs_gds t_trs_inputs [file join $trs_dir work] extra
} -result {1 {tap_rings: FAIL unknown: expected a layout, a cell and a work folder at most, got 4 arguments}}

# ------------------------------------------------------------
#  Schematics
# ------------------------------------------------------------
proc trs_spice {name lines} {
    set path [file join $::trs_dir $name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc trs_subcircuit {name lines} {
    set path [trs_spice $name $lines]
    if {[catch {tap_rings::subcircuit $path amp} result]} {
        return [string map [list [tap_rings::relative $path] SPICE] $result]
    }
    return $result
}

test trs-sch-1 {the section schematic places two OTAs} {
    tap_rings::schematic_otas arcpf_s1
} {2 blocks/arcpf/arcpf_s1.spice}

test trs-sch-2 {a cell without a schematic asks for no count} {
    tap_rings::schematic_otas t_trs_pass
} {0 {}}

test trs-sch-3 {the OTA pins come from its schematic} {
    tap_rings::ota_pins
} {inp inn outp outn vdd vss}

test trs-sch-4 {continuation lines, comments and case are read as SPICE} {
    trs_subcircuit joined {"* amp" ".SUBCKT amp a b" "+ c" "XU1 a b" "+ OTA" "* xu3 a b ota"
        "xu2 a b c ota w=1" "R1 a b 1k" ".ends amp"}
} {{a b c} {{XU1 OTA} {xu2 ota}}}

test trs-sch-5 {a schematic without the subcircuit fails} {
    trs_subcircuit other {".subckt buffer a b" "Xu1 a b ota" ".ends"}
} {schematic SPICE holds no subcircuit amp}

test trs-sch-6 {a subcircuit without .ends fails} {
    trs_subcircuit open {".subckt amp a b" "Xu1 a b ota"}
} {schematic SPICE ends inside the subcircuit amp}

test trs-sch-7 {an instance without a cell fails} {
    trs_subcircuit bare {".subckt amp a b" "Xu1 w=1" ".ends"}
} {schematic SPICE holds the instance Xu1 without a cell}

test trs-sch-8 {a subcircuit opened inside another fails} {
    trs_subcircuit nested {".subckt amp a b" ".subckt inner a" ".ends" ".ends"}
} {schematic SPICE opens inner inside the subcircuit amp}

test trs-sch-9 {a missing schematic fails} -body {
    tap_rings::subcircuit [file join $trs_dir none.spice] amp
} -returnCodes error -result "schematic [file join $trs_dir none.spice] does not exist"

# ------------------------------------------------------------
#  Saved layout lines
# ------------------------------------------------------------
proc trs_mag {lines} {
    set path [file join $::trs_dir parse.mag]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {shapes::mag_rects $path {psubdiff psubdiffcont}} result]} {
        return [string map [list $path MAG] $result]
    }
    return $result
}

# Internal units are half a lambda in this kit, see tech lambda
test trs-mag-1 {rectangles are scaled by the magscale line} {
    trs_mag {magic "tech sky130A" "magscale 1 2" "<< psubdiff >>" "rect -158 0 10 20"
        "<< metal1 >>" "rect 0 0 4 4" "<< psubdiffcont >>" "rect 1 2 3 4"}
} {{-158 0 10 20} {1 2 3 4}}

test trs-mag-2 {a file without magscale is in lambda} {
    trs_mag {magic "tech sky130A" "<< psubdiff >>" "rect 1 2 3 4"}
} {{2 4 6 8}}

test trs-mag-3 {a rectangle with three numbers fails} {
    trs_mag {magic "<< psubdiff >>" "rect 1 2 3"}
} {MAG: unparsed line 'rect 1 2 3'}

test trs-mag-4 {a rectangle with a word fails} {
    trs_mag {magic "<< psubdiffcont >>" "rect 1 2 x 4"}
} {MAG: unparsed line 'rect 1 2 x 4'}

test trs-mag-5 {a coordinate off the internal grid fails} {
    trs_mag {magic "magscale 1 4" "<< psubdiff >>" "rect 1 2 3 4"}
} {MAG: line 'rect 1 2 3 4' is off the internal grid}

test trs-mag-6 {a missing file fails} -body {
    shapes::mag_rects [file join $trs_dir none.mag] psubdiff
} -returnCodes error -result "flattened layout [file join $trs_dir none.mag] does not exist"

# ------------------------------------------------------------
#  Geometry
# ------------------------------------------------------------
# A ring from 0 to 10 with sides 1 wide, around the box 2 2 8 8
proc trs_square_ring {} {
    return {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 9}}
}

test trs-geo-1 {a closed ring encloses its box} {
    tap_rings::encloses [trs_square_ring] {2 2 8 8}
} 1

test trs-geo-2 {a ring with a gap of one unit does not} {
    tap_rings::encloses {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 4} {9 5 10 9}} {2 2 8 8}
} 0

test trs-geo-3 {sides that meet at a corner point only leave a gap} {
    tap_rings::encloses {{0 0 9 1} {0 9 10 10} {0 1 1 9} {9 1 10 9}} {2 2 8 8}
} 0

test trs-geo-4 {the same sides joined by one more unit close the ring} {
    tap_rings::encloses {{0 0 9 1} {0 9 10 10} {0 1 1 9} {9 1 10 9} {9 0 10 1}} {2 2 8 8}
} 1

test trs-geo-5 {a box that reaches the ring's outer edge is not enclosed} {
    tap_rings::encloses [trs_square_ring] {2 2 10 8}
} 0

test trs-geo-6 {a box outside the ring is not enclosed} {
    tap_rings::encloses [trs_square_ring] {12 2 14 8}
} 0

test trs-geo-7 {a ring with an inward notch still encloses} {
    tap_rings::encloses {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 9} {4 1 5 3}} {2 4 8 8}
} 1

test trs-geo-8 {a box is cut out of a rectangle in at most four parts} {
    list [tap_rings::subtract {0 0 10 10} {2 3 4 5}] [tap_rings::subtract {0 0 10 10} {-1 -1 11 11}] \
        [tap_rings::subtract {0 0 10 10} {10 0 12 10}] [tap_rings::subtract {0 0 10 10} {5 -1 12 4}]
} {{{0 0 10 3} {0 5 10 10} {0 3 2 5} {4 3 10 5}} {} {{0 0 10 10}} {{0 4 10 10} {0 0 5 4}}}

# A contact row in a tap strip, as a saved layout holds it, is one strip
test trs-geo-9 {contacts and the tap around them merge into one strip} {
    tap_rings::strips {{0 0 20 2} {0 2 3 4} {3 2 5 4} {5 2 8 4} {8 2 10 4} {10 2 20 4} {0 4 20 6}}
} {{0 0 20 6}}

test trs-geo-10 {strips of an L} {
    tap_rings::strips {{0 0 10 2} {0 2 2 10}}
} {{0 0 10 2} {0 2 2 10}}

test trs-geo-11 {regions split at a corner and join along an edge} {
    shapes::regions {{0 0 2 2} {2 2 4 4} {4 0 6 2} {2 0 4 1}}
} {{{0 0 2 2} {4 0 6 2} {2 0 4 1}} {{2 2 4 4}}}

test trs-geo-12 {tap inside every OTA box is dropped} {
    tap_rings::rings {{a {2 2 8 8}} {b {20 2 26 8}}} [concat [trs_square_ring] {{2 2 8 3} {20 2 26 3}}]
} {{{{0 0 10 1} {0 1 1 9} {9 1 10 9} {0 9 10 10}}} {}}

# N-well around the square ring
test trs-geo-13 {n-well that only touches the ring leaves it clear} {
    tap_rings::well_sides [trs_square_ring] {{-5 -5 0 20}} {2 2 8 8}
} {{} {}}

test trs-geo-14 {n-well one unit into the ring names the side} {
    tap_rings::well_sides [trs_square_ring] {{-5 -5 1 20}} {2 2 8 8}
} {west {}}

test trs-geo-15 {n-well over a corner only names the corner} {
    tap_rings::well_sides [trs_square_ring] {{-5 -5 1 1} {9 9 15 15}} {2 2 8 8}
} {{} {north-east south-west}}

test trs-geo-16 {n-well over the whole ring names every side in order} {
    tap_rings::well_sides [trs_square_ring] {{-5 -5 20 20}} {2 2 8 8}
} {{north east south west} {}}

# ------------------------------------------------------------
#  Net names
# ------------------------------------------------------------
test trs-names-1 {vss ports of subcells are vss} {
    tap_rings::net_names {ota_0.ota_inv_a_0.vss ota_0.vss vss}
} vss

test trs-names-2 {of other labels only the least deep are named} {
    tap_rings::net_names {arcpf_cap_s1_0.vi_p ota_0.inp ota_0.ota_inv_a_0.in vss}
} {arcpf_cap_s1_0.vi_p ota_0.inp vss}

test trs-names-3 {a top cell label hides the ports below it} {
    tap_rings::net_names {ota_0.inp vdd}
} vdd

test trs-names-4 {a name that starts with vss is another net} {
    tap_rings::net_names {ota_0.vss vssa}
} {vss vssa}

test trs-names-5 {no label names no net} {
    tap_rings::net_names {}
} {}

tcltest::cleanupTests
cellname delete ota
