# ============================================================
#  route.tcl   wires and via stacks
# ============================================================
namespace eval dowel {
    variable metals {m1 m2 m3 m4}
}

# ------------------------------------------------------------
#  Wires
# ------------------------------------------------------------
proc dowel::route_check {argv} {
    set caller dowel::route
    set options [options $caller $argv {layer width points bend kit}]
    set kit [check_kit $caller $options]
    set layer [check_choice $caller layer $options $dowel::metals]
    set width [check_length $caller width $options \
        [rule ${layer}_width $kit] [rule box_max $kit] $dowel::device_grid]
    set points [check_path $caller points $options]
    set bend [check_choice $caller bend $options {hv vh} hv]
    return [dict create kit $kit layer $layer width $width points $points bend $bend]
}

# A step that is neither horizontal nor vertical turns once, horizontal
# first for bend hv and vertical first for vh.
proc dowel::route_corners {points bend} {
    set corners [lrange $points 0 1]
    foreach {x1 y1} [lrange $points 2 end] {
        lassign [lrange $corners end-1 end] x0 y0
        if {$x0 != $x1 && $y0 != $y1} {
            if {$bend eq "hv"} {
                lappend corners $x1 $y0
            } else {
                lappend corners $x0 $y1
            }
        }
        lappend corners $x1 $y1
    }
    return $corners
}

proc dowel::route_plan {params} {
    dict with params {}
    set half [expr {$width / 2.0}]
    set corners [route_corners $points $bend]
    set shapes {}
    foreach {x0 y0} [lrange $corners 0 end-2] {x1 y1} [lrange $corners 2 end] {
        if {$x1 eq {}} break
        lappend shapes [list $layer \
            [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]]
    }
    return [snap_shapes $shapes]
}

proc dowel::route {args} {
    set shapes [route_plan [route_check $args]]
    paint_shapes $shapes
    return $shapes
}

# ------------------------------------------------------------
#  Via stacks
# ------------------------------------------------------------
proc dowel::via_check {argv} {
    set caller dowel::via
    set options [options $caller $argv {from to at kit}]
    set kit [check_kit $caller $options]
    set from [check_choice $caller from $options $dowel::metals]
    set to [check_choice $caller to $options $dowel::metals]
    if {$from eq $to} {
        error "$caller: -to $to equals -from, allowed to one of the other metals"
    }
    set at [check_point $caller at $options]
    return [dict create kit $kit from $from to $to at $at]
}

# Side of the square pad of a metal that holds the vias below and above it
proc dowel::via_pad {metal low high {kit sky130}} {
    set level [string index $metal end]
    set extra [rule via_metal_extra $kit]
    set side 0.0
    foreach via [list via[expr {$level - 1}] via$level] number [list [expr {$level - 1}] $level] {
        if {$number >= $low && $number < $high} {
            set side [expr {max($side, [rule ${via}_size $kit] + 2 * $extra)}]
        }
    }
    set side [expr {max($side, sqrt([rule ${metal}_area $kit]))}]
    return [snap_up $side 0.01]
}

proc dowel::via_plan {params} {
    dict with params {}
    lassign $at x y
    set low [expr {min([string index $from end], [string index $to end])}]
    set high [expr {max([string index $from end], [string index $to end])}]
    set shapes {}
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {[via_pad m$level $low $high $kit] / 2.0}]
        lappend shapes [list m$level [expr {$x - $half}] [expr {$y - $half}] \
                                     [expr {$x + $half}] [expr {$y + $half}]]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {[rule via${level}_size $kit] / 2.0}]
        lappend shapes [list via$level [expr {$x - $half}] [expr {$y - $half}] \
                                       [expr {$x + $half}] [expr {$y + $half}]]
    }
    return [snap_shapes $shapes]
}

proc dowel::via {args} {
    set shapes [via_plan [via_check $args]]
    paint_shapes $shapes
    return $shapes
}
