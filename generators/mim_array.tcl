# ============================================================
#  mim_array.tcl   cap_mim_m3_1 arrays with dummy strip
# ============================================================
namespace eval dowel {
    variable sides {west east south north}

    # Rules that neither sky130::ruleset nor rules.tcl holds
    variable mim_table {
        capm_width          1.0
        capm_m3_enclosure   0.14
        capm_plate_spacing  1.2
        capm_via3_spacing   0.14
        capm_via2_spacing   0.1
        mimcc_cut_span      0.72
        mimcc_m4_surround   0.005
        m5_width            1.6
        m5_spacing          1.6
    }
}

proc dowel::mim_rule {name {kit sky130}} {
    variable mim_table
    kit_rules $kit
    if {[dict exists $mim_table $name]} {
        return [dict get $mim_table $name]
    }
    return [rule $name $kit]
}

# ------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------
proc dowel::mim_array_check {argv} {
    variable sides
    set caller dowel::mim_array
    old_options $caller $argv {
        dummies "is now -dummy, the net of the dummy units as in dowel::centroid_map,\
            allowed -dummy with a net name"
    }
    set options [options $caller $argv {cell map nets unit_w unit_l dummy bottom plates pair ports kit}]
    set kit [check_kit $caller $options]
    set cell [check_cell $caller $options]
    kit_rules $kit
    set bottom [check_choice $caller bottom $options $sides]
    set plates [check_choice $caller plates $options {row unit} row]
    set name_rule {^[A-Za-z][A-Za-z0-9_]*$}

    # dummy net
    set allowed "dummy a net name of letters, digits and _ that starts with a letter"
    set dummy [given $caller dummy $options {} $allowed]
    if {![regexp $name_rule $dummy]} {
        error "$caller: -dummy $dummy is not a valid name, allowed $allowed"
    }

    # capacitors and their nets
    set allowed "nets {capacitor top bottom ...}, names of letters, digits and _,\
        top and bottom nets apart and none of them the dummy net"
    set text [given $caller nets $options {} $allowed]
    if {[catch {llength $text} length] || $length == 0 || $length % 3} {
        error "$caller: -nets {$text} is not a list of capacitors with top and bottom nets, allowed $allowed"
    }
    set nets {}
    set tops {}
    set bottoms {}
    foreach {name top bottom_net} $text {
        foreach item [list $name $top $bottom_net] {
            if {![regexp $name_rule $item]} {
                error "$caller: -nets holds $item, not a valid name, allowed $allowed"
            }
        }
        if {[dict exists $nets $name]} {
            error "$caller: -nets holds capacitor $name twice, allowed $allowed"
        }
        if {$dummy in [list $name $top $bottom_net]} {
            error "$caller: -nets uses the dummy net $dummy, allowed $allowed"
        }
        dict set nets $name [list $top $bottom_net]
        if {$top ni $tops} {lappend tops $top}
        if {$bottom_net ni $bottoms} {lappend bottoms $bottom_net}
    }
    foreach net $tops {
        if {$net in $bottoms} {
            error "$caller: -nets uses $net as a top and a bottom net, allowed $allowed"
        }
    }

    # two single units judged as one capacitor
    set pair {}
    if {[dict exists $options pair]} {
        set allowed "pair {capacitor capacitor}, two capacitors of -nets apart"
        set pair [dict get $options pair]
        if {[catch {llength $pair} length] || $length != 2} {
            error "$caller: -pair {$pair} is not two capacitors, allowed $allowed"
        }
        foreach name $pair {
            if {![dict exists $nets $name]} {
                error "$caller: -pair names $name, not a capacitor of -nets, allowed $allowed"
            }
        }
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            error "$caller: -pair names [lindex $pair 0] twice, allowed $allowed"
        }
    }

    set map [mim_array_map $caller $options $nets $dummy $bottom $plates $pair]

    # unit sizes
    set defaults [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set unit_w [mim_array_sizes $caller unit_w $options [dict keys $nets] \
        [dict get $defaults wmin] [dict get $defaults wmax]]
    set unit_l [mim_array_sizes $caller unit_l $options [dict keys $nets] \
        [dict get $defaults lmin] [dict get $defaults lmax]]

    # port order
    set all [list {*}$tops {*}$bottoms $dummy]
    set ports $all
    if {[dict exists $options ports]} {
        set allowed "ports every net once: [join $all {, }]"
        set ports [dict get $options ports]
        if {[catch {lsort $ports} sorted] || $sorted ne [lsort $all]} {
            error "$caller: -ports {$ports} does not name every net once, allowed $allowed"
        }
    }

    return [dict create cell $cell kit $kit bottom $bottom plates $plates dummy $dummy \
        nets $nets map $map unit_w $unit_w unit_l $unit_l ports $ports]
}

# One value for every capacitor, or one value each
proc dowel::mim_array_sizes {caller name options capacitors min max} {
    set step $dowel::device_grid
    set allowed "$name from $min to $max um on a $step um grid,\
        one value or {capacitor value ...} for every capacitor"
    set text [given $caller $name $options {} $allowed]
    if {[is_decimal $text]} {
        set pairs {}
        foreach capacitor $capacitors {
            lappend pairs $capacitor $text
        }
        set single 1
    } else {
        if {[catch {llength $text} length] || $length == 0 || $length % 2} {
            error "$caller: -$name $text is not a number, allowed $allowed"
        }
        set pairs $text
        set single 0
        foreach {capacitor value} $pairs {
            if {$capacitor ni $capacitors} {
                error "$caller: -$name names $capacitor, not a capacitor of -nets, allowed $allowed"
            }
        }
        foreach capacitor $capacitors {
            if {[llength [lsearch -all -exact [dict keys $pairs] $capacitor]] == 0} {
                error "$caller: -$name has no value for $capacitor, allowed $allowed"
            }
        }
        if {[dict size $pairs] != [llength $pairs] / 2} {
            error "$caller: -$name names a capacitor twice, allowed $allowed"
        }
    }
    set sizes {}
    foreach {capacitor text} $pairs {
        set label [expr {$single ? "-$name $text" : "-$name $capacitor $text"}]
        if {![is_decimal $text]} {
            error "$caller: $label is not a number, allowed $allowed"
        }
        set value [decimal $text]
        if {$value < $min - 1e-9 || $value > $max + 1e-9} {
            error "$caller: $label is out of range, allowed $allowed"
        }
        if {![on_grid $value $step]} {
            error "$caller: $label is off the grid, allowed $allowed"
        }
        dict set sizes $capacitor [snap $value $step]
    }
    return $sizes
}

# The map is a list of rows, row 0 at the south and column 0 at the west.
# With row plates each line of cells that runs towards the bottom side
# holds units of one bottom net, or dummies only, because its bottom
# plates are one metal3 plate. With unit plates a line may hold any nets,
# and its dummies stand at its ends, where their plates join the strip.
proc dowel::mim_array_map {caller options nets dummy bottom plates pair} {
    variable map_side_max
    set line_kind [expr {$bottom in {west east} ? "row" : "column"}]
    set line_rule [expr {$plates eq "row" ? "one bottom net or only dummies in every $line_kind" \
        : "dummies only at the ends of a $line_kind or filling it"}]
    set allowed "map {{name ...} ...}, row 0 at the south, up to $map_side_max rows\
        and columns of equal length, every name a capacitor of -nets or the dummy net,\
        point-symmetric but for the two capacitors of -pair, which face each other, $line_rule"
    set map [given $caller map $options {} $allowed]
    if {[catch {llength $map} rows] || $rows == 0 || $rows > $map_side_max} {
        error "$caller: -map is not a list of rows, allowed $allowed"
    }
    set columns {}
    foreach row $map {
        if {[catch {llength $row} length] || $length == 0 || $length > $map_side_max
                || ($columns ne {} && $length != $columns)} {
            error "$caller: -map rows are not lists of equal length, allowed $allowed"
        }
        set columns $length
    }

    set counts [map_counts $map]
    dict for {name count} $counts {
        if {$name ne $dummy && ![dict exists $nets $name]} {
            error "$caller: -map holds $name, not a capacitor of -nets, allowed $allowed"
        }
    }
    foreach name [dict keys $nets] {
        if {![dict exists $counts $name]} {
            error "$caller: -map holds no unit of $name, allowed $allowed"
        }
    }

    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $map $r $c]
            set other [lindex $map [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
            if {$name ne $other && [lsort [list $name $other]] ne [lsort $pair]} {
                error "$caller: -map puts $name at row $r column $c and $other opposite,\
                    allowed $allowed"
            }
        }
    }

    if {$bottom in {west east}} {
        set lines $map
        set kind row
    } else {
        set lines {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend lines [lmap row $map {lindex $row $c}]
        }
        set kind column
    }
    set index 0
    foreach line $lines {
        if {$plates eq "unit"} {
            set units [lsearch -all -not -exact $line $dummy]
            if {[llength $units] && $dummy in [lrange $line [lindex $units 0] [lindex $units end]]} {
                error "$caller: -map $kind $index holds a dummy between capacitor units, allowed $allowed"
            }
            incr index
            continue
        }
        set found {}
        foreach name [lsort -unique $line] {
            lappend found [expr {$name eq $dummy ? $dummy : [lindex [dict get $nets $name] 1]}]
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            error "$caller: -map $kind $index holds units of [join $found { and }], allowed $allowed"
        }
        incr index
    }
    return $map
}

# ------------------------------------------------------------
#  Frames
# ------------------------------------------------------------
# The array is planned with its bottom plates facing west and turned
# into place. Orientation names are Magic's: 90 takes x y to y -x.
proc dowel::mim_array_turn {bottom} {
    return [dict get {west {} east h south 270 north 90} $bottom]
}

proc dowel::mim_array_point {bottom x y} {
    switch -- $bottom {
        west  {return [list $x $y]}
        east  {return [list [expr {-$x}] $y]}
        south {return [list [expr {-$y}] $x]}
        north {return [list $y [expr {-$x}]]}
    }
}

proc dowel::mim_array_rect {bottom rect {shift {0 0}}} {
    lassign $rect x0 y0 x1 y1
    lassign [mim_array_point $bottom $x0 $y0] a b
    lassign [mim_array_point $bottom $x1 $y1] c d
    lassign $shift dx dy
    return [snap_rect [list [expr {min($a, $c) + $dx}] [expr {min($b, $d) + $dy}] \
                            [expr {max($a, $c) + $dx}] [expr {max($b, $d) + $dy}]]]
}

# Map and unit sizes in the planning frame. A quarter turn swaps the
# drawn w and l, so each unit still extracts with the w and l asked for.
proc dowel::mim_array_frame {params} {
    dict with params {}
    set rows [llength $map]
    set columns [llength [lindex $map 0]]
    set turned [expr {$bottom in {south north}}]
    if {$turned} {
        lassign [list $columns $rows] frame_rows frame_columns
    } else {
        lassign [list $rows $columns] frame_rows frame_columns
    }
    set frame_map {}
    for {set r 0} {$r < $frame_rows} {incr r} {
        set line {}
        for {set c 0} {$c < $frame_columns} {incr c} {
            lassign [mim_array_point $bottom \
                [expr {$c + 0.5 - $frame_columns / 2.0}] [expr {$r + 0.5 - $frame_rows / 2.0}]] u v
            set column [expr {round($u + $columns / 2.0 - 0.5)}]
            set row [expr {round($v + $rows / 2.0 - 0.5)}]
            lappend line [lindex $map $row $column]
        }
        lappend frame_map $line
    }
    set sizes {}
    dict for {name value} $unit_w {
        set w $value
        set l [dict get $unit_l $name]
        if {$turned} {
            lassign [list $l $w] w l
        }
        dict set sizes $name [list $w $l]
    }
    return [list $frame_map $sizes]
}

# ------------------------------------------------------------
#  Placement
# ------------------------------------------------------------
# Least drawn length in um for count metal5 tracks a row. The vias must
# land on the top plate, and the tracks of the two neighbouring rows that
# hold pair_tracks between them must keep their pitch.
# A riser of one row is a single pad, which would fall under metal3's
# least area, so it grows about its middle.
proc dowel::mim_riser_span {y0 y1 height} {
    if {$y1 - $y0 >= $height - 1e-9} {
        return [list $y0 $y1]
    }
    set middle [expr {($y0 + $y1) / 2.0}]
    return [list [expr {$middle - $height / 2.0}] [expr {$middle + $height / 2.0}]]
}

# Unit plates of one row. Dummies at the row's ends join the strip in
# metal3, and every other plate drops through a via2 beside its capm onto
# a metal2 track of its bottom net, one track a net under the row. The
# tracks leave west under the strip. Plates are {x0 y0 x1 y1 capm_x1}.
# Returns the exits {net y east_end} and adds to the shapes of the caller.
proc dowel::mim_unit_plates {line plates nets dummy ix0 ix1 cy via2 via2_keep extra m2_width m2_pitch shapes_name} {
    upvar 1 $shapes_name shapes
    set units [lsearch -all -not -exact $line $dummy]
    set first [lindex $units 0]
    set last [lindex $units end]

    # end dummies
    if {$first > 0} {
        lassign [lindex $plates [expr {$first - 1}]] - y0 x1 y1
        lappend shapes [list m3 $ix0 $y0 $x1 $y1]
    }
    if {$last < [llength $line] - 1} {
        lassign [lindex $plates [expr {$last + 1}]] x0 y0 - y1
        lappend shapes [list m3 $x0 $y0 $ix1 $y1]
    }

    # one track a bottom net, in order of appearance
    set order {}
    foreach index $units {
        set net [lindex [dict get $nets [lindex $line $index]] 1]
        if {$net ni $order} {
            lappend order $net
        }
    }
    set count [llength $order]
    set ends {}
    set exits {}
    set index 0
    foreach net $order {
        set y [expr {$cy + ($index - ($count - 1) / 2.0) * $m2_pitch}]
        dict set ends $net [list $y 0.0]
        incr index
    }
    foreach index $units {
        set net [lindex [dict get $nets [lindex $line $index]] 1]
        lassign [lindex $plates $index] x0 y0 x1 y1 capm_x1
        lassign [dict get $ends $net] y end
        set vx0 [expr {$capm_x1 + $via2_keep}]
        set vx1 [expr {$vx0 + $via2}]
        if {$vx1 + $extra > $x1 + 1e-9 || $y - $via2 / 2.0 - $extra < $y0 - 1e-9
                || $y + $via2 / 2.0 + $extra > $y1 + 1e-9} {
            error "dowel::mim_array: units are too short for $count metal2 tracks a line,\
                allowed plates of at least\
                [snap_up [expr {($count - 1) * $m2_pitch + $via2 + 2 * $extra}] 0.01] um across the line"
        }
        lappend shapes \
            [list via2 $vx0 [expr {$y - $via2 / 2.0}] $vx1 [expr {$y + $via2 / 2.0}]] \
            [list m2 [expr {$vx0 - $extra}] [expr {$y - $via2 / 2.0 - $extra}] \
                     [expr {$vx1 + $extra}] [expr {$y + $via2 / 2.0 + $extra}]]
        dict set ends $net [list $y [expr {max($end, $vx1 + $extra)}]]
    }
    foreach net $order {
        lassign [dict get $ends $net] y end
        lappend exits [list $net $y $end]
    }
    return $exits
}

# Magic cuts the via3 squares of a top contact on a 0.4 um grid, and the
# via4 on the contact takes its place, so some piece of the contact beside
# or past the via4 must be wide enough for a cut wherever the grid falls.
# A via4 over a 2 by 2 um unit left none, and the GDS lost the top plate's
# cuts with no more than a CIF warning.
proc dowel::mim_cut_room {name w l inset offset via4 span} {
    set contact_w [expr {$w - 2 * $inset}]
    set contact_l [expr {$l - 2 * $inset}]
    set side [expr {($contact_w - $via4) / 2.0}]
    set past [expr {$contact_l / 2.0 - abs($offset) - $via4 / 2.0}]
    set before [expr {$contact_l / 2.0 + abs($offset) - $via4 / 2.0}]
    if {($side >= $span - 1e-9 && $contact_l >= $span - 1e-9)
            || ($contact_w >= $span - 1e-9 && max($past, $before) >= $span - 1e-9)} {
        return
    }
    error "dowel::mim_array: units of $name leave no room for via3 cuts beside their via4,\
        allowed units at least [snap_up [expr {$via4 + 2 * ($span + $inset)}] 0.01] um along the line,\
        or -plates unit"
}

proc dowel::mim_track_length {count pitch via4 inset top_over row_space pair_tracks} {
    set reach [expr {2 * (($count - 1) / 2.0 * $pitch + $via4 / 2.0 + $inset - $top_over)}]
    set spacing [expr {$pair_tracks / 2.0 * $pitch - $row_space}]
    return "[snap_up [expr {max($reach, $spacing)}] 0.01] um"
}

# Planned with the bottom plates facing west. Units abut along a row on
# one metal3 plate, which leaves west through a via3 column and a metal4
# bar over the dummy strip to a metal3 riser that joins the plates of
# one net. Each top net of a row has a metal5 track over the row, with a
# via4 onto every top plate of that net, and runs east to a metal3 riser
# of its own. The strip is four capm bars on a metal3 ring, tied to the
# dummy net at the corners. Units takes each capacitor's unit geometry
# as dowel::mim_cap gives it, and the dummy's under the dummy net's name.
proc dowel::mim_array_plan {params frame_map sizes units} {
    dict with params {}
    set extra     [rule via_metal_extra $kit]
    set via3      [rule via3_size $kit]
    set via4      [rule via4_size $kit]
    set m5_extra  [rule via4_m5_surround $kit]
    set m3_gap    [rule m3_spacing $kit]
    set wide_gap  [rule m4_wide_spacing $kit]
    set keep      [rule capm_m3_spacing $kit]
    set capm_gap  [rule capm_spacing $kit]
    set strip     [mim_rule capm_width $kit]
    set plate_gap [mim_rule capm_plate_spacing $kit]
    set plate_over [mim_rule capm_m3_enclosure $kit]
    set via_keep  [mim_rule capm_via3_spacing $kit]
    set top_over  [mim_rule mimcc_m4_surround $kit]
    set cut_span  [mim_rule mimcc_cut_span $kit]
    set m5_width  [mim_rule m5_width $kit]
    set m5_pitch  [expr {$m5_width + [mim_rule m5_spacing $kit]}]
    set pad3      [expr {$via3 + 2 * $extra}]
    set riser_height [snap_up [expr {[rule m3_area $kit] / $pad3}] 0.01]
    set pad4      [expr {$via4 + 2 * $extra}]
    set unit_plates [expr {[dict get $params plates] eq "unit"}]
    set via2      [rule via2_size $kit]
    set via2_keep [mim_rule capm_via2_spacing $kit]
    set pad2      [expr {$via2 + 2 * $extra}]
    set m2_width  [rule m2_width $kit]
    set m2_pitch  [snap_up [expr {$pad2 / 2.0 + [rule m2_spacing $kit] + $m2_width / 2.0}]]

    set rows [llength $frame_map]
    set columns [llength [lindex $frame_map 0]]

    # margins of the kit unit around its capm
    set west 0.0
    set east 0.0
    set south 0.0
    set north 0.0
    set inset {}
    set w_max 0.0
    set l_max 0.0
    dict for {name unit} $units {
        lassign [dict get $unit bottom] bx0 by0 bx1 by1
        lassign [dict get $unit capm] cx0 cy0 cx1 cy1
        lassign [dict get $unit top] tx0 ty0 tx1 ty1
        set west [expr {max($west, $cx0 - $bx0)}]
        set east [expr {max($east, $bx1 - $cx1)}]
        set south [expr {max($south, $cy0 - $by0)}]
        set north [expr {max($north, $by1 - $cy1)}]
        set w_max [expr {max($w_max, $cx1 - $cx0)}]
        set l_max [expr {max($l_max, $cy1 - $cy0)}]
        lappend inset [expr {$tx0 - $cx0}]
    }
    set inset [tcl::mathfunc::max {*}$inset]
    set margin [expr {min($west, $south, $north)}]

    # grid, with a plate gap along the row too where every unit has its own plate
    set gap [expr {$keep - $margin}]
    set pitch_x [snap [expr {$w_max + $west + $east + ($unit_plates ? $gap : 0)}]]
    set pitch_y [snap [expr {$l_max + $south + $north + $gap}]]

    # top nets a row, and the neighbouring rows that share the most
    set row_tracks {}
    foreach line $frame_map {
        set tops {}
        foreach name $line {
            if {$name ne $dummy && [lindex [dict get $nets $name] 0] ni $tops} {
                lappend tops [lindex [dict get $nets $name] 0]
            }
        }
        lappend row_tracks [llength $tops]
    }
    set pair_tracks 0
    foreach a [lrange $row_tracks 0 end-1] b [lrange $row_tracks 1 end] {
        if {$a && $b} {
            set pair_tracks [expr {max($pair_tracks, $a + $b)}]
        }
    }
    set track_args [list $m5_pitch $via4 $inset $top_over [expr {$south + $north + $gap}] $pair_tracks]

    # row plates and their exit column
    set capm_x0 [expr {($pitch_x - $w_max) / 2.0}]
    if {$unit_plates} {
        set plate_x0 [expr {$capm_x0 - $west}]
    } else {
        set pad_x1 [expr {$capm_x0 + $inset - $top_over - $wide_gap}]
        set via_x1 [expr {$pad_x1 - $extra}]
        set via_x0 [expr {$via_x1 - $via3}]
        if {$capm_x0 - $via_x1 < $via_keep - 1e-9} {
            error "dowel::mim_array: the plate via lies [expr {$capm_x0 - $via_x1}] um from the capm"
        }
        set plate_x0 [expr {$via_x0 - $extra}]
    }
    set plate_x1 [expr {$columns * $pitch_x - $capm_x0 + $east}]

    set shapes {}
    set places {}
    set lines {}
    set exits {}
    set tracks {}
    set low_y [expr {$gap / 2.0}]
    set high_y [expr {$rows * $pitch_y - $gap / 2.0}]

    set inner [list [expr {$plate_x0 - $gap}] [expr {$low_y - $gap}] \
                    [expr {$plate_x1 + $gap}] [expr {$high_y + $gap}]]
    set ring_width [expr {2 * $margin + $strip}]
    lassign $inner ix0 iy0 ix1 iy1
    set outer [list [expr {$ix0 - $ring_width}] [expr {$iy0 - $ring_width}] \
                    [expr {$ix1 + $ring_width}] [expr {$iy1 + $ring_width}]]

    for {set r 0} {$r < $rows} {incr r} {
        set line [lindex $frame_map $r]
        set cy [expr {($r + 0.5) * $pitch_y}]
        set band_y0 [expr {$r * $pitch_y + $gap / 2.0}]
        set band_y1 [expr {($r + 1) * $pitch_y - $gap / 2.0}]
        set filler [expr {[lsort -unique $line] eq [list $dummy]}]
        set plates {}

        # units centred in their cells
        set c 0
        foreach name $line {
            set unit [dict get $units $name]
            lassign [dict get $unit capm] cx0 cy0 cx1 cy1
            set cx [expr {($c + 0.5) * $pitch_x}]
            set ox [expr {$cx - ($cx0 + $cx1) / 2.0}]
            set oy [expr {$cy - ($cy0 + $cy1) / 2.0}]
            lappend places [list $name [snap $ox] [snap $oy] [snap $cx] [snap $cy]]
            lassign [dict get $unit bottom] bx0 by0 bx1 by1
            lappend plates [list [expr {$ox + $bx0}] [expr {$oy + $by0}] [expr {$ox + $bx1}] [expr {$oy + $by1}] \
                                 [expr {$ox + $cx1}]]
            if {$filler || $name eq $dummy} {
                lassign [dict get $unit top] tx0 ty0 tx1 ty1
                lassign [dict get $unit strip] sx0 sy0 sx1 sy1
                set half 0.25
                lappend shapes [list m4 [expr {$ox + $tx1 - 0.1}] [expr {$cy - $half}] \
                                        [expr {$ox + $sx0 + 0.1}] [expr {$cy + $half}]]
            }
            incr c
        }

        # a dummy row joins the ring directly
        if {$filler} {
            lappend shapes [list m3 $ix0 $band_y0 $plate_x1 $band_y1]
            continue
        }
        if {$unit_plates} {
            lappend exits {*}[mim_unit_plates $line $plates $nets $dummy $ix0 $ix1 \
                $cy $via2 $via2_keep $extra $m2_width $m2_pitch shapes]
        } else {
            lappend shapes [list m3 $plate_x0 $band_y0 $plate_x1 $band_y1]
            set bottom_net [lindex [dict get $nets [lindex $line 0]] 1]
            lappend shapes [list via3 $via_x0 [expr {$cy - $via3 / 2.0}] $via_x1 [expr {$cy + $via3 / 2.0}]]
            lappend exits [list $bottom_net $cy]
        }

        # metal5 tracks, one a top net
        set row_tops {}
        dict for {name pair} $nets {
            if {$name in $line && [lindex $pair 0] ni $row_tops} {
                lappend row_tops [lindex $pair 0]
            }
        }
        set count [llength $row_tops]

        # A via4 over a short unit's contact would leave no room for its
        # via3 cuts, so with unit plates it lands just past the contact's
        # north end in the planning frame, and the row takes one top net.
        if {$unit_plates} {
            if {$count != 1} {
                error "dowel::mim_array: -map puts units of [join $row_tops { and }] in one line,\
                    allowed one top net a line with -plates unit"
            }
            set reach 0.0
            foreach name $line {
                if {$name ne $dummy} {
                    set reach [expr {max($reach, [lindex [dict get $sizes $name] 1] / 2.0 - $inset)}]
                }
            }
            set ty [expr {$cy + $reach + $via4 / 2.0}]
            set next_m4 [expr {$cy + $pitch_y - $l_max / 2.0 + $inset - $top_over}]
            if {$ty + $via4 / 2.0 + $wide_gap > $next_m4 + 1e-9} {
                error "dowel::mim_array: the top via4 of a row lies within [format %.3f $wide_gap] um\
                    of the next row's contact"
            }
            lappend tracks [list [lindex $row_tops 0] $ty]
            set c 0
            foreach name $line {
                if {$name ne $dummy} {
                    set cx [expr {($c + 0.5) * $pitch_x}]
                    set contact_y1 [expr {$cy + [lindex [dict get $sizes $name] 1] / 2.0 - $inset}]
                    if {$contact_y1 < $cy + $reach - 1e-9} {
                        lappend shapes [list m4 [expr {$cx - $via4 / 2.0}] $contact_y1 \
                                                [expr {$cx + $via4 / 2.0}] [expr {$cy + $reach}]]
                    }
                    lappend shapes [list via4 [expr {$cx - $via4 / 2.0}] [expr {$ty - $via4 / 2.0}] \
                                              [expr {$cx + $via4 / 2.0}] [expr {$ty + $via4 / 2.0}]]
                }
                incr c
            }
            continue
        }
        set index 0
        foreach top $row_tops {
            set ty [expr {$cy + ($index - ($count - 1) / 2.0) * $m5_pitch}]
            lappend tracks [list $top $ty]
            set c 0
            foreach name $line {
                if {$name ne $dummy && [lindex [dict get $nets $name] 0] eq $top} {
                    lassign [dict get $sizes $name] w l
                    set reach [expr {$l / 2.0 - $inset + $top_over}]
                    if {abs($ty - $cy) + $via4 / 2.0 > $reach + 1e-9} {
                        error "dowel::mim_array: units of $name are too short for $count metal5 tracks,\
                            allowed a drawn length of at least [mim_track_length $count {*}$track_args]"
                    }
                    mim_cut_room $name $w $l $inset [expr {$ty - $cy}] $via4 $cut_span
                    set cx [expr {($c + 0.5) * $pitch_x}]
                    lappend shapes [list via4 [expr {$cx - $via4 / 2.0}] [expr {$ty - $via4 / 2.0}] \
                                              [expr {$cx + $via4 / 2.0}] [expr {$ty + $via4 / 2.0}]]
                }
                incr c
            }
            incr index
        }
    }

    # tracks of neighbouring rows
    set ys [lsort -real [lmap item $tracks {lindex $item 1}]]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < $m5_pitch - 1e-9} {
            error "dowel::mim_array: metal5 tracks [format %.3f [expr {$b - $a}]] um apart,\
                allowed a drawn length of at least [mim_track_length [tcl::mathfunc::max {*}$row_tracks] {*}$track_args]"
        }
    }

    # ------------------------------------------------------------
    #  Dummy strip
    # ------------------------------------------------------------
    lassign $outer ox0 oy0 ox1 oy1
    lappend shapes \
        [list m3 $ox0 $oy0 $ox1 $iy0] [list m3 $ox0 $iy1 $ox1 $oy1] \
        [list m3 $ox0 $iy0 $ix0 $iy1] [list m3 $ix1 $iy0 $ox1 $iy1]

    # The bars stop short of the corners, because KLayout's capm.2b holds
    # the grown plates of two bars apart across the ring's inner corner,
    # where no metal3 covers the gap.
    set corner [snap_up [expr {$margin + $strip + max($capm_gap / sqrt(2.0), \
                                                        2 * $plate_over + $plate_gap / sqrt(2.0))}] 0.01]
    set m $margin
    set bars [list \
        [list [expr {$ox0 + $corner}] [expr {$oy0 + $m}] [expr {$ox1 - $corner}] [expr {$oy0 + $m + $strip}]] \
        [list [expr {$ox0 + $corner}] [expr {$oy1 - $m - $strip}] [expr {$ox1 - $corner}] [expr {$oy1 - $m}]] \
        [list [expr {$ox0 + $m}] [expr {$oy0 + $corner}] [expr {$ox0 + $m + $strip}] [expr {$oy1 - $corner}]] \
        [list [expr {$ox1 - $m - $strip}] [expr {$oy0 + $corner}] [expr {$ox1 - $m}] [expr {$oy1 - $corner}]]]
    foreach bar $bars {
        lappend shapes [list mimcap {*}$bar]
    }

    # corner ties, drawn at the south-west corner and mirrored
    set side [expr {$strip - 2 * $inset}]
    if {$side < $via3 - 1e-9} {
        error "dowel::mim_array: the strip contact is $side um wide"
    }
    set far [expr {$corner + $inset + $side}]
    set tie [list \
        [list via3   $m $m [expr {$m + $via3}] [expr {$m + $via3}]] \
        [list mimcc  [expr {$m + $inset}] [expr {$corner + $inset}] [expr {$m + $inset + $side}] $far] \
        [list mimcc  [expr {$corner + $inset}] [expr {$m + $inset}] $far [expr {$m + $inset + $side}]] \
        [list m4     [expr {$m - $extra}] [expr {$m - $extra}] \
                     [expr {max($m + $via3, $m + $inset + $side) + $extra}] [expr {$far + $extra}]] \
        [list m4     [expr {$m - $extra}] [expr {$m - $extra}] \
                     [expr {$far + $extra}] [expr {max($m + $via3, $m + $inset + $side) + $extra}]]]
    set dummy_pin {}
    foreach {mirror_x mirror_y} {0 0 1 0 0 1 1 1} {
        foreach shape $tie {
            lassign $shape layer x0 y0 x1 y1
            if {$mirror_x} {
                lassign [list [expr {$ox1 - $x1}] [expr {$ox1 - $x0}]] x0 x1
            } else {
                lassign [list [expr {$ox0 + $x0}] [expr {$ox0 + $x1}]] x0 x1
            }
            if {$mirror_y} {
                lassign [list [expr {$oy1 - $y1}] [expr {$oy1 - $y0}]] y0 y1
            } else {
                lassign [list [expr {$oy0 + $y0}] [expr {$oy0 + $y1}]] y0 y1
            }
            lappend shapes [list $layer $x0 $y0 $x1 $y1]
            if {$dummy_pin eq {} && $layer eq "m4"} {
                set dummy_pin [list $x0 $y0 $x1 $y1]
            }
        }
    }

    # ------------------------------------------------------------
    #  Bottom risers, west
    # ------------------------------------------------------------
    set pins {}
    set riser_x1 [expr {$ox0 + $margin - $keep}]
    set order {}
    foreach item $exits {
        lassign $item net y
        if {$net ni $order} {lappend order $net}
    }
    set left $riser_x1
    foreach net $order {
        set x1 $riser_x1
        set x0 [expr {$x1 - $pad3}]
        set riser_x1 [expr {$x0 - $m3_gap}]
        set left $x0
        set ys [lmap item $exits {expr {[lindex $item 0] eq $net ? [lindex $item 1] : [continue]}}]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $pad3 / 2.0}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $pad3 / 2.0}]
        lassign [mim_riser_span $y0 $y1 $riser_height] y0 y1
        lappend shapes [list m3 $x0 $y0 $x1 $y1]
        dict set pins $net [list m3 [list $x0 $y0 $x1 $y1]]
        set xc [expr {($x0 + $x1) / 2.0}]
        foreach item $exits {
            lassign $item exit_net y end
            if {$exit_net ne $net} {
                continue
            }
            if {$unit_plates} {
                lappend shapes \
                    [list m2 [expr {$xc - $pad2 / 2.0}] [expr {$y - $m2_width / 2.0}] $end [expr {$y + $m2_width / 2.0}]] \
                    [list m2 [expr {$xc - $pad2 / 2.0}] [expr {$y - $pad2 / 2.0}] \
                             [expr {$xc + $pad2 / 2.0}] [expr {$y + $pad2 / 2.0}]] \
                    [list via2 [expr {$xc - $via2 / 2.0}] [expr {$y - $via2 / 2.0}] \
                               [expr {$xc + $via2 / 2.0}] [expr {$y + $via2 / 2.0}]]
            } else {
                lappend shapes \
                    [list m4 $x0 [expr {$y - $pad3 / 2.0}] [expr {$via_x1 + $extra}] [expr {$y + $pad3 / 2.0}]] \
                    [list via3 [expr {$x0 + $extra}] [expr {$y - $via3 / 2.0}] \
                               [expr {$x1 - $extra}] [expr {$y + $via3 / 2.0}]]
            }
        }
    }

    # ------------------------------------------------------------
    #  Top risers, east
    # ------------------------------------------------------------
    set riser_x0 [expr {$ox1 - $margin + $keep}]
    set order {}
    foreach item $tracks {
        lassign $item net y
        if {$net ni $order} {lappend order $net}
    }
    set right $ox1
    foreach net $order {
        set x0 $riser_x0
        set x1 [expr {$x0 + $pad3}]
        set riser_x0 [expr {$x1 + $m3_gap}]
        set xc [expr {($x0 + $x1) / 2.0}]
        set ys [lmap item $tracks {expr {[lindex $item 0] eq $net ? [lindex $item 1] : [continue]}}]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $pad3 / 2.0}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $pad3 / 2.0}]
        lassign [mim_riser_span $y0 $y1 $riser_height] y0 y1
        lappend shapes [list m3 $x0 $y0 $x1 $y1]
        dict set pins $net [list m3 [list $x0 $y0 $x1 $y1]]
        set end [expr {$xc + $via4 / 2.0 + $m5_extra}]
        set right [expr {max($right, $end, $xc + $pad4 / 2.0)}]
        foreach y $ys {
            lappend shapes \
                [list m5 $plate_x0 [expr {$y - $m5_width / 2.0}] $end [expr {$y + $m5_width / 2.0}]] \
                [list m4 [expr {$xc - $pad4 / 2.0}] [expr {$y - $pad4 / 2.0}] \
                         [expr {$xc + $pad4 / 2.0}] [expr {$y + $pad4 / 2.0}]] \
                [list via4 [expr {$xc - $via4 / 2.0}] [expr {$y - $via4 / 2.0}] \
                           [expr {$xc + $via4 / 2.0}] [expr {$y + $via4 / 2.0}]] \
                [list via3 [expr {$xc - $via3 / 2.0}] [expr {$y - $via3 / 2.0}] \
                           [expr {$xc + $via3 / 2.0}] [expr {$y + $via3 / 2.0}]]
        }
    }
    dict set pins $dummy [list m4 $dummy_pin]

    set box [snap_rect [list [expr {min($left, $ox0)}] $oy0 $right $oy1]]
    return [dict create shapes [snap_shapes $shapes] places $places pins $pins \
        box $box outer [snap_rect $outer] pitch [list $pitch_x $pitch_y]]
}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
proc dowel::mim_array {args} {
    set params [mim_array_check $args]
    set cell [dict get $params cell]
    set bottom [dict get $params bottom]
    set dummy [dict get $params dummy]
    lassign [mim_array_frame $params] frame_map sizes

    # one kit unit a size, the dummy taking the largest of each side
    set w_max 0.0
    set l_max 0.0
    dict for {name size} $sizes {
        lassign $size w l
        set w_max [expr {max($w_max, $w)}]
        set l_max [expr {max($l_max, $l)}]
    }
    dict set sizes $dummy [list $w_max $l_max]
    set kinds {}
    dict for {name size} $sizes {
        if {![dict exists $kinds $size]} {
            dict set kinds $size ${cell}__u[dict size $kinds]
        }
    }
    set frame ${cell}__frame
    set helpers [list $frame {*}[dict values $kinds]]
    foreach helper [dict values $kinds] {
        lappend helpers ${helper}__unit
    }
    refuse_existing dowel::mim_array [list $cell {*}$helpers]

    try {
        set units {}
        set drawn {}
        dict for {size helper} $kinds {
            lassign $size w l
            dict set drawn $size [mim_cap -cell $helper -w $w -l $l -kit [dict get $params kit]]
        }
        dict for {name size} $sizes {
            dict set units $name [dict get $drawn $size]
        }
        set plan [mim_array_plan $params $frame_map $sizes $units]

        in_new_cell $frame {
            foreach place [dict get $plan places] {
                lassign $place name x y
                place [dict get $kinds [dict get $sizes $name]] $x $y
            }
            flatten_children
            paint_shapes [dict get $plan shapes]
        }

        # turned into place with the bounding box at the origin
        set box [mim_array_rect $bottom [dict get $plan box]]
        set shift [list [expr {-[lindex $box 0]}] [expr {-[lindex $box 1]}]]
        in_new_cell $cell {
            place $frame {*}$shift [mim_array_turn $bottom]
            flatten_children
            set index 0
            foreach net [dict get $params ports] {
                lassign [dict get $plan pins $net] layer rect
                put_label $net $layer [mim_array_rect $bottom $rect $shift] [incr index]
            }
        }
        foreach helper $helpers {
            if {[cell_exists $helper]} {
                delete_cell $helper
            }
        }
    } on error {message options} {
        foreach name [list {*}$helpers $cell] {
            if {[cell_exists $name]} {
                delete_cell $name
            }
        }
        return -options $options $message
    }

    set box [mim_array_rect $bottom [dict get $plan box] $shift]
    set pins {}
    dict for {net pin} [dict get $plan pins] {
        lassign $pin layer rect
        dict set pins $net [list $layer [mim_array_rect $bottom $rect $shift]]
    }
    set centres {}
    foreach place [dict get $plan places] {
        lassign $place name - - cx cy
        lassign [mim_array_rect $bottom [list $cx $cy $cx $cy] $shift] x y
        lappend centres [list $name $x $y]
    }
    lassign [dict get $plan pitch] pitch_x pitch_y
    if {$bottom in {south north}} {
        lassign [list $pitch_y $pitch_x] pitch_x pitch_y
    }
    return [dict create width [lindex $box 2] height [lindex $box 3] \
        pitch [list $pitch_x $pitch_y] outer [mim_array_rect $bottom [dict get $plan outer] $shift] \
        pins $pins units $centres]
}
