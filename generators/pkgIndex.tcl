# ============================================================
#  pkgIndex.tcl   dowel package index
# ============================================================
package ifneeded dowel 0.1 [list source [file join $dir dowel.tcl]]
