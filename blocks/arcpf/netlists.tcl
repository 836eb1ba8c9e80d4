# ============================================================
#  netlists.tcl   schematic netlists of the sections and arrays
# ============================================================
# tclsh blocks/arcpf/netlists.tcl NETLIST_DIR MAP_DIR
# Writes arcpf_res_sN.spice, arcpf_cap_sN.spice and arcpf_sN.spice into
# NETLIST_DIR and the centroid check's map arcpf_cap_sN.map into MAP_DIR
# for every row of blocks/arcpf/sections.csv, from the same plans that draw the
# layouts, never from a layout.

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh blocks/arcpf/netlists.tcl NETLIST_DIR MAP_DIR"
    exit 2
}
lassign $argv netlist_dir map_dir

if {[catch {
    namespace eval dowel {}
    source [file join $root generators centroid.tcl]
    source [file join $root build units.tcl]
    foreach part {sections resistors capacitors section} {
        source [file join $root blocks arcpf $part.tcl]
    }
    file mkdir $netlist_dir $map_dir
    set origin "tclsh blocks/arcpf/netlists.tcl from blocks/arcpf/sections.csv"

    foreach row [arcpf::sections [file join $root blocks arcpf sections.csv]] {
        set section [dict get $row section]
        set files [list \
            [file join $netlist_dir arcpf_res_s$section.spice] * [arcpf::resistor_netlist $row] \
            [file join $netlist_dir arcpf_cap_s$section.spice] * [arcpf::capacitor_netlist $row] \
            [file join $netlist_dir arcpf_s$section.spice]     * [arcpf::section_netlist $row] \
            [file join $map_dir arcpf_cap_s$section.map]       # [arcpf::capacitor_map $row]]
        foreach {path mark text} $files {
            set channel [open $path w]
            puts $channel "$mark written by: $origin"
            puts -nonewline $channel $text
            close $channel
        }
    }
} message]} {
    puts stderr "netlists.tcl: $message\n$::errorInfo"
    exit 1
}
