# ============================================================
#  dowel.tcl   dowel generator package loader
# ============================================================
namespace eval dowel {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules options draw inverter tap_ring mim_cap route centroid resistor mim_array} {
    source [file join $dowel::home $part.tcl]
}
unset part

package provide dowel 0.1
