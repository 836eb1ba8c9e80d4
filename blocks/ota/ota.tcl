# ============================================================
#  ota.tcl   inverter OTA layout
# ============================================================

# ------------------------------------------------------------
#  Sizes, one row a cell (wn, wp and l in um)
# ------------------------------------------------------------
# Every finger is one device of width wn or wp, so the fingers of a
# cell, summed over its places in the row, are m in ota.spice. Cells
# with shared rails take the largest wn and wp among them as their row
# height, and a cell with own rails is exactly as tall as its devices.
set sizes {
    A          0.84    2.52   0.50    4   shared
    CMFF       0.84    2.52   0.50    2   shared
    CMFB       0.84    2.52   0.50    5   shared
    BI         0.84    2.52   0.50    1   shared
    BO         0.84    2.52   0.50    1   shared
    BI_DIODE   0.84    2.52   0.50    1   shared
    BO_DIODE   0.84    2.52   0.50    4   shared
    C          5.04   10.08   0.35    8   own
}

# Miller capacitors (w and l in um)
set miller {w 15 l 15}

# ------------------------------------------------------------
#  Row, left to right
# ------------------------------------------------------------
# The right half mirrors the left half with p and n swapped, so the xp
# and xn paths see the same wiring. The cmo diode is split over both
# halves and the cmi diode sits on the axis. Flip h mirrors a cell, and
# every gate contact but those of group C faces the outer end.
# Flip v stands a cell upside down on the row's vdd rail. Group C is
# drawn that way, so its own vdd rail lies level with the row's and its
# vss rail runs along the top.
set row {
    C          xp         outn   hv
    A          inp        xp     -
    CMFF       cmi        xp     -
    CMFB       cmo_gate   xp     -
    BI         inp        cmi    -
    BO         outn       cmo    -
    BO_DIODE   cmo        cmo    -
    BI_DIODE   cmi        cmi    -
    BO_DIODE   cmo        cmo    h
    BO         outp       cmo    h
    BI         inn        cmi    h
    CMFB       cmo_gate   xn     h
    CMFF       cmi        xn     h
    A          inn        xn     h
    C          xn         outp   v
}

# Bus tracks, counted away from the row. One track carries a p net on
# the left half and its n twin on the right half.
set tracks {
    top      1   {inp inn}
    top      2   {xp xn}
    top      3   {outn outp}
    bottom   1   {cmi}
    bottom   2   {cmo}
    bottom   3   {cmo_gate}
}

# Tracks of one net joined on the axis only. The CMFB gates take cmo
# from the axis, where the currents of the two BO inverters cancel, and
# so see no part of the differential output.
set joins {
    cmo_gate   cmo
}

# Capacitors above the top tracks, either side of the axis:
# top plate, bottom plate, side
set capacitors {
    xp   outn   left
    xn   outp   right
}

set ports {inp inn outp outn vdd vss}

# ------------------------------------------------------------
#  Wiring values (um)
# ------------------------------------------------------------
set bus_width     0.50
set bus_pitch     0.90
set bus_clearance 0.60
set stub_width    0.20
set strap_width   1.00
set ring_width    0.29
set ring_gap      0.50

# Supply straps
set supply_gap    0.50
set vdd_strap     2.90
set vss_strap     3.00
set vss_drop      2.00
set tie_width     0.50
set source_bar    0.50

proc fail {message} {
    puts stderr "ota.tcl: $message"
    exit 1
}

proc net_track {tracks net} {
    foreach {side index nets} $tracks {
        if {$net in $nets} {
            return [list $side $index]
        }
    }
    fail "net $net has no bus track"
}

proc grow {rect dx {dy {}}} {
    if {$dy eq {}} {set dy $dx}
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Via areas over one rectangle, each metal a via_metal_extra wider. Magic
# fills the areas with as many cuts as fit.
proc via_bar {from to rect} {
    set extra [dowel::rule via_metal_extra]
    set low [string index $from end]
    set high [string index $to end]
    lassign $rect x0 y0 x1 y1
    set shapes {}
    for {set level $low} {$level <= $high} {incr level} {
        lappend shapes [list m$level {*}[grow $rect $extra]]
    }
    for {set level $low} {$level < $high} {incr level} {
        set size [dowel::rule via${level}_size]
        if {min($x1 - $x0, $y1 - $y0) < $size - 1e-9} {
            fail "via$level area {$rect} is under $size um"
        }
        lappend shapes [list via$level {*}$rect]
    }
    dowel::paint_shapes [dowel::snap_shapes $shapes]
}

# Fails when a metal2 stub runs through x0 to x1 at height y
proc check_stubs {pins tracks track_y y x0 x1} {
    global stub_width
    set clear [expr {$stub_width / 2.0 + [dowel::rule m2_spacing]}]
    foreach {net px py} $pins {
        lassign [net_track $tracks $net] side index
        set ty [dict get $track_y $side $index]
        if {$y >= min($py, $ty) && $y <= max($py, $ty) \
                && $px > $x0 - $clear && $px < $x1 + $clear} {
            error "stub of $net at x $px crosses $x0 to $x1 at y $y"
        }
    }
}

# Stretches of x0 to x1 at height y that no metal2 stub comes within
# keep of, each long enough for a via2
proc free_spans {pins tracks track_y y x0 x1 keep} {
    global stub_width
    set clear [expr {$stub_width / 2.0 + $keep}]
    set blocked {}
    foreach {net px py} $pins {
        lassign [net_track $tracks $net] side index
        set ty [dict get $track_y $side $index]
        if {$y >= min($py, $ty) && $y <= max($py, $ty)} {
            lappend blocked [list [expr {$px - $clear}] [expr {$px + $clear}]]
        }
    }
    set spans {}
    set start $x0
    lappend blocked [list $x1 $x1]
    foreach block [lsort -real -index 0 $blocked] {
        lassign $block b0 b1
        set span [list [dowel::snap_up $start] [dowel::snap_down [expr {min($b0, $x1)}]]]
        if {[lindex $span 1] - [lindex $span 0] >= [dowel::rule via2_size] - 1e-9} {
            lappend spans {*}$span
        }
        set start [expr {max($start, $b1)}]
    }
    return $spans
}

# Short via bars on the rail of a cell with own rails, one over each
# source strip
proc source_bars {cell} {
    global source_bar
    set half [expr {$source_bar / 2.0}]
    set bars {}
    foreach x [dict get $cell sources] {
        lappend bars [dowel::snap_down [expr {$x - $half}]] [dowel::snap_up [expr {$x + $half}]]
    }
    return $bars
}

proc draw_ota {root} {
    global sizes miller row tracks joins capacitors ports
    global bus_width bus_pitch bus_clearance stub_width strap_width ring_width ring_gap
    global supply_gap vdd_strap vss_strap vss_drop tie_width

    lappend ::auto_path [file join $root generators]
    package require dowel

    # ------------------------------------------------------------
    #  Inverter cells
    # ------------------------------------------------------------
    set nrow 0
    set prow 0
    foreach {group wn wp l fingers rails} $sizes {
        if {$rails eq "shared"} {
            set nrow [expr {max($nrow, $wn)}]
            set prow [expr {max($prow, $wp)}]
        }
    }
    set cells {}
    foreach {group wn wp l fingers rails} $sizes {
        if {$rails eq "shared"} {
            lassign [list $nrow $prow] cell_nrow cell_prow
        } else {
            lassign [list $wn $wp] cell_nrow cell_prow
        }
        set name ota_inv_[string tolower $group]
        dict set cells $group [dowel::inverter -cell $name -wn $wn -wp $wp -l $l \
            -fingers $fingers -nrow $cell_nrow -prow $cell_prow]
        dict set cells $group name $name
        dict set cells $group rails $rails
    }
    set cap [dowel::mim_cap -cell ota_cap -w [dict get $miller w] -l [dict get $miller l]]

    cellname create ota
    load ota
    box values 0 0 0 0

    # ------------------------------------------------------------
    #  Row placement
    # ------------------------------------------------------------
    # The out stub sits at the end of the drain strap next to the gate
    # contact, so group C has both stubs at its inner end.
    set any [dict get $cells A]
    set row_height [dict get $any height]
    lassign [dict get $any pins vdd] - vdd_y0 - vdd_y1
    lassign [dict get $any pins vss] - vss_y0 - vss_y1
    set vdd_y [expr {($vdd_y0 + $vdd_y1) / 2.0}]

    set orientations {- {} h h v v hv 180}
    set pad [expr {[dowel::via_pad m1 1 2] / 2.0}]
    set x 0.0
    set pins {}
    set tall {}
    set internal {}
    foreach {top bottom side} $capacitors {
        lappend internal $top
    }
    set stages {}
    set wells {}
    set previous {}
    foreach {group in out flip} $row {
        set cell [dict get $cells $group]
        set width [dict get $cell width]

        # Rails split between group C, the cells that drive the internal
        # nodes and the rest, and the well closes over each split.
        if {[dict get $cell rails] eq "own"} {
            set supply own
        } elseif {$out in $internal} {
            set supply stage
        } else {
            set supply sense
        }
        if {$previous ne {} && $supply ne $previous} {
            if {$supply ne "own" && $previous ne "own"} {
                lassign [dict get $cell well] - y0 - y1
                lappend wells [list nwell $x $y0 [expr {$x + $supply_gap}] $y1]
            }
            set x [dowel::snap [expr {$x + $supply_gap}]]
        }
        set previous $supply
        if {$supply eq "stage"} {
            lappend stages $x [expr {$x + $width}]
        }
        if {![dict exists $orientations $flip]} {
            fail "flip $flip of $group is not one of - h v hv"
        }
        set upright [expr {[string first v $flip] < 0}]
        if {[dict get $cell rails] eq "own" && $upright} {
            fail "$group has its own rails and must be flipped v to meet the vdd rail"
        }
        if {[string first h $flip] >= 0} {
            lassign [list -1 [expr {$x + $width}]] sign_x offset_x
        } else {
            lassign [list 1 $x] sign_x offset_x
        }
        if {$upright} {
            lassign [list 1 0.0] sign_y offset_y
        } else {
            lassign [dict get $cell pins vdd] - y0 - y1
            lassign [list -1 [dowel::snap [expr {$vdd_y + ($y0 + $y1) / 2.0}]]] sign_y offset_y
            lassign [dict get $cell pins vss] - y0 - y1
            lappend tall [dict create x0 $x x1 [expr {$x + $width}] \
                vss_y0 [expr {$offset_y - $y1}] vss_y1 [expr {$offset_y - $y0}] \
                vss_y [expr {$offset_y - ($y0 + $y1) / 2.0}] \
                sources [lmap {source drain} [dict get $cell contacts] {
                    expr {$offset_x + $sign_x * $source}
                }] \
                top $offset_y bottom [expr {$offset_y - [dict get $cell height]}]]
        }
        dowel::place [dict get $cell name] $offset_x $offset_y [dict get $orientations $flip]

        lassign [dict get $cell pins in] x0 y0 x1 y1
        set in_x [expr {($x0 + $x1) / 2.0}]
        set in_y [expr {($y0 + $y1) / 2.0}]
        lassign [dict get $cell pins out] x0 y0 x1 y1
        set out_x [expr {$x0 + $pad}]
        set out_y [expr {($y0 + $y1) / 2.0}]
        foreach net [list $in $out] px [list $in_x $out_x] py [list $in_y $out_y] {
            lappend pins $net [dowel::snap [expr {$offset_x + $sign_x * $px}]] \
                              [dowel::snap [expr {$offset_y + $sign_y * $py}]]
        }
        set x [expr {$x + $width}]
    }
    set row_width [dowel::snap $x]
    set axis [expr {$row_width / 2.0}]

    # An upside-down cell shares well with the row only over the 0.65 um
    # around the vdd rail, under nwell.1, so a band of well as tall as
    # nwell.1 asks runs along the whole rail.
    if {[llength $tall]} {
        set well_y0 [tcl::mathfunc::min {*}[lmap cell $tall {dict get $cell bottom}]]
        set well_y1 [dowel::snap_up [expr {$well_y0 + [dowel::rule nwell_width]}]]
        dowel::paint_shapes [list [list nwell 0 $well_y0 $row_width $well_y1]]
    }

    # ------------------------------------------------------------
    #  Bus tracks and stubs
    # ------------------------------------------------------------
    set track_y {}
    foreach {side index nets} $tracks {
        if {$side eq "top"} {
            set y [expr {$row_height + $bus_clearance + ($index - 1) * $bus_pitch}]
        } else {
            set y [expr {-$bus_clearance - ($index - 1) * $bus_pitch}]
        }
        dict set track_y $side $index [dowel::snap $y]
    }

    set reach {}
    foreach {net px py} $pins {
        lassign [net_track $tracks $net] side index
        set ty [dict get $track_y $side $index]
        dowel::via -from m1 -to m2 -at [list $px $py]
        dowel::route -layer m2 -width $stub_width -points [list $px $py $px $ty]
        dowel::via -from m2 -to m3 -at [list $px $ty]
        dict lappend reach $net $px
    }

    # ------------------------------------------------------------
    #  Track segments
    # ------------------------------------------------------------
    # A track splits at the row centre when it carries a twin pair
    set half [expr {$bus_width / 2.0}]
    set labels {}
    set metal3 {}
    foreach {side index nets} $tracks {
        set ty [dict get $track_y $side $index]
        set segments {}
        foreach net $nets {
            set xs [lsort -real [dict get $reach $net]]
            set x0 [lindex $xs 0]
            set x1 [lindex $xs end]
            if {[llength $nets] == 1 || $x0 == $x1} {
                set x1 [expr {max($x1, $x0 + 2 * $bus_width)}]
            }
            dowel::route -layer m3 -width $bus_width -points [list $x0 $ty $x1 $ty]
            set rect [list [expr {$x0 - $half}] [expr {$ty - $half}] \
                           [expr {$x1 + $half}] [expr {$ty + $half}]]
            dict set labels $net [list m3 [list $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]]]
            lappend metal3 $net $rect
            lappend segments [list $x0 $x1 $net]
        }
        set segments [lsort -real -index 0 $segments]
        foreach before [lrange $segments 0 end-1] after [lrange $segments 1 end] {
            set space [expr {[lindex $after 0] - [lindex $before 1] - $bus_width}]
            if {$space < [dowel::rule m3_spacing] - 1e-9} {
                fail "[lindex $before 2] and [lindex $after 2] share a track with $space um between them"
            }
        }
    }

    # Joins on the axis
    foreach {net other} $joins {
        set ends {}
        foreach name [list $net $other] {
            set xs [lsort -real [dict get $reach $name]]
            if {[lindex $xs 0] > $axis || [lindex $xs end] < $axis} {
                fail "track of $name does not cross the axis"
            }
            lassign [net_track $tracks $name] side index
            lappend ends [dict get $track_y $side $index]
        }
        lassign $ends y0 y1
        check_stubs $pins $tracks $track_y [expr {($y0 + $y1) / 2.0}] $axis $axis
        foreach y $ends {
            dowel::via -from m2 -to m3 -at [list $axis $y]
        }
        dowel::route -layer m2 -width $stub_width -points [list $axis $y0 $axis $y1]
    }

    # ------------------------------------------------------------
    #  Miller capacitors above the top tracks
    # ------------------------------------------------------------
    # capm.11 keeps every metal3 not joined to a bottom plate 1.34 um from
    # the capm, so the capacitors clear the highest track that carries no
    # bottom plate net, and a metal3 bridge joins each plate to its own
    # track below. The kit's metal4 strip of the bottom plate faces the
    # outer end, clear of the top plate strap.
    set keep [dowel::rule capm_m3_spacing]
    lassign [dict get $cap capm] capm_x0 capm_y0 capm_x1 capm_y1
    lassign [dict get $cap top] top_x0 top_y0 top_x1 top_y1
    set cap_width [dict get $cap width]
    set cap_height [dict get $cap height]
    set plate_nets {}
    foreach {top bottom side} $capacitors {
        lappend plate_nets $bottom
    }
    set clear_y [dict get $track_y bottom 1]
    foreach {side index nets} $tracks {
        set free 1
        foreach net $nets {
            if {$net in $plate_nets} {
                set free 0
            }
        }
        if {$side eq "top" && $free} {
            set clear_y [expr {max($clear_y, [dict get $track_y $side $index] + $half)}]
        }
    }
    set cap_y [dowel::snap_up [expr {$clear_y + $keep - $capm_y0}]]
    set cap_top [expr {$cap_y + $cap_height}]
    set gap [dowel::snap_up [expr {max($keep - $capm_x0, \
                                       [dowel::rule m3_spacing], \
                                       [dowel::rule capm_spacing] - 2 * $capm_x0)}] 0.01]

    set cap_x {}
    set capms {}
    set plate_m4 {}
    foreach {top bottom side} $capacitors {
        if {$side eq "left"} {
            set inner [expr {$axis - $gap / 2.0}]
            dowel::place ota_cap $inner $cap_y h
            set x0 [expr {$inner - $cap_width}]
            set x1 $inner
            set capm [list [expr {$inner - $capm_x1}] [expr {$cap_y + $capm_y0}] \
                           [expr {$inner - $capm_x0}] [expr {$cap_y + $capm_y1}]]
            set contact [list [expr {$inner - $top_x1}] [expr {$inner - $top_x0}]]
        } else {
            set inner [expr {$axis + $gap / 2.0}]
            dowel::place ota_cap $inner $cap_y
            set x0 $inner
            set x1 [expr {$inner + $cap_width}]
            set capm [list [expr {$inner + $capm_x0}] [expr {$cap_y + $capm_y0}] \
                           [expr {$inner + $capm_x1}] [expr {$cap_y + $capm_y1}]]
            set contact [list [expr {$inner + $top_x0}] [expr {$inner + $top_x1}]]
        }
        lappend cap_x $x0 $x1
        lappend capms $bottom $capm

        # bottom plate bridged down to its track
        lassign [net_track $tracks $bottom] track_side index
        set ty [dict get $track_y $track_side $index]
        set xs [lsort -real [dict get $reach $bottom]]
        set bridge_x0 [expr {max([lindex $xs 0] - $half, $x0)}]
        set bridge_x1 [expr {min([lindex $xs end] + $half, $x1)}]
        if {$bridge_x1 - $bridge_x0 < $bus_width} {
            fail "track of $bottom runs under less than $bus_width um of its capacitor"
        }
        dowel::paint_shapes [list [list m3 [dowel::snap $bridge_x0] [dowel::snap $ty] \
            [dowel::snap $bridge_x1] [dowel::snap [expr {$cap_y + $capm_y0}]]]]

        # top plate down to the outermost stub under its contact on metal4
        lassign [net_track $tracks $top] track_side index
        set ty [dict get $track_y $track_side $index]
        set low [expr {[lindex $contact 0] + $strap_width / 2.0}]
        set high [expr {[lindex $contact 1] - $strap_width / 2.0}]
        set under [lmap stub [lsort -real [dict get $reach $top]] {
            expr {$stub >= $low && $stub <= $high ? $stub : [continue]}
        }]
        if {![llength $under]} {
            fail "no stub of $top lies under the top plate of its capacitor"
        }
        set via_x [lindex $under [expr {$side eq "left" ? 0 : "end"}]]
        set strap_top [dowel::snap [expr {$cap_y + $top_y0 + $strap_width}]]
        dowel::via -from m3 -to m4 -at [list $via_x $ty]
        dowel::route -layer m4 -width $strap_width -points [list $via_x $ty $via_x $strap_top]
        lappend plate_m4 [expr {$ty - max($strap_width, [dowel::via_pad m4 3 4]) / 2.0}]
    }

    # Any metal3 of another net too near a capm would break capm.11
    foreach {net capm} $capms {
        lassign $capm cx0 cy0 cx1 cy1
        foreach {other rect} $metal3 {
            if {$other eq $net} continue
            lassign $rect mx0 my0 mx1 my1
            set dx [expr {max(0, max($cx0 - $mx1, $mx0 - $cx1))}]
            set dy [expr {max(0, max($cy0 - $my1, $my0 - $cy1))}]
            if {hypot($dx, $dy) < $keep - 1e-9} {
                fail "track of $other comes within $keep um of the $net capacitor"
            }
        }
    }

    # ------------------------------------------------------------
    #  Supply straps
    # ------------------------------------------------------------
    # Each supply has three branches that meet only at its port label on
    # the axis: group C, the cells that drive xp and xn, and the rest. A
    # rail shared with the signal current of group C, or of the BO and BI
    # inverters, moves the sources of the first stage on the same side, a
    # feedback path that can double the first-stage gain. On the axis the
    # currents of the two halves cancel.
    if {![llength $tall]} {
        fail "no cell has own rails for the supply straps"
    }
    set extra [dowel::rule via_metal_extra]
    set inset [expr {2 * $extra + [dowel::rule m2_spacing]}]
    set via4 [dowel::rule via4_size]
    set star [expr {$via4 / 2.0}]
    set straps {}
    set strap_x0 [tcl::mathfunc::min {*}[lmap cell $tall {dict get $cell x0}]]
    set strap_x1 [tcl::mathfunc::max {*}[lmap cell $tall {dict get $cell x1}]]
    set vss_y [expr {($vss_y0 + $vss_y1) / 2.0}]

    # Group C, vdd on metal4 under the capacitor straps
    set vdd_top [dowel::snap_down [expr {[tcl::mathfunc::min {*}$plate_m4] - [dowel::rule m4_spacing]}]]
    set vdd_bottom [expr {$vdd_top - $vdd_strap}]
    if {$vdd_bottom > $vdd_y0 || $vdd_top < $vdd_y1} {
        fail "vdd strap from $vdd_bottom to $vdd_top um misses the vdd rail"
    }
    lappend straps m4 [list $strap_x0 $vdd_bottom $strap_x1 $vdd_top]
    foreach cell $tall {
        foreach {x0 x1} [source_bars $cell] {
            via_bar m1 m4 [list $x0 [expr {$vdd_y0 + $extra}] $x1 [expr {$vdd_y1 - $extra}]]
        }
    }

    # Group C, vss on metal5 along the top and down the axis. A shorter
    # row puts the capacitors over group C, so the via areas keep capm.11
    # and the wide-metal spacing from them.
    set top_y [dict get [lindex $tall 0] vss_y]
    set wide [expr {max([dowel::rule m3_wide_spacing], [dowel::rule m4_wide_spacing]) + $extra}]
    set blocked {}
    foreach {x0 x1} $cap_x {
        lappend blocked [expr {$x0 - $wide}] [expr {$x1 + $wide}]
    }
    foreach {net capm} $capms {
        lassign $capm x0 - x1 -
        lappend blocked [expr {$x0 - $keep - $extra}] [expr {$x1 + $keep + $extra}]
    }
    foreach cell $tall {
        if {[dict get $cell vss_y] != $top_y} {
            fail "cells with own rails have their vss rails at different heights"
        }
        set x0 [expr {[dict get $cell x0] + $inset}]
        set x1 [expr {[dict get $cell x1] - $inset}]
        foreach {b0 b1} $blocked {
            if {$b0 < $x1 && $b1 > $x0} {
                if {$b0 - $x0 > $x1 - $b1} {
                    set x1 [dowel::snap_down $b0]
                } else {
                    set x0 [dowel::snap_up $b1]
                }
            }
        }
        if {$x1 - $x0 < $via4 - 1e-9} {
            fail "capacitors leave no room for the vss vias of group C"
        }
        set cut [list $x0 [expr {$top_y - $star}] $x1 [expr {$top_y + $star}]]
        foreach {bar_x0 bar_x1} [source_bars $cell] {
            set free 1
            foreach {b0 b1} $blocked {
                if {$bar_x0 < $b1 && $bar_x1 > $b0} {
                    set free 0
                }
            }
            if {$free} {
                via_bar m1 m3 [list $bar_x0 [expr {[dict get $cell vss_y0] + $extra}] \
                                    $bar_x1 [expr {[dict get $cell vss_y1] - $extra}]]
            }
        }
        via_bar m3 m4 $cut
        lappend straps via4 $cut
    }
    set vss_top [expr {$top_y + $vss_strap / 2.0}]
    set vss_cut [list [expr {$axis - $star}] [expr {$vss_y - $star}] \
                      [expr {$axis + $star}] [expr {$vss_y + $star}]]
    set drop_bottom [expr {$vss_y - $star - [dowel::rule via4_m5_surround]}]
    lappend straps \
        m5 [list $strap_x0 [expr {$top_y - $vss_strap / 2.0}] $strap_x1 $vss_top] \
        m5 [list [expr {$axis - $vss_drop / 2.0}] $drop_bottom [expr {$axis + $vss_drop / 2.0}] $vss_top] \
        m4 [grow $vss_cut $extra] \
        via4 $vss_cut
    if {[lindex $vss_cut 3] + $extra > $vdd_bottom - [dowel::rule m4_spacing]} {
        fail "vss via on the axis runs into the vdd strap"
    }

    # First stage, both rails doubled on metal3 between the tracks. Each
    # half joins the straps only in its cell nearest the axis, so the
    # straps form no ladder with the rails.
    lassign [list [tcl::mathfunc::min {*}$stages] [tcl::mathfunc::max {*}$stages]] row_x0 row_x1
    set m3_gap [dowel::rule m3_spacing]
    set upper [expr {[dict get $track_y top 1] - $bus_width / 2.0 - $m3_gap}]
    set lower [expr {[dict get $track_y bottom 1] + $bus_width / 2.0 + $m3_gap}]
    set split [expr {($upper + $lower) / 2.0}]
    lappend straps \
        m3 [list $row_x0 [dowel::snap_up [expr {$split + $m3_gap / 2.0}]] $row_x1 [dowel::snap_down $upper]] \
        m3 [list $row_x0 [dowel::snap_up $lower] $row_x1 [dowel::snap_down [expr {$split - $m3_gap / 2.0}]]]
    set joints {}
    foreach side {left right} {
        set nearest {}
        foreach {x0 x1} $stages {
            if {($side eq "left") == ($x1 <= $axis)} {
                set distance [expr {min(abs($x0 - $axis), abs($x1 - $axis))}]
                if {$nearest eq {} || $distance < [lindex $nearest 0]} {
                    set nearest [list $distance $x0 $x1]
                }
            }
        }
        if {$nearest eq {}} {
            fail "no first-stage cell on the $side half"
        }
        lappend joints {*}[lrange $nearest 1 2]
    }
    foreach {y0 y1} [list $vdd_y0 $vdd_y1 $vss_y0 $vss_y1] {
        foreach {cell_x0 cell_x1} $joints {
            set spans [free_spans $pins $tracks $track_y [expr {($y0 + $y1) / 2.0}] \
                [expr {$cell_x0 + $extra}] [expr {$cell_x1 - $extra}] [expr {$inset - $extra}]]
            if {![llength $spans]} {
                fail "stubs leave no room for vias on the rail at $y0 um from $cell_x0 to $cell_x1 um"
            }
            foreach {x0 x1} $spans {
                via_bar m1 m3 [list $x0 [expr {$y0 + $extra}] $x1 [expr {$y1 - $extra}]]
            }
        }
    }

    # The rest joins on the axis, and so does group C through via3
    set vdd_port [list [expr {$axis - $star}] $vdd_y0 [expr {$axis + $star}] $vdd_y1]
    check_stubs $pins $tracks $track_y $vdd_y \
        [expr {$axis - $star - $inset}] [expr {$axis + $star + $inset}]
    via_bar m1 m4 [grow $vdd_port 0 -$extra]
    set vss_port [list [expr {$axis - $star}] $vss_y0 [expr {$axis + $star}] $vss_y1]
    via_bar m3 m4 [grow $vss_port 0 -$extra]

    # Stubs to the lower tracks cross the vss rail near the axis, so its
    # vias stand either side of them.
    set bar [expr {$via4 / 4.0}]
    set reach_x [dowel::snap_up [expr {$star + $bar}]]
    while {[catch {
        foreach sign {-1 1} {
            set centre [expr {$axis + $sign * $reach_x}]
            check_stubs $pins $tracks $track_y $vss_y \
                [expr {$centre - $bar - $inset}] [expr {$centre + $bar + $inset}]
        }
    }]} {
        set reach_x [dowel::snap [expr {$reach_x + 10 * $dowel::grid}]]
        if {$reach_x > $axis} {
            fail "no room for the vss vias beside the axis"
        }
    }
    foreach sign {-1 1} {
        set centre [expr {$axis + $sign * $reach_x}]
        via_bar m1 m3 [list [expr {$centre - $bar}] [expr {$vss_y0 + $extra}] \
                            [expr {$centre + $bar}] [expr {$vss_y1 - $extra}]]
    }

    set shapes $wells
    foreach {layer rect} $straps {
        lappend shapes [list $layer {*}$rect]
    }
    dowel::paint_shapes [dowel::snap_shapes $shapes]

    # The labels sit on metal3, where the three branches meet, because a
    # label on the metal4 or metal5 of group C would put its via3 into the
    # path of the small cells.
    dict set labels vdd [list m3 $vdd_port]
    dict set labels vss [list m3 $vss_port]

    # ------------------------------------------------------------
    #  Tap ring tied to vss
    # ------------------------------------------------------------
    # A single tie on the axis keeps every supply current out of the ring
    set ys {}
    dict for {side by_index} $track_y {
        lappend ys {*}[dict values $by_index]
    }
    set pad [expr {[dowel::via_pad m3 2 3] / 2.0}]
    set left [tcl::mathfunc::min -$pad $strap_x0 {*}$cap_x]
    set right [tcl::mathfunc::max [expr {$row_width + $pad}] $strap_x1 {*}$cap_x]
    set low [expr {min($drop_bottom, [tcl::mathfunc::min {*}$ys] - $pad)}]
    set high [tcl::mathfunc::max $cap_top $vss_top [expr {[tcl::mathfunc::max {*}$ys] + $pad}] \
        {*}[lmap cell $tall {dict get $cell top}]]
    set ring [dowel::tap_ring -cell ota_ring -kind p -width $ring_width -gap $ring_gap \
        -box [list [dowel::snap_down $left] [dowel::snap_down $low] \
                   [dowel::snap_up $right] [dowel::snap_up $high]]]
    load ota
    dowel::place ota_ring 0 0
    lassign [dict get $ring inner] - ring_y0
    dowel::paint_shapes [list [list m1 [expr {$axis - $tie_width / 2.0}] [expr {$ring_y0 - $ring_width / 2.0}] \
                                       [expr {$axis + $tie_width / 2.0}] $vss_y1]]

    # ------------------------------------------------------------
    #  Ports
    # ------------------------------------------------------------
    set index 0
    foreach port $ports {
        lassign [dict get $labels $port] layer rect
        dowel::put_label $port $layer $rect [incr index]
    }

    # ------------------------------------------------------------
    #  Output
    # ------------------------------------------------------------
    set mag_dir [file join $root build mag]
    set gds_dir [file join $root build gds]
    file mkdir $mag_dir $gds_dir
    set written [list ota ota_ring ota_cap]
    dict for {group cell} $cells {
        lappend written [dict get $cell name]
    }
    foreach cell $written {
        cellname filepath $cell $mag_dir
    }
    writeall force {*}$written
    load ota
    gds write [file join $gds_dir ota.gds]

    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    set width [expr {$ox1 - $ox0}]
    set height [expr {$oy1 - $oy0}]
    puts [format "ota: %.3f x %.3f um, %.0f um2, build/gds/ota.gds" $width $height [expr {$width * $height}]]
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[catch {draw_ota $root} message]} {
    fail "$message\n$::errorInfo"
}
exit 0
