# ============================================================
#  layout.tcl   polyphase sections and their arrays
# ============================================================
# Run under Magic from the project root, with build/units.tcl and
# build/gds/ota.gds in place. Draws arcpf_res_s1 to arcpf_res_s6,
# arcpf_cap_s1 to arcpf_cap_s6 and the sections arcpf_s1 to arcpf_s6
# from blocks/arcpf/sections.csv into build/mag/. blocks/arcpf/gds.tcl
# writes each one's GDS in a Magic run of its own, because Magic 8.3
# leaves the URPM layer (79/20) out of a cell that one session writes to
# GDS a second time, and the sections share their arrays.

proc fail {message} {
    puts stderr "layout.tcl: $message"
    exit 1
}

proc report {cell width height} {
    puts [format "%s: %.3f x %.3f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
}


proc draw_all {root} {
    lappend ::auto_path [file join $root generators]
    package require dowel
    source [file join $root build units.tcl]
    foreach part {sections resistors capacitors section} {
        source [file join $root blocks arcpf $part.tcl]
    }
    set mag_dir [file join $root build mag]
    file mkdir $mag_dir

    gds read [file join $root build gds ota.gds]
    if {![dowel::cell_exists ota]} {
        error "build/gds/ota.gds holds no cell ota"
    }

    foreach row [arcpf::sections [file join $root blocks arcpf sections.csv]] {
        set section [dict get $row section]
        set res [arcpf::draw_resistors $row]
        report arcpf_res_s$section [dict get $res width] [dict get $res height]
        set cap [arcpf::draw_capacitors $row]
        report arcpf_cap_s$section [dict get $cap width] [dict get $cap height]
        set size [arcpf::draw_section $row $cap $res]
        report arcpf_s$section [dict get $size width] [dict get $size height]
    }

    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} {
            cellname filepath $cell $mag_dir
        }
    }
    writeall force
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[catch {draw_all $root} message]} {
    fail "$message\n$::errorInfo"
}
exit 0
