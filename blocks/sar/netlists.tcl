# ============================================================
#  netlists.tcl   schematic netlist and map of the SAR DAC
# ============================================================
# tclsh blocks/sar/netlists.tcl NETLIST_DIR MAP_DIR
# Writes sar_dac.spice into NETLIST_DIR and the centroid check's map
# sar_dac.map into MAP_DIR from the plan that draws the layout, never
# from a layout.

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh blocks/sar/netlists.tcl NETLIST_DIR MAP_DIR"
    exit 2
}
lassign $argv netlist_dir map_dir

if {[catch {
    namespace eval dowel {}
    source [file join $root generators centroid.tcl]
    source [file join $root blocks sar dac.tcl]
    file mkdir $netlist_dir $map_dir
    set origin "tclsh blocks/sar/netlists.tcl from blocks/sar/dac.tcl"
    foreach {path mark text} [list \
            [file join $netlist_dir sar_dac.spice] * [sar::dac_netlist] \
            [file join $map_dir sar_dac.map]       # [sar::dac_map]] {
        set channel [open $path w]
        puts $channel "$mark written by: $origin"
        puts -nonewline $channel $text
        close $channel
    }
} message]} {
    puts stderr "netlists.tcl: $message\n$::errorInfo"
    exit 1
}
