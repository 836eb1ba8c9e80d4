# ============================================================
#  tap_ring.tcl   substrate and well tap ring primitive
# ============================================================

# ------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------
proc dowel::tap_ring_min_width {kind {kit sky130}} {
    set width [expr {[rule contact_size $kit] + 2 * [rule diff_surround $kit]}]
    if {$kind eq "n"} {
        set well [expr {[rule nwell_width $kit] - 2 * [rule sub_surround $kit]}]
        set width [expr {max($width, $well)}]
    }
    return [snap_up $width]
}

# Every side holds a contact row, and an n-well ring keeps its opening
# wider than the well spacing.
proc dowel::tap_ring_min_hole {kind {kit sky130}} {
    set row_gap [expr {max([rule licon_spacing $kit], [rule mcon_spacing $kit])}]
    set hole [expr {2 * $row_gap + [rule contact_size $kit]}]
    if {$kind eq "n"} {
        set well [expr {[rule nwell_spacing $kit] + 2 * [rule sub_surround $kit]}]
        set hole [expr {max($hole, $well)}]
    }
    return [snap_up $hole]
}

proc dowel::tap_ring_check {argv} {
    set caller dowel::tap_ring
    set options [options $caller $argv {cell box kind width gap kit}]
    set kit [check_kit $caller $options]
    set cell [check_cell $caller $options]
    set kind [check_choice $caller kind $options {p n}]
    set limit [rule box_max $kit]
    set width [check_length $caller width $options \
        [tap_ring_min_width $kind $kit] $limit $dowel::grid]
    set gap [check_length $caller gap $options 0 $limit $dowel::grid]
    set box [check_box $caller box $options]
    lassign $box x0 y0 x1 y1
    set hole [tap_ring_min_hole $kind $kit]
    if {min($x1 - $x0, $y1 - $y0) + 2 * $gap < $hole - 1e-9} {
        error "$caller: -box {$box} with -gap $gap leaves an opening under $hole um,\
            allowed box width and height plus twice the gap of at least $hole um"
    }
    return [dict create cell $cell kit $kit kind $kind width $width gap $gap box $box]
}

# ------------------------------------------------------------
#  Placement
# ------------------------------------------------------------
# Four sides of tap with a contact row along each centre line. Side rows
# stop short of the top and bottom rows, so no contact shape turns a corner.
proc dowel::tap_ring_plan {params} {
    dict with params {}
    set contact  [rule contact_size $kit]
    set li_end   [rule metal_surround $kit]
    set tap_end  [rule tap_licon_end $kit]
    set well     [rule sub_surround $kit]
    set row_gap  [expr {max([rule licon_spacing $kit], [rule mcon_spacing $kit])}]

    lassign $box bx0 by0 bx1 by1
    set ix0 [expr {$bx0 - $gap}]
    set iy0 [expr {$by0 - $gap}]
    set ix1 [expr {$bx1 + $gap}]
    set iy1 [expr {$by1 + $gap}]
    set ox0 [expr {$ix0 - $width}]
    set oy0 [expr {$iy0 - $width}]
    set ox1 [expr {$ix1 + $width}]
    set oy1 [expr {$iy1 + $width}]

    if {$kind eq "p"} {
        lassign {psd psc} diff cont
    } else {
        lassign {nsd nsc} diff cont
    }

    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0] \
        [list $ox0 $iy1 $ox1 $oy1] \
        [list $ox0 $iy0 $ix0 $iy1] \
        [list $ix1 $iy0 $ox1 $iy1]]

    # li closes the ring along the contact centre lines
    set offset [snap_down [expr {($width - $contact) / 2.0}]]
    set lx0 [expr {$ox0 + $offset}]
    set ly0 [expr {$oy0 + $offset}]
    set lx1 [expr {$ix1 + $offset + $contact}]
    set ly1 [expr {$iy1 + $offset + $contact}]
    set li [list \
        [list $lx0 $ly0 $lx1 [expr {$ly0 + $contact}]] \
        [list $lx0 [expr {$ly1 - $contact}] $lx1 $ly1] \
        [list $lx0 $ly0 [expr {$lx0 + $contact}] $ly1] \
        [list [expr {$lx1 - $contact}] $ly0 $lx1 $ly1]]

    set rows {}
    set x0 [expr {max($ox0 + $tap_end, $lx0 + $li_end)}]
    set x1 [expr {min($ox1 - $tap_end, $lx1 - $li_end)}]
    foreach y [list $ly0 [expr {$ly1 - $contact}]] {
        lappend rows [list $x0 $y $x1 [expr {$y + $contact}]]
    }
    set y0 [expr {$iy0 + $row_gap}]
    set y1 [expr {$iy1 - $row_gap}]
    foreach x [list $lx0 [expr {$lx1 - $contact}]] {
        lappend rows [list $x $y0 [expr {$x + $contact}] $y1]
    }

    set shapes {}
    if {$kind eq "n"} {
        lappend shapes \
            [list nwell [expr {$ox0 - $well}] [expr {$oy0 - $well}] [expr {$ox1 + $well}] [expr {$iy0 + $well}]] \
            [list nwell [expr {$ox0 - $well}] [expr {$iy1 - $well}] [expr {$ox1 + $well}] [expr {$oy1 + $well}]] \
            [list nwell [expr {$ox0 - $well}] [expr {$iy0 + $well}] [expr {$ix0 + $well}] [expr {$iy1 - $well}]] \
            [list nwell [expr {$ix1 - $well}] [expr {$iy0 + $well}] [expr {$ox1 + $well}] [expr {$iy1 - $well}]]
    }
    foreach rect $sides {lappend shapes [list $diff {*}$rect]}
    foreach rect $rows  {lappend shapes [list $cont {*}$rect]}
    foreach rect $li    {lappend shapes [list li {*}$rect]}
    foreach rect $rows  {lappend shapes [list mcon {*}$rect]}
    foreach rect $sides {lappend shapes [list m1 {*}$rect]}

    return [dict create \
        inner [snap_rect [list $ix0 $iy0 $ix1 $iy1]] \
        outer [snap_rect [list $ox0 $oy0 $ox1 $oy1]] \
        shapes [snap_shapes $shapes]]
}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
# The ring is drawn at the given coordinates, so placing its cell at 0 0
# in the cell that holds the box puts it in place.
proc dowel::tap_ring {args} {
    set params [tap_ring_check $args]
    set plan [tap_ring_plan $params]
    set cell [dict get $params cell]
    refuse_existing dowel::tap_ring [list $cell]
    in_new_cell $cell {
        paint_shapes [dict get $plan shapes]
    }
    return [dict remove $plan shapes]
}
