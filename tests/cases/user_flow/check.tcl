# ============================================================
#  check.tcl   DRC and extraction of a user's GDS files
# ============================================================
# magic -dnull -noconsole -rcfile RC tests/cases/user_flow/check.tcl OUT

proc check_cells {out} {
    # ------------------------------------------------------------
    #  Full DRC of each written cell
    # ------------------------------------------------------------
    foreach path [lsort [glob -directory $out *.gds]] {
        set cell [file rootname [file tail $path]]
        gds read $path
        load $cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        puts "drc $cell [drc listall count total]"
        foreach {why boxes} [drc listall why] {
            puts "drc $cell [llength $boxes] x $why"
        }
    }

    # ------------------------------------------------------------
    #  Flat extraction of the ringed inverter
    # ------------------------------------------------------------
    load user_inv_ringed
    flatten user_inv_flat
    load user_inv_flat
    cellname filepath user_inv_flat $out
    extract all
    ext2spice lvs
    ext2spice -o [file join $out user_inv_flat.spice]
}

set out [lindex $argv end]
if {[catch {check_cells $out} message]} {
    puts stderr "check.tcl: $message"
    exit 1
}
exit 0
