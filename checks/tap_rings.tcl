# ============================================================
#  tap_rings.tcl   p+ tap rings around the OTAs of a section
# ============================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     checks/tap_rings.tcl LAYOUT.gds [CELL [WORK_DIR]]
# CELL defaults to the root name of LAYOUT. WORK_DIR receives the
# flattened cell (default build/tap_rings/CELL). The last line is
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
}

# ------------------------------------------------------------
#  Files
# ------------------------------------------------------------
# Magic reports a broken GDS file on its console and reads on, so a
# file cut short could still yield the top cell. The record chain is
# walked here first: a HEADER record, lengths of at least four even
# bytes that end inside the file, known record types, and an ENDLIB
# record followed by nothing but zero padding.
proc tap_rings::check_gds {path} {
    shapes::check_file $path layout
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]

    if {$size < 4 || ![binary scan $data @2cu type] || $type != 0} {
        error "layout $path is not a GDS file, it does not start with a HEADER record"
    }
    set position 0
    while {1} {
        if {$position + 4 > $size} {
            error "layout $path ends without an ENDLIB record"
        }
        binary scan $data @${position}Sucu length type
        if {$length < 4 || $length % 2} {
            error "layout $path holds a record of length $length at byte $position"
        }
        if {$type > 0x3b} {
            error "layout $path holds the unknown record type $type at byte $position"
        }
        if {$position + $length > $size} {
            error "layout $path is cut short inside the record at byte $position"
        }
        incr position $length
        if {$type == 4} {
            break
        }
    }
    if {[string trimright [string range $data $position end] \x00] ne ""} {
        error "layout $path holds data after its ENDLIB record"
    }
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

# Reads the cell from the GDS file, finds the OTA instances of its top
# level, flattens it with the top cell's labels only and saves the flat
# cell. Returns {scale instances rects flat}: um per internal unit, one
# {name box} an OTA instance, the p+ tap rectangles and the name of the
# flat cell, which is left loaded for the net tracing.
proc tap_rings::read_layout {layout cell work} {
    variable ota_cell
    variable tap_layers
    variable tech
    if {[tech name] ne $tech} {
        error "Magic runs the technology [tech name], and the tap layers are those of $tech"
    }
    check_gds $layout
    if {[cellname list exists $cell] ne "0"} {
        error "cell $cell is loaded already"
    }
    set flat ${cell}__tap_rings
    if {[cellname list exists $flat] ne "0"} {
        error "cell $flat is loaded already"
    }

    gds read $layout
    if {[cellname list exists $cell] eq "0"} {
        error "cell $cell not found in $layout"
    }

    # GDS input draws pwell 0.13 um around every tap and diffusion, and
    # that pwell joins neighbouring taps. It is erased in every cell, so
    # that cell boxes are the drawn ones and taps connect only through
    # their contacts and metal.
    foreach def [cellname list allcells] {
        if {$def eq "(UNNAMED)"} {
            continue
        }
        load $def
        select top cell
        erase pwell
        select clear
    }

    # OTA instances
    load $cell
    set holders [nested_holders $cell $ota_cell]
    if {[llength $holders]} {
        error "cell $ota_cell is placed inside [join $holders {, }], and only instances in $cell are checked"
    }
    set instances {}
    foreach instance [cellname list childinst $cell] {
        set def [instance list celldef $instance]
        if {$def eq ""} {
            error "the instance $instance of $cell cannot be read"
        }
        if {$def ne $ota_cell} {
            continue
        }
        select clear
        select cell $instance
        lappend instances [list $instance [select bbox]]
    }
    select clear
    set instances [lsort -dictionary -index 0 $instances]

    # Labels of subcells would name nets after themselves, so only the
    # top cell's labels are kept. Isolated substrate joins taps as pwell
    # does, and it goes as well.
    flatten -dotoplabels $flat
    load $flat
    select top cell
    erase isosub
    select clear
    file mkdir $work
    file delete [file join $work $flat.mag]
    cellname filepath $flat $work
    writeall force $flat
    if {![file exists [file join $work $flat.mag]]} {
        error "Magic wrote no $flat.mag into $work"
    }

    set scale [expr {[magic::i2u 1000000] / 1000000.0}]
    set rects [shapes::mag_rects [file join $work $flat.mag] $tap_layers]
    return [list $scale $instances $rects $flat]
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

# ------------------------------------------------------------
#  Judging
# ------------------------------------------------------------
proc tap_rings::net_text {labels} {
    if {![llength $labels]} {
        return "an unlabelled net"
    }
    return [join $labels +]
}

# Returns {status lines}, status 0 for a pass. nets holds, for every
# instance, the label lists of the regions around it. An instance
# passes when one of them carries the vss label and no other. The first
# failing instance in name order is named on the last line.
proc tap_rings::judge {cell instances nets scale} {
    variable ota_cell
    variable net
    set lines {}
    if {![llength $instances]} {
        lappend lines "tap_rings: FAIL $cell: no instance of $ota_cell in $cell"
        return [list 1 $lines]
    }

    set failing {}
    set first ""
    foreach instance $instances labels_of_rings $nets {
        lassign $instance name box
        set box_text [join [lmap value $box {format %.3f [expr {$value * $scale}]}]]
        set texts [lsort -unique [lmap labels $labels_of_rings {net_text $labels}]]
        if {![llength $texts]} {
            set verdict "no closed ring"
            set reason "$name is not enclosed by a closed p+ tap ring"
        } elseif {[list $net] in $labels_of_rings} {
            set verdict "ring on $net"
            set reason ""
        } else {
            set nets_text [join $texts {, }]
            if {[llength $texts] == 1} {
                set verdict "ring on $nets_text"
                set reason "$name is enclosed only by a p+ tap ring on $nets_text, not $net"
            } else {
                set verdict "rings on $nets_text"
                set reason "$name is enclosed only by p+ tap rings on $nets_text, not $net"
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

    if {[llength $failing]} {
        lappend lines "tap_rings: FAIL $cell: $first, [llength $failing] of [shapes::plural [llength $instances] {OTA instance}] failing"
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
        lassign [read_layout $layout $cell $work] scale instances rects flat
        set nets {}
        foreach around [rings $instances $rects] {
            lappend nets [lmap region $around {net_labels [lindex $region 0]}]
        }
        set result [judge $cell $instances $nets $scale]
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
