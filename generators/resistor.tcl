# ============================================================
#  resistor.tcl   res_xhigh_po strings and interleaved arrays
# ============================================================
namespace eval dowel {
    # Poly resistor to diffusion (poly.9), held neither by the kit's
    # ruleset nor by the rule table. It spaces the tap ring from the units.
    variable xpres_diff_spacing 0.48
}

# ------------------------------------------------------------
#  Kit unit
# ------------------------------------------------------------
# Widths that have a drawing procedure of their own in the kit
proc dowel::resistor_widths {kit} {
    kit_rules $kit
    set widths {}
    foreach command [info commands ::sky130::sky130_fd_pr__res_xhigh_po_*_defaults] {
        lappend widths [format %.2f [dict get [$command] w]]
    }
    if {![llength $widths]} {
        error "kit $kit has no res_xhigh_po generator"
    }
    return [lsort -real $widths]
}

proc dowel::resistor_device {width} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
}

proc dowel::resistor_kit_params {width length nx m} {
    set device [resistor_device $width]
    return [dict merge [::sky130::${device}_defaults] \
        [dict create w $width l $length nx $nx m $m guard 0]]
}

# Outline and head metal of one unit about its origin, and the column and
# row pitch of the kit's own two by two array, so no spacing is typed here.
proc dowel::resistor_shape {width length scratch} {
    set device [resistor_device $width]
    in_new_cell $scratch {
        ::sky130::${device}_draw [resistor_kit_params $width $length 1 1]
        set outline [paint_bbox xpc]
        lassign $outline x0 y0 x1 y1
        set top [paint_bbox m1 [list $x0 0 $x1 $y1]]
        set bottom [paint_bbox m1 [list $x0 $y0 $x1 0]]
    }
    delete_cell $scratch

    in_new_cell $scratch {
        ::sky130::${device}_draw [resistor_kit_params $width $length 2 2]
        lassign [paint_bbox xpc] a0 b0 a1 b1
    }
    delete_cell $scratch

    return [dict create outline $outline top $top bottom $bottom \
        pitch_x [snap [expr {($a1 - $a0) - ($x1 - $x0)}]] \
        pitch_y [snap [expr {($b1 - $b0) - ($y1 - $y0)}]]]
}

# ------------------------------------------------------------
#  Nominal value
# ------------------------------------------------------------
# Model value of one unit at tt and 27 C, from the length fit that
# build/units.tcl holds for each width. A missing or garbled entry fails,
# because a zero would read as a value.
proc dowel::resistor_unit_ohms {caller width length} {
    set advice "source build/units.tcl (made by make build/units.tcl)"
    if {![info exists ::dowel::res_fit]} {
        error "$caller: no dowel::res_fit for the resistance, $advice"
    }
    set table $::dowel::res_fit
    if {[catch {dict size $table}]} {
        error "$caller: dowel::res_fit {$table} is not a dict of width to {per_um end}, $advice"
    }

    set found 0
    dict for {key value} $table {
        if {[is_decimal $key] && abs([decimal $key] - $width) < 1e-9} {
            set entry $value
            set found 1
        }
    }
    if {!$found} {
        error "$caller: dowel::res_fit has no entry for width $width, $advice"
    }
    set figures {}
    foreach name {per_um end} {
        if {[catch {dict exists $entry $name} present] || !$present
                || ![is_decimal [dict get $entry $name]]} {
            error "$caller: dowel::res_fit entry {$entry} for width $width has no number $name, $advice"
        }
        dict set figures $name [decimal [dict get $entry $name]]
    }
    if {[dict get $figures per_um] <= 0} {
        error "$caller: dowel::res_fit entry {$entry} for width $width has per_um not above 0, $advice"
    }

    set ohms [expr {[dict get $figures per_um] * $length + [dict get $figures end]}]
    if {$ohms <= 0} {
        error "$caller: dowel::res_fit entry {$entry} for width $width gives\
            [format %.6g $ohms] ohm at $length um, $advice"
    }
    return $ohms
}

# ------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------
proc dowel::check_resistor_width {caller options kit} {
    set widths [resistor_widths $kit]
    set allowed "width one of: [join $widths {, }]"
    set text [given $caller width $options {} $allowed]
    if {![is_decimal $text]} {
        error "$caller: -width $text is not a number, allowed $allowed"
    }
    foreach width $widths {
        if {abs([decimal $text] - $width) < 1e-9} {
            return $width
        }
    }
    error "$caller: -width $text is not known, allowed $allowed"
}

# The kit's own unit at its lmin of 0.50 um fails poly.1a in Magic's
# rules at every width, so the shortest unit is one grid step longer.
proc dowel::check_unit_length {caller options width kit} {
    set defaults [::sky130::[resistor_device $width]_defaults]
    set shortest [snap [expr {[dict get $defaults lmin] + $dowel::device_grid}]]
    return [check_length $caller unit_length $options \
        $shortest [rule device_l_max $kit] $dowel::device_grid]
}

proc dowel::resistor_string_check {argv} {
    set caller dowel::resistor_string
    set options [options $caller $argv {cell width unit_length units dummies kit}]
    set kit [check_kit $caller $options]
    set cell [check_cell $caller $options]
    set width [check_resistor_width $caller $options $kit]
    set unit_length [check_unit_length $caller $options $width $kit]
    set count_max [rule count_max $kit]
    set units [check_count $caller units $options 1 $count_max]
    set dummies [check_count $caller dummies $options 1 $count_max 1]
    set ohms [expr {$units * [resistor_unit_ohms $caller $width $unit_length]}]
    return [dict create cell $cell kit $kit width $width unit_length $unit_length \
        units $units dummies $dummies ohms $ohms]
}

# Each string is {name units from to}. Names and nets follow the rule for
# cell names, and every count is even because the centroid needs it.
proc dowel::check_strings {caller options count_max} {
    set name_rule {^[A-Za-z][A-Za-z0-9_]*$}
    set allowed "strings a list of {name units from to}, units an even integer\
        from 2 to $count_max, names and nets of letters, digits and _"
    set text [given $caller strings $options {} $allowed]
    if {[catch {llength $text} count] || $count == 0} {
        error "$caller: -strings {$text} is not a list of strings, allowed $allowed"
    }
    if {$count > $count_max} {
        error "$caller: -strings holds $count strings, allowed at most $count_max"
    }
    set strings {}
    set names {}
    foreach record $text {
        if {[catch {llength $record} fields] || $fields != 4} {
            error "$caller: -strings record {$record} is not {name units from to}, allowed $allowed"
        }
        lassign $record name units from to
        foreach item [list $name $from $to] {
            if {![regexp $name_rule $item]} {
                error "$caller: -strings record {$record} holds $item, not a valid name, allowed $allowed"
            }
        }
        if {$name in $names} {
            error "$caller: -strings names $name twice, allowed $allowed"
        }
        if {$from eq $to} {
            error "$caller: -strings string $name starts and ends on $from, allowed $allowed"
        }
        if {![regexp {^[+-]?[0-9]+$} $units]} {
            error "$caller: -strings string $name units $units is not an integer, allowed $allowed"
        }
        scan $units %d value
        if {$value < 2 || $value > $count_max} {
            error "$caller: -strings string $name units $units is out of range, allowed $allowed"
        }
        if {$value % 2} {
            error "$caller: -strings string $name units $units is odd, allowed $allowed"
        }
        lappend names $name
        lappend strings [list $name $value $from $to]
    }
    return $strings
}

# The default port order is the nets in order of use, then vss.
proc dowel::check_ports {caller options strings} {
    set nets {}
    foreach record $strings {
        foreach net [lrange $record 2 3] {
            if {$net ni $nets && $net ne "vss"} {
                lappend nets $net
            }
        }
    }
    lappend nets vss
    set allowed "ports every net of the strings and vss, once each"
    set text [given $caller ports $options [list $nets] $allowed]
    if {[catch {llength $text}]} {
        error "$caller: -ports {$text} is not a list, allowed $allowed"
    }
    set seen {}
    foreach net $text {
        if {$net in $seen} {
            error "$caller: -ports names $net twice, allowed $allowed"
        }
        if {$net ni $nets} {
            error "$caller: -ports names $net, which no string uses, allowed $allowed"
        }
        lappend seen $net
    }
    foreach net $nets {
        if {$net ni $seen} {
            error "$caller: -ports misses $net, allowed $allowed"
        }
    }
    return $seen
}

proc dowel::resistor_array_check {argv} {
    set caller dowel::resistor_array
    set options [options $caller $argv {cell width unit_length strings rows dummies ports kit}]
    set kit [check_kit $caller $options]
    set cell [check_cell $caller $options]
    set width [check_resistor_width $caller $options $kit]
    set unit_length [check_unit_length $caller $options $width $kit]
    set count_max [rule count_max $kit]
    set strings [check_strings $caller $options $count_max]
    set rows [check_count $caller rows $options 1 $count_max]
    foreach record $strings {
        lassign $record name units
        if {$units % $rows || ($units / $rows) % 2} {
            error "$caller: -rows $rows does not split string $name of $units units into an even\
                number of columns, allowed rows that divide every count into an even number of columns"
        }
    }
    set dummies [check_count $caller dummies $options 1 $count_max 1]
    set ports [check_ports $caller $options $strings]
    set unit_ohms [resistor_unit_ohms $caller $width $unit_length]
    set ohms {}
    foreach record $strings {
        lassign $record name units
        dict set ohms $name [expr {$units * $unit_ohms}]
    }
    return [dict create cell $cell kit $kit width $width unit_length $unit_length \
        strings $strings rows $rows dummies $dummies ports $ports ohms $ohms]
}

# ------------------------------------------------------------
#  Interleave and tracks
# ------------------------------------------------------------
# The left half cycles through the strings and the right half mirrors
# it, so every string's columns have their centroid at the middle.
# columns is a dict of string name to an even column count.
proc dowel::resistor_columns {columns} {
    set left {}
    set more 1
    while {$more} {
        set more 0
        dict for {name count} $columns {
            if {[llength [lsearch -all -exact $left $name]] < $count / 2} {
                lappend left $name
                set more 1
            }
        }
    }
    return [concat $left [lreverse $left]]
}

# Packs spans {first last} of column indices onto the fewest tracks,
# first fit by the first column. Spans on one track keep a column apart,
# so their via pads never meet. Returns a track index for each span.
proc dowel::resistor_tracks {spans} {
    set items {}
    set index 0
    foreach span $spans {
        lassign $span first last
        lappend items [list [expr {min($first, $last)}] [expr {max($first, $last)}] $index]
        incr index
    }
    set ends {}
    set result [lrepeat [llength $spans] 0]
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 $items]] {
        lassign $item first last index
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $first} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $last
        } else {
            lset ends $track $last
        }
        lset result $index $track
    }
    return $result
}

# ------------------------------------------------------------
#  Frame
# ------------------------------------------------------------
# Unit columns inside a p+ tap ring, with metal2 track slots below and
# above the units. Slot 0 sits next to the units on both sides.
proc dowel::resistor_frame {kit shape columns rows below above} {
    set ring  [tap_ring_min_width p $kit]
    set gap   $dowel::xpres_diff_spacing
    set pad   [via_pad m2 1 2 $kit]
    set space [rule m2_spacing $kit]
    set track [expr {$pad + $space}]
    lassign [dict get $shape outline] ux0 uy0 ux1 uy1
    set pitch_x [dict get $shape pitch_x]
    set pitch_y [dict get $shape pitch_y]
    set edge [expr {$ring + $gap}]

    set xs {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend xs [snap [expr {$edge - $ux0 + $k * $pitch_x}]]
    }
    set units_y0 [expr {$edge + $below * $track}]
    set ys {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend ys [snap [expr {$units_y0 - $uy0 + $r * $pitch_y}]]
    }
    set units_y1 [expr {$units_y0 + ($rows - 1) * $pitch_y + $uy1 - $uy0}]

    set low {}
    for {set slot 0} {$slot < $below} {incr slot} {
        lappend low [snap [expr {$units_y0 - $space - $pad / 2.0 - $slot * $track}]]
    }
    set high {}
    for {set slot 0} {$slot < $above} {incr slot} {
        lappend high [snap [expr {$units_y1 + $space + $pad / 2.0 + $slot * $track}]]
    }

    set width  [snap [expr {[lindex $xs end] + $ux1 + $edge}]]
    set height [snap [expr {$units_y1 + $above * $track + $edge}]]
    set ring_plan [tap_ring_plan [dict create kit $kit kind p width $ring gap $gap \
        box [snap_rect [list $edge $edge [expr {$width - $edge}] [expr {$height - $edge}]]]]]

    return [dict create xs $xs ys $ys low $low high $high pad $pad ring $ring \
        width $width height $height ring_shapes [dict get $ring_plan shapes] \
        vss [snap_rect [list 0 0 $width $ring]]]
}

proc dowel::resistor_head {shape side x y} {
    lassign [dict get $shape $side] x0 y0 x1 y1
    return [snap_rect [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]]
}

# Dummy columns carry a metal1 strip over all their heads from the ring's
# bottom side to its top side, so both ends of every dummy are on vss.
proc dowel::resistor_dummy_strips {frame columns} {
    set half [expr {[dict get $frame pad] / 2.0}]
    set ring [dict get $frame ring]
    set height [dict get $frame height]
    set shapes {}
    foreach k $columns {
        set x [lindex [dict get $frame xs] $k]
        lappend shapes [list m1 [expr {$x - $half}] [expr {$ring / 2.0}] \
                                [expr {$x + $half}] [expr {$height - $ring / 2.0}]]
    }
    return $shapes
}

# ------------------------------------------------------------
#  String placement
# ------------------------------------------------------------
# One row: dummies, then the units joined top and bottom in turn by
# metal1 jumpers between neighbouring heads, then dummies.
proc dowel::resistor_string_plan {params shape} {
    dict with params {}
    set total [expr {$units + 2 * $dummies}]
    set frame [resistor_frame $kit $shape $total 1 0 0]
    set xs [dict get $frame xs]
    set y [lindex [dict get $frame ys] 0]

    set positions {}
    foreach x $xs {
        lappend positions $x $y
    }
    set dummy_columns {}
    for {set k 0} {$k < $dummies} {incr k} {
        lappend dummy_columns $k [expr {$total - 1 - $k}]
    }

    set shapes [dict get $frame ring_shapes]
    lappend shapes {*}[resistor_dummy_strips $frame $dummy_columns]
    for {set i 0} {$i < $units - 1} {incr i} {
        set side [expr {$i % 2 ? "bottom" : "top"}]
        set here [resistor_head $shape $side [lindex $xs [expr {$dummies + $i}]] $y]
        set next [resistor_head $shape $side [lindex $xs [expr {$dummies + $i + 1}]] $y]
        lappend shapes [list m1 [lindex $here 0] [lindex $here 1] [lindex $next 2] [lindex $here 3]]
    }

    set first [lindex $xs $dummies]
    set last [lindex $xs [expr {$dummies + $units - 1}]]
    set end [expr {$units % 2 ? "top" : "bottom"}]
    set pins [dict create \
        a [resistor_head $shape bottom $first $y] \
        b [resistor_head $shape $end $last $y] \
        vss [dict get $frame vss]]
    set labels [list [list a m1 [dict get $pins a]] [list b m1 [dict get $pins b]] \
        [list vss m1 [dict get $pins vss]]]

    return [dict create width [dict get $frame width] height [dict get $frame height] \
        units $units dummy_units [expr {2 * $dummies}] positions $positions \
        pins $pins labels $labels shapes [snap_shapes $shapes]]
}

# ------------------------------------------------------------
#  Array placement
# ------------------------------------------------------------
# Every column is one chain of units, joined head to head by metal1.
# A string runs up its first column, across a top track to its second,
# down and across a bottom track to its third, and so on, so both of its
# ends are at the bottom, where net tracks join the ends of each net.
proc dowel::resistor_array_plan {params shape} {
    dict with params {}

    # column order, dummies at both ends
    set counts {}
    foreach record $strings {
        lassign $record name units
        dict set counts $name [expr {$units / $rows}]
    }
    set order [resistor_columns $counts]
    set kinds [concat [lrepeat $dummies {}] $order [lrepeat $dummies {}]]
    set total [llength $kinds]

    # links and ends of each string
    set top_spans {}
    set bottom_spans {}
    set bottom_what {}
    set ends {}
    foreach record $strings {
        lassign $record name units from to
        set mine [lsearch -all -exact $kinds $name]
        for {set j 0} {$j < [llength $mine] - 1} {incr j} {
            set span [lrange $mine $j [expr {$j + 1}]]
            if {$j % 2} {
                lappend bottom_spans $span
                lappend bottom_what [list link $span]
            } else {
                lappend top_spans $span
            }
        }
        dict lappend ends $from [lindex $mine 0]
        dict lappend ends $to [lindex $mine end]
    }
    set track_nets {}
    dict for {net columns} $ends {
        if {$net ne "vss"} {
            set columns [lsort -integer $columns]
            lappend bottom_spans [list [lindex $columns 0] [lindex $columns end]]
            lappend bottom_what [list net $net $columns]
        }
    }
    set top_tracks [resistor_tracks $top_spans]
    set bottom_tracks [resistor_tracks $bottom_spans]
    set below [expr {[llength $bottom_spans] ? [tcl::mathfunc::max {*}$bottom_tracks] + 1 : 0}]
    set above [expr {[llength $top_spans] ? [tcl::mathfunc::max {*}$top_tracks] + 1 : 0}]

    set frame [resistor_frame $kit $shape $total $rows $below $above]
    set xs [dict get $frame xs]
    set ys [dict get $frame ys]
    set half [expr {[dict get $frame pad] / 2.0}]

    set positions {}
    foreach x $xs {
        foreach y $ys {
            lappend positions $x $y
        }
    }
    set shapes [dict get $frame ring_shapes]
    set dummy_columns [lsearch -all -exact $kinds {}]
    lappend shapes {*}[resistor_dummy_strips $frame $dummy_columns]

    # chains
    foreach k [lsearch -all -not -exact $kinds {}] {
        set x [lindex $xs $k]
        for {set r 0} {$r < $rows - 1} {incr r} {
            set lower [resistor_head $shape top $x [lindex $ys $r]]
            set upper [resistor_head $shape bottom $x [lindex $ys [expr {$r + 1}]]]
            lappend shapes [list m1 [lindex $lower 0] [lindex $lower 1] [lindex $lower 2] [lindex $upper 3]]
        }
    }

    # stubs from the outer heads to a track, with a via on the track
    set y_bottom [lindex $ys 0]
    set y_top [lindex $ys end]
    set via [dict create kit $kit from m1 to m2]
    set labels {}
    foreach span $top_spans track $top_tracks {
        set y [lindex [dict get $frame high] $track]
        foreach k $span {
            set x [lindex $xs $k]
            set head [resistor_head $shape top $x $y_top]
            lappend shapes [list m1 [expr {$x - $half}] [lindex $head 1] [expr {$x + $half}] [expr {$y + $half}]]
            lappend shapes {*}[via_plan [dict replace $via at [list $x $y]]]
        }
        lassign [lsort -integer $span] first last
        lappend shapes [list m2 [expr {[lindex $xs $first] - $half}] [expr {$y - $half}] \
                                [expr {[lindex $xs $last] + $half}] [expr {$y + $half}]]
    }
    set nets {}
    foreach what $bottom_what track $bottom_tracks {
        set y [lindex [dict get $frame low] $track]
        set columns [lindex $what end]
        foreach k $columns {
            set x [lindex $xs $k]
            set head [resistor_head $shape bottom $x $y_bottom]
            lappend shapes [list m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [lindex $head 3]]
            lappend shapes {*}[via_plan [dict replace $via at [list $x $y]]]
        }
        set columns [lsort -integer $columns]
        set rect [snap_rect [list [expr {[lindex $xs [lindex $columns 0]] - $half}] [expr {$y - $half}] \
                                  [expr {[lindex $xs [lindex $columns end]] + $half}] [expr {$y + $half}]]]
        lappend shapes [list m2 {*}$rect]
        if {[lindex $what 0] eq "net"} {
            dict set nets [lindex $what 1] $rect
        }
    }

    # ends on vss run down into the ring
    if {[dict exists $ends vss]} {
        foreach k [dict get $ends vss] {
            set x [lindex $xs $k]
            set head [resistor_head $shape bottom $x $y_bottom]
            lappend shapes [list m1 [expr {$x - $half}] [expr {[dict get $frame ring] / 2.0}] \
                                    [expr {$x + $half}] [lindex $head 3]]
        }
    }

    set pins {}
    foreach net $ports {
        if {$net eq "vss"} {
            dict set pins vss [dict get $frame vss]
            lappend labels [list vss m1 [dict get $frame vss]]
        } else {
            dict set pins $net [dict get $nets $net]
            lappend labels [list $net m2 [dict get $nets $net]]
        }
    }

    return [dict create width [dict get $frame width] height [dict get $frame height] \
        columns $kinds rows $rows units [expr {[llength $order] * $rows}] \
        dummy_units [expr {[llength $dummy_columns] * $rows}] \
        tracks_below $below tracks_above $above positions $positions \
        pins $pins labels $labels shapes [snap_shapes $shapes]]
}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
# The unit is drawn once at the origin of a scratch cell, placed at every
# position and flattened, because the kit generator always draws at 0 0.
proc dowel::draw_resistor_cell {cell unit params plan} {
    in_new_cell $cell {
        in_new_cell $unit {
            ::sky130::[resistor_device [dict get $params width]]_draw \
                [resistor_kit_params [dict get $params width] [dict get $params unit_length] 1 1]
        }
        foreach {x y} [dict get $plan positions] {
            place $unit $x $y
        }
        flatten_children
        delete_cell $unit

        paint_shapes [dict get $plan shapes]
        set index 0
        foreach label [dict get $plan labels] {
            lassign $label name layer rect
            put_label $name $layer $rect [incr index]
        }
    }
}

proc dowel::resistor_cell {caller params planner} {
    set cell [dict get $params cell]
    set unit ${cell}__unit
    refuse_existing $caller [list $cell $unit]
    try {
        set shape [resistor_shape [dict get $params width] [dict get $params unit_length] $unit]
        set plan [$planner $params $shape]
        draw_resistor_cell $cell $unit $params $plan
    } on error {message options} {
        foreach name [list $unit $cell] {
            if {[cell_exists $name]} {
                delete_cell $name
            }
        }
        return -options $options $message
    }
    return [dict merge [dict remove $plan shapes labels positions] \
        [dict create ohms [dict get $params ohms]]]
}

proc dowel::resistor_string {args} {
    return [resistor_cell dowel::resistor_string [resistor_string_check $args] \
        dowel::resistor_string_plan]
}

proc dowel::resistor_array {args} {
    return [resistor_cell dowel::resistor_array [resistor_array_check $args] \
        dowel::resistor_array_plan]
}
