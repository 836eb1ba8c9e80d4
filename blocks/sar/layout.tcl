# ============================================================
#  layout.tcl   SAR converter cells
# ============================================================
# Run under Magic from the project root. Draws sar_dac into build/mag
# and writes build/gds/sar_dac.gds.

proc fail {message} {
    puts stderr "layout.tcl: $message"
    exit 1
}

proc draw_all {root} {
    lappend ::auto_path [file join $root generators]
    package require dowel
    source [file join $root blocks sar dac.tcl]
    set mag_dir [file join $root build mag]
    set gds_dir [file join $root build gds]
    file mkdir $mag_dir $gds_dir

    set dac [sar::draw_dac]
    set width [dict get $dac width]
    set height [dict get $dac height]
    puts [format "sar_dac: %.3f x %.3f um, %.0f um2" $width $height [expr {$width * $height}]]

    foreach cell [dict get $dac cells] {
        cellname filepath $cell $mag_dir
    }
    writeall force {*}[dict get $dac cells]
    load sar_dac
    gds write [file join $gds_dir sar_dac.gds]
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[catch {draw_all $root} message]} {
    fail "$message\n$::errorInfo"
}
exit 0
