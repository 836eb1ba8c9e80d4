# ============================================================
#  inverter.test   inverter checks, placement and drawing
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel

set base {cell t_inv wn 0.84 wp 1.68 l 0.35 fingers 2}

proc inverter_options {changes {drop {}}} {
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

proc checked {name changes} {
    dict get [dowel::inverter_check [inverter_options $changes]] $name
}

proc inverter_refused {changes {drop {}}} {
    refused [list dowel::inverter {*}[inverter_options $changes $drop]]
}

# ------------------------------------------------------------
#  Limits: one step past each limit fails, the limit passes
# ------------------------------------------------------------
set range(wn)         {wn from 0.42 to 100.0 um on a 0.01 um grid}
set range(wp)         {wp from 0.42 to 100.0 um on a 0.01 um grid}
set range(l)          {l from 0.15 to 100.0 um on a 0.01 um grid}
set range(fingers)    {fingers an integer from 1 to 64}

foreach {name low pass_low high pass_high} {
    wn          0.415   0.42   100.01   100.0
    wp          0.415   0.42   100.01   100.0
    l           0.145   0.15   100.01   100.0
    fingers     0       1      65       64
} {
    test inverter-$name-low "$name $low fails and leaves no cell" \
        [list inverter_refused [list $name $low]] \
        "dowel::inverter: -$name $low is out of range, allowed $range($name)|no new cell"
    test inverter-$name-low-pass "$name $pass_low passes" \
        [list checked $name [list $name $pass_low]] $pass_low
    test inverter-$name-high "$name $high fails and leaves no cell" \
        [list inverter_refused [list $name $high]] \
        "dowel::inverter: -$name $high is out of range, allowed $range($name)|no new cell"
    test inverter-$name-high-pass "$name $pass_high passes" \
        [list checked $name [list $name $pass_high]] $pass_high
}

foreach {name off on} {
    wn   0.425   0.43
    wp   1.685   1.69
    l    0.355   0.36
} {
    test inverter-$name-grid "$name $off is off the 0.01 um grid" \
        [list inverter_refused [list $name $off]] \
        "dowel::inverter: -$name $off is off the grid, allowed $range($name)|no new cell"
    test inverter-$name-grid-pass "$name $on is on the grid" \
        [list checked $name [list $name $on]] $on
}

foreach name {fingers} {
    test inverter-$name-fraction "$name 1.5 is no integer" \
        [list inverter_refused [list $name 1.5]] \
        "dowel::inverter: -$name 1.5 is not an integer, allowed $range($name)|no new cell"
}

test inverter-nrow-low {nrow under wn fails} \
    {inverter_refused {nrow 0.83}} \
    {dowel::inverter: -nrow 0.83 is out of range, allowed nrow from 0.84 to 100.0 um on a 0.01 um grid|no new cell}
test inverter-nrow-pass {nrow equal to wn passes} {checked nrow {nrow 0.84}} 0.84
test inverter-nrow-default {nrow defaults to wn} {checked nrow {}} 0.84
test inverter-prow-low {prow under wp fails} \
    {inverter_refused {prow 1.67}} \
    {dowel::inverter: -prow 1.67 is out of range, allowed prow from 1.68 to 100.0 um on a 0.01 um grid|no new cell}
test inverter-prow-pass {prow above wp passes} {checked prow {prow 2.5}} 2.5

# ------------------------------------------------------------
#  Missing, garbled and unknown
# ------------------------------------------------------------
foreach name {wn wp l} {
    test inverter-$name-missing "missing -$name" \
        [list inverter_refused {} $name] \
        "dowel::inverter: missing -$name, allowed $range($name)|no new cell"
}
test inverter-fingers-default {fingers defaults to 1} \
    {dict get [dowel::inverter_check [inverter_options {} fingers]] fingers} 1
test inverter-fingers-missing {a missing -fingers draws one finger} \
    {dict get [dowel::inverter_plan [dowel::inverter_check [inverter_options {} fingers]]] gates} 0.645

# The dropped option names the one to use
test inverter-multiplier-refused {-multiplier is refused with -fingers named} \
    {inverter_refused {multiplier 2}} \
    {dowel::inverter: -multiplier was dropped because it drew the same row as -fingers, allowed -fingers with the whole finger count|no new cell}
test inverter-multiplier-one-refused {-multiplier 1 is refused too} \
    {inverter_refused {multiplier 1}} \
    {dowel::inverter: -multiplier was dropped because it drew the same row as -fingers, allowed -fingers with the whole finger count|no new cell}
test inverter-multiplier-garbled {a garbled -multiplier gets the same message} \
    {inverter_refused {multiplier x}} \
    {dowel::inverter: -multiplier was dropped because it drew the same row as -fingers, allowed -fingers with the whole finger count|no new cell}

test inverter-cell-missing {missing -cell} \
    {inverter_refused {} cell} \
    {dowel::inverter: missing -cell, allowed cell a name of letters, digits and _ that starts with a letter|no new cell}

foreach {name text} {
    wn          abc
    wp          {}
    l           0.35u
    fingers     two
} {
    if {$name eq "fingers"} {
        set reason "is not an integer"
    } else {
        set reason "is not a number"
    }
    test inverter-$name-garbled "$name '$text' is garbled" \
        [list inverter_refused [list $name $text]] \
        "dowel::inverter: -$name $text $reason, allowed $range($name)|no new cell"
}
test inverter-nrow-garbled {nrow garbled} \
    {inverter_refused {nrow 1..2}} \
    {dowel::inverter: -nrow 1..2 is not a number, allowed nrow from 0.84 to 100.0 um on a 0.01 um grid|no new cell}

test inverter-cell-garbled {cell name with a dash} \
    {inverter_refused {cell inv-1}} \
    {dowel::inverter: -cell inv-1 is not a valid name, allowed cell a name of letters, digits and _ that starts with a letter|no new cell}

test inverter-unknown {unknown option} \
    {inverter_refused {width 1}} \
    {dowel::inverter: unknown option -width, allowed: -cell -wn -wp -l -fingers -nrow -prow -kit|no new cell}

test inverter-no-value {option without a value} \
    {refused {dowel::inverter -cell t_inv -wn}} \
    {dowel::inverter: option -wn has no value, allowed: -cell -wn -wp -l -fingers -nrow -prow -kit|no new cell}

test inverter-kit {kit nokit} \
    {inverter_refused {kit nokit}} \
    {dowel::inverter: -kit nokit is not known, allowed kit one of: sky130|no new cell}
test inverter-kit-pass {kit sky130 passes} {checked kit {kit sky130}} sky130
test inverter-kit-default {kit defaults to sky130} {checked kit {}} sky130

# ------------------------------------------------------------
#  Placement arithmetic
# ------------------------------------------------------------
# Hand values for l 0.35: pitch 0.35 + 2 x 0.145, first contact at the
# well margin 0.18 plus half a contact and its surround, 0.145.
test inverter-plan-1 {columns of two fingers} {
    set plan [dowel::inverter_plan [dowel::inverter_check [inverter_options {}]]]
    dict with plan {}
    list $pitch $contacts $gates $width
} {0.64 {0.325 0.965 1.605} {0.645 1.285} 1.93}

# Gap from li spacing 0.23 plus the 0.02 of li over diffusion and half a
# contact, both sides; rows from rail 0.48, tap 0.29, diffusion gap 0.28.
test inverter-plan-2 {rows of wn 0.84 and wp 1.68} {
    set plan [dowel::inverter_plan [dowel::inverter_check [inverter_options {}]]]
    dict with plan {}
    list $gap $height
} {0.67 4.605}

test inverter-plan-3 {pins} {
    set plan [dowel::inverter_plan [dowel::inverter_check [inverter_options {}]]]
    dict get $plan pins
} {in {0.145 1.695 0.505 1.985} out {0.85 1.645 1.21 2.035} vdd {0.0 4.04 1.93 4.52} vss {0.0 0.0 1.93 0.48}}

test inverter-plan-4 {six fingers of each device} {
    set plan [dowel::inverter_plan [dowel::inverter_check \
        [inverter_options {l 0.15 fingers 6}]]]
    dict with plan {}
    list $pitch $width [llength $gates] [llength [lsearch -all -index 0 $devices nfet_01v8]] \
        [llength [lsearch -all -index 0 $devices pfet_01v8]]
} {0.44 3.29 6 6 6}

test inverter-plan-5 {drains sit on odd contacts under one plate} {
    set plan [dowel::inverter_plan [dowel::inverter_check \
        [inverter_options {l 0.15 fingers 6}]]]
    set out [dict get $plan pins out]
    list [lindex $out 0] [lindex $out 2]
} {0.65 2.64}

test inverter-plan-6 {rows grow with nrow and prow} {
    set small [dowel::inverter_plan [dowel::inverter_check [inverter_options {}]]]
    set large [dowel::inverter_plan [dowel::inverter_check [inverter_options {nrow 1.0 prow 2.0}]]]
    dowel::snap [expr {[dict get $large height] - [dict get $small height]}]
} 0.48

test inverter-plan-7 {every shape is on the grid} {
    set plan [dowel::inverter_plan [dowel::inverter_check \
        [inverter_options {wn 0.43 wp 0.97 l 0.17 fingers 3}]]]
    set off {}
    foreach shape [dict get $plan shapes] {
        foreach value [lrange $shape 1 4] {
            if {![dowel::on_grid $value]} {lappend off $shape}
        }
    }
    set off
} {}

# Well from the n row top 1.505 plus the n-diffusion spacing 0.34
test inverter-plan-8 {n-well over the p row up to the top} {
    set plan [dowel::inverter_plan [dowel::inverter_check [inverter_options {}]]]
    dict get $plan well
} {0.0 1.845 1.93 4.605}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
test inverter-draw-1 {a minimal inverter is drawn with its size and ports} -body {
    set result [dowel::inverter -cell t_inv_min -wn 0.42 -wp 0.42 -l 0.15]
    lassign [cell_size t_inv_min] width height
    list [dowel::cell_exists t_inv_min] \
         [expr {$width == [dict get $result width] && $height == [dict get $result height]}] \
         [cell_ports t_inv_min] [dowel::cell_exists t_inv_min__unit]
} -cleanup {
    cellname delete t_inv_min
} -result {1 1 {1 in 2 out 3 vdd 4 vss} 0}

test inverter-draw-2 {fingers widen the cell} -body {
    set result [dowel::inverter -cell t_inv_wide -wn 0.84 -wp 1.68 -l 0.15 -fingers 6]
    cell_size t_inv_wide
} -cleanup {
    cellname delete t_inv_wide
} -result {3.29 4.605}

test inverter-draw-3 {an existing cell is never overwritten} -setup {
    dowel::inverter -cell t_inv_twice -wn 0.42 -wp 0.42 -l 0.15 -fingers 1
} -body {
    refused {dowel::inverter -cell t_inv_twice -wn 0.84 -wp 0.84 -l 0.15 -fingers 2}
} -cleanup {
    cellname delete t_inv_twice
} -result {dowel::inverter: cell t_inv_twice exists already|no new cell}

test inverter-draw-4 {the edit cell is the same before and after} -body {
    set before [cellname list window]
    dowel::inverter -cell t_inv_edit -wn 0.42 -wp 0.42 -l 0.15
    expr {[cellname list window] eq $before}
} -cleanup {
    cellname delete t_inv_edit
} -result 1

tcltest::cleanupTests
