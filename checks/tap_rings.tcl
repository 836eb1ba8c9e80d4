# ============================================================
#  tap_rings.tcl   p+ tap rings around the OTAs of a section
# ============================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     checks/tap_rings.tcl LAYOUT.gds [CELL [WORK_DIR]]
# CELL defaults to the root name of LAYOUT. WORK_DIR receives the
# flattened cells (default build/tap_rings/CELL). The last line is
# "tap_rings: PASS CELL" or "tap_rings: FAIL CELL: reason". Callers
# must look for the PASS line, because Magic's exit status is not
# trusted. Magic replaces the Tcl commands array and flush with its
# own, so neither is used here.

# Shared file and rectangle procedures
source [file join [file dirname [file normalize [info script]]] shapes.tcl]

namespace eval tap_rings {
    variable tech       sky130A
    variable ota_cell   ota
    variable net        vss
    variable tap_layers {psubdiff psubdiffcont}
    variable well_layer nwell
    variable well_gds   {{64 20} {64 16}}
    variable compass    {north east south west north-east south-east south-west north-west}
    variable root       [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------
#  Files
# ------------------------------------------------------------
# Copy of a GDS file that holds only the n-well shapes (well_gds, the
# drawing and pin layers) and the cell placements, with suffix added
# to every cell name so that it reads in beside the layout. The file
# has passed shapes::check_gds.
proc tap_rings::well_copy {source target suffix} {
    variable well_gds
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    set size [string length $data]

    set copy ""
    set element ""
    set start -1
    set layer ""
    set position 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$length < 4} {
            break
        }
        set record [string range $data $position [expr {$position + $length - 1}]]
        incr position $length

        # Cell names
        if {$type == 6 || $type == 18} {
            set name [string trimright [string range $record 4 end] \x00]$suffix
            if {[string length $name] % 2} {
                append name \x00
            }
            set record [binary format Scucu [expr {4 + [string length $name]}] $type 6]$name
        }

        # Elements, kept whole or dropped at ENDEL
        if {$type in {8 9 10 11 12 20 21 45}} {
            set start $type
            set element ""
            set layer ""
        }
        if {$start < 0} {
            append copy $record
            continue
        }
        append element $record
        if {$type == 13} {
            binary scan $record @4Su layer
        } elseif {$type == 14 || $type == 46} {
            binary scan $record @4Su datatype
            lappend layer $datatype
        } elseif {$type == 17} {
            if {$start in {10 11} || ($start in {8 9 45} && $layer in $well_gds)} {
                append copy $element
            }
            set start -1
        }
    }

    set channel [open $target wb]
    puts -nonewline $channel $copy
    close $channel
}

# ------------------------------------------------------------
#  Schematics
# ------------------------------------------------------------
# Schematic of a cell, blocks/*/CELL.spice under the repository, or ""
# when no block holds one
proc tap_rings::schematic {cell} {
    variable root
    set paths {}
    foreach folder [lsort [glob -nocomplain -types d -directory [file join $root blocks] *]] {
        set path [file join $folder $cell.spice]
        if {[file exists $path]} {
            lappend paths $path
        }
    }
    if {[llength $paths] > 1} {
        error "cell $cell has the schematics [join [lmap path $paths {relative $path}] {, }]"
    }
    return [lindex $paths 0]
}

proc tap_rings::relative {path} {
    variable root
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# Pins and X instances of one subcircuit in a SPICE file, as {pins
# instances} with one {name cell} an instance. Names compare without
# case, as SPICE reads them.
proc tap_rings::subcircuit {path cell} {
    set text [shapes::read_text $path schematic]
    set lines {}
    foreach line [split [string map {\r {}} $text] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set pins {}
    set instances {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word]} {
                        break
                    }
                    lappend pins $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            return [list $pins $instances]
        }
        if {$first eq ".subckt"} {
            error "schematic [relative $path] opens [lindex $words 1] inside the subcircuit $cell"
        }
        if {[string match x* $first]} {
            set nodes [lmap word [lrange $words 1 end] {
                if {[string match *=* $word]} break
                set word
            }]
            if {![llength $nodes]} {
                error "schematic [relative $path] holds the instance [lindex $words 0] without a cell"
            }
            lappend instances [list [lindex $words 0] [lindex $nodes end]]
        }
    }
    if {$inside} {
        error "schematic [relative $path] ends inside the subcircuit $cell"
    }
    error "schematic [relative $path] holds no subcircuit $cell"
}

# Number of OTA instances in a cell's schematic, 0 when there is none,
# and the schematic's path
proc tap_rings::schematic_otas {cell} {
    variable ota_cell
    set path [schematic $cell]
    if {$path eq ""} {
        return {0 {}}
    }
    lassign [subcircuit $path $cell] - instances
    set count 0
    foreach instance $instances {
        if {[string equal -nocase [lindex $instance 1] $ota_cell]} {
            incr count
        }
    }
    return [list $count [relative $path]]
}

# Pins of the OTA from its own schematic
proc tap_rings::ota_pins {} {
    variable ota_cell
    set path [schematic $ota_cell]
    if {$path eq ""} {
        error "no schematic of $ota_cell under blocks"
    }
    set pins [lindex [subcircuit $path $ota_cell] 0]
    if {![llength $pins]} {
        error "schematic [relative $path] gives $ota_cell no pins"
    }
    return $pins
}

# ------------------------------------------------------------
#  Layout
# ------------------------------------------------------------
# Cells below parent that hold an instance of cell, other than parent
# itself. The search does not enter cell.
proc tap_rings::nested_holders {parent cell} {
    set holders {}
    set seen [list $parent $cell]
    set queue [cellname list children $parent]
    while {[llength $queue]} {
        set queue [lassign $queue def]
        if {$def in $seen} {
            continue
        }
        lappend seen $def
        set children [cellname list children $def]
        if {$cell in $children} {
            lappend holders $def
        }
        lappend queue {*}$children
    }
    return [lsort $holders]
}

proc tap_rings::descendants {parent} {
    set seen {}
    set queue [cellname list children $parent]
    while {[llength $queue]} {
        set queue [lassign $queue def]
        if {$def ni $seen} {
            lappend seen $def
            lappend queue {*}[cellname list children $def]
        }
    }
    return [lsort $seen]
}

# Port names of the loaded cell
proc tap_rings::ports {} {
    box values 0 0 0 0
    set names {}
    set last [port last]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend names [port $index name]
        if {$index == $last} {
            break
        }
    }
    return $names
}

# Flattens the loaded cell without labels into flat and writes
# flat.mag into work. Returns the file's path.
proc tap_rings::write_flat {flat work} {
    flatten -nolabels $flat
    load $flat
    set path [file join $work $flat.mag]
    file delete $path
    cellname filepath $flat $work
    writeall force $flat
    return $path
}

# Paint of a cell flattened, as sorted {layer x0 y0 x1 y1} items in
# internal units with the lower left corner at 0 0. Magic saves the
# same paint as the same tiles, so two copies give equal lists.
proc tap_rings::paint_print {def work} {
    set print ${def}__tap_rings_print
    if {[cellname list exists $print] ne "0"} {
        error "cell $print is loaded already"
    }
    load $def
    set path [write_flat $print $work]

    lassign [tech lambda] lambda_a lambda_b
    set numerator 1
    set denominator 1
    set section ""
    set items {}
    foreach line [split [shapes::read_text $path "flattened cell"] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {$section in {checkpaint labels properties end}
                || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            continue
        }
        set item [list $section]
        foreach value [list $x0 $y0 $x1 $y1] {
            lappend item [expr {$value * $numerator * $lambda_b / ($denominator * $lambda_a)}]
        }
        lappend items $item
    }
    if {![llength $items]} {
        return {}
    }
    set left [tcl::mathfunc::min {*}[lmap item $items {lindex $item 1}]]
    set bottom [tcl::mathfunc::min {*}[lmap item $items {lindex $item 2}]]
    return [lsort [lmap item $items {
        lassign $item layer x0 y0 x1 y1
        list $layer [expr {$x0 - $left}] [expr {$y0 - $bottom}] [expr {$x1 - $left}] [expr {$y1 - $bottom}]
    }]]
}

# Cells below top that are OTAs, as a dict from cell to how it was
# known: "" for the OTA cell itself, or a phrase for a cell that is a
# copy of it or has its pins as ports. A merge or a copy renames cells
# (ota$1, ota_b), and such a cell must still be checked. sizes holds
# the width and height of every cell.
proc tap_rings::ota_cells {top sizes work} {
    variable ota_cell
    set pins [ota_pins]
    set cells [dict create]
    set print {}
    if {[dict exists $sizes $ota_cell]} {
        dict set cells $ota_cell ""
    }
    foreach def [descendants $top] {
        if {$def eq $ota_cell} {
            continue
        }
        if {[dict exists $cells $ota_cell] && [dict get $sizes $def] eq [dict get $sizes $ota_cell]} {
            if {$print eq ""} {
                set print [paint_print $ota_cell $work]
            }
            if {[paint_print $def $work] eq $print} {
                dict set cells $def "a copy of $ota_cell"
                continue
            }
        }
        load $def
        set ports [ports]
        set missing [lmap pin $pins {expr {$pin in $ports ? [continue] : $pin}}]
        if {![llength $missing]} {
            dict set cells $def "with the ports of $ota_cell"
        }
    }
    return $cells
}

# Reads the cell from the GDS file, finds the OTA instances of its top
# level, flattens it with the labels of every cell and saves the flat
# cell. Returns {scale instances rects wells flat}: um per internal
# unit, one {name box cell known} an OTA instance (known as in
# ota_cells), the p+ tap and n-well rectangles and the name of the flat
# cell, which is left loaded for the net tracing.
proc tap_rings::read_layout {layout cell work} {
    variable ota_cell
    variable tap_layers
    variable well_layer
    variable tech
    if {[tech name] ne $tech} {
        error "Magic runs the technology [tech name], and the tap layers are those of $tech"
    }
    shapes::check_gds $layout
    if {[cellname list exists $cell] ne "0"} {
        error "cell $cell is loaded already"
    }
    set flat ${cell}__tap_rings
    set suffix __tap_rings_wells
    foreach name [list $flat $cell$suffix $cell${suffix}_flat] {
        if {[cellname list exists $name] ne "0"} {
            error "cell $name is loaded already"
        }
    }

    gds read $layout
    if {[cellname list exists $cell] eq "0"} {
        error "cell $cell not found in $layout"
    }

    # GDS input draws pwell 0.13 um around every tap and diffusion, and
    # that pwell joins neighbouring taps. It is erased in every cell, so
    # that cell boxes are the drawn ones and taps connect only through
    # their contacts and metal.
    set sizes [dict create]
    foreach def [cellname list allcells] {
        if {$def eq "(UNNAMED)"} {
            continue
        }
        load $def
        select top cell
        erase pwell
        select clear
        select top cell
        if {[catch {select bbox} box] || [llength $box] != 4} {
            set box {0 0 0 0}
        }
        select clear
        lassign $box x0 y0 x1 y1
        dict set sizes $def [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }

    # OTA instances, the OTA cell's own first
    file mkdir $work
    set otas [ota_cells $cell $sizes $work]
    load $cell
    set defs [lsort [dict keys $otas]]
    if {$ota_cell in $defs} {
        set defs [linsert [lsearch -all -inline -exact -not $defs $ota_cell] 0 $ota_cell]
    }
    foreach def $defs {
        set holders [nested_holders $cell $def]
        if {[llength $holders]} {
            error "cell $def is placed inside [join $holders {, }], and only instances in $cell are checked"
        }
    }
    set instances {}
    foreach instance [cellname list childinst $cell] {
        set def [lindex [instance list celldef $instance] 0]
        if {$def eq ""} {
            error "the instance $instance of $cell cannot be read"
        }
        if {![dict exists $otas $def]} {
            continue
        }
        select clear
        select cell $instance
        lappend instances [list $instance [select bbox] $def [dict get $otas $def]]
    }
    select clear
    set instances [lsort -dictionary -index 0 $instances]

    # Labels of subcells keep their instance path (ota_0.inp), so a ring
    # shorted to a net that is named only inside a subcell is still
    # seen. Isolated substrate joins taps as pwell does, and it goes.
    flatten $flat
    load $flat
    select top cell
    erase isosub
    select clear
    file delete [file join $work $flat.mag]
    cellname filepath $flat $work
    writeall force $flat
    if {![file exists [file join $work $flat.mag]]} {
        error "Magic wrote no $flat.mag into $work"
    }

    # GDS input paints pwell 0.13 um around every tap and diffusion outside
    # n-well, over the n-well, so n-well reaching less than that into a
    # ring would be lost. The n-well is read again from a copy of the
    # layout that holds nothing else.
    set wells_top $cell$suffix
    set wells_flat $cell${suffix}_flat
    well_copy $layout [file join $work $wells_top.gds] $suffix
    gds read [file join $work $wells_top.gds]
    if {[cellname list exists $wells_top] eq "0"} {
        error "cell $wells_top not found in the n-well copy of $layout"
    }
    load $wells_top
    write_flat $wells_flat $work
    load $flat

    set scale [expr {[magic::i2u 1000000] / 1000000.0}]
    set rects [shapes::mag_rects [file join $work $flat.mag] $tap_layers]
    set wells [shapes::mag_rects [file join $work $wells_flat.mag] $well_layer]
    return [list $scale $instances $rects $wells $flat]
}

# Labels on the net of the tap at the lower left corner of a rectangle
# in the loaded flat cell, sorted and without repeats. Extraction would
# put every p tap on the substrate node, so the net is traced with net
# selection, which follows contacts and metal only once pwell is gone.
proc tap_rings::net_labels {rect} {
    variable tap_layers
    lassign $rect x0 y0
    select clear
    box values ${x0}i ${y0}i ${x0}i ${y0}i
    select net [join $tap_layers ,]
    set labels {}
    foreach label [lindex [what -list] 1] {
        lappend labels [lindex $label 0]
    }
    select clear
    return [lsort -unique $labels]
}

# Nets that a ring's labels name. A label of a subcell whose last part
# is vss (ota_0.vss) stands for vss. Of the other labels only the least
# deep are named, because a net named in the top cell or at a subcell's
# port is also named by the ports of the cells below.
proc tap_rings::net_names {labels} {
    variable net
    set names {}
    set others {}
    foreach label $labels {
        set parts [split $label .]
        if {[lindex $parts end] eq $net} {
            lappend names $net
        } else {
            lappend others [list [llength $parts] $label]
        }
    }
    if {[llength $others]} {
        set depth [tcl::mathfunc::min {*}[lmap other $others {lindex $other 0}]]
        foreach other $others {
            if {[lindex $other 0] == $depth} {
                lappend names [lindex $other 1]
            }
        }
    }
    return [lsort -unique $names]
}

# ------------------------------------------------------------
#  Geometry
# ------------------------------------------------------------
# Parts of a rectangle outside a box, at most four
proc tap_rings::subtract {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    if {$bx0 >= $x1 || $bx1 <= $x0 || $by0 >= $y1 || $by1 <= $y0} {
        return [list $rect]
    }
    set parts {}
    if {$by0 > $y0} {
        lappend parts [list $x0 $y0 $x1 $by0]
    }
    if {$by1 < $y1} {
        lappend parts [list $x0 $by1 $x1 $y1]
    }
    set low [expr {max($y0, $by0)}]
    set high [expr {min($y1, $by1)}]
    if {$bx0 > $x0} {
        lappend parts [list $x0 $low $bx0 $high]
    }
    if {$bx1 < $x1} {
        lappend parts [list $bx1 $low $x1 $high]
    }
    return $parts
}

# Tap inside an OTA box belongs to the OTA's own ring and never counts
proc tap_rings::outside {rects boxes} {
    foreach box $boxes {
        set kept {}
        foreach rect $rects {
            lappend kept {*}[subtract $rect $box]
        }
        set rects $kept
    }
    return $rects
}

# Union of rectangles as strips. Each horizontal slab between two
# consecutive y values is cut into merged x intervals, and an interval
# that repeats in the next slab extends its strip upward. Contact cuts
# and the tap around them become a few strips this way.
proc tap_rings::strips {rects} {
    if {![llength $rects]} {
        return {}
    }
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set waiting [lsort -integer -index 1 $rects]
    set active {}
    set open [dict create]
    set strips {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        while {[llength $waiting] && [lindex $waiting 0 1] <= $low} {
            set waiting [lassign $waiting rect]
            lappend active $rect
        }
        set active [lmap rect $active {
            if {[lindex $rect 3] <= $low} continue
            set rect
        }]

        set intervals {}
        foreach rect [lsort -integer -index 0 $active] {
            lassign $rect x0 - x1
            if {[llength $intervals] && $x0 <= [lindex $intervals end 1]} {
                lset intervals end 1 [expr {max($x1, [lindex $intervals end 1])}]
            } else {
                lappend intervals [list $x0 $x1]
            }
        }

        set next [dict create]
        foreach interval $intervals {
            if {[dict exists $open $interval]} {
                dict set next $interval [dict get $open $interval]
            } else {
                dict set next $interval $low
            }
        }
        dict for {interval start} $open {
            if {![dict exists $next $interval]} {
                lassign $interval x0 x1
                lappend strips [list $x0 $start $x1 $low]
            }
        }
        set open $next
    }
    set top [lindex $ys end]
    dict for {interval start} $open {
        lassign $interval x0 x1
        lappend strips [list $x0 $start $x1 $top]
    }
    return $strips
}

proc tap_rings::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        set x0 [expr {min($x0, [lindex $rect 0])}]
        set y0 [expr {min($y0, [lindex $rect 1])}]
        set x1 [expr {max($x1, [lindex $rect 2])}]
        set y1 [expr {max($y1, [lindex $rect 3])}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# A region encloses a box when a flood fill from the box over the rest
# of the plane cannot reach the border. The plane is cut into cells at
# every rectangle and box edge, so the fill is exact. It also steps
# diagonally, because two tap corners that only touch leave a gap.
proc tap_rings::encloses {rects box} {
    lassign [bbox $rects] rx0 ry0 rx1 ry1
    lassign $box bx0 by0 bx1 by1
    if {!($rx0 < $bx0 && $ry0 < $by0 && $rx1 > $bx1 && $ry1 > $by1)} {
        return 0
    }

    set xs [list [expr {$rx0 - 1}] [expr {$rx1 + 1}] $bx0 $bx1]
    set ys [list [expr {$ry0 - 1}] [expr {$ry1 + 1}] $by0 $by1]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set column_of [dict create]
    set index 0
    foreach x $xs {
        dict set column_of $x $index
        incr index
    }
    set row_of [dict create]
    set index 0
    foreach y $ys {
        dict set row_of $y $index
        incr index
    }

    # Cells under tap
    set blocked [dict create]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set column [dict get $column_of $x0]} {$column < [dict get $column_of $x1]} {incr column} {
            for {set row [dict get $row_of $y0]} {$row < [dict get $row_of $y1]} {incr row} {
                dict set blocked $column,$row 1
            }
        }
    }

    # Fill from every cell of the box
    set reached [dict create]
    set stack {}
    for {set column [dict get $column_of $bx0]} {$column < [dict get $column_of $bx1]} {incr column} {
        for {set row [dict get $row_of $by0]} {$row < [dict get $row_of $by1]} {incr row} {
            dict set reached $column,$row 1
            lappend stack [list $column $row]
        }
    }
    while {[llength $stack]} {
        lassign [lindex $stack end] column row
        set stack [lreplace $stack end end]
        if {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1} {
            return 0
        }
        foreach {step_x step_y} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set key [expr {$column + $step_x}],[expr {$row + $step_y}]
            if {[dict exists $blocked $key] || [dict exists $reached $key]} {
                continue
            }
            dict set reached $key 1
            lappend stack [list [expr {$column + $step_x}] [expr {$row + $step_y}]]
        }
    }
    return 1
}

# For every instance, the regions of tap outside all OTA boxes that
# enclose its box. Returns one list of regions an instance. A ring
# around several OTAs encloses each of them.
proc tap_rings::rings {instances rects} {
    set boxes [lmap instance $instances {lindex $instance 1}]
    set regions [shapes::regions [strips [outside $rects $boxes]]]
    set result {}
    foreach box $boxes {
        set around {}
        foreach region $regions {
            if {[encloses $region $box]} {
                lappend around $region
            }
        }
        lappend result $around
    }
    return $result
}

proc tap_rings::in_compass_order {places} {
    variable compass
    return [lmap place $compass {expr {$place in $places ? $place : [continue]}}]
}

# Where n-well overlaps a ring around a box, as {sides corners}: the
# sides of the box next to which it lies, or the corners (south-west)
# when it covers no side. Both are empty when the ring is clear of
# n-well, and n-well that only touches the ring does not count.
proc tap_rings::well_sides {region wells box} {
    lassign $box bx0 by0 bx1 by1
    set sides {}
    set corners {}
    foreach rect $region {
        lassign $rect x0 y0 x1 y1
        foreach well $wells {
            lassign $well wx0 wy0 wx1 wy1
            set px0 [expr {max($x0, $wx0)}]
            set py0 [expr {max($y0, $wy0)}]
            set px1 [expr {min($x1, $wx1)}]
            set py1 [expr {min($y1, $wy1)}]
            if {$px0 >= $px1 || $py0 >= $py1} {
                continue
            }
            set east_west [expr {$px1 <= $bx0 ? "west" : ($px0 >= $bx1 ? "east" : "")}]
            set north_south [expr {$py1 <= $by0 ? "south" : ($py0 >= $by1 ? "north" : "")}]
            if {$east_west ne "" && $north_south ne ""} {
                lappend corners $north_south-$east_west
            } else {
                lappend sides $east_west$north_south
            }
        }
    }
    if {[llength $sides]} {
        return [list [in_compass_order $sides] {}]
    }
    return [list {} [in_compass_order $corners]]
}

# ------------------------------------------------------------
#  Judging
# ------------------------------------------------------------
proc tap_rings::net_text {names} {
    if {![llength $names]} {
        return "an unlabelled net"
    }
    return [join $names +]
}

proc tap_rings::and_list {words} {
    if {[llength $words] < 2} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Where the n-well lies, over every ring in n-well around one box
proc tap_rings::well_text {rings} {
    set sides {}
    set corners {}
    foreach ring $rings {
        lassign $ring - ring_sides ring_corners
        lappend sides {*}$ring_sides
        lappend corners {*}$ring_corners
    }
    if {[llength $sides]} {
        set sides [in_compass_order $sides]
        return "on the [and_list $sides] [expr {[llength $sides] == 1 ? {side} : {sides}}]"
    }
    set corners [in_compass_order $corners]
    return "at the [and_list $corners] [expr {[llength $corners] == 1 ? {corner} : {corners}}]"
}

# Returns {status lines}, status 0 for a pass. records holds, for every
# instance, one {names sides corners} a ring around it (see net_names
# and well_sides). An instance passes when one ring is clear of n-well
# and its nets are vss alone. A ring in n-well contacts no substrate
# there and loses its contacts in GDS input, so its net says nothing,
# and n-well is named before any net. The first failing instance in
# name order is named on the last line, unless the cell holds fewer
# OTAs than its schematic.
proc tap_rings::judge {cell instances records scale {expected 0} {schematic ""}} {
    variable ota_cell
    variable net
    set lines {}
    set found [llength $instances]
    if {!$found} {
        set reason "no instance of $ota_cell in $cell"
        if {$expected} {
            append reason ", and its schematic $schematic has $expected"
        }
        lappend lines "tap_rings: FAIL $cell: $reason"
        return [list 1 $lines]
    }

    set failing {}
    set first ""
    foreach instance $instances rings $records {
        lassign $instance name box def known
        set box_text [join [lmap value $box {format %.3f [expr {$value * $scale}]}]]
        set who $name
        if {$known ne ""} {
            set who "$name ($def, $known)"
        }
        set good 0
        set in_well {}
        set texts {}
        foreach ring $rings {
            lassign $ring names sides corners
            if {[llength $sides] || [llength $corners]} {
                lappend in_well $ring
            } elseif {$names eq [list $net]} {
                set good 1
            }
            lappend texts [net_text $names]
        }
        set texts [lsort -unique $texts]

        if {![llength $rings]} {
            set verdict "no closed ring"
            set reason "$who is not enclosed by a closed p+ tap ring"
        } elseif {$good} {
            set verdict "ring on $net"
            set reason ""
        } elseif {[llength $in_well] == 1} {
            set verdict "ring in n-well"
            set reason "$who is enclosed by a p+ tap ring that lies in n-well [well_text $in_well]"
        } elseif {[llength $in_well]} {
            set verdict "rings in n-well"
            set reason "$who is enclosed by p+ tap rings that lie in n-well [well_text $in_well]"
        } else {
            set nets_text [join $texts {, }]
            if {[llength $texts] == 1} {
                set verdict "ring on $nets_text"
                set reason "$who is enclosed only by a p+ tap ring on $nets_text, not $net"
            } else {
                set verdict "rings on $nets_text"
                set reason "$who is enclosed only by p+ tap rings on $nets_text, not $net"
            }
        }
        lappend lines [format "tap_rings: %-10s box %s um  %s" $name $box_text $verdict]
        if {$reason ne ""} {
            lappend failing $name
            if {$first eq ""} {
                set first $reason
            }
        }
    }

    if {$found < $expected} {
        lappend lines "tap_rings: FAIL $cell: [shapes::plural $found {OTA instance}] found in $cell,\
            and its schematic $schematic has $expected"
        return [list 1 $lines]
    }
    if {[llength $failing]} {
        lappend lines "tap_rings: FAIL $cell: $first, [llength $failing] of [shapes::plural $found {OTA instance}] failing"
        return [list 1 $lines]
    }
    lappend lines "tap_rings: PASS $cell"
    return [list 0 $lines]
}

# ------------------------------------------------------------
#  Check
# ------------------------------------------------------------
# Returns {status lines}. Any error, in Magic or here, is a failure.
proc tap_rings::check {layout {cell ""} {work ""}} {
    if {$cell eq ""} {
        set cell [file rootname [file tail $layout]]
    }
    if {$cell eq ""} {
        set cell unknown
    }
    if {[catch {
        if {$work eq ""} {
            set work [file join build tap_rings $cell]
        }
        lassign [read_layout $layout $cell $work] scale instances rects wells flat
        lassign [schematic_otas $cell] expected schematic
        set records {}
        foreach instance $instances around [rings $instances $rects] {
            set box [lindex $instance 1]
            lappend records [lmap region $around {
                list [net_names [net_labels [lindex $region 0]]] {*}[well_sides $region $wells $box]
            }]
        }
        set result [judge $cell $instances $records $scale $expected $schematic]
    } message]} {
        return [list 1 [list "tap_rings: FAIL $cell: $message"]]
    }
    return $result
}

proc tap_rings::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        puts "usage: magic -dnull -noconsole -rcfile RC checks/tap_rings.tcl LAYOUT.gds \[CELL \[WORK_DIR\]\]"
        puts "tap_rings: FAIL unknown: expected a layout, a cell and a work folder at most, got [llength $arguments] arguments"
        return 1
    }
    lassign [check {*}$arguments] status lines
    puts [join $lines \n]
    return $status
}

# Run only when Magic was given this script, never when a test sources it
set tap_rings::script [file normalize [info script]]
set tap_rings::position [lsearch -exact [lmap word $::argv {file normalize $word}] $tap_rings::script]
if {$tap_rings::position >= 0} {
    if {[catch {tap_rings::main [lrange $::argv [expr {$tap_rings::position + 1}] end]} status]} {
        puts "tap_rings: FAIL unknown: $status"
        set status 1
    }
    exit $status
}
