# ============================================================
#  rules.tcl   rule look-up and grid arithmetic
# ============================================================
namespace eval dowel {
    variable grid 0.005

    # Device sizes step by 0.01 um because the kit generator centres each
    # device on its origin, and half of an odd 5 nm count falls off grid.
    variable device_grid 0.01

    variable kits {sky130}

    # ------------------------------------------------------------
    #  Rules missing from sky130::ruleset
    # ------------------------------------------------------------
    variable table {
        device_w_max           100.0
        device_l_max           100.0
        count_max              64
        licon_diff_space       0.19
        licon_poly_enclosure   0.05
        licon_spacing          0.17
        li_spacing             0.17
        tap_licon_end          0.12
        mcon_spacing           0.19
        mcon_m1_side           0.03
        mcon_m1_end            0.06
        nwell_width            0.84
        nwell_spacing          1.27
        nwell_ndiff_space      0.34
        diff_tap_spacing       0.27
        ptap_nwell_space       0.13
        m1_width               0.14
        m2_width               0.14
        m3_width               0.30
        m4_width               0.30
        m2_spacing             0.14
        m3_spacing             0.30
        m4_spacing             0.30
        m1_wide_spacing        0.28
        m3_wide_spacing        0.40
        m4_wide_spacing        0.40
        capm_spacing           0.84
        capm_m3_spacing        1.34
        m1_area                0.083
        m2_area                0.0676
        m3_area                0.24
        m4_area                0.24
        via1_size              0.26
        via2_size              0.28
        via3_size              0.32
        via4_size              1.18
        via4_m5_surround       0.12
        via_metal_extra        0.05
        rail_width             0.48
        box_max                10000.0
    }
}

# ------------------------------------------------------------
#  Kit and rule look-up
# ------------------------------------------------------------
proc dowel::kit_known {kit} {
    variable kits
    return [expr {$kit in $kits}]
}

# caller, when given, starts the message with the public procedure's name
proc dowel::kit_rules {kit {caller {}}} {
    set who [expr {$caller eq {} ? {} : "$caller: "}]
    if {![kit_known $kit]} {
        error "${who}kit $kit is not supported, allowed: [join $dowel::kits {, }]"
    }
    if {![info exists ::sky130::ruleset]} {
        error "${who}kit $kit is not loaded, run inside Magic with the sky130A magicrc"
    }
    return $::sky130::ruleset
}

# Kit values win, so no rule is typed twice.
proc dowel::rule {name {kit sky130}} {
    variable table
    set kit_rules [kit_rules $kit]
    if {[dict exists $kit_rules $name]} {
        return [dict get $kit_rules $name]
    }
    if {[dict exists $table $name]} {
        return [dict get $table $name]
    }
    error "no rule named $name for kit $kit"
}

# Width and length limits of a kit device, from its generator defaults
proc dowel::device_limits {device {kit sky130}} {
    kit_rules $kit
    set defaults [::sky130::sky130_fd_pr__${device}_defaults]
    return [list \
        w_min [dict get $defaults wmin] w_max [rule device_w_max $kit] \
        l_min [dict get $defaults lmin] l_max [rule device_l_max $kit]]
}

# ------------------------------------------------------------
#  Grid arithmetic
# ------------------------------------------------------------
# Drops float noise below a nanometre
proc dowel::tidy {value} {
    return [expr {double([format %.6f $value])}]
}

proc dowel::snap {value {step {}}} {
    if {$step eq {}} {set step $dowel::grid}
    return [tidy [expr {round(double($value) / $step) * $step}]]
}

proc dowel::snap_up {value {step {}}} {
    if {$step eq {}} {set step $dowel::grid}
    return [tidy [expr {ceil(double($value) / $step - 1e-9) * $step}]]
}

proc dowel::snap_down {value {step {}}} {
    if {$step eq {}} {set step $dowel::grid}
    return [tidy [expr {floor(double($value) / $step + 1e-9) * $step}]]
}

proc dowel::on_grid {value {step {}}} {
    if {$step eq {}} {set step $dowel::grid}
    set units [expr {double($value) / $step}]
    return [expr {abs($units - round($units)) < 1e-6}]
}

proc dowel::snap_rect {rect} {
    set result {}
    foreach value $rect {
        lappend result [snap $value]
    }
    return $result
}

# Shapes are {layer x0 y0 x1 y1}
proc dowel::snap_shapes {shapes} {
    set result {}
    foreach shape $shapes {
        lappend result [list [lindex $shape 0] {*}[snap_rect [lrange $shape 1 4]]]
    }
    return $result
}

# Coordinate text for Magic commands, rounded to the grid
proc dowel::um {value} {
    return [format %.3fum [snap $value]]
}
