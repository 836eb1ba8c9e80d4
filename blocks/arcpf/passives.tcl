# ============================================================
#  passives.tcl   resistor and capacitor arrays of the sections
# ============================================================
# Run under Magic from the project root, with build/units.tcl in place.
# Draws arcpf_res_s1 to arcpf_res_s6 and arcpf_cap_s1 to arcpf_cap_s6
# from blocks/arcpf/sections.csv into build/gds/.

proc fail {message} {
    puts stderr "passives.tcl: $message"
    exit 1
}

proc draw_passives {root} {
    lappend ::auto_path [file join $root generators]
    package require dowel
    source [file join $root build units.tcl]
    foreach part {sections resistors capacitors} {
        source [file join $root blocks arcpf $part.tcl]
    }

    set mag_dir [file join $root build mag]
    set gds_dir [file join $root build gds]
    file mkdir $mag_dir $gds_dir

    foreach row [arcpf::sections [file join $root blocks arcpf sections.csv]] {
        set section [dict get $row section]
        foreach {kind draw} {res arcpf::draw_resistors cap arcpf::draw_capacitors} {
            set cell arcpf_${kind}_s$section
            set size [$draw $row]
            cellname filepath $cell $mag_dir
            load $cell
            writeall force $cell
            gds write [file join $gds_dir $cell.gds]
            lassign $size width height
            puts [format "%s: %.3f x %.3f um, %.0f um2, build/gds/%s.gds" \
                $cell $width $height [expr {$width * $height}] $cell]
        }
    }
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[catch {draw_passives $root} message]} {
    fail "$message\n$::errorInfo"
}
exit 0
