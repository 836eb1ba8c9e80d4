# ============================================================
#  mim_array.test   MiM array checks, drawing, DRC and extraction
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel

set array_base {cell t_arr map {{a b} {b a}} nets {a ta bot b tb bot} unit_w 5 unit_l 5
    dummy vss bottom west}

set array_sizes {one value or {capacitor value ...} for every capacitor}
set array_range(unit_w)  "unit_w from 2.00 to 30.0 um on a 0.01 um grid, $array_sizes"
set array_range(unit_l)  "unit_l from 2.00 to 30.0 um on a 0.01 um grid, $array_sizes"
set array_range(nets)    {nets {capacitor top bottom ...}, names of letters, digits and _, top and bottom nets apart and none of them the dummy net}
set array_range(dummy)   {dummy a net name of letters, digits and _ that starts with a letter}
set array_range(bottom)  {bottom one of: west, east, south, north}
set array_range(ports)   {ports every net once: ta, tb, bot, vss}
set array_range(cell)    {cell a name of letters, digits and _ that starts with a letter}
set array_range(map)     {map {{name ...} ...}, row 0 at the south, up to 64 rows and columns of equal length, every name a capacitor of -nets or the dummy net, point-symmetric but for the two capacitors of -pair, which face each other, one bottom net or only dummies in every}
set array_allowed        {-cell -map -nets -unit_w -unit_l -dummy -bottom -plates -pair -ports -kit}

proc array_options {changes {drop {}}} {
    set options [dict merge $::array_base $changes]
    foreach name $drop {
        dict unset options $name
    }
    set result {}
    dict for {name value} $options {
        lappend result -$name $value
    }
    return $result
}

proc array_checked {name changes} {
    dict get [dowel::mim_array_check [array_options $changes]] $name
}

proc array_refused {changes {drop {}}} {
    refused [list dowel::mim_array {*}[array_options $changes $drop]]
}

proc array_message {text} {
    return "dowel::mim_array: $text|no new cell"
}

proc array_leftovers {cell} {
    lsearch -all -inline [cells_now] ${cell}__*
}

# Point-symmetric maps of many rows or many columns
proc array_tall {rows} {
    set map {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend map [expr {$r % 2 ? {b a} : {a b}}]
    }
    return $map
}

proc array_wide {columns} {
    set row {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend row [expr {$c % 2 ? "b" : "a"}]
    }
    return [list $row [lreverse $row]]
}

# ------------------------------------------------------------
#  Unit sizes
# ------------------------------------------------------------
foreach name {unit_w unit_l} {
    foreach {id value result} {
        low         1.99    {out of range}
        high        30.01   {out of range}
        grid        5.005   {off the grid}
        garbled     5um     {not a number}
    } {
        test array-$name-$id "$name $value fails and leaves no cell" \
            [list array_refused [list $name $value]] \
            [array_message "-$name $value is $result, allowed $array_range($name)"]
    }
    foreach {id value result} {
        low-pass    2.0     {a 2.0 b 2.0}
        high-pass   30.0    {a 30.0 b 30.0}
        grid-pass   5.01    {a 5.01 b 5.01}
    } {
        test array-$name-$id "$name $value passes for every capacitor" \
            [list array_checked $name [list $name $value]] $result
    }

    foreach {id value result} {
        each-low      {a 5 b 1.99}     {-NAME b 1.99 is out of range}
        each-high     {a 30.01 b 5}    {-NAME a 30.01 is out of range}
        each-grid     {a 5 b 2.005}    {-NAME b 2.005 is off the grid}
        each-garbled  {a 5 b 5um}      {-NAME b 5um is not a number}
        each-unknown  {a 5 b 5 c 5}    {-NAME names c, not a capacitor of -nets}
        each-missing  {a 5}            {-NAME has no value for b}
        each-twice    {a 5 b 5 a 6}    {-NAME names a capacitor twice}
        each-odd      {a 5 b}          {-NAME a 5 b is not a number}
    } {
        set text [string map [list NAME $name] $result]
        test array-$name-$id "$name {$value} fails and leaves no cell" \
            [list array_refused [list $name $value]] \
            [array_message "$text, allowed $array_range($name)"]
    }
    foreach {id value result} {
        each-low-pass   {a 5 b 2.0}      {a 5.0 b 2.0}
        each-high-pass  {b 5 a 30.0}     {b 5.0 a 30.0}
        each-grid-pass  {a 5 b 2.01}     {a 5.0 b 2.01}
    } {
        test array-$name-$id "$name {$value} passes" \
            [list array_checked $name [list $name $value]] $result
    }
    test array-$name-missing "missing -$name" \
        [list array_refused {} $name] \
        [array_message "missing -$name, allowed $array_range($name)"]
}

# ------------------------------------------------------------
#  Metal5 tracks
# ------------------------------------------------------------
# Two metal5 tracks cross every unit of a row holding two top nets, so
# the unit must be long enough for both, and two such rows side by side
# need room for a track pitch between them. The quarter turn of south
# and north draws the asked w across the row.
set array_short "units of a are too short for 2 metal5 tracks, allowed a drawn length of at least 4.77 um"
set array_pair  "units of a are too short for 2 metal5 tracks, allowed a drawn length of at least 4.86 um"
set array_close "metal5 tracks 3.190 um apart, allowed a drawn length of at least 4.86 um"
set array_lone_maps {
    west    {{a a a} {b a b} {a a a}}
    south   {{a b a} {a a a} {a b a}}
}

proc array_tracks_options {side map changes} {
    array_options [dict merge [list cell t_arr_tracks bottom $side map $map] $changes]
}

foreach {id side map changes reason} [list \
    l-short   west   [dict get $array_lone_maps west]   {unit_l 4.76}  $array_short \
    w-short   south  [dict get $array_lone_maps south]  {unit_w 4.76}  $array_short \
    l-close   west   {{a b} {b a}}                      {unit_l 4.85}  $array_close \
    w-close   south  {{a b} {b a}}                      {unit_w 4.85}  $array_close \
    l-hint    west   {{a b} {b a}}                      {unit_l 4.76}  $array_pair \
] {
    test array-tracks-$id "[join $changes] with bottom $side and map {$map} fails and leaves no cell" \
        [list refused [list dowel::mim_array {*}[array_tracks_options $side $map $changes]]] \
        [array_message $reason]
}

# l-hint-pass draws the length that the l-hint refusal names as allowed
foreach {id side map changes} [list \
    l-short-pass  west   [dict get $array_lone_maps west]   {unit_l 4.77} \
    w-short-pass  south  [dict get $array_lone_maps south]  {unit_w 4.77} \
    l-close-pass  west   {{a b} {b a}}                      {unit_l 4.86} \
    w-close-pass  south  {{a b} {b a}}                      {unit_w 4.86} \
    l-hint-pass   west   {{a b} {b a}}                      {unit_l 4.86} \
    w-across      west   {{a b} {b a}}                      {unit_w 2.0} \
    l-across      south  {{a b} {b a}}                      {unit_l 2.0} \
] {
    test array-tracks-$id "[join $changes] with bottom $side and map {$map} is drawn" -body {
        dowel::mim_array {*}[array_tracks_options $side $map $changes]
        list [dowel::cell_exists t_arr_tracks] [array_leftovers t_arr_tracks]
    } -cleanup {
        if {[dowel::cell_exists t_arr_tracks]} {
            cellname delete t_arr_tracks
        }
    } -result {1 {}}
}

# ------------------------------------------------------------
#  Map
# ------------------------------------------------------------
set array_map_row "$array_range(map) row"
set array_map_column "$array_range(map) column"

foreach {id map reason} [list \
    empty         {}                      {-map is not a list of rows} \
    rows-high     [array_tall 65]         {-map is not a list of rows} \
    columns-high  [array_wide 65]         {-map rows are not lists of equal length} \
    unequal       {{a b} {b a a}}         {-map rows are not lists of equal length} \
    empty-row     {{a b} {}}              {-map rows are not lists of equal length} \
    stranger      {{a c} {c a}}           {-map holds c, not a capacitor of -nets} \
    no-unit       {{a a} {a a}}           {-map holds no unit of b} \
    asymmetric    {{a b} {a b}}           {-map puts a at row 0 column 0 and b opposite} \
    asymmetric-2  {{b a} {b a}}           {-map puts b at row 0 column 0 and a opposite} \
    mixed-row     {{a vss b} {b vss a}}   {-map row 0 holds units of bot and vss} \
] {
    test array-map-$id "map $id fails and leaves no cell" \
        [list array_refused [list map $map]] \
        [array_message "$reason, allowed $array_map_row"]
}
test array-map-not-list {map that is not a list} \
    [list array_refused [list map "{a b} \{b a"]] \
    [array_message "-map is not a list of rows, allowed $array_map_row"]
test array-map-rows-pass {64 rows pass} \
    {llength [array_checked map [list map [array_tall 64]]]} 64
test array-map-columns-pass {64 columns pass} \
    {llength [lindex [array_checked map [list map [array_wide 64]]] 0]} 64
test array-map-dummy-rows {rows of dummies only pass} \
    {array_checked map {map {{vss vss} {a b} {b a} {vss vss}}}} \
    {{vss vss} {a b} {b a} {vss vss}}
test array-map-missing {missing -map} \
    {array_refused {} map} \
    [array_message "missing -map, allowed $array_map_row"]

# A row that holds two bottom nets is refused for west and east, where
# the plates of a row join, and passes for south and north. A column
# that holds two is refused the other way round.
set array_two {nets {a ta ba b tb bb}}
foreach {id side map result} {
    row-west       west    {{a b b a} {a b b a}}       {row 0 holds units of ba and bb}
    row-east       east    {{a b b a} {a b b a}}       {row 0 holds units of ba and bb}
    row-south      south   {{a b b a} {a b b a}}       {{a b b a} {a b b a}}
    row-north      north   {{a b b a} {a b b a}}       {{a b b a} {a b b a}}
    column-west    west    {{a a} {b b} {b b} {a a}}   {{a a} {b b} {b b} {a a}}
    column-east    east    {{a a} {b b} {b b} {a a}}   {{a a} {b b} {b b} {a a}}
    column-south   south   {{a a} {b b} {b b} {a a}}   {column 0 holds units of ba and bb}
    column-north   north   {{a a} {b b} {b b} {a a}}   {column 0 holds units of ba and bb}
} {
    set changes [dict merge $array_two [list bottom $side map $map]]
    set line [lindex [split $id -] 0]
    if {[string match *holds* $result]} {
        test array-lines-$id "a $line of two bottom nets with bottom $side fails" \
            [list array_refused $changes] \
            [array_message "-map $result, allowed $array_range(map) [expr {$side in {west east} ? "row" : "column"}]"]
    } else {
        test array-lines-$id "a $line of two bottom nets with bottom $side passes" \
            [list array_checked map $changes] $result
    }
}

# ------------------------------------------------------------
#  Nets, dummies, bottom and ports
# ------------------------------------------------------------
foreach {id nets reason} {
    short       {a ta}                          {-nets {a ta} is not a list of capacitors with top and bottom nets}
    empty       {}                              {-nets {} is not a list of capacitors with top and bottom nets}
    garbled     {a t-a bot b tb bot}            {-nets holds t-a, not a valid name}
    twice       {a ta bot a tb bot}             {-nets holds capacitor a twice}
    dummy-bottom {a ta bot b tb vss}            {-nets uses the dummy net vss}
    dummy-top   {a vss bot b tb bot}            {-nets uses the dummy net vss}
    dummy-name  {a ta bot vss tb bot}           {-nets uses the dummy net vss}
    top-bottom  {a ta bot b bot tb}             {-nets uses bot as a top and a bottom net}
    bottom-top  {b bot tb a ta bot}             {-nets uses bot as a top and a bottom net}
    own         {a ta ta b tb bot}              {-nets uses ta as a top and a bottom net}
} {
    test array-nets-$id "nets $id fails and leaves no cell" \
        [list array_refused [list nets $nets]] \
        [array_message "$reason, allowed $array_range(nets)"]
}
test array-nets-not-list {nets that are not a list} \
    [list array_refused [list nets "a ta \{bot"]] \
    [array_message "-nets {a ta \{bot} is not a list of capacitors with top and bottom nets, allowed $array_range(nets)"]
test array-nets-missing {missing -nets} \
    {array_refused {} nets} \
    [array_message "missing -nets, allowed $array_range(nets)"]
test array-nets-pass {nets pass as capacitor to top and bottom} \
    {array_checked nets {}} {a {ta bot} b {tb bot}}

test array-dummy-missing {missing -dummy} \
    {array_refused {} dummy} \
    [array_message "missing -dummy, allowed $array_range(dummy)"]
test array-dummy-garbled {dummy net with a dash} \
    {array_refused {dummy v-ss}} \
    [array_message "-dummy v-ss is not a valid name, allowed $array_range(dummy)"]

# The old name, which counts units in the resistor primitives, names the new one
set array_renamed {-dummies is now -dummy, the net of the dummy units as in dowel::centroid_map, allowed -dummy with a net name}
test array-dummies-refused {-dummies in place of -dummy} \
    {array_refused {dummies vss} dummy} [array_message $array_renamed]
test array-dummies-beside {-dummies beside -dummy} \
    {array_refused {dummies vss}} [array_message $array_renamed]
test array-dummies-count {-dummies with a count, as the resistor primitives take it} \
    {array_refused {dummies 2} dummy} [array_message $array_renamed]

test array-bottom-unknown {bottom up is not a side} \
    {array_refused {bottom up}} \
    [array_message "-bottom up is not known, allowed $array_range(bottom)"]
test array-bottom-case {bottom West is not a side} \
    {array_refused {bottom West}} \
    [array_message "-bottom West is not known, allowed $array_range(bottom)"]
test array-bottom-missing {missing -bottom} \
    {array_refused {} bottom} \
    [array_message "missing -bottom, allowed $array_range(bottom)"]

foreach {id ports} {
    missing-net  {ta tb bot}
    extra-net    {ta tb bot vss x}
    twice        {ta tb bot vss vss}
    empty        {}
} {
    test array-ports-$id "ports {$ports} fail" \
        [list array_refused [list ports $ports]] \
        [array_message "-ports {$ports} does not name every net once, allowed $array_range(ports)"]
}
test array-ports-not-list {ports that are not a list} \
    [list array_refused [list ports "ta tb \{bot vss"]] \
    [array_message "-ports {ta tb \{bot vss} does not name every net once, allowed $array_range(ports)"]
test array-ports-default {ports default to tops, bottoms and the dummy net} \
    {array_checked ports {}} {ta tb bot vss}
test array-ports-order {ports keep the order given} \
    {array_checked ports {ports {vss bot tb ta}}} {vss bot tb ta}

# ------------------------------------------------------------
#  Cell, kit and options
# ------------------------------------------------------------
test array-cell-missing {missing -cell} \
    {array_refused {} cell} \
    [array_message "missing -cell, allowed $array_range(cell)"]
test array-cell-garbled {cell name with a dash} \
    {array_refused {cell arr-1}} \
    [array_message "-cell arr-1 is not a valid name, allowed $array_range(cell)"]
test array-unknown {unknown option} \
    {array_refused {rows 2}} \
    [array_message "unknown option -rows, allowed: $array_allowed"]
test array-no-value {option without a value} \
    {refused [list dowel::mim_array {*}[array_options {}] -kit]} \
    [array_message "option -kit has no value, allowed: $array_allowed"]
test array-kit {kit nokit} \
    {array_refused {kit nokit}} \
    [array_message "-kit nokit is not known, allowed kit one of: sky130"]
test array-kit-pass {kit sky130 passes} {array_checked kit {kit sky130}} sky130
test array-kit-default {kit defaults to sky130} {array_checked kit {}} sky130

# ------------------------------------------------------------
#  Drawing on each side
# ------------------------------------------------------------
# Bottom nets ba and bb apart, so each line towards the bottom side
# holds one of them: rows for west and east, columns for south and
# north.
set array_side_maps {
    west    {{a a} {b b} {b b} {a a}}
    east    {{a a} {b b} {b b} {a a}}
    south   {{a b b a} {a b b a}}
    north   {{a b b a} {a b b a}}
}

proc array_side_draw {side} {
    dowel::mim_array -cell t_arr_$side -map [dict get $::array_side_maps $side] \
        -nets {a ta ba b tb bb} -unit_w 5 -unit_l 5 -dummy vss -bottom $side
}

# Box in um of the label of a net
proc array_label_box {cell net} {
    set previous [cellname list window]
    load $cell
    findlabel $net
    set rect [lmap value [box values] {dowel::snap [magic::i2u $value]}]
    box values 0 0 0 0
    load $previous
    return $rect
}

# Faults of the pins against the cell box: every bottom pin lies
# between the named edge and the dummy strip, one of them on that edge,
# and every top pin between the strip and the opposite edge.
proc array_pin_faults {cell side result} {
    lassign [list 0.0 0.0 [dict get $result width] [dict get $result height]] cx0 cy0 cx1 cy1
    lassign [dict get $result outer] ox0 oy0 ox1 oy1
    set faults {}
    set touching 0
    foreach net {ba bb ta tb} {
        set rect [array_label_box $cell $net]
        if {$rect ne [lindex [dict get $result pins $net] 1]} {
            lappend faults "$net label $rect, result [dict get $result pins $net]"
        }
        lassign $rect x0 y0 x1 y1
        set facing [expr {[string index $net 0] eq "b" ? $side
            : [dict get {west east east west south north north south} $side]}]
        switch -- $facing {
            west  {set inside [expr {$x0 >= $cx0 && $x1 <= $ox0}]; set edge [expr {$x0 == $cx0}]}
            east  {set inside [expr {$x0 >= $ox1 && $x1 <= $cx1}]; set edge [expr {$x1 == $cx1}]}
            south {set inside [expr {$y0 >= $cy0 && $y1 <= $oy0}]; set edge [expr {$y0 == $cy0}]}
            north {set inside [expr {$y0 >= $oy1 && $y1 <= $cy1}]; set edge [expr {$y1 == $cy1}]}
        }
        if {!$inside} {
            lappend faults "$net $rect not $facing of the strip $ox0 $oy0 $ox1 $oy1"
        }
        if {$facing eq $side && $edge} {
            incr touching
        }
    }
    if {$touching == 0} {
        lappend faults "no bottom pin on the $side edge"
    }
    return $faults
}

# Faults of the unit centres: each has a twin of its name through the
# centre of the units, and sits on the pitch grid at the cell of its
# name in the map, row 0 at the south and column 0 at the west.
proc array_unit_faults {map result} {
    set units [dict get $result units]
    lassign [dict get $result pitch] pitch_x pitch_y
    set xs [lmap unit $units {lindex $unit 1}]
    set ys [lmap unit $units {lindex $unit 2}]
    set x_min [tcl::mathfunc::min {*}$xs]
    set y_min [tcl::mathfunc::min {*}$ys]
    set x_sum [expr {$x_min + [tcl::mathfunc::max {*}$xs]}]
    set y_sum [expr {$y_min + [tcl::mathfunc::max {*}$ys]}]
    set faults {}
    set cells {}
    foreach unit $units {
        lassign $unit name x y
        set twin 0
        foreach other $units {
            lassign $other other_name other_x other_y
            if {$other_name eq $name && abs($other_x - ($x_sum - $x)) < 1e-6
                    && abs($other_y - ($y_sum - $y)) < 1e-6} {
                set twin 1
            }
        }
        if {!$twin} {
            lappend faults "$name at $x $y has no twin"
        }
        set column [expr {round(($x - $x_min) / $pitch_x)}]
        set row [expr {round(($y - $y_min) / $pitch_y)}]
        if {abs($x - $x_min - $column * $pitch_x) > 1e-6 || abs($y - $y_min - $row * $pitch_y) > 1e-6} {
            lappend faults "$name at $x $y is off the pitch"
        } elseif {[lindex $map $row $column] ne $name} {
            lappend faults "$name at row $row column $column, map [lindex $map $row $column]"
        }
        lappend cells $row,$column
    }
    if {[llength [lsort -unique $cells]] != [llength [concat {*}$map]] || [llength $cells] != [llength [concat {*}$map]]} {
        lappend faults "[llength $cells] units for [llength [concat {*}$map]] cells"
    }
    return $faults
}

foreach side {west east south north} {
    test array-draw-$side-size "bottom $side: size as returned and no helper left" -body {
        set result [array_side_draw $side]
        list [expr {[cell_size t_arr_$side] eq [list [dict get $result width] [dict get $result height]]}] \
            [array_leftovers t_arr_$side]
    } -cleanup {
        cellname delete t_arr_$side
    } -result {1 {}}

    test array-draw-$side-ports "bottom $side: ports in order" -body {
        array_side_draw $side
        cell_ports t_arr_$side
    } -cleanup {
        cellname delete t_arr_$side
    } -result {1 ta 2 tb 3 ba 4 bb 5 vss}

    test array-draw-$side-pins "bottom $side: bottom pins on the $side side" -body {
        array_pin_faults t_arr_$side $side [array_side_draw $side]
    } -cleanup {
        cellname delete t_arr_$side
    } -result {}

    test array-draw-$side-units "bottom $side: units in place and point-symmetric" -body {
        array_unit_faults [dict get $::array_side_maps $side] [array_side_draw $side]
    } -cleanup {
        cellname delete t_arr_$side
    } -result {}

    # Neither mirror image of this map equals it, so a wrong turn shows
    test array-draw-$side-turn "bottom $side: map orientation" -body {
        set map {{a a b b} {b b a a}}
        array_unit_faults $map [dowel::mim_array -cell t_arr_turn -map $map \
            -nets {a ta bot b tb bot} -unit_w 5 -unit_l 5 -dummy vss -bottom $side]
    } -cleanup {
        cellname delete t_arr_turn
    } -result {}
}

test array-draw-turned {south and north swap the width and height of west} -body {
    array_side_draw west
    dowel::mim_array -cell t_arr_turned -map {{a b b a} {a b b a}} -nets {a ta ba b tb bb} \
        -unit_w 5 -unit_l 5 -dummy vss -bottom north
    expr {[cell_size t_arr_turned] eq [lreverse [cell_size t_arr_west]]}
} -cleanup {
    cellname delete t_arr_west
    cellname delete t_arr_turned
} -result 1

test array-draw-paint {layers of the array} -body {
    array_side_draw east
    lsort [cell_paint t_arr_east]
} -cleanup {
    cellname delete t_arr_east
} -result {metal3 metal4 metal5 mimcap mimcapcontact via3 via4}

# ------------------------------------------------------------
#  Refusals while drawing
# ------------------------------------------------------------
test array-refuse-existing {an existing cell is never overwritten} -setup {
    array_side_draw west
    set before [cell_size t_arr_west]
} -body {
    list [refused {dowel::mim_array -cell t_arr_west -map {{a b} {b a}} -nets {a ta bot b tb bot} \
            -unit_w 8 -unit_l 8 -dummy vss -bottom south}] \
        [expr {[cell_size t_arr_west] eq $before}]
} -cleanup {
    cellname delete t_arr_west
} -result [list [array_message "cell t_arr_west exists already"] 1]

test array-refuse-helper {an existing helper cell is never overwritten} -setup {
    dowel::in_new_cell t_arr_busy__frame {
        dowel::paint_shapes {{m3 0 0 1 1}}
    }
} -body {
    list [array_refused {cell t_arr_busy}] [cell_paint t_arr_busy__frame]
} -cleanup {
    cellname delete t_arr_busy__frame
} -result [list [array_message "cell t_arr_busy__frame exists already"] metal3]

test array-refuse-edit {the edit cell is the same after a refusal inside the plan} -body {
    set before [cellname list window]
    list [array_refused {cell t_arr_short unit_l 3}] [expr {[cellname list window] eq $before}]
} -result [list [array_message $array_pair] 1]

# ------------------------------------------------------------
#  DRC and extraction
# ------------------------------------------------------------
# The DRC runs in a second Magic on GDS files, because DRC in this
# process reports false mimcc width errors on an array (see
# array-drc-same-process).
set array_dir [file join $root build test mim_array]
file delete -force $array_dir
file mkdir $array_dir

proc array_write_gds {cell} {
    set previous [cellname list window]
    load $cell
    gds write [file join $::array_dir $cell.gds]
    load $previous
}

proc array_drc {cells} {
    set script [file join $::array_dir drc.tcl]
    set channel [open $script w]
    puts $channel [list set cells $cells]
    puts $channel {
        foreach cell $cells {
            gds read [file join [file dirname [info script]] $cell.gds]
            load $cell
            select top cell
            drc style drc(full)
            drc check
            drc catchup
            puts "drc $cell [drc listall count total]"
        }
        exit
    }
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script 2>@1} output]} {
        return "Magic failed: [lrange [split $output \n] end-5 end]"
    }
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^drc (\S+) (\d+)$} $line - cell count]} {
            lappend counts $cell $count
        }
    }
    return $counts
}

test array-drc {Magic DRC of arrays on each side, with dummy rows and at the track pitch limit} -setup {
    set drawn {}
    foreach side {west east south north} {
        array_side_draw $side
        lappend drawn t_arr_$side
    }
    dowel::mim_array -cell t_arr_mixed -map {{d d d} {a b a} {b a b} {a b a} {d d d}} \
        -nets {a ta bot b tb bot} -unit_w {a 5 b 7} -unit_l {a 6 b 5} -dummy d -bottom east
    dowel::mim_array -cell t_arr_close -map {{a b} {b a}} -nets {a ta bot b tb bot} \
        -unit_w 4.86 -unit_l 2 -dummy vss -bottom north
    lappend drawn t_arr_mixed t_arr_close
    foreach cell $drawn {
        array_write_gds $cell
    }
} -body {
    array_drc $drawn
} -cleanup {
    foreach cell $drawn {
        cellname delete $cell
    }
} -result {t_arr_west 0 t_arr_east 0 t_arr_south 0 t_arr_north 0 t_arr_mixed 0 t_arr_close 0}

# A net that leaves from one row only has a riser of a single pad,
# which must still meet the metal3 minimum area.
test array-drc-lone {Magic DRC of arrays with a top or a bottom net in the middle row only} -setup {
    dowel::mim_array -cell t_arr_lone_top -map {{a a} {b b} {a a}} -nets {a ta bot b tb bot} \
        -unit_w 5 -unit_l 5 -dummy vss -bottom west
    dowel::mim_array -cell t_arr_lone_bottom -map {{a a} {b b} {a a}} -nets {a ta ba b ta bb} \
        -unit_w 5 -unit_l 5 -dummy vss -bottom west
    set drawn {t_arr_lone_top t_arr_lone_bottom}
    foreach cell $drawn {
        array_write_gds $cell
    }
} -body {
    array_drc $drawn
} -cleanup {
    foreach cell $drawn {
        cellname delete $cell
    }
} -result {t_arr_lone_top 0 t_arr_lone_bottom 0}

# DRC in the drawing process itself, which once crashed Magic (exit 139)
# after an array's helper cells were deleted. The same process still
# reports mimcc width errors (via3.1) where via4 lands on a unit's
# contact, which the cell's GDS read back into a second Magic does not
# show, so every error there must be of that kind and the read-back
# count zero.
test array-drc-same-process {DRC in the drawing process runs to its end} -body {
    set script [file join $array_dir same_process.tcl]
    set gds [file join $array_dir t_arr_same.gds]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $root generators]]
    puts $channel [list set gds $gds]
    puts $channel {
        package require dowel
        dowel::mim_cap -cell t_cap_same -w 6 -l 5
        dowel::mim_array -cell t_arr_same -map {{a b} {b a}} -nets {a ta bot b tb bot} \
            -unit_w 6 -unit_l 5 -dummy vss -bottom west
        foreach cell {t_cap_same t_arr_same} {
            load $cell
            select top cell
            drc style drc(full)
            drc check
            drc catchup
            set kinds [lsort -unique [dict keys [drc listall why]]]
            puts "same $cell [drc listall count total] [list $kinds]"
        }
        gds write $gds
        exit 0
    }
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]
    set lines [lmap line [split $output \n] {expr {[string match "same *" $line] ? $line : [continue]}}]
    set kinds {}
    foreach line $lines {
        lassign $line - cell count found
        lappend kinds $cell [expr {$count == 0 ? "clean" : $found}]
    }
    list $status $kinds [array_drc t_arr_same]
} -result {0 {t_cap_same clean t_arr_same {{MiM cap contact width < 64 (via3.1 + 2 * via3.4)}}} {t_arr_same 0}}

# Devices by top, bottom, w and l, with their count. The dummy strip
# extracts as devices from vss to vss, which are left out.
proc array_devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index $line 0] ne "X" || [lindex $fields 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        lassign $fields - top bottom - first second
        set sizes {}
        foreach field [list $first $second] {
            lassign [split $field =] key value
            dict set sizes $key $value
        }
        if {$top ne "vss" || $bottom ne "vss"} {
            dict incr devices [list $top $bottom [dict get $sizes w] [dict get $sizes l]]
        }
    }
    return $devices
}

# Per-capacitor sizes on a turned array, so that a w and l swapped in
# the turn would show
test array-extract {extracted units have the asked w and l between the port nets} -setup {
    dowel::mim_array -cell t_arr_ext -map {{a b b a} {a b b a}} -nets {a ta ba b tb bb} \
        -unit_w {a 5 b 6} -unit_l {a 7 b 5.5} -dummy vss -bottom south -ports {vss bb ba tb ta}
} -body {
    set ports [cell_ports t_arr_ext]
    set previous [cellname list window]
    load t_arr_ext
    cellname filepath t_arr_ext $array_dir
    extract all
    ext2spice -o [file join $array_dir t_arr_ext.spice] t_arr_ext
    load $previous
    set devices [array_devices [file join $array_dir t_arr_ext.spice]]
    list $ports [lsort [lmap {key count} $devices {list {*}$key $count}]]
} -cleanup {
    cellname delete t_arr_ext
} -result {{1 vss 2 bb 3 ba 4 tb 5 ta} {{ta ba 5 7 4} {tb bb 6 5.5 4}}}

# ------------------------------------------------------------
#  Unit plates and a pair of single units
# ------------------------------------------------------------
set array_range(pair) {pair {capacitor capacitor}, two capacitors of -nets apart}
set array_map_unit "[string map {{one bottom net or only dummies in every} {dummies only at the ends of a}} $array_range(map)] row or filling it"

test array-plates-default {plates default to row} {array_checked plates {}} row
test array-plates-unit {unit plates pass} {array_checked plates {plates unit}} unit
test array-plates-unknown {an unknown plate kind fails} \
    {array_refused {plates cell}} \
    [array_message "-plates cell is not known, allowed plates one of: row, unit"]

test array-pair-map {two capacitors of -pair may face each other} \
    {array_checked map {map {{a b} {a b}} pair {a b}}} {{a b} {a b}}
test array-pair-map-without {the same map without -pair fails} \
    {array_refused {map {{a b} {a b}}}} \
    [array_message "-map puts a at row 0 column 0 and b opposite, allowed $array_map_row"]
test array-pair-one {a pair of one capacitor fails} \
    {array_refused {pair a}} \
    [array_message "-pair {a} is not two capacitors, allowed $array_range(pair)"]
test array-pair-stranger {a pair naming no capacitor of -nets fails} \
    {array_refused {pair {a c}}} \
    [array_message "-pair names c, not a capacitor of -nets, allowed $array_range(pair)"]
test array-pair-twice {a pair of one capacitor twice fails} \
    {array_refused {pair {a a}}} \
    [array_message "-pair names a twice, allowed $array_range(pair)"]

test array-unit-mixed-row {unit plates take two bottom nets in a row} \
    {array_checked map {plates unit nets {a ta ba b ta bb} map {{vss a b vss} {vss b a vss}}}} \
    {{vss a b vss} {vss b a vss}}
test array-unit-inner-dummy {unit plates refuse a dummy between units} \
    {array_refused {plates unit map {{a vss b} {b vss a}}}} \
    [array_message "-map row 0 holds a dummy between capacitor units, allowed $array_map_unit"]

# Two top nets in a row leave no place for a second via4 beside the
# contacts, so unit plates take one.
test array-unit-two-tops {unit plates refuse two top nets in a row} \
    {array_refused {plates unit}} \
    [array_message "-map puts units of ta and tb in one line, allowed one top net a line with -plates unit"]

# Plates of 2 um units are 2.4 um across the row, and each track pad
# needs 0.38 um at a 0.4 um pitch, so six bottom nets fit and seven do not.
proc array_unit_line {count} {
    set names [lrange {a b c d e f g} 0 [expr {$count - 1}]]
    set nets {}
    foreach name $names {
        lappend nets $name top n$name
    }
    return [list $nets [list [list {*}$names {*}[lreverse $names]]]]
}

test array-unit-tracks-past {seven bottom nets in a row of 2 um units fail} -body {
    lassign [array_unit_line 7] nets map
    refused [list dowel::mim_array -cell t_arr_tracks7 -map $map -nets $nets -unit_w 2 -unit_l 2 \
        -dummy vss -bottom west -plates unit]
} -result {dowel::mim_array: units are too short for 7 metal2 tracks a line, allowed plates of at least 2.78 um across the line|no new cell}

test array-unit-tracks-limit {six bottom nets in a row of 2 um units pass} -body {
    lassign [array_unit_line 6] nets map
    set result [dowel::mim_array -cell t_arr_tracks6 -map $map -nets $nets -unit_w 2 -unit_l 2 \
        -dummy vss -bottom west -plates unit]
    llength [dict get $result units]
} -cleanup {
    cellname delete t_arr_tracks6
} -result 12

# A 6 by 6 array of unit plates with a dummy ring and a pair at the
# centre, drawn on each side, checked by DRC in a second Magic and by
# the centroid check, which extracts every unit's nets.
proc array_unit_plan {} {
    set core [dowel::centroid_map -counts {p 8 q 4 r 2} -pair {s t} -rows 4 -columns 4 -dummy vss]
    set map [list [lrepeat 6 vss]]
    foreach row $core {
        lappend map [list vss {*}$row vss]
    }
    lappend map [lrepeat 6 vss]
    return $map
}

test array-unit-drc {unit-plate arrays on each side are clean and keep their centroids} -setup {
    set map [array_unit_plan]
    set nets {p top p q top q r top r s top s t top t}
    set drawn {}
    foreach side {west east south north} {
        dowel::mim_array -cell t_arr_unit_$side -map $map -nets $nets -pair {s t} -plates unit \
            -unit_w 2 -unit_l 2 -dummy vss -bottom $side
        lappend drawn t_arr_unit_$side
        array_write_gds t_arr_unit_$side
    }
    set map_path [file join $array_dir t_arr_unit.map]
    set channel [open $map_path w]
    puts $channel "dummy vss"
    foreach name {p q r s t} {
        puts $channel "capacitor $name top $name"
    }
    puts $channel "pair s t"
    close $channel
} -body {
    set result [array_drc $drawn]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    foreach cell $drawn {
        set cell_map [file join $array_dir $cell.map]
        set channel [open $cell_map w]
        puts $channel "cell $cell"
        puts -nonewline $channel [read [set in [open $map_path]]]
        close $in
        close $channel
        catch {exec magic -dnull -noconsole -rcfile $rc [file join $root checks centroid.tcl] \
            [file join $array_dir $cell.gds] $cell_map [file join $array_dir centroid_$cell] 2>@1} output
        set counts {}
        foreach line [split $output \n] {
            if {[regexp {^centroid: (\S+) +(\d+) units? } $line - name count]} {
                lappend counts $name $count
            }
        }
        lappend result [lindex [regexp -all -inline {centroid: (?:PASS|FAIL) [^\n]*} $output] end] $counts
    }
    set result
} -cleanup {
    foreach cell $drawn {
        cellname delete $cell
    }
} -result {t_arr_unit_west 0 t_arr_unit_east 0 t_arr_unit_south 0 t_arr_unit_north 0 {centroid: PASS t_arr_unit_west} {p 8 q 4 r 2 s+t 2} {centroid: PASS t_arr_unit_east} {p 8 q 4 r 2 s+t 2} {centroid: PASS t_arr_unit_south} {p 8 q 4 r 2 s+t 2} {centroid: PASS t_arr_unit_north} {p 8 q 4 r 2 s+t 2}}

# ------------------------------------------------------------
#  Room for the top contact's via3 cuts
# ------------------------------------------------------------
# A via4 centred on the 1.6 um contact of a 2 by 2 um unit leaves 0.21 um
# on each side, and Magic's gds write cut no via3 there. A contact piece
# of 0.72 um beside the via4 holds a cut wherever the 0.4 um grid falls,
# which with one track takes a unit 1.18 + 2 (0.72 + 0.2) = 3.02 um long
# along the line.
set array_cut_refusal {dowel::mim_array: units of a leave no room for via3 cuts beside their via4, allowed units at least 3.02 um along the line, or -plates unit|no new cell}

test array-cut-small {a 2 by 2 um unit with row plates is refused} -body {
    refused {dowel::mim_array -cell t_arr_cut -map {{a a} {a a}} -nets {a ta bot} \
        -unit_w 2 -unit_l 2 -dummy vss -bottom west}
} -result $array_cut_refusal

test array-cut-past {a unit 3.01 um along the line is refused} -body {
    refused {dowel::mim_array -cell t_arr_cut -map {{a a} {a a}} -nets {a ta bot} \
        -unit_w 3.01 -unit_l 2 -dummy vss -bottom west}
} -result $array_cut_refusal

test array-cut-turned {along the line is -unit_l with the bottom plates to the south} -body {
    refused {dowel::mim_array -cell t_arr_cut -map {{a a} {a a}} -nets {a ta bot} \
        -unit_w 2 -unit_l 3.01 -dummy vss -bottom south}
} -result $array_cut_refusal

test array-cut-limit {a unit 3.02 um along the line is drawn and written with every cut} -body {
    dowel::mim_array -cell t_arr_cut -map {{a a} {a a}} -nets {a ta bot} \
        -unit_w 3.02 -unit_l 2 -dummy vss -bottom west
    feedback clear
    array_write_gds t_arr_cut
    feedback count
} -cleanup {
    feedback clear
    cellname delete t_arr_cut
} -result 0

test array-cut-past-track {two tracks over a narrow unit leave a piece past the via4} -body {
    dowel::mim_array -cell t_arr_cut -map {{a b} {b a}} -nets {a ta bot b tb bot} \
        -unit_w 2 -unit_l 5 -dummy vss -bottom west
    feedback clear
    array_write_gds t_arr_cut
    feedback count
} -cleanup {
    feedback clear
    cellname delete t_arr_cut
} -result 0

tcltest::cleanupTests
