# ============================================================
#  tap_ring.test   tap ring checks, placement and drawing
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel

set base {cell t_ring box {0 0 4 3} kind p width 0.29 gap 0.5}

proc ring_options {changes {drop {}}} {
    set options [dict merge $::base $changes]
    foreach name $drop {
        dict unset options $name
    }
    set result {}
    dict for {name value} $options {
        lappend result -$name $value
    }
    return $result
}

proc ring_checked {name changes} {
    dict get [dowel::tap_ring_check [ring_options $changes]] $name
}

proc ring_refused {changes {drop {}}} {
    refused [list dowel::tap_ring {*}[ring_options $changes $drop]]
}

set range(p)    {width from 0.29 to 10000.0 um on a 0.005 um grid}
set range(n)    {width from 0.48 to 10000.0 um on a 0.005 um grid}
set range(gap)  {gap from 0 to 10000.0 um on a 0.005 um grid}
set range(box)  {box {x0 y0 x1 y1} in um on the 0.005 um grid, x0 < x1, y0 < y1, |coordinate| <= 10000.0}
set range(kind) {kind one of: p, n}

# ------------------------------------------------------------
#  Limits
# ------------------------------------------------------------
test ring-width-p-low {p ring 0.285 wide fails} \
    {ring_refused {width 0.285}} \
    "dowel::tap_ring: -width 0.285 is out of range, allowed $range(p)|no new cell"
test ring-width-p-pass {p ring 0.29 wide passes} {ring_checked width {width 0.29}} 0.29
test ring-width-n-low {n ring 0.475 wide fails} \
    {ring_refused {kind n width 0.475}} \
    "dowel::tap_ring: -width 0.475 is out of range, allowed $range(n)|no new cell"
test ring-width-n-pass {n ring 0.48 wide passes} {ring_checked width {kind n width 0.48}} 0.48
test ring-width-high {width past the coordinate limit} \
    {ring_refused {width 10000.005}} \
    "dowel::tap_ring: -width 10000.005 is out of range, allowed $range(p)|no new cell"
test ring-width-high-pass {width at the coordinate limit} {ring_checked width {width 10000}} 10000.0
test ring-width-grid {width off the 5 nm grid} \
    {ring_refused {width 0.2925}} \
    "dowel::tap_ring: -width 0.2925 is off the grid, allowed $range(p)|no new cell"

test ring-gap-low {negative gap} \
    {ring_refused {gap -0.005}} \
    "dowel::tap_ring: -gap -0.005 is out of range, allowed $range(gap)|no new cell"
test ring-gap-pass {zero gap} {ring_checked gap {gap 0}} 0.0
test ring-gap-high {gap past the coordinate limit} \
    {ring_refused {gap 10000.005}} \
    "dowel::tap_ring: -gap 10000.005 is out of range, allowed $range(gap)|no new cell"
test ring-gap-high-pass {gap at the coordinate limit} {ring_checked gap {gap 10000}} 10000.0

test ring-opening-p {p ring opening 0.545 fails} \
    {ring_refused {box {0 0 0.545 1} gap 0}} \
    {dowel::tap_ring: -box {0.0 0.0 0.545 1.0} with -gap 0.0 leaves an opening under 0.55 um, allowed box width and height plus twice the gap of at least 0.55 um|no new cell}
test ring-opening-p-pass {p ring opening 0.55 passes} \
    {ring_checked box {box {0 0 0.55 1} gap 0}} {0.0 0.0 0.55 1.0}
test ring-opening-gap-pass {the gap widens the opening} \
    {ring_checked box {box {0 0 0.545 1} gap 0.005}} {0.0 0.0 0.545 1.0}
test ring-opening-n {n ring opening 1.625 fails} \
    {ring_refused {kind n width 0.48 box {0 0 1.625 5} gap 0}} \
    {dowel::tap_ring: -box {0.0 0.0 1.625 5.0} with -gap 0.0 leaves an opening under 1.63 um, allowed box width and height plus twice the gap of at least 1.63 um|no new cell}
test ring-opening-n-pass {n ring opening 1.63 passes} \
    {ring_checked box {kind n width 0.48 box {0 0 1.63 5} gap 0}} {0.0 0.0 1.63 5.0}

test ring-box-high {coordinate past the limit} \
    {ring_refused {box {0 0 10000.005 3}}} \
    "dowel::tap_ring: -box {0 0 10000.005 3} is out of range, allowed $range(box)|no new cell"
test ring-box-high-pass {coordinate at the limit} \
    {ring_checked box {box {-10000 0 10000 3}}} {-10000.0 0.0 10000.0 3.0}

# ------------------------------------------------------------
#  Malformed, missing, garbled and unknown
# ------------------------------------------------------------
foreach {case box reason} {
    three     {0 0 4}          {does not hold four numbers}
    five      {0 0 4 3 1}      {does not hold four numbers}
    empty     {}               {is not a coordinate list}
    unbraced  "0 0 \{ 3"       {is not a coordinate list}
    x-flat    {1 0 1 3}        {has no area}
    y-flipped {0 3 4 0}        {has no area}
    grid      {0 0 4.0025 3}   {is off the grid}
} {
    test ring-box-$case "box {$box} is malformed" \
        [list ring_refused [list box $box]] \
        "dowel::tap_ring: -box {$box} $reason, allowed $range(box)|no new cell"
}
test ring-box-garbled {box with a word} \
    {ring_refused {box {0 0 four 3}}} \
    "dowel::tap_ring: -box {0 0 four 3} holds four, not a number, allowed $range(box)|no new cell"

test ring-width-garbled {width garbled} \
    {ring_refused {width wide}} \
    "dowel::tap_ring: -width wide is not a number, allowed $range(p)|no new cell"
test ring-gap-garbled {gap garbled} \
    {ring_refused {gap 0.5.0}} \
    "dowel::tap_ring: -gap 0.5.0 is not a number, allowed $range(gap)|no new cell"
test ring-kind-garbled {kind x} \
    {ring_refused {kind x}} \
    "dowel::tap_ring: -kind x is not known, allowed $range(kind)|no new cell"

foreach {name allowed} [list \
    box   $range(box) \
    kind  $range(kind) \
    width $range(p) \
    gap   $range(gap) \
    cell  {cell a name of letters, digits and _ that starts with a letter}] {
    test ring-$name-missing "missing -$name" \
        [list ring_refused {} $name] \
        "dowel::tap_ring: missing -$name, allowed $allowed|no new cell"
}

test ring-unknown {unknown option} \
    {ring_refused {layer m1}} \
    {dowel::tap_ring: unknown option -layer, allowed: -cell -box -kind -width -gap -kit|no new cell}
test ring-kit {kit nokit} \
    {ring_refused {kit nokit}} \
    {dowel::tap_ring: -kit nokit is not known, allowed kit one of: sky130|no new cell}
test ring-kit-pass {kit sky130 passes} {ring_checked kit {kit sky130}} sky130

# ------------------------------------------------------------
#  Placement arithmetic
# ------------------------------------------------------------
test ring-plan-1 {inner and outer edges} {
    set plan [dowel::tap_ring_plan [dowel::tap_ring_check [ring_options {}]]]
    list [dict get $plan inner] [dict get $plan outer]
} {{-0.5 -0.5 4.5 3.5} {-0.79 -0.79 4.79 3.79}}

# The tap sides do not overlap, so their area is the ring's area,
# 5.58 x 4.58 - 5 x 4.
test ring-plan-2 {the tap closes the ring} {
    set plan [dowel::tap_ring_plan [dowel::tap_ring_check [ring_options {}]]]
    set area 0.0
    foreach shape [lsearch -all -inline -index 0 [dict get $plan shapes] psd] {
        lassign $shape - x0 y0 x1 y1
        set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
    }
    format %.4f $area
} 5.5564

# Bottom row starts li_end 0.08 inside the li corner at -0.73 and stops
# 0.08 short of the far li edge at 4.73.
test ring-plan-3 {contact rows} {
    set plan [dowel::tap_ring_plan [dowel::tap_ring_check [ring_options {}]]]
    lsearch -all -inline -index 0 [dict get $plan shapes] psc
} {{psc -0.65 -0.73 4.65 -0.56} {psc -0.65 3.56 4.65 3.73} {psc -0.73 -0.31 -0.56 3.31} {psc 4.56 -0.31 4.73 3.31}}

test ring-plan-4 {an n ring sits in a well ring 0.18 wider on each side} {
    set plan [dowel::tap_ring_plan [dowel::tap_ring_check [ring_options {kind n width 0.48}]]]
    set wells [lsearch -all -inline -index 0 [dict get $plan shapes] nwell]
    list [llength $wells] [lrange [lindex $wells 0] 1 end] \
        [llength [lsearch -all -index 0 [dict get $plan shapes] nsc]]
} {4 {-1.16 -1.16 5.16 -0.32} 4}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
test ring-draw-1 {a p ring fills its outer box} -body {
    dowel::tap_ring -cell t_ring_p {*}[lrange [ring_options {}] 2 end]
    cell_size t_ring_p
} -cleanup {
    cellname delete t_ring_p
} -result {5.58 4.58}

test ring-draw-2 {an n ring adds its well} -body {
    dowel::tap_ring -cell t_ring_n -box {0 0 4 3} -kind n -width 0.48 -gap 0.5
    cell_size t_ring_n
} -cleanup {
    cellname delete t_ring_n
} -result {6.32 5.32}

test ring-draw-3 {an existing cell is never overwritten} -setup {
    dowel::tap_ring -cell t_ring_twice -box {0 0 4 3} -kind p -width 0.29 -gap 0
} -body {
    refused {dowel::tap_ring -cell t_ring_twice -box {0 0 1 1} -kind p -width 0.29 -gap 0}
} -cleanup {
    cellname delete t_ring_twice
} -result {dowel::tap_ring: cell t_ring_twice exists already|no new cell}

tcltest::cleanupTests
