# ============================================================
#  resistor.test   resistor string and array checks and drawing
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel

# The string values need the length fit that make build/units.tcl writes
source [file join $root build units.tcl]

set res_base(string) {cell t_rs width 1.41 unit_length 3.35 units 4}
set res_base(array)  {cell t_ra width 1.41 unit_length 3.35 strings {{ra 4 x y} {rb 4 z vss}} rows 2}

proc res_options {kind changes {drop {}}} {
    set options [dict merge $::res_base($kind) $changes]
    foreach name $drop {
        dict unset options $name
    }
    set result {}
    dict for {name value} $options {
        lappend result -$name $value
    }
    return $result
}

proc res_checked {kind name changes} {
    dict get [dowel::resistor_${kind}_check [res_options $kind $changes]] $name
}

proc res_refused {kind changes {drop {}}} {
    refused [list dowel::resistor_$kind {*}[res_options $kind $changes $drop]]
}

# Strings s1 to sN of two units each, every one on nets of its own
proc res_many {count} {
    set strings {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend strings [list s$index 2 a$index b$index]
    }
    return $strings
}

set res_range(width)       {width one of: 0.35, 0.69, 1.41, 2.85, 5.73}
set res_range(unit_length) {unit_length from 0.51 to 100.0 um on a 0.01 um grid}
set res_range(units)       {units an integer from 1 to 64}
set res_range(dummies)     {dummies an integer from 1 to 64}
set res_range(rows)        {rows an integer from 1 to 64}
set res_range(cell)        {cell a name of letters, digits and _ that starts with a letter}
set res_range(kit)         {kit one of: sky130}
set res_range(strings)     {strings a list of {name units from to}, units an even integer from 2 to 64, names and nets of letters, digits and _}
set res_range(ports)       {ports every net of the strings and vss, once each}
set res_range(columns)     {allowed rows that divide every count into an even number of columns}

set res_allowed(string) {-cell -width -unit_length -units -dummies -kit}
set res_allowed(array)  {-cell -width -unit_length -strings -rows -dummies -ports -kit}

# ------------------------------------------------------------
#  Limits shared by both primitives
# ------------------------------------------------------------
foreach kind {string array} {
    set caller dowel::resistor_$kind

    foreach {name low pass_low high pass_high} {
        unit_length  0.5   0.51 100.01  100.0
        dummies      0     1    65      64
    } {
        test resistor-$kind-$name-low "$kind $name $low fails and leaves no cell" \
            [list res_refused $kind [list $name $low]] \
            "$caller: -$name $low is out of range, allowed $res_range($name)|no new cell"
        test resistor-$kind-$name-low-pass "$kind $name $pass_low passes" \
            [list res_checked $kind $name [list $name $pass_low]] $pass_low
        test resistor-$kind-$name-high "$kind $name $high fails and leaves no cell" \
            [list res_refused $kind [list $name $high]] \
            "$caller: -$name $high is out of range, allowed $res_range($name)|no new cell"
        test resistor-$kind-$name-high-pass "$kind $name $pass_high passes" \
            [list res_checked $kind $name [list $name $pass_high]] $pass_high
    }

    test resistor-$kind-unit_length-grid "$kind unit_length 3.355 is off the 0.01 um grid" \
        [list res_refused $kind {unit_length 3.355}] \
        "$caller: -unit_length 3.355 is off the grid, allowed $res_range(unit_length)|no new cell"
    test resistor-$kind-unit_length-grid-pass "$kind unit_length 3.36 is on the grid" \
        [list res_checked $kind unit_length {unit_length 3.36}] 3.36
    test resistor-$kind-dummies-default "$kind dummies default to 1" \
        [list res_checked $kind dummies {}] 1

    # Widths are a set, so a step past the narrowest, the widest and a
    # middle one each fail.
    foreach {width known} {
        0.34  0
        0.35  1
        1.40  0
        1.41  1
        1.42  0
        5.73  1
        5.74  0
    } {
        if {$known} {
            test resistor-$kind-width-$width "$kind width $width is known" \
                [list res_checked $kind width [list width $width]] $width
        } else {
            test resistor-$kind-width-$width "$kind width $width is not known" \
                [list res_refused $kind [list width $width]] \
                "$caller: -width $width is not known, allowed $res_range(width)|no new cell"
        }
    }
    test resistor-$kind-width-digits "$kind width 1.410 is read as 1.41" \
        [list res_checked $kind width {width 1.410}] 1.41

    # Missing and garbled
    foreach name {cell width unit_length} {
        test resistor-$kind-$name-missing "$kind missing -$name" \
            [list res_refused $kind {} $name] \
            "$caller: missing -$name, allowed $res_range($name)|no new cell"
    }
    foreach {name text reason} {
        width        wide     {is not a number}
        unit_length  3.35um   {is not a number}
        unit_length  {}       {is not a number}
        dummies      one      {is not an integer}
        dummies      1.0      {is not an integer}
        cell         r-1      {is not a valid name}
    } {
        test resistor-$kind-$name-garbled-[expr {$text eq {} ? "empty" : $text}] \
            "$kind $name '$text' is garbled" \
            [list res_refused $kind [list $name $text]] \
            "$caller: -$name $text $reason, allowed $res_range($name)|no new cell"
    }

    test resistor-$kind-unknown "$kind unknown option" \
        [list res_refused $kind {length 3}] \
        "$caller: unknown option -length, allowed: $res_allowed($kind)|no new cell"
    test resistor-$kind-no-value "$kind option without a value" \
        [list refused [list $caller {*}[res_options $kind {}] -dummies]] \
        "$caller: option -dummies has no value, allowed: $res_allowed($kind)|no new cell"
    test resistor-$kind-twice "$kind option given twice" \
        [list refused [list $caller {*}[res_options $kind {}] -width 1.41]] \
        "$caller: option -width given twice|no new cell"

    test resistor-$kind-kit "$kind kit nokit" \
        [list res_refused $kind {kit nokit}] \
        "$caller: -kit nokit is not known, allowed $res_range(kit)|no new cell"
    test resistor-$kind-kit-pass "$kind kit sky130 passes" \
        [list res_checked $kind kit {kit sky130}] sky130
    test resistor-$kind-kit-default "$kind kit defaults to sky130" \
        [list res_checked $kind kit {}] sky130
}

# ------------------------------------------------------------
#  String units
# ------------------------------------------------------------
foreach {text result} {
    0    {out of range}
    1    {}
    64   {}
    65   {out of range}
    -2   {out of range}
    four {not an integer}
    4.0  {not an integer}
} {
    if {$result eq {}} {
        test resistor-string-units-$text "units $text passes" \
            [list res_checked string units [list units $text]] $text
    } else {
        test resistor-string-units-$text "units $text fails" \
            [list res_refused string [list units $text]] \
            "dowel::resistor_string: -units $text is $result, allowed $res_range(units)|no new cell"
    }
}
test resistor-string-units-missing {missing -units} \
    {res_refused string {} units} \
    "dowel::resistor_string: missing -units, allowed $res_range(units)|no new cell"

# ------------------------------------------------------------
#  Array strings
# ------------------------------------------------------------
# Script and result of a test whose strings must be refused
proc strings_refused {strings reason} {
    list [list res_refused array [list strings $strings]] \
        "dowel::resistor_array: -strings $reason, allowed $::res_range(strings)|no new cell"
}

proc strings_checked {strings} {
    res_checked array strings [list strings $strings rows 1]
}

foreach {name strings reason} {
    odd        {{ra 4 x y} {rb 3 z w}}    {string rb units 3 is odd}
    one        {{ra 1 x y}}               {string ra units 1 is out of range}
    zero       {{ra 0 x y}}               {string ra units 0 is out of range}
    past       {{ra 65 x y}}              {string ra units 65 is out of range}
    past-even  {{ra 66 x y}}              {string ra units 66 is out of range}
    fraction   {{ra 4.0 x y}}             {string ra units 4.0 is not an integer}
    word       {{ra four x y}}            {string ra units four is not an integer}
    twice      {{ra 4 x y} {ra 4 z w}}    {names ra twice}
    same-ends  {{ra 4 x y} {rb 4 z z}}    {string rb starts and ends on z}
    three      {{ra 4 x}}                 {record {ra 4 x} is not {name units from to}}
    five       {{ra 4 x y z}}             {record {ra 4 x y z} is not {name units from to}}
    bad-name   {{r.a 4 x y}}              {record {r.a 4 x y} holds r.a, not a valid name}
    bad-net    {{ra 4 x y-1}}             {record {ra 4 x y-1} holds y-1, not a valid name}
    empty      {}                         {{} is not a list of strings}
} {
    test resistor-strings-$name "strings: $reason" {*}[strings_refused $strings $reason]
}
test resistor-strings-unbalanced {strings with an open brace} \
    {*}[strings_refused "{ra 4 x y} \{rb 4" "{{ra 4 x y} \{rb 4} is not a list of strings"]

test resistor-strings-pass {two units and 64 units pass} \
    {strings_checked {{ra 2 x y} {rb 64 z vss}}} {{ra 2 x y} {rb 64 z vss}}
test resistor-strings-count {65 strings fail} \
    [list res_refused array [list strings [res_many 65] rows 1]] \
    {dowel::resistor_array: -strings holds 65 strings, allowed at most 64|no new cell}
test resistor-strings-count-pass {64 strings pass} \
    {llength [strings_checked [res_many 64]]} 64
test resistor-strings-missing {missing -strings} \
    {res_refused array {} strings} \
    "dowel::resistor_array: missing -strings, allowed $res_range(strings)|no new cell"

# ------------------------------------------------------------
#  Array rows
# ------------------------------------------------------------
proc rows_refused {strings rows name units} {
    list [list res_refused array [list strings $strings rows $rows]] \
        "dowel::resistor_array: -rows $rows does not split string $name of $units units\
        into an even number of columns, $::res_range(columns)|no new cell"
}

test resistor-rows-odd-columns {4 units on 4 rows leave one column} \
    {*}[rows_refused {{ra 4 x y}} 4 ra 4]
test resistor-rows-no-divide {4 units on 3 rows} \
    {*}[rows_refused {{ra 4 x y}} 3 ra 4]

# 4 and 6 units: 2 rows split only the 4, 3 rows only the 6
test resistor-rows-first {the first string is named, small first} \
    {*}[rows_refused {{ra 4 x y} {rb 6 z w}} 3 ra 4]
test resistor-rows-second {the second string is named, small first} \
    {*}[rows_refused {{ra 4 x y} {rb 6 z w}} 2 rb 6]
test resistor-rows-first-large {the first string is named, large first} \
    {*}[rows_refused {{rb 6 z w} {ra 4 x y}} 2 rb 6]
test resistor-rows-second-large {the second string is named, large first} \
    {*}[rows_refused {{rb 6 z w} {ra 4 x y}} 3 ra 4]
test resistor-rows-both-pass {one row splits both, in both orders} {
    list [res_checked array rows {strings {{ra 4 x y} {rb 6 z w}} rows 1}] \
         [res_checked array rows {strings {{rb 6 z w} {ra 4 x y}} rows 1}]
} {1 1}

test resistor-rows-low {rows 0} \
    {res_refused array {rows 0}} \
    "dowel::resistor_array: -rows 0 is out of range, allowed $res_range(rows)|no new cell"
test resistor-rows-low-pass {rows 1} {res_checked array rows {rows 1}} 1
test resistor-rows-high {rows 65} \
    {res_refused array {strings {{ra 64 x y}} rows 65}} \
    "dowel::resistor_array: -rows 65 is out of range, allowed $res_range(rows)|no new cell"
# 64 units on 32 rows is the tallest array that keeps two columns
test resistor-rows-high-pass {rows 32 with 64 units} \
    {res_checked array rows {strings {{ra 64 x y}} rows 32}} 32
test resistor-rows-64 {rows 64 leaves one column of 64 units} \
    {*}[rows_refused {{ra 64 x y}} 64 ra 64]
test resistor-rows-missing {missing -rows} \
    {res_refused array {} rows} \
    "dowel::resistor_array: missing -rows, allowed $res_range(rows)|no new cell"
test resistor-rows-garbled {rows two} \
    {res_refused array {rows two}} \
    "dowel::resistor_array: -rows two is not an integer, allowed $res_range(rows)|no new cell"

# ------------------------------------------------------------
#  Array ports
# ------------------------------------------------------------
test resistor-ports-default {nets in order of use, then vss} \
    {res_checked array ports {strings {{ra 4 vss x} {rb 4 y x} {rc 4 z y}}}} {x y z vss}
test resistor-ports-order {a given order is kept} \
    {res_checked array ports {ports {vss z y x}}} {vss z y x}

foreach {name ports reason} {
    missing   {x y vss}      {misses z}
    no-vss    {x y z}        {misses vss}
    extra     {x y z w vss}  {names w, which no string uses}
    twice     {x y z y vss}  {names y twice}
    empty     {}             {misses x}
} {
    test resistor-ports-$name "ports: $reason" \
        [list res_refused array [list ports $ports]] \
        "dowel::resistor_array: -ports $reason, allowed $res_range(ports)|no new cell"
}
test resistor-ports-garbled {ports list with an open brace} \
    [list res_refused array [list ports "x \{y z vss"]] \
    "dowel::resistor_array: -ports {x {y z vss} is not a list, allowed $res_range(ports)|no new cell"

# ------------------------------------------------------------
#  Column interleave
# ------------------------------------------------------------
# Mean column index of each name less the middle of the row
proc centroid_offsets {columns} {
    set middle [expr {([llength $columns] - 1) / 2.0}]
    set result {}
    foreach name [lsort -unique $columns] {
        set indices [lsearch -all -exact $columns $name]
        set sum 0
        foreach index $indices {
            incr sum $index
        }
        lappend result $name [expr {double($sum) / [llength $indices] - $middle}]
    }
    return $result
}

# Hand case: ra at 0 and 5, rb at 1, 2, 3 and 4 average 2.5 each
test resistor-columns-1 {two columns and four, small first} \
    {dowel::resistor_columns {ra 2 rb 4}} {ra rb rb rb rb ra}
test resistor-columns-2 {four columns and two, large first} \
    {dowel::resistor_columns {rb 4 ra 2}} {rb ra rb rb ra rb}
test resistor-columns-3 {centroids of the hand cases sit at the middle} {
    list [centroid_offsets [dowel::resistor_columns {ra 2 rb 4}]] \
         [centroid_offsets [dowel::resistor_columns {rb 4 ra 2}]]
} {{ra 0.0 rb 0.0} {ra 0.0 rb 0.0}}
test resistor-columns-4 {equal counts alternate} \
    {dowel::resistor_columns {ra 4 rb 4}} {ra rb ra rb rb ra rb ra}

test resistor-columns-5 {every count is kept and every centroid is at the middle} {
    set counts {ra 6 rb 2 rc 8 rd 4 re 2}
    set columns [dowel::resistor_columns $counts]
    set kept {}
    dict for {name count} $counts {
        lappend kept $name [llength [lsearch -all -exact $columns $name]]
    }
    list [expr {$kept eq $counts}] [llength $columns] [centroid_offsets $columns]
} {1 22 {ra 0.0 rb 0.0 rc 0.0 rd 0.0 re 0.0}}

# ------------------------------------------------------------
#  Track packing
# ------------------------------------------------------------
# Hand case: {0 3} takes track 0, {1 2} overlaps it and takes 1, {2 5}
# overlaps both and takes 2, {4 6} starts past 3 and returns to 0.
test resistor-tracks-1 {first fit by the first column} \
    {dowel::resistor_tracks {{0 3} {1 2} {4 6} {2 5}}} {0 1 0 2}
test resistor-tracks-2 {a span given right to left is the same span} \
    {dowel::resistor_tracks {{3 0} {2 1} {6 4} {5 2}}} {0 1 0 2}
test resistor-tracks-3 {spans sharing a column split, in both orders} {
    list [dowel::resistor_tracks {{0 2} {2 4}}] [dowel::resistor_tracks {{2 4} {0 2}}]
} {{0 1} {1 0}}
test resistor-tracks-4 {neighbouring spans share a track, in both orders} {
    list [dowel::resistor_tracks {{0 2} {3 4}}] [dowel::resistor_tracks {{3 4} {0 2}}]
} {{0 0} {0 0}}
test resistor-tracks-5 {single columns and no span} {
    list [dowel::resistor_tracks {{1 1} {4 4} {2 2}}] [dowel::resistor_tracks {}]
} {{0 0 0} {}}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
proc res_delete {cell} {
    if {[dowel::cell_exists $cell]} {
        cellname delete $cell
    }
}

proc res_layers {cell wanted} {
    set painted [cell_paint $cell]
    set missing {}
    foreach layer $wanted {
        if {$layer ni $painted} {
            lappend missing $layer
        }
    }
    return $missing
}

# Unit 1.41 by 3.35: outline 1.41 by 7.51 with its heads, column pitch
# 1.89, row pitch 8.03. The ring (0.29) and its gap to the units (0.48)
# add 0.77 on each side. Three units and two dummies make five columns.
test resistor-draw-string {a small string: size, ports and layers} -body {
    set result [dowel::resistor_string -cell t_rs_draw -width 1.41 -unit_length 3.35 -units 3]
    list [cell_size t_rs_draw] [dict get $result width] [dict get $result height] \
        [dict get $result units] [dict get $result dummy_units] [cell_ports t_rs_draw] \
        [res_layers t_rs_draw {xpolyres xpolycontact metal1 psubdiff psubdiffcont locali}] \
        [dowel::cell_exists t_rs_draw__unit]
} -cleanup {
    cellname delete t_rs_draw
} -result {{10.51 9.05} 10.51 9.05 3 2 {1 a 2 b 3 vss} {} 0}

# Columns {} ra rb rb ra {}: two rows, ra and rb joined on two top
# tracks, one bottom track for the nets (0.36 via pad, 0.14 spacing).
# The x pin sits under column 1 at 0.77 + 0.705 + 1.89.
test resistor-draw-array {a small array: size, columns, ports and layers} -body {
    set result [dowel::resistor_array -cell t_ra_draw -width 1.41 -unit_length 3.35 \
        -strings {{ra 4 x y} {rb 4 z vss}} -rows 2]
    list [cell_size t_ra_draw] [dict get $result width] [dict get $result height] \
        [dict get $result columns] [dict get $result units] [dict get $result dummy_units] \
        [dict get $result tracks_below] [dict get $result tracks_above] \
        [dict get $result pins x] [cell_ports t_ra_draw] \
        [res_layers t_ra_draw {xpolyres xpolycontact metal1 metal2 via1 psubdiff psubdiffcont locali}] \
        [dowel::cell_exists t_ra_draw__unit]
} -cleanup {
    cellname delete t_ra_draw
} -result {{12.4 18.58} 12.4 18.58 {{} ra rb rb ra {}} 8 4 1 2 {3.185 0.77 3.545 1.13} {1 x 2 y 3 z 4 vss} {} 0}

test resistor-draw-ports {ports follow -ports} -body {
    dowel::resistor_array -cell t_ra_ports -width 1.41 -unit_length 3.35 \
        -strings {{ra 4 x y} {rb 4 z vss}} -rows 2 -ports {vss z y x}
    cell_ports t_ra_ports
} -cleanup {
    cellname delete t_ra_ports
} -result {1 vss 2 z 3 y 4 x}

test resistor-draw-edit-cell {the edit cell is the same before and after} -body {
    set before [cellname list window]
    dowel::resistor_string -cell t_rs_edit -width 1.41 -unit_length 3.35 -units 2
    expr {[cellname list window] eq $before}
} -cleanup {
    cellname delete t_rs_edit
} -result 1

foreach kind {string array} {
    test resistor-draw-$kind-twice "$kind: an existing cell is never overwritten" -setup {
        dowel::resistor_$kind {*}[res_options $kind {cell t_res_twice}]
        set before [cell_size t_res_twice]
    } -body {
        list [res_refused $kind {cell t_res_twice width 0.35 unit_length 1}] \
            [expr {[cell_size t_res_twice] eq $before}]
    } -cleanup {
        cellname delete t_res_twice
    } -result [list "dowel::resistor_$kind: cell t_res_twice exists already|no new cell" 1]

    test resistor-draw-$kind-unit-taken "$kind: an existing unit cell name is refused" -setup {
        cellname create t_res_taken__unit
    } -body {
        res_refused $kind {cell t_res_taken}
    } -cleanup {
        cellname delete t_res_taken__unit
    } -result "dowel::resistor_$kind: cell t_res_taken__unit exists already|no new cell"
}

# A planner that fails, and one that hands the painter a garbled shape
proc res_failing_plan {params shape} {
    error "plan failed"
}

proc res_garbled_plan {params shape} {
    set plan [dowel::resistor_string_plan $params $shape]
    dict lappend plan shapes {m1 0 0 x 1}
    return $plan
}

test resistor-draw-plan-fails {a failed plan leaves no cell} {
    refused {dowel::resistor_cell dowel::resistor_string \
        [dowel::resistor_string_check {-cell t_rs_fail -width 1.41 -unit_length 3.35 -units 2}] \
        res_failing_plan}
} {plan failed|no new cell}
test resistor-draw-paint-fails {a failure while painting leaves no cell} {
    refused {dowel::resistor_cell dowel::resistor_string \
        [dowel::resistor_string_check {-cell t_rs_fail -width 1.41 -unit_length 3.35 -units 2}] \
        res_garbled_plan}
} {expected floating-point number but got "x"|no new cell}

# ------------------------------------------------------------
#  Nominal resistance
# ------------------------------------------------------------
set res_advice {source build/units.tcl (made by make build/units.tcl)}

# Runs script with dowel::res_fit replaced or removed, then restores it
proc res_with_fit {table script} {
    set saved $::dowel::res_fit
    set ::dowel::res_fit $table
    try {
        uplevel 1 $script
    } finally {
        set ::dowel::res_fit $saved
    }
}

proc res_without_fit {script} {
    set saved $::dowel::res_fit
    unset ::dowel::res_fit
    try {
        uplevel 1 $script
    } finally {
        set ::dowel::res_fit $saved
    }
}

proc res_fit_entry {entry} {
    dict replace $::dowel::res_fit 1.41 $entry
}

# Unit value from the table, worked out here apart from the generator
proc res_table_unit {width length} {
    set entry [dict get $::dowel::res_fit $width]
    expr {[dict get $entry per_um] * $length + [dict get $entry end]}
}

proc res_within {value reference bound} {
    set error [expr {$value / $reference - 1}]
    if {abs($error) <= $bound} {
        return within
    }
    return "off by [format %.3g $error] ($value against $reference)"
}

test resistor-ohms-widths {the fit covers every width the kit draws} -body {
    set unusable {}
    foreach width [dowel::resistor_widths sky130] {
        if {[catch {dowel::resistor_unit_ohms fit $width 0.51} message]} {
            lappend unusable $width $message
        }
    }
    list [lsort -real [dict keys $::dowel::res_fit]] $unusable
} -result {{0.35 0.69 1.41 2.85 5.73} {}}

# Dummies are drawn but are no part of the value
test resistor-ohms-string {a string returns units times the unit value} -body {
    set result [dowel::resistor_string -cell t_rs_ohms -width 1.41 -unit_length 3.35 \
        -units 4 -dummies 2]
    expr {[dict get $result ohms] == 4 * [res_table_unit 1.41 3.35]}
} -cleanup {
    res_delete t_rs_ohms
} -result 1

test resistor-ohms-array {an array returns each string's value} -body {
    set result [dowel::resistor_array -cell t_ra_ohms -width 1.41 -unit_length 3.35 \
        -strings {{ra 4 x y} {rb 8 z vss}} -rows 2]
    set unit [res_table_unit 1.41 3.35]
    set ohms [dict get $result ohms]
    list [dict keys $ohms] [expr {[dict get $ohms ra] == 4 * $unit}] \
        [expr {[dict get $ohms rb] == 8 * $unit}]
} -cleanup {
    res_delete t_ra_ohms
} -result {{ra rb} 1 1}

# The unit solve of res_unit.sp is a second figure for 1.41 by 3.35 um
test resistor-ohms-res-unit {4 units of 1.41 by 3.35 um read 4 res_unit values} -body {
    set ohms [res_checked string ohms {units 4}]
    list [dict get $::dowel::res_unit width] [dict get $::dowel::res_unit length] \
        [res_within $ohms [expr {4 * [dict get $::dowel::res_unit ohms]}] 1e-3]
} -result {1.41 3.35 within}
test resistor-ohms-fit-unit {the fit at 1.41 by 3.35 um meets the res_unit value} -body {
    res_within [dowel::resistor_unit_ohms fit 1.41 3.35] [dict get $::dowel::res_unit ohms] 1e-3
} -result within

# A separate ngspice op of one 0.35 by 7.77 um unit, a width and length
# the fit deck does not solve
proc res_ngspice_unit {} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the PATH"
    }
    set directory [file join $::root build test resistor_ohms]
    file mkdir $directory
    set deck [file join $directory unit_0p35.sp]
    set channel [open $deck w]
    puts $channel "unit_0p35   one res_xhigh_po 0.35 by 7.77 um unit at tt, 27 C
.lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt
Vt a 0 dc 10m
Xres a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=7.77
.temp 27
.control
set num_threads=1
op
let ohms = v(a) / -i(Vt)
echo \"unit_ohms = \$&ohms\"
.endc
.end"
    close $channel
    catch {exec {*}$ngspice -b $deck < /dev/null 2>@1} output
    if {![regexp -line {^unit_ohms = (\S+)$} $output - ohms] || ![dowel::is_decimal $ohms]} {
        error "ngspice gave no unit value: [string range $output end-400 end]"
    }
    return $ohms
}

test resistor-ohms-ngspice {2 units of 0.35 by 7.77 um read 2 ngspice values} -body {
    set result [dowel::resistor_string -cell t_rs_ngspice -width 0.35 -unit_length 7.77 -units 2]
    res_within [dict get $result ohms] [expr {2 * [res_ngspice_unit]}] 1e-3
} -cleanup {
    res_delete t_rs_ngspice
} -result within

# Refusals, before anything is drawn
foreach kind {string array} {
    set caller dowel::resistor_$kind

    test resistor-ohms-$kind-no-table "$kind without dowel::res_fit" \
        [list res_without_fit [list res_refused $kind {}]] \
        "$caller: no dowel::res_fit for the resistance, $res_advice|no new cell"
    test resistor-ohms-$kind-no-width "$kind width missing from dowel::res_fit" \
        [list res_with_fit [dict remove $::dowel::res_fit 1.41] [list res_refused $kind {}]] \
        "$caller: dowel::res_fit has no entry for width 1.41, $res_advice|no new cell"
    test resistor-ohms-$kind-garbled "$kind entry with a garbled per_um" \
        [list res_with_fit [res_fit_entry {per_um 14x77 end 48}] [list res_refused $kind {}]] \
        "$caller: dowel::res_fit entry {per_um 14x77 end 48} for width 1.41 has no number per_um, $res_advice|no new cell"
}

foreach {name table reason} {
    not-dict   {1.41}                                  {dowel::res_fit {1.41} is not a dict of width to {per_um end}}
    no-end     {1.41 {per_um 1477}}                    {dowel::res_fit entry {per_um 1477} for width 1.41 has no number end}
    empty-end  {1.41 {per_um 1477 end {}}}             {dowel::res_fit entry {per_um 1477 end {}} for width 1.41 has no number end}
    odd-entry  {1.41 {per_um}}                         {dowel::res_fit entry {per_um} for width 1.41 has no number per_um}
    empty      {1.41 {}}                               {dowel::res_fit entry {} for width 1.41 has no number per_um}
    zero       {1.41 {per_um 0 end 48}}                {dowel::res_fit entry {per_um 0 end 48} for width 1.41 has per_um not above 0}
    negative   {1.41 {per_um -1477 end 48}}            {dowel::res_fit entry {per_um -1477 end 48} for width 1.41 has per_um not above 0}
    below-zero {1.41 {per_um 100 end -335.01}}         {dowel::res_fit entry {per_um 100 end -335.01} for width 1.41 gives -0.01 ohm at 3.35 um}
} {
    test resistor-ohms-table-$name "dowel::res_fit $name" \
        [list res_with_fit $table {res_refused string {}}] \
        "dowel::resistor_string: $reason, $res_advice|no new cell"
}
test resistor-ohms-table-above-zero {a unit of 0.01 ohm passes} \
    {res_with_fit {1.41 {per_um 100 end -334.99}} {format %.4f [res_checked string ohms {}]}} 0.0400
test resistor-ohms-table-small-per-um {per_um 0.001 passes} \
    {res_with_fit {1.41 {per_um 0.001 end 0}} {format %.4f [res_checked string ohms {}]}} 0.0134

# ------------------------------------------------------------
#  DRC
# ------------------------------------------------------------
# DRC runs in a second Magic on the cells' GDS, as the library datasheet
# asks of a user's cells. One run checks every case.
set res_dir [file join $root build test resistor]
file delete -force $res_dir
file mkdir $res_dir

#   name          call
set res_drc_cases {
    string        {resistor_string -width 1.41 -unit_length 3.35 -units 3}
    array         {resistor_array -width 1.41 -unit_length 3.35 -rows 2
                   -strings {{ra 4 x y} {rb 4 z vss}}}
    narrow-array  {resistor_array -width 0.35 -unit_length 1 -dummies 2 -rows 2
                   -strings {{ra 4 x y} {rb 4 y vss} {rc 8 z w}}}
    wide-string   {resistor_string -width 5.73 -unit_length 10 -units 2}
    short-string  {resistor_string -width 1.41 -unit_length 0.51 -units 2}
}

proc res_drc_cell {name} {
    return t_res_drc_[string map {- _} $name]
}

# Draws every case, writes its GDS and deletes it, then checks all of
# them in one second Magic. Fills res_drc_result with {count reasons},
# or {error message} for a case that was not drawn or not read back.
proc res_drc_run {} {
    set arguments {}
    set drawn {}
    foreach {name command} $::res_drc_cases {
        set cell [res_drc_cell $name]
        set path [file join $::res_dir $cell.gds]
        if {[catch {
            dowel::[lindex $command 0] -cell $cell {*}[lrange $command 1 end]
            set previous [cellname list window]
            load $cell
            dict set drawn $cell [dowel::paint_bbox m1]
            gds write $path
            load $previous
        } message]} {
            set ::res_drc_result($cell) [list error "not drawn: $message"]
        } else {
            lappend arguments $path $cell
            set ::res_drc_result($cell) [list error "no DRC count"]
        }
        res_delete $cell
    }
    if {![llength $arguments]} {
        return
    }

    dict for {cell result} [gds_drc $::res_dir $arguments $drawn] {
        set ::res_drc_result($cell) $result
    }
}

proc res_drc {name} {
    if {![info exists ::res_drc_result]} {
        res_drc_run
    }
    set result $::res_drc_result([res_drc_cell $name])
    if {[lindex $result 0] eq "error"} {
        error [lindex $result 1]
    }
    return $result
}

foreach {name command} $res_drc_cases {
    test resistor-drc-$name "$name: no DRC error" [list res_drc $name] {0 {}}
}

tcltest::cleanupTests
