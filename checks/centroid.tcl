# ============================================================
#  centroid.tcl   capacitor centroids of a MiM array
# ============================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     checks/centroid.tcl LAYOUT.gds MAP [WORK_DIR]
# Magic keeps its whole command line in argv, and the words after this
# script's name are its arguments. WORK_DIR receives the flattened cell
# and its extraction (default build/centroid/CELL). The last line is
# "centroid: PASS CELL" or "centroid: FAIL CELL: reason". Callers must
# look for the PASS line, because Magic's exit status is not trusted.

# Shared file and rectangle procedures
source [file join [file dirname [file normalize [info script]]] shapes.tcl]

namespace eval centroid {
    variable limit_um  0.01
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    variable name_pattern {^[A-Za-z_][A-Za-z0-9_.\[\]<>]*$}
}

# ------------------------------------------------------------
#  Map
# ------------------------------------------------------------
# Returns a dict with cell, dummies (nets), capacitors (a list of name
# top bottom) and pairs (a list of two capacitor names each). Every line
# must parse. A pair may come ahead of its capacitor lines, so its names are
# looked up once the whole file is read.
proc centroid::read_map {path} {
    variable name_pattern
    set text [shapes::read_text $path map]

    set cells {}
    set dummies {}
    set capacitors {}
    set pairs {}
    set pair_lines {}
    set paired [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        set fields [lassign [regexp -all -inline {\S+} $line] keyword]
        foreach field $fields {
            if {![regexp $name_pattern $field]} {
                error "$where: unparsed line '$line', '$field' is not a name"
            }
        }

        switch -- $keyword {
            cell {
                if {[llength $fields] != 1} {
                    error "$where: unparsed line '$line', cell takes one name"
                }
                lappend cells [lindex $fields 0]
            }
            dummy {
                if {[llength $fields] != 1} {
                    error "$where: unparsed line '$line', dummy takes one net"
                }
                lappend dummies [lindex $fields 0]
            }
            capacitor {
                if {[llength $fields] != 3} {
                    error "$where: unparsed line '$line', capacitor takes a name, a top net and a bottom net"
                }
                lassign $fields name top bottom
                if {$top eq $bottom} {
                    error "$where: capacitor $name has $top on both plates"
                }
                foreach other $capacitors {
                    lassign $other other_name other_top other_bottom
                    if {$name eq $other_name} {
                        error "$where: capacitor $name is named twice"
                    }
                    if {$top eq $other_top && $bottom eq $other_bottom} {
                        error "$where: capacitors $other_name and $name share the nets $top and $bottom"
                    }
                }
                lappend capacitors $fields
            }
            pair {
                if {[llength $fields] != 2} {
                    error "$where: unparsed line '$line', pair takes two capacitor names"
                }
                lassign $fields first second
                if {$first eq $second} {
                    error "$where: pair $first $second names one capacitor twice"
                }
                foreach name $fields {
                    if {[dict exists $paired $name]} {
                        error "$where: capacitor $name is paired already on line [dict get $paired $name]"
                    }
                    dict set paired $name $number
                }
                lappend pairs $fields
                lappend pair_lines $where
            }
            default {
                error "$where: unparsed line '$line'"
            }
        }
    }

    if {[llength $cells] != 1} {
        error "$path: [llength $cells] cell lines, one is needed"
    }
    if {![llength $dummies]} {
        error "$path: no dummy line"
    }
    if {![llength $capacitors]} {
        error "$path: no capacitor line"
    }
    foreach capacitor $capacitors {
        if {[lindex $capacitor 1] in $dummies} {
            error "$path: capacitor [lindex $capacitor 0] has the dummy net [lindex $capacitor 1] on its top plate"
        }
    }
    set names [lmap capacitor $capacitors {lindex $capacitor 0}]
    foreach pair $pairs where $pair_lines {
        foreach name $pair {
            if {$name ni $names} {
                error "$where: pair [join $pair] names $name, which is not a capacitor of the map"
            }
        }
    }
    return [dict create cell [lindex $cells 0] dummies [lsort -unique $dummies] \
        capacitors $capacitors pairs $pairs]
}

# ------------------------------------------------------------
#  Layout
# ------------------------------------------------------------
# Returns {x y top bottom} for every MiM device in an .ext file. The
# first quoted field is the substrate, then the capm (top) node and the
# metal3 (bottom) node.
proc centroid::ext_devices {path} {
    variable mim_model
    set devices {}
    foreach line [split [shapes::read_text $path extraction] \n] {
        if {![string match "device *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 2] ne $mim_model} {
            continue
        }
        set quoted [regexp -all -inline {"[^"]*"} $line]
        lassign [lrange $fields 3 4] x y
        if {[llength $quoted] != 3 || ![string is integer -strict $x] || ![string is integer -strict $y]} {
            error "$path: unparsed device line '$line'"
        }
        lappend devices [list $x $y [string trim [lindex $quoted 1] \"] \
            [string trim [lindex $quoted 2] \"]]
    }
    return $devices
}

# Reads the cell from the GDS file, flattens it with the top cell's
# labels only, and extracts it. Returns {scale rects devices}, where
# scale is um per internal unit.
proc centroid::read_layout {layout cell work} {
    shapes::check_gds $layout
    if {[cellname list exists $cell] ne "0"} {
        error "cell $cell is loaded already"
    }
    set flat ${cell}__centroid
    if {[cellname list exists $flat] ne "0"} {
        error "cell $flat is loaded already"
    }

    gds read $layout
    if {[cellname list exists $cell] eq "0"} {
        error "cell $cell not found in $layout"
    }
    load $cell
    select clear

    # Labels of subcells would name nets after themselves, so only the
    # top cell's labels are kept.
    flatten -dotoplabels $flat
    load $flat
    file mkdir $work
    foreach suffix {mag ext} {
        file delete [file join $work $flat.$suffix]
    }
    cellname filepath $flat $work
    writeall force $flat
    extract no all
    extract path $work
    extract all

    foreach suffix {mag ext} {
        if {![file exists [file join $work $flat.$suffix]]} {
            error "Magic wrote no $flat.$suffix into $work"
        }
    }
    set scale [expr {[magic::i2u 1000000] / 1000000.0}]

    # mimcapcontact replaces mimcap where it is painted, so the capm
    # area is the two layers together.
    set rects [shapes::mag_rects [file join $work $flat.mag] {mimcap mimcapcontact}]
    set devices [ext_devices [file join $work $flat.ext]]
    return [list $scale $rects $devices]
}

# ------------------------------------------------------------
#  Geometry
# ------------------------------------------------------------
# Groups rectangles into connected regions. Returns {regions squares}:
# one dict a region (rects, area, x, y in internal units), and for
# every grid square the pairs {region rect} that touch it.
proc centroid::regions {rects} {
    set groups [shapes::regions $rects]
    set regions {}
    set squares [dict create]
    set number 0
    foreach group $groups {
        set area 0.0
        set sum_x 0.0
        set sum_y 0.0
        foreach rect $group {
            lassign $rect x0 y0 x1 y1
            set piece [expr {double($x1 - $x0) * ($y1 - $y0)}]
            set area [expr {$area + $piece}]
            set sum_x [expr {$sum_x + $piece * ($x0 + $x1) / 2.0}]
            set sum_y [expr {$sum_y + $piece * ($y0 + $y1) / 2.0}]
            foreach key [shapes::squares $rect] {
                dict lappend squares $key [list $number $rect]
            }
        }
        lappend regions [dict create rects $group area $area \
            x [expr {$sum_x / $area}] y [expr {$sum_y / $area}]]
        incr number
    }
    return [list $regions $squares]
}

# Magic reports a device at the lower left corner of one of its tiles.
# With the upper and right edges left out, that point lies in exactly
# one region.
proc centroid::region_at {squares x y} {
    set key [lindex [shapes::squares [list $x $y $x $y]] 0]
    if {![dict exists $squares $key]} {
        return -1
    }
    foreach pair [dict get $squares $key] {
        lassign $pair number rect
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
            return $number
        }
    }
    return -1
}

# Pairs each capm region with its extracted device. Returns one dict a
# unit (area, x, y, top, bottom).
proc centroid::units {rects devices scale} {
    lassign [regions $rects] regions squares
    set owners [lrepeat [llength $regions] {}]
    foreach device $devices {
        lassign $device x y top bottom
        set index [region_at $squares $x $y]
        set at [format "%.3f %.3f um" [expr {$x * $scale}] [expr {$y * $scale}]]
        if {$index < 0} {
            error "the device at $at lies on no capm"
        }
        if {[lindex $owners $index] ne ""} {
            error "the capm at $at holds two devices"
        }
        lset owners $index [list $top $bottom]
    }

    set units {}
    foreach region $regions owner $owners {
        if {$owner eq ""} {
            set rect [lindex [dict get $region rects] 0]
            error [format "the capm at %.3f %.3f um was not extracted as a device" \
                [expr {[lindex $rect 0] * $scale}] [expr {[lindex $rect 1] * $scale}]]
        }
        lassign $owner top bottom
        lappend units [dict create area [dict get $region area] \
            x [expr {[dict get $region x] * $scale}] y [expr {[dict get $region y] * $scale}] \
            top $top bottom $bottom]
    }
    return $units
}

# ------------------------------------------------------------
#  Judging
# ------------------------------------------------------------
# Returns {status lines}, status 0 for a pass. Units are split by their
# nets into capacitors, dummies and strays. A pair is judged as one item
# by the centroid of both members' units, and neither member alone.
proc centroid::judge {map units} {
    variable limit_um
    set cell [dict get $map cell]
    set dummies [dict get $map dummies]
    set lines {}

    set owner [dict create]
    foreach capacitor [dict get $map capacitors] {
        lassign $capacitor name top bottom
        dict set owner "$top $bottom" $name
        set members($name) {}
    }

    set strays {}
    foreach unit $units {
        set top [dict get $unit top]
        set bottom [dict get $unit bottom]
        # A dummy has both plates on one tie net. A plate left floating
        # or on a capacitor net makes it a stray unit.
        if {$top in $dummies && $bottom eq $top} {
            continue
        }
        if {[dict exists $owner "$top $bottom"]} {
            lappend members([dict get $owner "$top $bottom"]) $unit
        } else {
            lappend strays $unit
        }
    }

    foreach unit $strays {
        lappend lines [format "centroid: unit at %.3f %.3f um belongs to no capacitor, top %s, bottom %s" \
            [dict get $unit x] [dict get $unit y] [dict get $unit top] [dict get $unit bottom]]
    }

    # Array centroid over every capacitor unit
    set area 0.0
    set sum_x 0.0
    set sum_y 0.0
    set empty {}
    foreach capacitor [dict get $map capacitors] {
        set name [lindex $capacitor 0]
        if {![llength $members($name)]} {
            lappend empty $name
        }
        set part_area 0.0
        set part_x 0.0
        set part_y 0.0
        foreach unit $members($name) {
            set piece [dict get $unit area]
            set part_area [expr {$part_area + $piece}]
            set part_x [expr {$part_x + $piece * [dict get $unit x]}]
            set part_y [expr {$part_y + $piece * [dict get $unit y]}]
        }
        set sums($name) [list $part_area $part_x $part_y]
        set area [expr {$area + $part_area}]
        set sum_x [expr {$sum_x + $part_x}]
        set sum_y [expr {$sum_y + $part_y}]
    }
    if {$area <= 0} {
        lappend lines "centroid: FAIL $cell: no capacitor unit found"
        return [list 1 $lines]
    }
    set center_x [expr {$sum_x / $area}]
    set center_y [expr {$sum_y / $area}]

    # Judged items, a pair in the place of its first member. A pair is
    # labelled A+B, which the name pattern keeps apart from any capacitor.
    set paired [dict create]
    foreach pair [dict get $map pairs] {
        foreach name $pair {
            dict set paired $name $pair
        }
    }
    set items {}
    foreach capacitor [dict get $map capacitors] {
        set name [lindex $capacitor 0]
        if {![dict exists $paired $name]} {
            lappend items [list $name]
        } elseif {[dict get $paired $name] ni $items} {
            lappend items [dict get $paired $name]
        }
    }

    # Offsets, the first in map order wins a tie for worst
    set worst ""
    set worst_offset -1.0
    set past 0
    foreach item $items {
        set label [join $item +]
        set part_area 0.0
        set part_x 0.0
        set part_y 0.0
        set count 0
        set missing {}
        foreach name $item {
            lassign $sums($name) member_area member_x member_y
            set part_area [expr {$part_area + $member_area}]
            set part_x [expr {$part_x + $member_x}]
            set part_y [expr {$part_y + $member_y}]
            incr count [llength $members($name)]
            if {$member_area <= 0} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            set reason "no unit found"
            if {[llength $item] > 1} {
                set reason "no unit of [join $missing {, }] found"
            }
            lappend lines [format "centroid: %-8s %9s  %s" $label [shapes::plural $count unit] $reason]
            continue
        }
        set offset [expr {hypot($part_x / $part_area - $center_x, $part_y / $part_area - $center_y)}]
        lappend lines [format "centroid: %-8s %9s  offset %.5f um" \
            $label [shapes::plural $count unit] $offset]
        if {$offset > $limit_um + 1e-9} {
            incr past
        }
        if {$offset > $worst_offset} {
            set worst $label
            set worst_offset $offset
        }
    }

    if {[llength $strays]} {
        set first [lindex $strays 0]
        lappend lines [format "centroid: FAIL %s: %s of no capacitor, the first at %.3f %.3f um (top %s, bottom %s)" \
            $cell [shapes::plural [llength $strays] unit] [dict get $first x] [dict get $first y] \
            [dict get $first top] [dict get $first bottom]]
        return [list 1 $lines]
    }
    if {[llength $empty]} {
        lappend lines "centroid: FAIL $cell: no unit of [join $empty {, }] in the layout"
        return [list 1 $lines]
    }
    if {$past} {
        lappend lines [format "centroid: FAIL %s: %s is %.5f um off the array centroid, limit %s um, %d of %s past it" \
            $cell $worst $worst_offset $limit_um $past [shapes::plural [llength $items] capacitor]]
        return [list 1 $lines]
    }
    lappend lines "centroid: PASS $cell"
    return [list 0 $lines]
}

# ------------------------------------------------------------
#  Check
# ------------------------------------------------------------
# Returns {status lines}. Any error, in Magic or here, is a failure.
proc centroid::check {layout map_path {work ""}} {
    set cell [file rootname [file tail $map_path]]
    if {[catch {
        set map [read_map $map_path]
        set cell [dict get $map cell]
        if {$work eq ""} {
            set work [file join build centroid $cell]
        }
        lassign [read_layout $layout $cell $work] scale rects devices
        if {![llength $rects]} {
            error "no capm in $cell"
        }
        set result [judge $map [units $rects $devices $scale]]
    } message]} {
        return [list 1 [list "centroid: FAIL $cell: $message"]]
    }
    return $result
}

proc centroid::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts "usage: magic -dnull -noconsole -rcfile RC checks/centroid.tcl LAYOUT.gds MAP \[WORK_DIR\]"
        puts "centroid: FAIL unknown: expected a layout and a map, got [llength $arguments] arguments"
        return 1
    }
    lassign [check {*}$arguments] status lines
    puts [join $lines \n]
    return $status
}

# Run only when Magic was given this script, never when a test sources it
set centroid::script [file normalize [info script]]
set centroid::position [lsearch -exact [lmap word $::argv {file normalize $word}] $centroid::script]
if {$centroid::position >= 0} {
    if {[catch {centroid::main [lrange $::argv [expr {$centroid::position + 1}] end]} status]} {
        puts "centroid: FAIL unknown: $status"
        set status 1
    }
    exit $status
}
