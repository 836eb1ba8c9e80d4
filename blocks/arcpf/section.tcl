# ============================================================
#  section.tcl   polyphase section layout and schematic
# ============================================================
# The netlist is plain Tcl. Only draw_section needs Magic.
namespace eval arcpf {
    variable section_ports {i_p q_p i_n q_n oi_p oq_p oi_n oq_n vcm vdd vss}

    # OTA pins in the OTA cell's own coordinates (blocks/ota/ota.tcl):
    # metal3 tracks that end short of the cell's west and east edges, the
    # metal4 vdd strap that reaches both edges, the metal5 vss bar along
    # the top, and the cell's bounding box over its own tap ring.
    variable ota_box      {-1.16 -3.56 50.80 24.65}
    variable ota_pins {
        inp   west  m3  6.345   5.795  6.295
        outn  west  m3  4.490   7.595  8.095
        inn   east  m3  43.295  5.795  6.295
        outp  east  m3  45.150  7.595  8.095
    }
    variable ota_vdd      {0.0 49.64 3.245 6.145}
    variable ota_vss      {0.0 49.64 20.26 23.26}

    # OTA pins of the I and Q instances
    variable ota_nets {
        i  {inp vi_p inn vi_n outp oi_p outn oi_n}
        q  {inp vq_p inn vq_n outp oq_p outn oq_n}
    }


    # Wiring (um). A drop is as wide as a via3 with its metal margin. The
    # rings keep 0.6 um from the OTA cell, because at 0.5 um their psdm
    # came within 0.38 um (psdm.1) of the OTA's own ring.
    variable wire        0.42
    variable track       0.50
    variable pitch       1.00
    variable ring_gap    0.60
    variable block_gap   4.00
    variable rail_height 2.60
    variable strap       1.60
}

# ------------------------------------------------------------
#  Replica
# ------------------------------------------------------------
# The OTA's unit inverter (nfet width, pfet width, l in um), read from the
# group A devices of the OTA schematic, drawn once as the diode-connected
# replica that drives vcm
proc arcpf::unit_inverter {path} {
    if {[catch {open $path} channel]} {
        error "arcpf::unit_inverter: cannot read $path"
    }
    set text [read $channel]
    close $channel
    foreach {name device} {XNA1 nfet XPA1 pfet} {
        if {![regexp -line "^$name\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+sky130_fd_pr__${device}_01v8\\s.*\\mw=(\[0-9.\]+)\\s+l=(\[0-9.\]+)" \
                $text - width($device) length($device)]} {
            error "arcpf::unit_inverter: $path holds no $device $name with w= and l="
        }
    }
    if {$length(nfet) != $length(pfet)} {
        error "arcpf::unit_inverter: $path gives XNA1 l=$length(nfet) and XPA1 l=$length(pfet)"
    }
    return [list $width(nfet) $width(pfet) [format %.2f $length(nfet)]]
}
set arcpf::replica [arcpf::unit_inverter \
    [file join [file dirname [file normalize [info script]]] .. ota ota.spice]]

# ------------------------------------------------------------
#  Schematic
# ------------------------------------------------------------
proc arcpf::section_netlist {row} {
    variable section_ports
    variable replica
    set section [dict get $row section]
    set cell arcpf_s$section
    lassign $replica wn wp l
    set inner [join $arcpf::ports]
    set lines [list ".subckt $cell [join $section_ports]" \
        "Xres $inner arcpf_res_s$section" \
        "Xcap $inner arcpf_cap_s$section"]
    dict for {name pins} $arcpf::ota_nets {
        lappend lines "Xota_$name [dict get $pins inp] [dict get $pins inn] [dict get $pins outp]\
            [dict get $pins outn] vdd vss ota"
    }
    lappend lines "* replica of the OTA's unit inverter, diode-connected" \
        "Xrep_n vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=$wn l=$l" \
        "Xrep_p vcm vcm vdd vdd sky130_fd_pr__pfet_01v8 w=$wp l=$l" \
        ".ends $cell"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------
#  Layout helpers
# ------------------------------------------------------------
proc arcpf::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [dowel::snap_rect [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                                   [expr {$x1 + $dx}] [expr {$y1 + $dy}]]]
}

proc arcpf::paint_box {layer x0 y0 x1 y1} {
    dowel::paint_shapes [list [list $layer {*}[dowel::snap_rect \
        [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]]]]
}

# A wire of the given layer from x0 y0 to x1 y1, straight
proc arcpf::wire {layer x0 y0 x1 y1 {width {}}} {
    if {$width eq {}} {
        set width $arcpf::wire
    }
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        box $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    } else {
        box $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    }
}

# Via stack between two metals, m5 included
proc arcpf::via {from to x y} {
    set low [string index $from end]
    set high [string index $to end]
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    if {$low < 4} {
        dowel::via -from m$low -to m[expr {min($high, 4)}] -at [list $x $y]
    }
    if {$high == 5} {
        set via4 [dowel::rule via4_size]
        set pad4 [expr {$via4 / 2.0 + [dowel::rule via_metal_extra]}]
        set pad5 [expr {max($via4 / 2.0 + [dowel::rule via4_m5_surround], $arcpf::strap / 2.0)}]
        paint_box m4 [expr {$x - $pad4}] [expr {$y - $pad4}] [expr {$x + $pad4}] [expr {$y + $pad4}]
        paint_box via4 [expr {$x - $via4 / 2.0}] [expr {$y - $via4 / 2.0}] [expr {$x + $via4 / 2.0}] [expr {$y + $via4 / 2.0}]
        paint_box m5 [expr {$x - $pad5}] [expr {$y - $pad5}] [expr {$x + $pad5}] [expr {$y + $pad5}]
    }
}

# x positions for count wires next to each other, from x towards the
# direction step (1 east, -1 west)
proc arcpf::lanes {x count step} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [dowel::snap [expr {$x + $step * $index * $arcpf::pitch}]]
    }
    return $result
}

# ------------------------------------------------------------
#  Layout
# ------------------------------------------------------------
# Floorplan, south to north: the vss rail on metal5, a channel of one
# metal4 track a signal net, then the capacitor array on the west and
# the OTA column on the east (the replica, the Q OTA above it and the I
# OTA on top). The resistor array sits either under the channel, below
# the middle of the capacitor array, or at the foot of the OTA column.
# Every drop into the channel is a metal3 wire at an x of its own. The
# capacitor array's top plates leave west and its bottom plates east,
# next to the OTA inputs.
proc arcpf::draw_section {row cap res} {
    variable ota_box
    variable ota_pins
    variable ota_vdd
    variable ota_vss
    variable ota_nets
    variable replica
    variable section_ports
    variable wire
    variable track
    variable pitch
    variable ring_gap
    variable block_gap
    variable rail_height
    variable strap
    set section [dict get $row section]
    set cell arcpf_s$section
    set cap_cell arcpf_cap_s$section
    set res_cell arcpf_res_s$section

    lassign $ota_box ox0 oy0 ox1 oy1
    set ota_w [expr {$ox1 - $ox0}]
    set ota_h [expr {$oy1 - $oy0}]
    set ring_w [dowel::tap_ring_min_width p]
    set ring_out [expr {$ring_gap + $ring_w}]

    # The replica cell is drawn for the first section and placed by all
    lassign $replica wn wp l
    set rep_options [list -cell arcpf_replica -wn $wn -wp $wp -l $l]
    if {![dowel::cell_exists arcpf_replica]} {
        dowel::inverter {*}$rep_options
    }
    set rep [dowel::inverter_plan [dowel::inverter_check $rep_options]]
    set rep_w [dict get $rep width]
    set rep_h [dict get $rep height]

    # ------------------------------------------------------------
    #  Floorplan
    # ------------------------------------------------------------
    set nets {i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n}
    set cap_x 2.0
    set cap_w [dict get $cap width]
    set cap_h [dict get $cap height]
    set res_w [dict get $res width]
    set res_h [dict get $res height]
    set channel_h [expr {([llength $nets] - 1) * $pitch}]

    # The resistor array goes under the capacitor array, or into the OTA
    # column under the replica, whichever gives the smaller section.
    set ring_box_w [expr {$ota_w + 2 * $ring_out}]
    set stack_h [expr {$rep_h + 2 * $block_gap + 2 * ($ota_h + 2 * $ring_out)}]
    set side_w [expr {$cap_x + $cap_w + 2 * $block_gap + 8 * $pitch + 2 * $strap + 6.0}]
    set under_area [expr {($side_w + $ring_box_w) * ($rail_height + 1.0 + $res_h + 2 * $block_gap \
        + $channel_h + max($cap_h, $stack_h))}]
    set column_area [expr {($side_w + max($ring_box_w, $res_w)) * ($rail_height + 2 * $block_gap \
        + $channel_h + max($cap_h, $res_h + $block_gap + $stack_h))}]
    set res_in_column [expr {$column_area < $under_area}]

    if {$res_in_column} {
        set channel_y0 [expr {$rail_height + $block_gap}]
    } else {
        set res_y [expr {$rail_height + 1.0}]
        set channel_y0 [expr {$res_y + $res_h + $block_gap}]
    }
    set track_y {}
    set index 0
    foreach net $nets {
        dict set track_y $net [dowel::snap [expr {$channel_y0 + $index * $pitch}]]
        incr index
    }
    set channel_y1 [expr {$channel_y0 + $channel_h}]
    set upper_y [expr {$channel_y1 + $block_gap}]

    set cap_y $upper_y
    set cap_x1 [expr {$cap_x + $cap_w}]

    # west lanes: I pins outer, Q pins inner, then the vdd strap
    set west_x0 [expr {$cap_x1 + $block_gap}]
    set west_lanes [lanes $west_x0 4 1]
    set vdd_x [expr {[lindex $west_lanes end] + $pitch + $strap / 2.0}]
    set slot_x0 [expr {$vdd_x + $strap / 2.0 + 1.6}]
    set slot_w [expr {$res_in_column ? max($ring_box_w, $res_w) : $ring_box_w}]
    set column_x0 [dowel::snap [expr {$slot_x0 + ($slot_w - $ring_box_w) / 2.0 + $ring_out}]]
    set ota_x [expr {$column_x0 - $ox0}]
    set column_x1 [expr {$column_x0 + $ota_w}]
    set east_lanes [lanes [expr {$slot_x0 + $slot_w + $block_gap}] 4 1]
    set vss_x [expr {[lindex $east_lanes end] + $pitch + 1.6 + $strap / 2.0}]

    # resistor array, then the replica, the Q OTA and the I OTA, each OTA
    # in its ring
    if {$res_in_column} {
        set res_x [dowel::snap [expr {$slot_x0 + ($slot_w - $res_w) / 2.0}]]
        set res_y $upper_y
        set rep_y [expr {$res_y + $res_h + $block_gap}]
    } else {
        lassign [dict get $cap outer] outer_x0 - outer_x1
        set res_x [dowel::snap [expr {max($cap_x, $cap_x + ($outer_x0 + $outer_x1 - $res_w) / 2.0)}]]
        set rep_y $upper_y
    }
    set rep_x [expr {($column_x0 + $column_x1 - $rep_w) / 2.0}]
    set q_y [expr {$rep_y + $rep_h + $block_gap + $ring_out - $oy0}]
    set i_y [expr {$q_y + $ota_h + 2 * $ring_out + $block_gap}]
    set ota_y [dict create i $i_y q $q_y]
    # The input pins lie below the output pins, so each input takes the
    # lane nearer its OTA and no stub crosses another net's lane.
    set lane_of [dict create \
        i [dict create outn [lindex $west_lanes 0] inp [lindex $west_lanes 1] \
                       inn [lindex $east_lanes 2] outp [lindex $east_lanes 3]] \
        q [dict create outn [lindex $west_lanes 2] inp [lindex $west_lanes 3] \
                       inn [lindex $east_lanes 0] outp [lindex $east_lanes 1]]]

    dowel::in_new_cell $cell {
        dowel::place $res_cell $res_x $res_y
        dowel::place $cap_cell $cap_x $cap_y
        dowel::place arcpf_replica $rep_x $rep_y
        dict for {name y} $ota_y {
            dowel::place ota [dowel::snap $ota_x] [dowel::snap $y]
        }

        # --------------------------------------------------------
        #  Drops into the channel
        # --------------------------------------------------------
        set drops {}
        set used {}

        # capacitor risers, extended down
        dict for {net pin} [dict get $cap pins] {
            if {$net ni $nets} {
                continue
            }
            lassign $pin layer rect
            lassign [shift $rect $cap_x $cap_y] x0 y0 x1 y1
            set x [dowel::snap [expr {($x0 + $x1) / 2.0}]]
            paint_box m3 $x0 [expr {[dict get $track_y $net] - $track / 2.0}] $x1 [expr {$y0 + 0.5}]
            lappend drops [list $net $x]
            lappend used $x
        }

        # OTA pins, out to their lanes and down
        dict for {name y} $ota_y {
            foreach {pin side layer edge py0 py1} $ota_pins {
                set net [dict get $ota_nets $name $pin]
                set lane [dict get $lane_of $name $pin]
                set y0 [expr {$y + $py0}]
                set y1 [expr {$y + $py1}]
                set px [expr {$ota_x + $edge}]
                if {$side eq "west"} {
                    paint_box m3 [expr {$lane - $wire / 2.0}] $y0 [expr {$px + 0.5}] $y1
                } else {
                    paint_box m3 [expr {$px - 0.5}] $y0 [expr {$lane + $wire / 2.0}] $y1
                }
                paint_box m3 [expr {$lane - $wire / 2.0}] [expr {[dict get $track_y $net] - $track / 2.0}] \
                       [expr {$lane + $wire / 2.0}] $y1
                lappend drops [list $net $lane]
                lappend used $lane
            }
        }

        # resistor tracks, up across the array at x of their own
        dict for {net rect} [dict get $res pins] {
            if {$net ni $nets} {
                continue
            }
            lassign [shift $rect $res_x $res_y] x0 y0 x1 y1
            set y [expr {($y0 + $y1) / 2.0}]
            set x {}
            set tries [list [expr {($x0 + $x1) / 2.0}]]
            for {set try [expr {$x0 + $wire / 2.0}]} {$try <= $x1 - $wire / 2.0 + 1e-9} \
                    {set try [expr {$try + 0.05}]} {
                lappend tries $try
            }
            foreach try $tries {
                set clear 1
                foreach other $used {
                    if {abs($try - $other) < $pitch - 1e-9} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    set x [dowel::snap $try]
                    break
                }
            }
            if {$x eq {}} {
                error "arcpf::draw_section: section $section has no free x on the $net track of $res_cell"
            }
            dowel::via -from m2 -to m3 -at [list $x $y]
            set ty [dict get $track_y $net]
            paint_box m3 [expr {$x - $wire / 2.0}] $y [expr {$x + $wire / 2.0}] \
                   [expr {$ty > $y ? $ty + $track / 2.0 : $ty - $track / 2.0}]
            lappend drops [list $net $x]
            lappend used $x
        }

        # tracks, one via3 at each drop. The drops are as wide as a via3
        # with its metal3 margin, so no wider pad crowds a neighbour.
        set via3 [dowel::rule via3_size]
        foreach net $nets {
            set xs [lmap drop $drops {expr {[lindex $drop 0] eq $net ? [lindex $drop 1] : [continue]}}]
            if {[llength $xs] < 2} {
                error "arcpf::draw_section: section $section net $net has [llength $xs] drops"
            }
            set y [dict get $track_y $net]
            paint_box m4 [expr {[tcl::mathfunc::min {*}$xs] - $track / 2.0}] [expr {$y - $track / 2.0}] \
                   [expr {[tcl::mathfunc::max {*}$xs] + $track / 2.0}] [expr {$y + $track / 2.0}]
            foreach x $xs {
                paint_box via3 [expr {$x - $via3 / 2.0}] [expr {$y - $via3 / 2.0}] [expr {$x + $via3 / 2.0}] [expr {$y + $via3 / 2.0}]
            }
        }

        # --------------------------------------------------------
        #  Tap rings, one an OTA, tied to vss on the east side
        # --------------------------------------------------------
        dict for {name y} $ota_y {
            set box [dowel::snap_rect [list $column_x0 [expr {$y + $oy0}] $column_x1 [expr {$y + $oy1}]]]
            set plan [dowel::tap_ring_plan [dict create kit sky130 kind p width $ring_w \
                gap $ring_gap box $box]]
            dowel::paint_shapes [dict get $plan shapes]
        }

        # --------------------------------------------------------
        #  Supplies
        # --------------------------------------------------------
        set rail_x1 [expr {$vss_x + $strap / 2.0 + 1.0}]
        paint_box m5 0 0 $rail_x1 $rail_height

        # resistor array ring, from its south side down to the rail, or in
        # the column from its north side across to the vss strap
        if {$res_in_column} {
            set top [expr {$res_y + $res_h}]
            set ring_y [expr {$top + 0.5}]
            paint_box m1 $res_x [expr {$top - $ring_w}] [expr {$res_x + $res_w}] [expr {$ring_y + 0.5}]
            foreach fraction {0.15 0.5 0.85} {
                via m1 m5 [dowel::snap [expr {$res_x + $fraction * $res_w}]] $ring_y
            }
            paint_box m5 [expr {$res_x + 0.15 * $res_w - $strap / 2.0}] [expr {$ring_y - $strap / 2.0}] \
                [expr {$vss_x + $strap / 2.0}] [expr {$ring_y + $strap / 2.0}]
        } else {
            lassign [shift [dict get $res pins vss] $res_x $res_y] x0 y0 x1 y1
            paint_box m1 $x0 [expr {$rail_height / 2.0 - 0.8}] $x1 $y1
            foreach fraction {0.15 0.5 0.85} {
                via m1 m5 [dowel::snap [expr {$x0 + $fraction * ($x1 - $x0)}]] [expr {$rail_height / 2.0}]
            }
        }

        # capacitor strip, from the middle of its south side down to the
        # rail on metal5
        lassign [shift [dict get $cap outer] $cap_x $cap_y] x0 y0 x1 y1
        set x [dowel::snap [expr {($x0 + $x1) / 2.0}]]
        set y [dowel::snap [expr {$y0 - $block_gap / 2.0}]]
        paint_box m3 [expr {$x - $wire / 2.0}] $y [expr {$x + $wire / 2.0}] [expr {$y0 + 0.5}]
        via m3 m5 $x $y
        paint_box m5 [expr {$x - $strap / 2.0}] 0 [expr {$x + $strap / 2.0}] $y

        # vdd strap west of the OTAs, vss strap east down to the rail
        set top_y [expr {$i_y + [lindex $ota_vss 3]}]
        set vdd_y0 [expr {$rep_y + [lindex [dict get $rep pins vdd] 1]}]
        paint_box m5 [expr {$vdd_x - $strap / 2.0}] [expr {$vdd_y0 - 1.0}] [expr {$vdd_x + $strap / 2.0}] $top_y
        paint_box m5 [expr {$vss_x - $strap / 2.0}] 0 [expr {$vss_x + $strap / 2.0}] $top_y
        dict for {name y} $ota_y {
            lassign $ota_vdd a b c d
            set sy0 [expr {$y + $c}]
            set sy1 [expr {$y + $d}]
            paint_box m4 [expr {$vdd_x - $strap / 2.0}] $sy0 [expr {$ota_x + $a + 0.5}] $sy1
            via m4 m5 $vdd_x [expr {($sy0 + $sy1) / 2.0}]
            lassign $ota_vss a b c d
            paint_box m5 [expr {$ota_x + $b - 0.5}] [expr {$y + $c}] [expr {$vss_x + $strap / 2.0}] [expr {$y + $d}]
            set ring_x [expr {$column_x1 + $ring_gap + $ring_w / 2.0}]
            via m1 m5 $ring_x [expr {$y + ($c + $d) / 2.0}]
        }

        # replica rails and the diode
        lassign [shift [dict get $rep pins vdd] $rep_x $rep_y] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        via m1 m5 [expr {$x0 + 1.0}] $y
        paint_box m5 [expr {$vdd_x - $strap / 2.0}] [expr {$y - $strap / 2.0}] [expr {$x0 + 1.0}] [expr {$y + $strap / 2.0}]
        lassign [shift [dict get $rep pins vss] $rep_x $rep_y] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        via m1 m5 [expr {$x1 - 1.0}] $y
        paint_box m5 [expr {$x1 - 1.0}] [expr {$y - $strap / 2.0}] [expr {$vss_x + $strap / 2.0}] [expr {$y + $strap / 2.0}]
        lassign [shift [dict get $rep pins in] $rep_x $rep_y] x0 y0 x1 y1
        set in_x [expr {($x0 + $x1) / 2.0}]
        set in_y [expr {($y0 + $y1) / 2.0}]
        lassign [shift [dict get $rep pins out] $rep_x $rep_y] x0 y0 x1 y1
        set out_x [expr {($x0 + $x1) / 2.0}]
        set out_y [expr {($y0 + $y1) / 2.0}]
        dowel::via -from m1 -to m2 -at [list $in_x $in_y]
        dowel::via -from m1 -to m2 -at [list $out_x $out_y]
        set vcm_rect [list [expr {min($in_x, $out_x) - $wire / 2.0}] [expr {$in_y - $wire / 2.0}] \
                           [expr {max($in_x, $out_x) + $wire / 2.0}] [expr {$in_y + $wire / 2.0}]]
        paint_box m2 {*}$vcm_rect
        paint_box m2 [expr {$out_x - $wire / 2.0}] [expr {min($in_y, $out_y)}] [expr {$out_x + $wire / 2.0}] [expr {max($in_y, $out_y)}]

        # --------------------------------------------------------
        #  Ports
        # --------------------------------------------------------
        set index 0
        foreach port $section_ports {
            switch -- $port {
                vcm {set rect [dowel::snap_rect $vcm_rect]; set layer m2}
                vdd {
                    set layer m5
                    set rect [dowel::snap_rect [list [expr {$vdd_x - $strap / 2.0}] [expr {$vdd_y0 - 1.0}] \
                        [expr {$vdd_x + $strap / 2.0}] [expr {$vdd_y0 + 1.0}]]]
                }
                vss {set layer m5; set rect [dowel::snap_rect [list 0 0 $rail_x1 $rail_height]]}
                default {
                    set layer m4
                    set y [dict get $track_y $port]
                    set xs [lmap drop $drops {expr {[lindex $drop 0] eq $port ? [lindex $drop 1] : [continue]}}]
                    set x [tcl::mathfunc::min {*}$xs]
                    set rect [dowel::snap_rect [list $x [expr {$y - $wire / 2.0}] [expr {$x + $pitch}] [expr {$y + $wire / 2.0}]]]
                }
            }
            dowel::put_label $port $layer $rect [incr index]
        }
    }

    lassign [dowel::cell_size $cell] width height
    return [dict create width $width height $height]
}
