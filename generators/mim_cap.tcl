# ============================================================
#  mim_cap.tcl   single MiM capacitor primitive
# ============================================================

# ------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------
proc dowel::mim_cap_check {argv} {
    set caller dowel::mim_cap
    set options [options $caller $argv {cell w l kit}]
    set kit [check_kit $caller $options]
    set cell [check_cell $caller $options]
    set defaults [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set step $dowel::device_grid
    set w [check_length $caller w $options [dict get $defaults wmin] [dict get $defaults wmax] $step]
    set l [check_length $caller l $options [dict get $defaults lmin] [dict get $defaults lmax] $step]
    return [dict create cell $cell kit $kit w $w l $l]
}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
# Bounding box of the paint of one layer (or of the whole cell) in um
proc dowel::paint_bbox {{layer {}}} {
    select clear
    if {$layer eq {}} {
        select top cell
        set rect [box values]
    } else {
        box values -10000um -10000um 10000um 10000um
        select area $layer
        set rect [select bbox]
    }
    select clear
    set result {}
    foreach value $rect {
        lappend result [snap [magic::i2u $value]]
    }
    return $result
}

# The kit draws the capacitor centred on its own origin with the bottom
# plate contact on the east side. The cell moves it so the bottom plate
# starts at 0 0, and reports where the plates are.
proc dowel::mim_cap {args} {
    set params [mim_cap_check $args]
    set cell [dict get $params cell]
    set unit ${cell}__unit
    foreach name [list $cell $unit] {
        if {[cell_exists $name]} {
            error "dowel::mim_cap: cell $name exists already"
        }
    }

    try {
        in_new_cell $unit {
            ::sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
                [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
                [dict create w [dict get $params w] l [dict get $params l]]]
            set bbox [paint_bbox]
            set capm [paint_bbox mimcap]
            set contact [paint_bbox via3]
        }
        lassign $bbox x0 y0 x1 y1
        set shift {}
        foreach rect [list $bbox $capm $contact] {
            lassign $rect a b c d
            lappend shift [snap_rect [list [expr {$a - $x0}] [expr {$b - $y0}] \
                                           [expr {$c - $x0}] [expr {$d - $y0}]]]
        }
        lassign $shift bbox capm contact

        in_new_cell $cell {
            place $unit [expr {-$x0}] [expr {-$y0}]
            flatten_children
            cellname delete $unit
            lassign $capm a b c d
            set cx [expr {($a + $c) / 2.0}]
            set cy [expr {($b + $d) / 2.0}]
            put_label top m4 [list [expr {$cx - 0.5}] [expr {$cy - 0.5}] \
                                   [expr {$cx + 0.5}] [expr {$cy + 0.5}]] 1
            put_label bottom m3 $bbox 2
        }
    } on error {message options} {
        if {[cell_exists $unit]} {
            cellname delete $unit
        }
        return -options $options $message
    }
    return [dict create width [lindex $bbox 2] height [lindex $bbox 3] \
        capm $capm bottom $bbox contact $contact]
}
