# ============================================================
#  mim_cap.test   MiM capacitor checks and drawing
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel

set range(w) {w from 2.00 to 30.0 um on a 0.01 um grid}
set range(l) {l from 2.00 to 30.0 um on a 0.01 um grid}

proc cap_options {changes {drop {}}} {
    set options [dict merge {cell t_cap w 5 l 5} $changes]
    foreach name $drop {
        dict unset options $name
    }
    set result {}
    dict for {name value} $options {
        lappend result -$name $value
    }
    return $result
}

proc cap_checked {name changes} {
    dict get [dowel::mim_cap_check [cap_options $changes]] $name
}

proc cap_refused {changes {drop {}}} {
    refused [list dowel::mim_cap {*}[cap_options $changes $drop]]
}

# ------------------------------------------------------------
#  Limits: one step past each limit fails, the limit passes
# ------------------------------------------------------------
foreach {name low pass_low high pass_high} {
    w   1.99   2.0   30.01   30.0
    l   1.99   2.0   30.01   30.0
} {
    test cap-$name-low "$name $low fails and leaves no cell" \
        [list cap_refused [list $name $low]] \
        "dowel::mim_cap: -$name $low is out of range, allowed $range($name)|no new cell"
    test cap-$name-low-pass "$name $pass_low passes" \
        [list cap_checked $name [list $name $pass_low]] $pass_low
    test cap-$name-high "$name $high fails and leaves no cell" \
        [list cap_refused [list $name $high]] \
        "dowel::mim_cap: -$name $high is out of range, allowed $range($name)|no new cell"
    test cap-$name-high-pass "$name $pass_high passes" \
        [list cap_checked $name [list $name $pass_high]] $pass_high
    test cap-$name-grid "$name 5.005 is off the 0.01 um grid" \
        [list cap_refused [list $name 5.005]] \
        "dowel::mim_cap: -$name 5.005 is off the grid, allowed $range($name)|no new cell"
}

# ------------------------------------------------------------
#  Missing, garbled and unknown
# ------------------------------------------------------------
foreach name {w l} {
    test cap-$name-missing "missing -$name" \
        [list cap_refused {} $name] \
        "dowel::mim_cap: missing -$name, allowed $range($name)|no new cell"
    test cap-$name-garbled "$name 5um is garbled" \
        [list cap_refused [list $name 5um]] \
        "dowel::mim_cap: -$name 5um is not a number, allowed $range($name)|no new cell"
}
test cap-cell-missing {missing -cell} \
    {cap_refused {} cell} \
    {dowel::mim_cap: missing -cell, allowed cell a name of letters, digits and _ that starts with a letter|no new cell}
test cap-unknown {unknown option} \
    {cap_refused {nx 2}} \
    {dowel::mim_cap: unknown option -nx, allowed: -cell -w -l -kit|no new cell}
test cap-kit {kit nokit} \
    {cap_refused {kit nokit}} \
    {dowel::mim_cap: -kit nokit is not known, allowed kit one of: sky130|no new cell}
test cap-kit-default {kit defaults to sky130} {cap_checked kit {}} sky130

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
# Kit geometry: metal3 encloses the 15 x 15 capm by 0.2, and runs
# 1.46 further east to the bottom plate's via3 column.
test cap-draw-1 {plates are moved to the origin} -body {
    set result [dowel::mim_cap -cell t_cap_draw -w 15 -l 15]
    list [cell_size t_cap_draw] [dict get $result bottom] [dict get $result capm] \
        [dict get $result top] [dowel::cell_exists t_cap_draw__unit]
} -cleanup {
    cellname delete t_cap_draw
} -result {{16.86 15.4} {0.0 0.0 16.86 15.4} {0.2 0.2 15.2 15.2} {0.4 0.4 15.0 15.0} 0}

test cap-draw-2 {an existing cell is never overwritten} -setup {
    dowel::mim_cap -cell t_cap_twice -w 2 -l 2
} -body {
    cap_refused {cell t_cap_twice w 3 l 3}
} -cleanup {
    cellname delete t_cap_twice
} -result {dowel::mim_cap: cell t_cap_twice exists already|no new cell}

# ------------------------------------------------------------
#  Paint bounding box
# ------------------------------------------------------------
test paint-bbox-1 {bounding box of one layer in um} -setup {
    dowel::in_new_cell t_bbox {
        dowel::paint_shapes {{m2 0.1 0.2 1.1 0.6} {m2 2.0 0.0 2.5 3.0} {m3 5 5 6 6}}
    }
} -body {
    set previous [cellname list window]
    load t_bbox
    set result [dowel::paint_bbox m2]
    load $previous
    set result
} -cleanup {
    cellname delete t_bbox
} -result {0.1 0.0 2.5 3.0}

test paint-bbox-2 {a layer with no paint fails} -setup {
    dowel::in_new_cell t_bbox {
        dowel::paint_shapes {{m2 0 0 1 1}}
    }
} -body {
    set previous [cellname list window]
    load t_bbox
    set code [catch {dowel::paint_bbox m4} result]
    load $previous
    list $code $result
} -cleanup {
    cellname delete t_bbox
} -result {1 {no m4 paint in t_bbox}}

tcltest::cleanupTests
