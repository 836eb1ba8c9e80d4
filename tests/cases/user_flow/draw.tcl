# ============================================================
#  draw.tcl   a user's own cells drawn with dowel
# ============================================================
# magic -dnull -noconsole -rcfile RC tests/cases/user_flow/draw.tcl OUT

proc draw_cells {dowel_root out} {
    # ------------------------------------------------------------
    #  Loading
    # ------------------------------------------------------------
    lappend ::auto_path [file join $dowel_root generators]
    package require dowel
    source [file join $dowel_root build units.tcl]

    # ------------------------------------------------------------
    #  Inverter in a p+ ring
    # ------------------------------------------------------------
    set inv [dowel::inverter -cell user_inv -wn 1.20 -wp 3.00 -l 0.25 -fingers 3]
    set box [list 0 0 [dict get $inv width] [dict get $inv height]]
    set ring [dowel::tap_ring -cell user_inv_ring -kind p -box $box -label vss]

    cellname create user_inv_ringed
    load user_inv_ringed
    dowel::place user_inv 0 0
    dowel::place user_inv_ring 0 0

    lassign [dict get $inv pins vss] x0 y0 x1 y1
    lassign [dict get $ring inner] - ring_y0
    set x [expr {($x0 + $x1) / 2.0}]
    dowel::route -layer m1 -width 0.30 -points [list $x $y0 $x [expr {$ring_y0 - 0.10}]]

    lassign [dict get $inv pins out] x0 y0 x1 y1
    dowel::via -from m1 -to m2 -at [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]

    set index 0
    dict for {name rect} [dict get $inv pins] {
        dowel::put_label $name m1 $rect [incr index]
    }
    gds write [file join $out user_inv_ringed.gds]

    # ------------------------------------------------------------
    #  Resistors
    # ------------------------------------------------------------
    set string [dowel::resistor_string -cell user_string -width 0.69 -unit_length 2.00 \
        -units 6 -dummies 2]
    puts [format "user_string: %.1f ohm" [dict get $string ohms]]
    load user_string
    gds write [file join $out user_string.gds]

    set array [dowel::resistor_array -cell user_pair -width 2.85 -unit_length 4.00 \
        -strings {{ra 4 p m} {rb 4 m vss}} -rows 2]
    dict for {name ohms} [dict get $array ohms] {
        puts [format "user_pair: %s %.1f ohm" $name $ohms]
    }
    load user_pair
    gds write [file join $out user_pair.gds]

    # ------------------------------------------------------------
    #  Capacitors
    # ------------------------------------------------------------
    dowel::mim_cap -cell user_cap -w 4.00 -l 4.00
    load user_cap
    gds write [file join $out user_cap.gds]

    set map [dowel::centroid_map -counts {ca 6 cb 2} -rows 2 -columns 4]
    dowel::mim_array -cell user_caps -map $map -nets {ca ta bot cb tb bot} \
        -unit_w 8.00 -unit_l 6.00 -dummy vss -bottom south
    load user_caps
    gds write [file join $out user_caps.gds]
}

# Magic exits 0 after a Tcl error, so the script turns one into exit 1
set dowel_root [file normalize [file join [file dirname [info script]] .. .. ..]]
set out [lindex $argv end]
if {[catch {draw_cells $dowel_root $out} message]} {
    puts stderr "draw.tcl: $message"
    exit 1
}
exit 0
