# ============================================================
#  centroid_pair.test   paired capacitors of the centroid check
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks centroid.tcl]

set work [file join $root build test centroid_pair]
file delete -force $work
file mkdir $work

proc write_map {name lines} {
    set path [file join $::work $name.map]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Units are {bottom area x y}, every top plate on top
proc units {list} {
    set units {}
    foreach {bottom area x y} $list {
        lappend units [dict create area $area x $x y $y top top bottom $bottom]
    }
    return $units
}

proc judged {lines units} {
    centroid::judge [centroid::read_map [write_map judged $lines]] [units $units]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ------------------------------------------------------------
#  SAR DAC array
# ------------------------------------------------------------
# 16 by 16 cells at a 10 um pitch. Cells k and 255 - k are mirrored
# through the centre, and b7 to b1 take 64, 32 ... 1 such pairs in
# turn. The last pair left, cells (7, 7) and (8, 8) with k 119, holds b0
# and bt, each 5 * sqrt(2) = 7.07107 um from the centre at (80, 80).
set sar_counts {b7 64 b6 32 b5 16 b4 8 b3 4 b2 2 b1 1}

proc sar_units {} {
    set names {}
    foreach {name count} $::sar_counts {
        lappend names {*}[lrepeat $count $name]
    }
    set cells [dict create 119 b0 136 bt]
    set index 0
    for {set k 0} {$k < 128} {incr k} {
        if {$k == 119} {
            continue
        }
        dict set cells $k [lindex $names $index]
        dict set cells [expr {255 - $k}] [lindex $names $index]
        incr index
    }
    set list {}
    dict for {k name} $cells {
        lappend list $name 64 [expr {10 * ($k % 16) + 5}] [expr {10 * ($k / 16) + 5}]
    }
    return $list
}

proc sar_map {{extra {"pair b0 bt"}}} {
    set lines {"cell sar_dac" "dummy vss"}
    foreach name {b7 b6 b5 b4 b3 b2 b1 b0 bt} {
        lappend lines "capacitor $name top $name"
    }
    return [concat $lines $extra]
}

test pair-sar-1 {the DAC array passes with b0 and bt paired} {
    judged [sar_map] [sar_units]
} [list 0 [list \
    "centroid: b7       128 units  offset 0.00000 um" \
    "centroid: b6        64 units  offset 0.00000 um" \
    "centroid: b5        32 units  offset 0.00000 um" \
    "centroid: b4        16 units  offset 0.00000 um" \
    "centroid: b3         8 units  offset 0.00000 um" \
    "centroid: b2         4 units  offset 0.00000 um" \
    "centroid: b1         2 units  offset 0.00000 um" \
    "centroid: b0+bt      2 units  offset 0.00000 um" \
    "centroid: PASS sar_dac"]]

test pair-sar-2 {the DAC array fails with b0 and bt judged alone} {
    lindex [judged [sar_map {}] [sar_units]] 1 end
} {centroid: FAIL sar_dac: b0 is 7.07107 um off the array centroid, limit 0.01 um, 2 of 9 capacitors past it}

# ------------------------------------------------------------
#  Combined centroid
# ------------------------------------------------------------
# a sits at -5 and 5. b0 of area 1 at -3 and bt of area 3 at 1 weigh to
# 0, where the array centroid is. Their plain mean, -1, would fail.
test pair-area-1 {the pair centroid is weighted by area} {
    judged {"cell c1" "dummy vss" "capacitor a top a" "capacitor b0 top b0" "capacitor bt top bt" "pair b0 bt"} \
        {a 2 -5 0  a 2 5 0  b0 1 -3 0  bt 3 1 0}
} [list 0 [list \
    "centroid: a          2 units  offset 0.00000 um" \
    "centroid: b0+bt      2 units  offset 0.00000 um" \
    "centroid: PASS c1"]]

# a sits at -1 and 1 and the pair at -1 and 1 + dx, all of area 1, so
# the pair and a are both dx / 4 off. A dx of 0.04 um lands on the
# limit and 0.04004 um is 0.01001 um off.
set pair_limit_map {"cell c1" "dummy vss" "capacitor a top a" "capacitor b0 top b0" "capacitor bt top bt" "pair b0 bt"}
foreach {case right offset verdict status} {
    1 1.04    0.01000 {PASS c1} 0
    2 1.04004 0.01001 {FAIL c1: a is 0.01001 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it} 1
} {
    test pair-limit-$case "the pair at $offset um" [list \
        judged $pair_limit_map [list a 1 -1 0  a 1 1 0  b0 1 -1 0  bt 1 $right 0]
    ] [list $status [list \
        "centroid: a          2 units  offset $offset um" \
        "centroid: b0+bt      2 units  offset $offset um" \
        "centroid: $verdict"]]
}

# ------------------------------------------------------------
#  Missing members
# ------------------------------------------------------------
test pair-missing-1 {a pair with neither member found names both} {
    judged {"cell c1" "dummy vss" "capacitor a top a" "capacitor b0 top b0" "capacitor bt top bt" "pair b0 bt"} \
        {a 1 -1 0  a 1 1 0}
} [list 1 [list \
    "centroid: a          2 units  offset 0.00000 um" \
    "centroid: b0+bt      0 units  no unit of b0, bt found" \
    "centroid: FAIL c1: no unit of b0, bt in the layout"]]

test pair-missing-2 {a pair with only its first member found fails} {
    lindex [judged {"cell c1" "dummy vss" "capacitor a top a" "capacitor b0 top b0" "capacitor bt top bt" "pair b0 bt"} \
        {a 1 -1 0  a 1 1 0  b0 1 0 0}] 1 end
} {centroid: FAIL c1: no unit of bt in the layout}

# ------------------------------------------------------------
#  Ties
# ------------------------------------------------------------
# a of area 2 at 0 and the pair at 2 and 4, centroid 3, put the array
# centroid at 1.5, so a and the pair are both 1.5 um off. The first in
# map order is named.
foreach {case order worst} {
    1 {a b0 bt} a
    2 {b0 bt a} b0+bt
} {
    set lines {"cell c1" "dummy vss"}
    foreach name $order {
        lappend lines "capacitor $name top $name"
    }
    test pair-tie-$case "a tie names $worst, first in the map" {
        lindex [judged [concat $lines {"pair b0 bt"}] {a 2 0 0  b0 1 2 0  bt 1 4 0}] 1 end
    } "centroid: FAIL c1: $worst is 1.50000 um off the array centroid, limit 0.01 um, 2 of 2 capacitors past it"
}

# ------------------------------------------------------------
#  Map files
# ------------------------------------------------------------
test pair-map-1 {the DAC map reads its pair} {
    dict get [centroid::read_map [write_map sar [sar_map]]] pairs
} {{b0 bt}}

test pair-map-2 {a missing map fails} {
    failure {centroid::read_map [file join $work none.map]}
} "map [file join $work none.map] does not exist"

test pair-map-3 {a pair of a capacitor outside the map fails} {
    failure {centroid::read_map [write_map outside [sar_map {"pair b0 b8"}]]}
} "[file join $work outside.map]:12: pair b0 b8 names b8, which is not a capacitor of the map"

test pair-map-4 {a capacitor in two pairs fails} {
    failure {centroid::read_map [write_map twice [sar_map {"pair b0 bt" "pair b1 bt"}]]}
} "[file join $work twice.map]:13: capacitor bt is paired already on line 12"

test pair-map-5 {a pair of one name twice fails} {
    failure {centroid::read_map [write_map same [sar_map {"pair bt bt"}]]}
} "[file join $work same.map]:12: pair bt bt names one capacitor twice"

test pair-map-6 {a garbled pair line fails} {
    failure {centroid::read_map [write_map garbled [sar_map {"pair b0,bt"}]]}
} "[file join $work garbled.map]:12: unparsed line 'pair b0,bt', 'b0,bt' is not a name"

cleanupTests
