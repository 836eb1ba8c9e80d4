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
    kit_rules $kit
    set defaults [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set step $dowel::device_grid
    set w [check_length $caller w $options \
        [dict get $defaults wmin] [dict get $defaults wmax] $step]
    set l [check_length $caller l $options \
        [dict get $defaults lmin] [dict get $defaults lmax] $step]
    return [dict create cell $cell kit $kit w $w l $l]
}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
# The kit draws the capacitor about its own origin, with the bottom plate
# brought up to a metal4 strip on the east side. The cell moves it so
# that the bottom plate metal3 starts at 0 0, and the result gives the
# plates in cell coordinates.
proc dowel::mim_cap {args} {
    set params [mim_cap_check $args]
    set cell [dict get $params cell]
    set unit ${cell}__unit
    refuse_existing dowel::mim_cap [list $cell $unit]

    try {
        in_new_cell $unit {
            ::sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
                [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
                [dict create w [dict get $params w] l [dict get $params l]]]
            set bottom [paint_bbox m3]
            set capm [paint_bbox mimcap]
            set contact [paint_bbox mimcapcontact]
            set strip [paint_bbox via3]
        }
        lassign $bottom x0 y0
        set moved {}
        foreach rect [list $bottom $capm $contact $strip] {
            lassign $rect a b c d
            lappend moved [snap_rect [list [expr {$a - $x0}] [expr {$b - $y0}] \
                                           [expr {$c - $x0}] [expr {$d - $y0}]]]
        }
        lassign $moved bottom capm contact strip

        in_new_cell $cell {
            place $unit [expr {-$x0}] [expr {-$y0}]
            flatten_children
            delete_cell $unit
        }
    } on error {message options} {
        foreach name [list $unit $cell] {
            if {[cell_exists $name]} {
                delete_cell $name
            }
        }
        return -options $options $message
    }
    return [dict create width [lindex $bottom 2] height [lindex $bottom 3] \
        bottom $bottom capm $capm top $contact strip $strip]
}
