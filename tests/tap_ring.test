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

proc ring_checked {name changes {drop {}}} {
    dict get [dowel::tap_ring_check [ring_options $changes $drop]] $name
}

proc ring_refused {changes {drop {}}} {
    refused [list dowel::tap_ring {*}[ring_options $changes $drop]]
}

set range(p)      {width from 0.29 to 10000.0 um on a 0.005 um grid}
set range(n)      {width from 0.48 to 10000.0 um on a 0.005 um grid}
set range(gap)    {gap from 0.28 to 10000.0 um on a 0.005 um grid}
set range(box)    {box {x0 y0 x1 y1} in um on the 0.005 um grid, x0 < x1, y0 < y1, |coordinate| <= 10000.0}
set range(kind)   {kind one of: p, n}
set range(around) {around one of: devices, substrate, nwell}
set range(label)  {label a net name of letters, digits and _ that starts with a letter}

# Least gap of each kind and choice, and the rule that sets it
#   kind  around     gap   rule
set ring_gaps {
    p     devices    0.28  met1.3b
    p     substrate  0.28  met1.3b
    p     nwell      0.28  met1.3b
    n     devices    1.45  nwell.2a
    n     substrate  0.52  diff/tap.9
    n     nwell      0.28  met1.3b
}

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
test ring-width-n-pass {n ring 0.48 wide passes} {ring_checked width {kind n width 0.48} gap} 0.48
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
test ring-gap-zero {zero gap fails} \
    {ring_refused {gap 0}} \
    "dowel::tap_ring: -gap 0 is out of range, allowed $range(gap)|no new cell"
test ring-gap-high {gap past the coordinate limit} \
    {ring_refused {gap 10000.005}} \
    "dowel::tap_ring: -gap 10000.005 is out of range, allowed $range(gap)|no new cell"
test ring-gap-high-pass {gap at the coordinate limit} {ring_checked gap {gap 10000}} 10000.0

# Twice the least gap of a p ring is 0.56 um, past its least opening of
# 0.55 um, so a p ring fails on the gap before its opening.
test ring-opening-p {p ring at gap 0 fails on the gap} \
    {ring_refused {box {0 0 0.545 1} gap 0}} \
    "dowel::tap_ring: -gap 0 is out of range, allowed $range(gap)|no new cell"
test ring-opening-p-pass {p ring round a 5 nm box at the least gap passes} \
    {ring_checked box {box {0 0 0.005 1}} gap} {0.0 0.0 0.005 1.0}
test ring-opening-gap {p ring at gap 0.005 fails on the gap} \
    {ring_refused {box {0 0 0.545 1} gap 0.005}} \
    "dowel::tap_ring: -gap 0.005 is out of range, allowed $range(gap)|no new cell"

# n opening 1.63: 0.585 + 2 x 0.52 and 1.065 + 2 x 0.28 fall 5 nm short
test ring-opening-n {n ring opening 1.625 around substrate fails} \
    {ring_refused {kind n width 0.48 around substrate box {0 0 0.585 5}} gap} \
    {dowel::tap_ring: -box {0.0 0.0 0.585 5.0} with -gap 0.52 leaves an opening under 1.63 um, allowed box width and height plus twice the gap of at least 1.63 um|no new cell}
test ring-opening-n-pass {n ring opening 1.63 around substrate passes} \
    {ring_checked box {kind n width 0.48 around substrate box {0 0 0.59 5}} gap} {0.0 0.0 0.59 5.0}
test ring-opening-nwell {n ring opening 1.625 around an n-well fails} \
    {ring_refused {kind n width 0.48 around nwell box {0 0 1.065 5}} gap} \
    {dowel::tap_ring: -box {0.0 0.0 1.065 5.0} with -gap 0.28 leaves an opening under 1.63 um, allowed box width and height plus twice the gap of at least 1.63 um|no new cell}
test ring-opening-nwell-pass {n ring opening 1.63 around an n-well passes} \
    {ring_checked box {kind n width 0.48 around nwell box {0 0 1.07 5}} gap} {0.0 0.0 1.07 5.0}
test ring-opening-n-gap {the old zero-gap n case fails on the gap} \
    {ring_refused {kind n width 0.48 box {0 0 1.63 5} gap 0}} \
    "dowel::tap_ring: -gap 0 is out of range, allowed gap from 1.45 to 10000.0 um on a 0.005 um grid|no new cell"

foreach {kind around least rule} $ring_gaps {
    set below [format %.3f [expr {$least - 0.005}]]
    set allowed "gap from $least to 10000.0 um on a 0.005 um grid"
    test ring-gap-default-$kind-$around "$kind ring around $around defaults to $least um ($rule)" \
        [list ring_checked gap [list kind $kind around $around] {width gap}] $least
    test ring-gap-least-$kind-$around "$kind ring around $around at $least um passes" \
        [list ring_checked gap [list kind $kind around $around gap $least] width] $least
    test ring-gap-below-$kind-$around "$kind ring around $around at $below um fails" \
        [list ring_refused [list kind $kind around $around gap $below] width] \
        "dowel::tap_ring: -gap $below is out of range, allowed $allowed|no new cell"
}

test ring-width-default-p {p width defaults to the least} {ring_checked width {} width} 0.29
test ring-width-default-n {n width defaults to the least} {ring_checked width {kind n} {width gap}} 0.48

# Only the li term falls as the ring widens
test ring-gap-wide {a 5 um ring keeps the least gaps} {
    lmap {kind around} {p devices p nwell n substrate n nwell} {
        dowel::tap_ring_min_gap $kind $around 5
    }
} {0.28 0.28 0.52 0.28}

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
    cell  {cell a name of letters, digits and _ that starts with a letter}] {
    test ring-$name-missing "missing -$name" \
        [list ring_refused {} $name] \
        "dowel::tap_ring: missing -$name, allowed $allowed|no new cell"
}

test ring-unknown {unknown option} \
    {ring_refused {layer m1}} \
    {dowel::tap_ring: unknown option -layer, allowed: -cell -box -kind -width -gap -around -label -kit|no new cell}

test ring-around-default {around defaults to devices} {ring_checked around {}} devices
test ring-around-pass {around nwell passes} {ring_checked around {around nwell}} nwell
foreach {case text} {
    unknown  well
    case     Devices
    two      {devices nwell}
    empty    {}
    brace    "\{devices"
} {
    test ring-around-$case "around '$text' is not known" \
        [list ring_refused [list around $text]] \
        "dowel::tap_ring: -around $text is not known, allowed $range(around)|no new cell"
}

test ring-label-default {no label by default} {ring_checked label {}} {}
test ring-label-pass {label vss_1 passes} {ring_checked label {label vss_1}} vss_1
foreach {case text} {
    digit   1vss
    dash    v-ss
    two     {vss gnd}
    empty   {}
    brace   "vss\{"
} {
    test ring-label-$case "label '$text' is garbled" \
        [list ring_refused [list label $text]] \
        "dowel::tap_ring: -label $text is not a valid name, allowed $range(label)|no new cell"
}
test ring-label-unknown {-net is not an option} \
    {ring_refused {net vss}} \
    {dowel::tap_ring: unknown option -net, allowed: -cell -box -kind -width -gap -around -label -kit|no new cell}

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
    set plan [dowel::tap_ring_plan {kit sky130 kind n width 0.48 gap 0.5 box {0 0 4 3}}]
    set wells [lsearch -all -inline -index 0 [dict get $plan shapes] nwell]
    list [llength $wells] [lrange [lindex $wells 0] 1 end] \
        [llength [lsearch -all -index 0 [dict get $plan shapes] nsc]]
} {4 {-1.16 -1.16 5.16 -0.32} 4}

# The well reaches from 0.18 past the tap to the box edge, so it and
# the n-well of the box leave no gap.
test ring-plan-5 {around an n-well the ring's well crosses the gap} {
    set plan [dowel::tap_ring_plan [dowel::tap_ring_check \
        {-cell t_ring -kind n -around nwell -box {0 0 4 3}}]]
    lmap shape [lsearch -all -inline -index 0 [dict get $plan shapes] nwell] {lrange $shape 1 end}
} {{-0.94 -0.94 4.94 0.0} {-0.94 3.0 4.94 3.94} {-0.94 0.0 0.0 3.0} {4.0 0.0 4.94 3.0}}

test ring-plan-6 {a plan without around is the devices plan, and p rings ignore it} {
    set shapes {}
    foreach {kind around} {n {} n devices p devices p substrate p nwell} {
        set params [dict create kit sky130 kind $kind width 0.48 gap 1.5 box {0 0 4 3}]
        if {$around ne {}} {
            dict set params around $around
        }
        lappend shapes [dict get [dowel::tap_ring_plan $params] shapes]
    }
    list [expr {[lindex $shapes 0] eq [lindex $shapes 1]}] \
        [expr {[lindex $shapes 2] eq [lindex $shapes 3]}] [expr {[lindex $shapes 2] eq [lindex $shapes 4]}]
} {1 1 1}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
test ring-draw-1 {a p ring fills its outer box} -body {
    dowel::tap_ring -cell t_ring_p {*}[lrange [ring_options {}] 2 end]
    cell_size t_ring_p
} -cleanup {
    cellname delete t_ring_p
} -result {5.58 4.58}

# 4 x 3 plus twice the gap 1.45, the width 0.48 and the well 0.18
test ring-draw-2 {an n ring adds its well} -body {
    dowel::tap_ring -cell t_ring_n -box {0 0 4 3} -kind n
    cell_size t_ring_n
} -cleanup {
    cellname delete t_ring_n
} -result {8.22 7.22}

test ring-draw-3 {an existing cell is never overwritten} -setup {
    dowel::tap_ring -cell t_ring_twice -box {0 0 4 3} -kind p
} -body {
    refused {dowel::tap_ring -cell t_ring_twice -box {0 0 1 1} -kind p}
} -cleanup {
    cellname delete t_ring_twice
} -result {dowel::tap_ring: cell t_ring_twice exists already|no new cell}

test ring-draw-label {the label is port 1 on metal1} -body {
    dowel::tap_ring -cell t_ring_label -box {0 0 4 3} -kind p -label vss
    set previous [cellname list window]
    load t_ring_label
    box values -10000um -10000um 10000um 10000um
    select area label
    set layer [setlabel layer]
    select clear
    box values 0 0 0 0
    load $previous
    list [cell_ports t_ring_label] $layer
} -cleanup {
    cellname delete t_ring_label
} -result {{1 vss} metal1}

# Outer south side from -0.28 - 0.29 to -0.28, 4.57 wide
test ring-draw-result {the result gives the defaults and the label's pin} -body {
    set ring [dowel::tap_ring -cell t_ring_result -box {0 0 4 3} -kind p -label vss]
    list [dict get $ring width] [dict get $ring gap] [dict get $ring pins] [dict get $ring inner]
} -cleanup {
    cellname delete t_ring_result
} -result {0.29 0.28 {vss {-0.57 -0.57 4.57 -0.28}} {-0.28 -0.28 4.28 3.28}}

test ring-draw-no-label {no label leaves no port} -body {
    dowel::tap_ring -cell t_ring_bare -box {0 0 4 3} -kind p
    cell_ports t_ring_bare
} -cleanup {
    cellname delete t_ring_bare
} -result {}

# ------------------------------------------------------------
#  DRC at the least gap and one step below
# ------------------------------------------------------------
# DRC runs in a second Magic on the cells' GDS, as the library datasheet
# asks of a user's cells. One run checks every case.
#
# Each case puts the layer that sets its gap on the box edge: an
# inverter (n-well on the west edge) and a 4 um metal1 plate for
# devices, n-diffusion, p-tap and the plate for substrate, and an
# n-well box holding p+ diffusion at the well's enclosure, a tied n-tap
# and the plate for nwell. The ring at the least gap is drawn by
# dowel::tap_ring, the one a grid step nearer by the plan alone, and
# every case is flattened before its GDS is written.
set ring_dir [file join $root build test tap_ring]
file delete -force $ring_dir
file mkdir $ring_dir

set ring_shapes(substrate) {
    {ndiff 0 0.5 0.42 3.5}
    {psd   2 0 2.6 3}
    {psc   2.215 0.3 2.385 2.7}
    {li    2.215 0.22 2.385 2.78}
    {mcon  2.215 0.3 2.385 2.7}
    {m1    2 0 6 4}
}
set ring_shapes(nwell) {
    {nwell 0 0 6 4}
    {pdiff 0.18 0.18 1 3.82}
    {nsd   2 1 2.6 3}
    {nsc   2.215 1.2 2.385 2.8}
    {li    2.215 1.12 2.385 2.88}
    {mcon  2.215 1.2 2.385 2.8}
    {m1    2 0 6 4}
}

proc ring_drc_cell {kind around which} {
    return t_ring_drc_${kind}_${around}_$which
}

# Draws the content and the ring of one case into cell, flat, and
# returns the box of its metal1. An empty gap leaves the ring's width
# and gap to dowel::tap_ring.
proc ring_drc_draw {cell kind around gap} {
    set shapes {}
    set inverter {}
    if {$around eq "devices"} {
        set inverter ${cell}_inv
        set size [dowel::inverter -cell $inverter -wn 0.42 -wp 0.42 -l 0.15]
        set width [dict get $size width]
        set box [list 0 0 [expr {$width + 4.5}] [expr {max([dict get $size height], 4)}]]
        lappend shapes [list m1 [expr {$width + 0.5}] 0 [expr {$width + 4.5}] 4]
    } else {
        set box {0 0 6 4}
        set shapes $::ring_shapes($around)
    }

    set ring ${cell}_ring
    if {$gap eq {}} {
        dowel::tap_ring -cell $ring -kind $kind -around $around -box $box
    } else {
        set plan [dowel::tap_ring_plan [dict create kit sky130 kind $kind \
            width [dowel::tap_ring_min_width $kind] gap $gap around $around box $box]]
        dowel::in_new_cell $ring {
            dowel::paint_shapes [dict get $plan shapes]
        }
    }

    dowel::in_new_cell $cell {
        if {$inverter ne {}} {
            dowel::place $inverter 0 0
        }
        dowel::paint_shapes $shapes
        dowel::place $ring 0 0
        dowel::flatten_children
    }
    set previous [cellname list window]
    load $cell
    set metal1 [dowel::paint_bbox m1]
    load $previous
    return $metal1
}

proc ring_drc_delete {cell} {
    foreach name [list $cell ${cell}_ring ${cell}_inv] {
        if {[dowel::cell_exists $name]} {
            dowel::delete_cell $name
        }
    }
}

# Fills ring_drc_result with {count reasons}, or {error message} for a
# case that was not drawn or not read back
proc ring_drc_run {} {
    set arguments {}
    set drawn {}
    foreach {kind around least rule} $::ring_gaps {
        foreach {which gap} [list least {} below [dowel::snap [expr {$least - $dowel::grid}]]] {
            set cell [ring_drc_cell $kind $around $which]
            set path [file join $::ring_dir $cell.gds]
            if {[catch {
                dict set drawn $cell [ring_drc_draw $cell $kind $around $gap]
                set previous [cellname list window]
                load $cell
                gds write $path
                load $previous
            } message]} {
                set ::ring_drc_result($cell) [list error "not drawn: $message"]
            } else {
                lappend arguments $path $cell
                set ::ring_drc_result($cell) [list error "no DRC count"]
            }
            ring_drc_delete $cell
        }
    }
    if {![llength $arguments]} {
        return
    }

    dict for {cell result} [gds_drc $::ring_dir $arguments $drawn] {
        set ::ring_drc_result($cell) $result
    }
}

proc ring_drc {kind around which} {
    if {![info exists ::ring_drc_result]} {
        ring_drc_run
    }
    set result $::ring_drc_result([ring_drc_cell $kind $around $which])
    if {[lindex $result 0] eq "error"} {
        error [lindex $result 1]
    }
    return $result
}

# Rules named by the errors of a case, each once
proc ring_drc_rules {kind around which} {
    lassign [ring_drc $kind $around $which] count reasons
    set rules {}
    foreach reason $reasons {
        if {[regexp {\(([^()]+)\)$} $reason - rule] && $rule ni $rules} {
            lappend rules $rule
        }
    }
    return [list [expr {$count > 0}] [lsort $rules]]
}

foreach {kind around least rule} $ring_gaps {
    set below [format %.3f [expr {$least - 0.005}]]
    test ring-drc-$kind-$around "$kind ring around $around at $least um: no DRC error" \
        [list ring_drc $kind $around least] {0 {}}
    test ring-drc-$kind-$around-below "$kind ring around $around at $below um: $rule errors" \
        [list ring_drc_rules $kind $around below] [list 1 $rule]
}

tcltest::cleanupTests
