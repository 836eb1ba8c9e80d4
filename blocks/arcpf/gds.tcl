# ============================================================
#  gds.tcl   one cell from build/mag to build/gds
# ============================================================
# magic -dnull -noconsole -rcfile RC blocks/arcpf/gds.tcl CELL

set root [file normalize [file join [file dirname [info script]] .. ..]]
set position [lsearch -exact [lmap word $argv {file tail $word}] gds.tcl]
set cell [lindex $argv [expr {$position + 1}]]
if {[catch {
    if {$position < 0 || $cell eq ""} {
        error "no cell given"
    }
    set mag_dir [file join $root build mag]
    if {![file exists [file join $mag_dir $cell.mag]]} {
        error "no $cell.mag in build/mag"
    }
    addpath $mag_dir
    load $cell
    gds write [file join $root build gds $cell.gds]
} message]} {
    puts stderr "gds.tcl: $message"
    exit 1
}
exit 0
