# ============================================================
#  ota.tcl   inverter OTA layout
# ============================================================

# ------------------------------------------------------------
#  Sizes, one row a group (wn, wp and l in um)
# ------------------------------------------------------------
set sizes {
    A       0.84   1.68   0.35   2   1
    B       0.84   1.68   0.35   2   1
    CMFF    0.84   1.68   0.35   2   1
    CMFB    0.84   1.68   0.35   2   1
    C       0.84   1.68   0.35   2   1
}

# ------------------------------------------------------------
#  Row, left to right
# ------------------------------------------------------------
# The right half mirrors the left half with p and n swapped, so the xp
# and xn paths see the same wiring.
set row {
    C      xp     outn   left
    A      inp    xp     left
    CMFF   cmi    xp     left
    CMFB   cmo    xp     left
    B      inp    cmi    left
    B      outn   cmo    left
    B      cmi    cmi    left
    B      cmo    cmo    right
    B      outp   cmo    right
    B      inn    cmi    right
    CMFB   cmo    xn     right
    CMFF   cmi    xn     right
    A      inn    xn     right
    C      xn     outp   right
}

# Bus tracks, counted away from the row. One track carries a p net on
# the left half and its n twin on the right half.
set tracks {
    top      1   {inp inn}
    top      2   {outn outp}
    bottom   1   {xp xn}
    bottom   2   {cmi}
    bottom   3   {cmo}
}

set ports {inp inn outp outn vdd vss}

# ------------------------------------------------------------
#  Wiring values (um)
# ------------------------------------------------------------
set bus_width     0.50
set bus_pitch     0.90
set bus_clearance 0.60
set stub_width    0.20
set ring_width    0.29
set ring_gap      0.50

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

proc draw_ota {root} {
    global sizes row tracks ports
    global bus_width bus_pitch bus_clearance stub_width ring_width ring_gap

    lappend ::auto_path [file join $root generators]
    package require dowel

    # ------------------------------------------------------------
    #  Inverter cells
    # ------------------------------------------------------------
    set nrow 0
    set prow 0
    foreach {group wn wp l fingers multiplier} $sizes {
        set nrow [expr {max($nrow, $wn)}]
        set prow [expr {max($prow, $wp)}]
    }
    set cells {}
    foreach {group wn wp l fingers multiplier} $sizes {
        set name ota_inv_[string tolower $group]
        dict set cells $group [dowel::inverter -cell $name -wn $wn -wp $wp -l $l \
            -fingers $fingers -multiplier $multiplier -nrow $nrow -prow $prow]
        dict set cells $group name $name
    }

    cellname create ota
    load ota
    box values 0 0 0 0

    # ------------------------------------------------------------
    #  Row placement
    # ------------------------------------------------------------
    set x 0.0
    set pins {}
    set centre {}
    foreach {group in out side} $row {
        set cell [dict get $cells $group]
        set width [dict get $cell width]
        if {$side eq "left"} {
            dowel::place [dict get $cell name] $x 0
            set map [list 1 $x]
        } else {
            if {$centre eq {}} {
                set centre $x
            }
            dowel::place [dict get $cell name] [expr {$x + $width}] 0 h
            set map [list -1 [expr {$x + $width}]]
        }
        foreach pin {in out} net [list $in $out] {
            lassign [dict get $cell pins $pin] x0 y0 x1 y1
            lassign $map sign offset
            set centre_x [dowel::snap [expr {$offset + $sign * ($x0 + $x1) / 2.0}]]
            lappend pins $net $centre_x [dowel::snap [expr {($y0 + $y1) / 2.0}]]
        }
        set x [expr {$x + $width}]
    }
    set row_width [dowel::snap $x]
    set any [dict get $cells A]
    set row_height [dict get $any height]
    lassign [dict get $any pins vdd] - vdd_y0 - vdd_y1
    lassign [dict get $any pins vss] - vss_y0 - vss_y1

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

    # A track splits at the row centre when it carries a twin pair
    set labels {}
    foreach {side index nets} $tracks {
        set ty [dict get $track_y $side $index]
        foreach net $nets {
            set xs [lsort -real [dict get $reach $net]]
            set x0 [lindex $xs 0]
            set x1 [lindex $xs end]
            if {[llength $nets] == 1 || $x0 == $x1} {
                set x1 [expr {max($x1, $x0 + 2 * $bus_width)}]
            }
            dowel::route -layer m3 -width $bus_width -points [list $x0 $ty $x1 $ty]
            set half [expr {$bus_width / 2.0}]
            dict set labels $net [list m3 [list $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]]]
        }
    }

    # ------------------------------------------------------------
    #  Tap ring tied to vss
    # ------------------------------------------------------------
    set pad [expr {[dowel::via_pad m3 2 3] / 2.0}]
    set low [expr {[dict get $track_y bottom 3] - $pad}]
    set high [expr {[dict get $track_y top 2] + $pad}]
    set ring [dowel::tap_ring -cell ota_ring -kind p -width $ring_width -gap $ring_gap \
        -box [list [dowel::snap_down -$pad] [dowel::snap_down $low] \
                   [dowel::snap_up [expr {$row_width + $pad}]] [dowel::snap_up $high]]]
    load ota
    dowel::place ota_ring 0 0
    lassign [dict get $ring inner] ix0 - ix1 -
    set vss_rail [list $ix0 $vss_y0 $ix1 $vss_y1]
    dowel::paint_shapes [list [list m1 {*}$vss_rail]]
    set vdd_rail [list 0 $vdd_y0 $row_width $vdd_y1]
    dowel::paint_shapes [list [list m1 {*}$vdd_rail]]
    dict set labels vdd [list m1 $vdd_rail]
    dict set labels vss [list m1 $vss_rail]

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
    set written [list ota ota_ring]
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
    puts [format "ota: %.3f x %.3f um, build/gds/ota.gds" [expr {$ox1 - $ox0}] [expr {$oy1 - $oy0}]]
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[catch {draw_ota $root} message]} {
    fail "$message\n$::errorInfo"
}
exit 0
