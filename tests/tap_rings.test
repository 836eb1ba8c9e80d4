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
# 8 x 6 um with its own p+ ring on its edge and some metal1 and poly
# inside. The check reads its box as 0 0 8 6 once the pwell that GDS
# input adds is gone.
if {[dowel::cell_exists ota]} {
    error "a cell named ota exists already"
}
set trs_inner [dowel::tap_ring_plan [dowel::tap_ring_check \
    {-cell ota -kind p -width 0.29 -gap 0 -box {0.29 0.29 7.71 5.71}}]]
dowel::in_new_cell ota {
    dowel::paint_shapes [dict get $trs_inner shapes]
    dowel::paint_shapes {{m1 2 2 6 4} {poly 1 1 1.15 5}}
}

# ------------------------------------------------------------
#  Test layouts
# ------------------------------------------------------------
# Items are {ota x y}, {place cell x y}, {ring x0 y0 x1 y1 gap net}
# (paint in the top cell), {ring_cell x0 y0 x1 y1 gap net} (a cell of
# its own placed at 0 0), {cut x0 y0 x1 y1} (every layer erased),
# {shape layer x0 y0 x1 y1} and {label text layer x0 y0 x1 y1}. A ring
# is 0.29 um wide at the given gap around the box, and a net other than
# "" puts that label on its left metal1 side, in the top cell.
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
                set plan [dowel::tap_ring_plan [dowel::tap_ring_check \
                    [list -cell ring -kind p -width 0.29 -gap $gap -box [list $x0 $y0 $x1 $y1]]]]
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
            cut {
                dowel::set_box [lrange $item 1 4]
                erase
            }
            shape {
                dowel::paint_shapes [list [lrange $item 1 end]]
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

# Draws a cell, writes its GDS and deletes the cell and its ring cells,
# so the check reads only the file. Returns the GDS path.
proc trs_layout {cell items} {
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

tcltest::cleanupTests
cellname delete ota
