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

# Least gap from the box edge to the ring's inner edge. Around devices the
# box may hold diffusion, tap, poly, li, metal1 and n-well up to its edge,
# and around substrate the same without n-well. Around nwell the box is the
# outline of one n-well, so its diffusion and tap sit the well enclosure
# inside while its li and metal1 may still reach the edge. The ring's tap
# and metal1 reach its inner edge, its li sits in by half the width the
# contact leaves, and an n ring's well reaches sub_surround into the gap.
# Magic checks met1.3b across the gap, so metal1 of the box wider than 3 um
# sets the metal1 term.
proc dowel::tap_ring_min_gap {kind around width {kit sky130}} {
    set well_over [rule sub_surround $kit]
    set li_in     [snap_down [expr {($width - [rule contact_size $kit]) / 2.0}]]
    set diff_in   [expr {$around eq "nwell" ? $well_over : 0}]

    set gaps [list \
        [expr {[rule diff_tap_spacing $kit] - $diff_in}] \
        [rule mmetal_spacing $kit] \
        [rule m1_wide_spacing $kit] \
        [expr {[rule li_spacing $kit] - $li_in}]]
    if {$kind eq "p" && $around ne "substrate"} {
        lappend gaps [rule ptap_nwell_space $kit]
    }
    if {$kind eq "n" && $around ne "nwell"} {
        lappend gaps [expr {[rule nwell_ndiff_space $kit] + $well_over}]
    }
    if {$kind eq "n" && $around eq "devices"} {
        lappend gaps [expr {[rule nwell_spacing $kit] + $well_over}]
    }
    return [snap_up [tcl::mathfunc::max {*}$gaps]]
}

proc dowel::tap_ring_check {argv} {
    set caller dowel::tap_ring
    set options [options $caller $argv {cell box kind width gap around label kit}]
    set kit [check_kit $caller $options]
    set cell [check_cell $caller $options]
    set kind [check_choice $caller kind $options {p n}]
    set around [check_choice $caller around $options {devices substrate nwell} devices]
    set limit [rule box_max $kit]

    set least [tap_ring_min_width $kind $kit]
    set width [check_length $caller width $options $least $limit $dowel::grid $least]
    set least [tap_ring_min_gap $kind $around $width $kit]
    set gap [check_length $caller gap $options $least $limit $dowel::grid $least]

    # The label names the ring's net in extraction but does not tie it.
    # LVS passes a ring left on vss through the substrate alone, so the
    # ring must still be wired to its net in metal.
    set label {}
    if {[dict exists $options label]} {
        set label [dict get $options label]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $label]} {
            error "$caller: -label $label is not a valid name,\
                allowed label a net name of letters, digits and _ that starts with a letter"
        }
    }

    set box [check_box $caller box $options]
    lassign $box x0 y0 x1 y1
    set hole [tap_ring_min_hole $kind $kit]
    if {min($x1 - $x0, $y1 - $y0) + 2 * $gap < $hole - 1e-9} {
        error "$caller: -box {$box} with -gap $gap leaves an opening under $hole um,\
            allowed box width and height plus twice the gap of at least $hole um"
    }
    return [dict create cell $cell kit $kit kind $kind width $width gap $gap \
        around $around label $label box $box]
}

# ------------------------------------------------------------
#  Placement
# ------------------------------------------------------------
# Four sides of tap with a contact row along each centre line. Side rows
# stop short of the top and bottom rows, so no contact shape turns a corner.
# Direct callers may leave out around, which then means devices.
proc dowel::tap_ring_plan {params} {
    set around devices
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

    # Around an n-well box the ring's well crosses the gap and joins it
    set well_in $well
    if {$around eq "nwell"} {
        set well_in [expr {max($well, $gap)}]
    }

    set shapes {}
    if {$kind eq "n"} {
        lappend shapes \
            [list nwell [expr {$ox0 - $well}] [expr {$oy0 - $well}] [expr {$ox1 + $well}] [expr {$iy0 + $well_in}]] \
            [list nwell [expr {$ox0 - $well}] [expr {$iy1 - $well_in}] [expr {$ox1 + $well}] [expr {$oy1 + $well}]] \
            [list nwell [expr {$ox0 - $well}] [expr {$iy0 + $well_in}] [expr {$ix0 + $well_in}] [expr {$iy1 - $well_in}]] \
            [list nwell [expr {$ix1 - $well_in}] [expr {$iy0 + $well_in}] [expr {$ox1 + $well}] [expr {$iy1 - $well_in}]]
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
    set label [dict get $params label]
    set pins {}
    if {$label ne {}} {
        set south [lsearch -inline -index 0 [dict get $plan shapes] m1]
        dict set pins $label [lrange $south 1 4]
    }
    refuse_existing dowel::tap_ring [list $cell]
    in_new_cell $cell {
        paint_shapes [dict get $plan shapes]

        # net label on the south side
        dict for {name rect} $pins {
            put_label $name m1 $rect 1
        }
    }
    return [dict merge [dict remove $plan shapes] \
        [dict create width [dict get $params width] gap [dict get $params gap] pins $pins]]
}
