# ============================================================
#  inverter.tcl   CMOS inverter primitive
# ============================================================

# ------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------
proc dowel::inverter_check {argv} {
    set caller dowel::inverter
    old_options $caller $argv {
        multiplier "was dropped because it drew the same row as -fingers,\
            allowed -fingers with the whole finger count"
    }
    set options [options $caller $argv {cell wn wp l fingers nrow prow kit}]
    set kit [check_kit $caller $options]
    set cell [check_cell $caller $options]

    set nfet [device_limits nfet_01v8 $kit]
    set pfet [device_limits pfet_01v8 $kit]
    set step $dowel::device_grid
    set wn [check_length $caller wn $options \
        [dict get $nfet w_min] [dict get $nfet w_max] $step]
    set wp [check_length $caller wp $options \
        [dict get $pfet w_min] [dict get $pfet w_max] $step]
    set l [check_length $caller l $options \
        [expr {max([dict get $nfet l_min], [dict get $pfet l_min])}] \
        [expr {min([dict get $nfet l_max], [dict get $pfet l_max])}] $step]

    set count_max [rule count_max $kit]
    set fingers [check_count $caller fingers $options 1 $count_max 1]

    set nrow [check_length $caller nrow $options $wn [dict get $nfet w_max] $step $wn]
    set prow [check_length $caller prow $options $wp [dict get $pfet w_max] $step $wp]

    return [dict create cell $cell kit $kit wn $wn wp $wp l $l \
        fingers $fingers nrow $nrow prow $prow]
}

# ------------------------------------------------------------
#  Placement
# ------------------------------------------------------------
# One row of fingers shares its diffusion contacts. Contacts alternate
# source, drain, source from the left, and every device of the row is
# one finger drawn by the kit generator.
proc dowel::inverter_plan {params} {
    dict with params {}
    set count $fingers

    set contact   [rule contact_size $kit]
    set surround  [rule diff_surround $kit]
    set gate_cont [rule gate_to_diffcont $kit]
    set diff_gap  [rule diff_spacing $kit]
    set li_gap    [rule metal_spacing $kit]
    set li_end    [rule metal_surround $kit]
    set m1_gap    [rule mmetal_spacing $kit]
    set well_edge [rule sub_surround $kit]
    set poly_end  [rule poly_surround $kit]
    set poly_side [rule licon_poly_enclosure $kit]
    set licon_gap [rule licon_diff_space $kit]
    set m1_side   [rule mcon_m1_side $kit]
    set m1_end    [rule mcon_m1_end $kit]
    set tap_end   [rule tap_licon_end $kit]
    set well_gap  [rule nwell_ndiff_space $kit]
    set via1      [rule via1_size $kit]
    set via_extra [rule via_metal_extra $kit]
    set rail      [rule rail_width $kit]

    set half_contact [expr {$contact / 2.0}]
    set contact_edge [expr {$half_contact + $surround}]
    set strip_half   [expr {$half_contact + $m1_side}]
    set pitch        [snap [expr {$l + 2 * $gate_cont}]]
    set margin       $well_edge

    # columns
    set width [snap [expr {2 * ($margin + $contact_edge) + $count * $pitch}]]
    set contacts {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend contacts [snap [expr {$margin + $contact_edge + $i * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gates [snap [expr {[lindex $contacts $i] + $pitch / 2.0}]]
    }

    # gate pad and gap between the n and p rows
    set pad_w [expr {$via1 + 2 * $via_extra}]
    set pad_h [expr {max($contact + 2 * $m1_end, $via1)}]
    set li_over [expr {$li_end - $surround}]
    set gap [snap_up [expr {max(2 * ($licon_gap + $half_contact), \
                                2 * ($li_gap + $li_over + $half_contact), \
                                2 * ($m1_gap + $pad_h / 2.0), \
                                $well_gap + $well_edge)}] 0.01]

    # rows, bottom to top
    set tap_half [expr {$half_contact + $surround}]
    set vss_y    [expr {$rail / 2.0}]
    set n_bottom [snap_up [expr {max($vss_y + $tap_half + $diff_gap, $rail + $m1_gap)}]]
    set n_top    [snap [expr {$n_bottom + $nrow}]]
    set n_low    [snap [expr {$n_top - $wn}]]
    set mid      [snap [expr {$n_top + $gap / 2.0}]]
    set p_low    [snap [expr {$n_top + $gap}]]
    set p_high   [snap [expr {$p_low + $wp}]]
    set p_top    [snap [expr {$p_low + $prow}]]
    set vdd_y    [snap [expr {$p_top + ($n_bottom - $vss_y)}]]
    set height   [snap [expr {$vdd_y + max($rail / 2.0, $tap_half + $well_edge)}]]

    set devices {}
    foreach x $gates {
        lappend devices [list nfet_01v8 $wn $x [snap [expr {$n_top - $wn / 2.0}]]]
        lappend devices [list pfet_01v8 $wp $x [snap [expr {$p_low + $wp / 2.0}]]]
    }

    set shapes {}

    # wells and taps
    set well [list 0 [snap [expr {$n_top + $well_gap}]] $width $height]
    lappend shapes [list nwell {*}$well]
    foreach {y diff cont} [list $vss_y psd psc $vdd_y nsd nsc] {
        set x0 $margin
        set x1 [expr {$width - $margin}]
        lappend shapes [list $diff $x0 [expr {$y - $tap_half}] $x1 [expr {$y + $tap_half}]]
        set c0 [expr {$x0 + $tap_end}]
        set c1 [expr {$x1 - $tap_end}]
        lappend shapes [list $cont $c0 [expr {$y - $half_contact}] $c1 [expr {$y + $half_contact}]]
        lappend shapes [list li [expr {$c0 - $li_end}] [expr {$y - $half_contact}] \
                                [expr {$c1 + $li_end}] [expr {$y + $half_contact}]]
        lappend shapes [list mcon $c0 [expr {$y - $half_contact}] $c1 [expr {$y + $half_contact}]]
    }
    set vss_rail [list 0 0 $width $rail]
    set vdd_rail [list 0 [expr {$vdd_y - $rail / 2.0}] $width [expr {$vdd_y + $rail / 2.0}]]
    lappend shapes [list m1 {*}$vss_rail] [list m1 {*}$vdd_rail]

    # sources to rails, drains across the gap
    set drains {}
    set index 0
    foreach x $contacts {
        set x0 [expr {$x - $strip_half}]
        set x1 [expr {$x + $strip_half}]
        if {[incr index] % 2} {
            lappend shapes [list m1 $x0 $vss_y $x1 $n_top]
            lappend shapes [list m1 $x0 $p_low $x1 $vdd_y]
        } else {
            lappend shapes [list m1 $x0 $n_low $x1 $p_high]
            lappend drains $x
        }
    }
    set plate_x0 [expr {[lindex $drains 0] - $strip_half}]
    set plate_x1 [expr {max([lindex $drains end] + $strip_half, $plate_x0 + $pad_w)}]
    set out_pin [list $plate_x0 [expr {$n_top + $m1_gap}] $plate_x1 [expr {$p_low - $m1_gap}]]
    lappend shapes [list m1 {*}$out_pin]

    # common gate
    set first [lindex $contacts 0]
    foreach x $gates {
        lappend shapes [list poly [expr {$x - $l / 2.0}] $n_top [expr {$x + $l / 2.0}] $p_low]
    }
    lappend shapes [list poly [expr {$first - $half_contact - $poly_end}] \
                              [expr {$mid - $half_contact - $poly_side}] \
                              [expr {[lindex $gates end] + $l / 2.0}] \
                              [expr {$mid + $half_contact + $poly_side}]]
    set gate_contact [list [expr {$first - $half_contact}] [expr {$mid - $half_contact}] \
                           [expr {$first + $half_contact}] [expr {$mid + $half_contact}]]
    lappend shapes [list pc {*}$gate_contact]
    lappend shapes [list li [expr {$first - $half_contact - $li_end}] [expr {$mid - $half_contact}] \
                            [expr {$first + $half_contact + $li_end}] [expr {$mid + $half_contact}]]
    lappend shapes [list mcon {*}$gate_contact]
    set in_pin [list [expr {$first - $pad_w / 2.0}] [expr {$mid - $pad_h / 2.0}] \
                     [expr {$first + $pad_w / 2.0}] [expr {$mid + $pad_h / 2.0}]]
    lappend shapes [list m1 {*}$in_pin]

    set pins {}
    foreach {name rect} [list in $in_pin out $out_pin vdd $vdd_rail vss $vss_rail] {
        dict set pins $name [snap_rect $rect]
    }

    return [dict create width $width height $height pitch $pitch gap $gap \
        contacts $contacts gates $gates well [snap_rect $well] devices $devices \
        shapes [snap_shapes $shapes] pins $pins]
}

# ------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------
proc dowel::inverter {args} {
    set params [inverter_check $args]
    set plan [inverter_plan $params]
    set cell [dict get $params cell]
    set unit ${cell}__unit

    refuse_existing dowel::inverter [list $cell $unit]

    try {
        draw_inverter $cell $unit $params $plan
    } on error {message options} {
        if {[cell_exists $unit]} {
            delete_cell $unit
        }
        return -options $options $message
    }
    return [dict remove $plan shapes devices]
}

proc dowel::draw_inverter {cell unit params plan} {
    in_new_cell $cell {
        # Finger units are drawn at the origin of a scratch cell, placed and
        # flattened, because the kit generator always draws at 0 0.
        foreach device {nfet_01v8 pfet_01v8} {
            set fingers [lsearch -all -inline -index 0 [dict get $plan devices] $device]
            set defaults [::sky130::sky130_fd_pr__${device}_defaults]
            set finger [dict merge $defaults [dict create \
                w [lindex $fingers 0 1] l [dict get $params l] \
                nf 1 m 1 guard 0 topc 0 botc 0]]
            in_new_cell $unit {
                ::sky130::sky130_fd_pr__${device}_draw $finger
            }
            foreach item $fingers {
                place $unit [lindex $item 2] [lindex $item 3]
            }
            flatten_children
            delete_cell $unit
        }

        paint_shapes [dict get $plan shapes]
        set index 0
        dict for {name rect} [dict get $plan pins] {
            put_label $name m1 $rect [incr index]
        }
    }
}
