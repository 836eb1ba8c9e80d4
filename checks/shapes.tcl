# ============================================================
#  shapes.tcl   files and rectangles shared by the own checks
# ============================================================
# Plain Tcl, sourced by checks/centroid.tcl, checks/tap_rings.tcl,
# checks/mim_overlap.tcl and benches/sar_weights.tcl. Only mag_rects
# needs Magic.
namespace eval shapes {}

# ------------------------------------------------------------
#  Files
# ------------------------------------------------------------
proc shapes::plural {count word} {
    if {$count == 1} {
        return "1 $word"
    }
    return "$count ${word}s"
}

proc shapes::check_file {path what} {
    if {$path eq ""} {
        error "no $what given"
    }
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path cannot be read"
    }
}

proc shapes::read_text {path what} {
    check_file $path $what
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Magic reports a broken GDS file on its console and reads on, so a
# file cut short can still yield the top cell. The record chain is
# walked before Magic reads the file: a HEADER record, lengths of at
# least four even bytes that end inside the file, known record types,
# and an ENDLIB record followed by nothing but zero padding.
proc shapes::check_gds {path} {
    check_file $path layout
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

# Rectangles of the given layers in a saved .mag file, in internal
# units. Magic writes a file in lambda when every coordinate allows it,
# and in smaller steps under a magscale line otherwise, so each file is
# scaled by its own header. tech lambda gives the internal units per
# lambda as a ratio.
proc shapes::mag_rects {path layers} {
    lassign [tech lambda] lambda_a lambda_b
    set numerator 1
    set denominator 1
    set rects {}
    set section ""
    foreach line [split [read_text $path "flattened layout"] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {$section in $layers && [string match "rect *" $line]} {
            set values [regexp -all -inline {\S+} [string range $line 5 end]]
            if {[llength $values] != 4} {
                error "$path: unparsed line '$line'"
            }
            set rect {}
            foreach value $values {
                if {![string is integer -strict $value]} {
                    error "$path: unparsed line '$line'"
                }
                set scaled [expr {$value * $numerator * $lambda_b}]
                set divisor [expr {$denominator * $lambda_a}]
                if {$scaled % $divisor} {
                    error "$path: line '$line' is off the internal grid"
                }
                lappend rect [expr {$scaled / $divisor}]
            }
            lappend rects $rect
        }
    }
    return $rects
}

# ------------------------------------------------------------
#  Connected rectangles
# ------------------------------------------------------------
# Two rectangles belong to one region when they overlap or share an
# edge of some length. A shared corner alone does not connect.
proc shapes::joined {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x_overlap [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set y_overlap [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {($x_overlap > 0 && $y_overlap >= 0) || ($x_overlap >= 0 && $y_overlap > 0)}]
}

# Keys of the coarse grid squares that an integer rectangle touches, so
# that only near rectangles are ever compared
proc shapes::squares {rect} {
    set size 2000
    lassign $rect x0 y0 x1 y1
    set keys {}
    for {set column [expr {$x0 / $size}]} {$column <= $x1 / $size} {incr column} {
        for {set row [expr {$y0 / $size}]} {$row <= $y1 / $size} {incr row} {
            lappend keys $column,$row
        }
    }
    return $keys
}

proc shapes::root {parents index} {
    while {[lindex $parents $index] != $index} {
        set index [lindex $parents $index]
    }
    return $index
}

# Groups rectangles into connected regions, one list of rectangles a
# region, in order of their first rectangle
proc shapes::regions {rects} {
    set count [llength $rects]
    set parents {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parents $index
    }

    set members [dict create]
    set index 0
    foreach rect $rects {
        foreach key [squares $rect] {
            dict lappend members $key $index
        }
        incr index
    }

    dict for {key indices} $members {
        foreach first $indices {
            foreach second $indices {
                if {$second <= $first || ![joined [lindex $rects $first] [lindex $rects $second]]} {
                    continue
                }
                set root_first [root $parents $first]
                set root_second [root $parents $second]
                if {$root_first != $root_second} {
                    lset parents [expr {max($root_first, $root_second)}] [expr {min($root_first, $root_second)}]
                }
            }
        }
    }

    set numbers [dict create]
    set groups {}
    for {set index 0} {$index < $count} {incr index} {
        set root [root $parents $index]
        if {![dict exists $numbers $root]} {
            dict set numbers $root [llength $groups]
            lappend groups {}
        }
        set number [dict get $numbers $root]
        lset groups $number [concat [lindex $groups $number] [list [lindex $rects $index]]]
    }
    return $groups
}
