# ============================================================
#  centroid_map.test   centroid placement maps without Magic
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
namespace eval dowel {}
source [file join $root generators centroid.tcl]

set map_range(counts)  {counts {name count ...}, names of letters, digits and _, counts even integers from 2 to 4096}
set map_range(rows)    {rows an integer from 1 to 64}
set map_range(columns) {columns an integer from 1 to 64}
set map_range(dummy)   {dummy a name of letters, digits and _ that starts with a letter}

proc map_refused {args} {
    if {![catch {dowel::centroid_map {*}$args} message]} {
        return "no error"
    }
    return $message
}

proc map_checked {name args} {
    dict get [dowel::centroid_map_check $args] $name
}

# Names whose opposite cell through the grid centre holds another name
proc map_asymmetric {map} {
    set rows [llength $map]
    set columns [llength [lindex $map 0]]
    set found {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $map $r $c]
            if {$name ne [lindex $map [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]} {
                lappend found "$name at $r $c"
            }
        }
    }
    return $found
}

# Names whose centroid is off the grid centre
proc map_off_centre {map} {
    set centre_x [expr {[llength [lindex $map 0]] / 2.0}]
    set centre_y [expr {[llength $map] / 2.0}]
    set found {}
    dict for {name point} [dowel::map_centroids $map] {
        lassign $point x y
        if {abs($x - $centre_x) > 1e-9 || abs($y - $centre_y) > 1e-9} {
            lappend found "$name at $x $y"
        }
    }
    return $found
}

# Rows, columns and sorted counts of a map
proc map_shape {map} {
    set counts [dowel::map_counts $map]
    set sorted {}
    foreach name [lsort [dict keys $counts]] {
        lappend sorted $name [dict get $counts $name]
    }
    list [llength $map] [lsort -unique [lmap row $map {llength $row}]] $sorted
}

# ------------------------------------------------------------
#  Counts
# ------------------------------------------------------------
test map-count-odd {an odd count fails} \
    {map_refused -counts {a 4 b 3}} \
    "dowel::centroid_map: -counts b 3 is odd, allowed $map_range(counts)"
test map-count-low {count 0 fails} \
    {map_refused -counts {a 0}} \
    "dowel::centroid_map: -counts a 0 is out of range, allowed $map_range(counts)"
test map-count-low-pass {count 2 passes} \
    {map_checked counts -counts {a 2}} {a 2}
test map-count-high {count 4098 fails} \
    {map_refused -counts {a 4098}} \
    "dowel::centroid_map: -counts a 4098 is out of range, allowed $map_range(counts)"
test map-count-high-odd {count 4097 is out of range before it is odd} \
    {map_refused -counts {a 4097}} \
    "dowel::centroid_map: -counts a 4097 is out of range, allowed $map_range(counts)"
test map-count-high-pass {count 4096 passes and fills 64 x 64} {
    map_shape [dowel::centroid_map -counts {a 4096}]
} {64 64 {a 4096}}
test map-count-twice {a name twice fails} \
    {map_refused -counts {a 2 b 2 a 4}} \
    "dowel::centroid_map: -counts holds a twice, allowed $map_range(counts)"
test map-count-dummy {the dummy name as a capacitor fails} \
    {map_refused -counts {a 2 vss 2} -dummy vss} \
    "dowel::centroid_map: -counts holds vss, the name of the dummies, allowed $map_range(counts)"
test map-count-dummy-default {the default dummy name as a capacitor fails} \
    {map_refused -counts {dummy 2}} \
    "dowel::centroid_map: -counts holds dummy, the name of the dummies, allowed $map_range(counts)"
test map-count-missing {missing -counts} \
    {map_refused -rows 2} \
    "dowel::centroid_map: missing -counts, allowed $map_range(counts)"

test map-count-garbled-not-list {counts that are not a list} \
    [list map_refused -counts "a 2 \{b"] \
    "dowel::centroid_map: -counts {a 2 \{b} is not a list of names and counts, allowed $map_range(counts)"

foreach {id text reason} {
    odd-length {a 2 b}     {-counts {a 2 b} is not a list of names and counts}
    empty      {}          {-counts {} is not a list of names and counts}
    name       {a-1 2}     {-counts holds a-1, not a valid name}
    digit      {1a 2}      {-counts holds 1a, not a valid name}
    unit       {a 2u}      {-counts a 2u is not an integer}
    fraction   {a 2.0}     {-counts a 2.0 is not an integer}
    negative   {a -2}      {-counts a -2 is not an integer}
} {
    test map-count-garbled-$id "counts '$text' are garbled" \
        [list map_refused -counts $text] \
        "dowel::centroid_map: $reason, allowed $map_range(counts)"
}

# ------------------------------------------------------------
#  Rows, columns and dummy name
# ------------------------------------------------------------
foreach side {rows columns} {
    test map-$side-low "$side 0 fails" \
        [list map_refused -counts {a 2} -$side 0] \
        "dowel::centroid_map: -$side 0 is out of range, allowed $map_range($side)"
    test map-$side-low-pass "$side 1 passes" \
        [list map_checked $side -counts {a 2} -$side 1] 1
    test map-$side-high "$side 65 fails" \
        [list map_refused -counts {a 2} -$side 65] \
        "dowel::centroid_map: -$side 65 is out of range, allowed $map_range($side)"
    test map-$side-high-pass "$side 64 passes" \
        [list map_checked $side -counts {a 2} -$side 64] 64
    test map-$side-garbled "$side 2x is garbled" \
        [list map_refused -counts {a 2} -$side 2x] \
        "dowel::centroid_map: -$side 2x is not an integer, allowed $map_range($side)"
}

test map-grid-small {a grid with fewer cells than units fails} \
    {map_refused -counts {a 4 b 2} -rows 2 -columns 2} \
    {dowel::centroid_map: -rows 2 -columns 2 hold 4 cells, allowed at least 6 cells for 6 units}
test map-grid-small-pass {a grid with as many cells as units passes} \
    {map_checked columns -counts {a 4 b 2} -rows 2 -columns 3} 3
test map-grid-long {one row of 66 units is past the column limit} \
    {map_refused -counts {a 64 b 2} -rows 1} \
    {dowel::centroid_map: 66 units need a 1 x 66 grid, allowed rows and columns up to 64}
test map-grid-long-pass {one row of 64 units passes} \
    {map_checked columns -counts {a 62 b 2} -rows 1} 64

# The fewest-cells pick must stay inside the side limit when a larger
# grid within it holds every unit (134 units fit 12 x 12).
test map-grid-limit {134 units without rows or columns get a grid within 64} -body {
    set map [dowel::centroid_map -counts {a 66 b 68}]
    list [expr {[llength $map] <= 64}] [expr {[llength [lindex $map 0]] <= 64}] \
        [map_asymmetric $map] [map_off_centre $map]
} -result {1 1 {} {}}

test map-dummy-garbled {dummy name with a dash} \
    {map_refused -counts {a 2} -dummy d-1} \
    "dowel::centroid_map: -dummy d-1 is not a valid name, allowed $map_range(dummy)"
test map-dummy-default {dummy name defaults to dummy} \
    {map_checked dummy -counts {a 2}} dummy

test map-unknown {unknown option} \
    {map_refused -counts {a 2} -kit sky130} \
    {dowel::centroid_map: unknown option -kit, allowed: -counts -rows -columns -dummy -pair}
test map-no-value {option without a value} \
    {map_refused -counts {a 2} -rows} \
    {dowel::centroid_map: option -rows has no value, allowed: -counts -rows -columns -dummy -pair}

# ------------------------------------------------------------
#  Grid picks
# ------------------------------------------------------------
# Candidates run from one row up to the square, so a grid never has
# more rows than columns unless a side is given.
foreach {id total rows columns result note} {
    cells-first     10  {}  {}  {2 5}    {2 x 5 has fewer cells than the squarer 3 x 4}
    cells-second    14  {}  {}  {2 7}    {2 x 7 has fewer cells than the squarer 3 x 5}
    square-last     12  {}  {}  {3 4}    {of 1 x 12, 2 x 6 and 3 x 4 the squarest wins}
    square-exact    16  {}  {}  {4 4}    {4 x 4 beats 1 x 16 and 2 x 8}
    rows-fewer      6   {}  {}  {2 3}    {2 x 3 and not 3 x 2}
    rows-fewer-two  2   {}  {}  {1 2}    {1 x 2 and not 2 x 1}
    limit           4096 {} {}  {64 64}  {4096 units fill 64 x 64}
    rows-given      10  3   {}  {3 4}    {three rows need four columns}
    columns-given   10  {}  3   {4 3}    {three columns need four rows}
    rows-wide       4   8   {}  {8 1}    {more rows than units leave one column}
    columns-wide    4   {}  8   {1 8}    {more columns than units leave one row}
    both-given      10  2   7   {2 7}    {both sides are kept as given}
} {
    test map-pick-$id $note [list dowel::map_grid $total $rows $columns] $result
}

test map-pick-rows-only {the map takes the rows given} \
    {map_shape [dowel::centroid_map -counts {a 4 b 2} -rows 3]} {3 2 {a 4 b 2}}
test map-pick-columns-only {the map takes the columns given} \
    {map_shape [dowel::centroid_map -counts {a 4 b 2} -columns 2]} {3 2 {a 4 b 2}}

# ------------------------------------------------------------
#  Hand-worked maps
# ------------------------------------------------------------
# Walk over cells 0 1 2, shares a 2 and b 1: the lags pick a, b, a, and
# each pick is mirrored through the centre.
test map-hand-1 {a 4 b 2 in 2 x 3} \
    {dowel::centroid_map -counts {a 4 b 2} -rows 2 -columns 3} \
    {{a b a} {a b a}}
test map-hand-2 {the larger share leads whatever the order of the counts} \
    {dowel::centroid_map -counts {a 2 b 4} -rows 2 -columns 3} \
    {{b a b} {b a b}}
test map-hand-3 {a 4 b 2 in 3 rows} \
    {dowel::centroid_map -counts {a 4 b 2} -rows 3} \
    {{a b} {a a} {b a}}

# Two dummy pairs start the walk, and the odd grid's centre is a dummy
test map-hand-4 {a 2 b 2 in 3 x 3} \
    {dowel::centroid_map -counts {a 2 b 2} -rows 3 -columns 3} \
    {{dummy dummy a} {b dummy b} {a dummy dummy}}
test map-hand-5 {dummies take the given name} \
    {dowel::centroid_map -counts {a 2} -rows 2 -columns 2 -dummy vss} \
    {{vss a} {a vss}}

test map-centroids-1 {centroids of the 2 x 3 map in cell units} \
    {dowel::map_centroids {{a b a} {a b a}}} \
    {a {1.5 1.0} b {1.5 1.0}}
test map-centroids-2 {centroids of a map that is not point-symmetric} \
    {dowel::map_centroids {{a a} {b b}}} \
    {a {1.0 0.5} b {1.0 1.5}}
test map-counts-1 {units a name} \
    {dowel::map_counts {{d a d} {b a b}}} \
    {d 2 a 2 b 2}

# ------------------------------------------------------------
#  Dummies on the outer rows
# ------------------------------------------------------------
proc map_dummy_rows {map dummy} {
    set rows {}
    set r 0
    foreach row $map {
        if {$dummy in $row} {
            lappend rows $r
        }
        incr r
    }
    return $rows
}

test map-dummies-1 {two dummy pairs in 4 x 3 sit on rows 0 and 3} -body {
    set map [dowel::centroid_map -counts {a 4 b 4} -rows 4 -columns 3]
    list $map [map_dummy_rows $map dummy]
} -result {{{dummy dummy a} {b a b} {b a b} {a dummy dummy}} {0 3}}
test map-dummies-2 {a full row of dummies at each edge of 6 x 4} -body {
    set map [dowel::centroid_map -counts {a 8 b 8} -rows 6 -columns 4]
    list [lindex $map 0] [lindex $map end] [map_dummy_rows $map dummy]
} -result {{dummy dummy dummy dummy} {dummy dummy dummy dummy} {0 5}}
test map-dummies-3 {no dummy when the units fill the grid} -body {
    map_dummy_rows [dowel::centroid_map -counts {a 6 b 6} -rows 3 -columns 4] dummy
} -result {}

# ------------------------------------------------------------
#  Symmetry over many counts
# ------------------------------------------------------------
# Only 7 x 9 is too small for 130 units
test map-symmetry-1 {every map of one to four names is point-symmetric and centred} -body {
    set faults {}
    set refused {}
    foreach counts {
        {a 2} {a 2 b 2} {a 4 b 2} {a 6 b 2} {a 8 b 4 c 2} {a 10 b 6 c 4}
        {a 2 b 2 c 2 d 2} {a 12 b 8 c 6 d 2} {a 30 b 18} {a 64 b 64 c 2}
    } {
        foreach grid {{} {-rows 4} {-columns 5} {-rows 7 -columns 9}} {
            if {[catch {dowel::centroid_map -counts $counts {*}$grid} map]} {
                lappend refused [list $counts $grid]
                continue
            }
            set wrong [concat [map_asymmetric $map] [map_off_centre $map]]
            if {[llength $wrong]} {
                lappend faults "$counts $grid: $wrong"
            }
            set shape [lindex [map_shape $map] 2]
            foreach {name count} $counts {
                if {[dict get $shape $name] != $count} {
                    lappend faults "$counts $grid: $name has [dict get $shape $name] units"
                }
            }
        }
    }
    list $refused $faults
} -result {{{{a 64 b 64 c 2} {-rows 7 -columns 9}}} {}}

# ------------------------------------------------------------
#  Groups of the six sections
# ------------------------------------------------------------
# Each bottom net of a section array takes a Cz and a Cp group in two
# rows. The MiM coefficients are fixed here, so the plans need no build.
source [file join $root blocks arcpf sections.tcl]
source [file join $root blocks arcpf capacitors.tcl]
set map_unit {area 2 edge 0.3 offset 0.045}

proc map_section_plans {} {
    set plans {}
    foreach row [arcpf::sections [file join $::root blocks arcpf sections.csv]] {
        lappend plans [arcpf::capacitor_plan $row $::map_unit]
    }
    return $plans
}

test map-sections-1 {six section plans} -body {
    llength [map_section_plans]
} -result 6

test map-sections-2 {every group of every section is point-symmetric and centred} -body {
    set faults {}
    foreach plan [map_section_plans] {
        set section [dict get $plan section]
        set columns [dict get $plan columns]
        foreach bottom {vi_p vq_p vi_n vq_n} {
            set counts {}
            foreach {name top net} [dict get $plan nets] {
                if {$net eq $bottom} {
                    lappend counts $name [lindex [dict get $plan values [string range $name 0 1]] 0]
                }
            }
            set map [dowel::centroid_map -counts $counts -rows 2 -columns $columns -dummy vss]
            set wrong [concat [map_asymmetric $map] [map_off_centre $map]]
            if {[llength $wrong] || [llength $counts] != 4} {
                lappend faults "section $section $bottom {$counts}: $wrong"
            }
        }
    }
    set faults
} -result {}

test map-sections-3 {every section array is point-symmetric and centred} -body {
    set faults {}
    foreach plan [map_section_plans] {
        set map [dict get $plan map]
        set wrong [concat [map_asymmetric $map] [map_off_centre $map]]
        if {[llength $wrong]} {
            lappend faults "section [dict get $plan section]: $wrong"
        }
    }
    set faults
} -result {}

# ------------------------------------------------------------
#  Summary
# ------------------------------------------------------------
set map_failed $::tcltest::numTests(Failed)
# ------------------------------------------------------------
#  Pair of single units
# ------------------------------------------------------------
set map_range(pair) {pair {name name}, two names of letters, digits and _ apart from -counts and the dummy, one unit each}

test map-pair-centre {the pair takes the two centre cells on one diagonal, first name south-west} -body {
    set map [dowel::centroid_map -counts {a 4 b 2} -pair {p q} -rows 2 -columns 4 -dummy d]
    list [lindex $map 0 1] [lindex $map 1 2] [lsort -stride 2 [dowel::map_counts $map]]
} -result {p q {a 4 b 2 p 1 q 1}}

test map-pair-dac {the DAC core: 256 cells, each bit centred, the pair centred together} -body {
    set map [dowel::centroid_map -counts {b7 128 b6 64 b5 32 b4 16 b3 8 b2 4 b1 2} -pair {b0 bt} \
        -rows 16 -columns 16 -dummy vss]
    set centroids [dowel::map_centroids $map]
    set off {}
    dict for {name point} $centroids {
        if {$name ni {b0 bt} && (abs([lindex $point 0] - 8) > 1e-9 || abs([lindex $point 1] - 8) > 1e-9)} {
            lappend off $name
        }
    }
    lassign [dict get $centroids b0] x0 y0
    lassign [dict get $centroids bt] x1 y1
    list [lsort -stride 2 [dowel::map_counts $map]] $off [lindex $map 7 7] [lindex $map 8 8] \
        [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] [map_asymmetric $map]
} -result {{b0 1 b1 2 b2 4 b3 8 b4 16 b5 32 b6 64 b7 128 bt 1} {} b0 bt 8.0 8.0 {{b0 at 7 7} {bt at 8 8}}}

test map-pair-dummies {dummy cells stay where the pair is taken out of the walk} -body {
    lsort -stride 2 [dowel::map_counts [dowel::centroid_map -counts {a 4} -pair {p q} -rows 2 -columns 6 -dummy d]]
} -result {a 4 d 6 p 1 q 1}

test map-pair-grid {without a grid the pair counts two units} -body {
    set map [dowel::centroid_map -counts {a 2} -pair {p q} -dummy d]
    list [llength $map] [llength [lindex $map 0]] [lindex $map 0 0] [lindex $map 1 1]
} -result {2 2 p q}

test map-pair-one {a pair of one name fails} \
    {map_refused -counts {a 2} -pair {p}} \
    "dowel::centroid_map: -pair {p} is not two names, allowed $map_range(pair)"
test map-pair-three {a pair of three names fails} \
    {map_refused -counts {a 2} -pair {p q r}} \
    "dowel::centroid_map: -pair {p q r} is not two names, allowed $map_range(pair)"
test map-pair-twice {one name twice fails} \
    {map_refused -counts {a 2} -pair {p p}} \
    "dowel::centroid_map: -pair names p twice, allowed $map_range(pair)"
test map-pair-counted {a name of -counts fails} \
    {map_refused -counts {a 2} -pair {a q}} \
    "dowel::centroid_map: -pair holds a, a name used elsewhere, allowed $map_range(pair)"
test map-pair-dummy {the dummy name fails} \
    {map_refused -counts {a 2} -pair {p d} -dummy d} \
    "dowel::centroid_map: -pair holds d, a name used elsewhere, allowed $map_range(pair)"
test map-pair-garbled {a name with a dash fails} \
    {map_refused -counts {a 2} -pair {p-1 q}} \
    "dowel::centroid_map: -pair holds p-1, not a valid name, allowed $map_range(pair)"
test map-pair-not-list {a pair that is not a list fails} \
    {map_refused -counts {a 2} -pair "\{p q"} \
    "dowel::centroid_map: -pair {{p q} is not two names, allowed $map_range(pair)"
test map-pair-odd-rows {an odd row count has no centre corner} \
    {map_refused -counts {a 4} -pair {p q} -rows 3 -columns 2} \
    {dowel::centroid_map: -pair needs a grid whose centre is a cell corner, allowed an even count of rows and of columns, not 3 x 2}
test map-pair-odd-columns {an odd column count has no centre corner} \
    {map_refused -counts {a 4} -pair {p q} -rows 2 -columns 5} \
    {dowel::centroid_map: -pair needs a grid whose centre is a cell corner, allowed an even count of rows and of columns, not 2 x 5}

cleanupTests
exit [expr {$map_failed > 0}]
