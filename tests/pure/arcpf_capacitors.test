# ============================================================
#  arcpf_capacitors.test   capacitor plans, netlists and maps
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
namespace eval dowel {}
source [file join $root generators centroid.tcl]
source [file join $root blocks arcpf sections.tcl]
source [file join $root blocks arcpf capacitors.tcl]

set unit {area 2 edge 0.3 offset 0.045}
set rows [arcpf::sections [file join $root blocks arcpf sections.csv]]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ------------------------------------------------------------
#  Unit value
# ------------------------------------------------------------
test mim-value-hand {a 10 by 10 um unit is 200 + 6 + 0.045 fF} {
    arcpf::mim_value $unit 10 10
} 206.045

test mim-length-hand {the length for 206.045 fF at w 10 is 10 um} {
    arcpf::mim_length $unit 10 206.045
} 10.00

# ------------------------------------------------------------
#  Plans of the six sections
# ------------------------------------------------------------
foreach row $rows {
    set section [dict get $row section]
    set plan [arcpf::capacitor_plan $row $unit]

    test plan-values-$section "section $section totals within 0.5 % of the table" {
        set worst 0.0
        dict for {kind value} [dict get $plan values] {
            set worst [expr {max($worst, abs([lindex $value 4]))}]
        }
        expr {$worst <= 0.005}
    } 1

    test plan-even-$section "section $section unit counts are even" {
        set odd {}
        dict for {kind value} [dict get $plan values] {
            if {[lindex $value 0] % 2} {lappend odd $kind}
        }
        set odd
    } {}

    test plan-symmetric-$section "section $section map pairs every cell through the centre" {
        set map [dict get $plan map]
        set rows_count [llength $map]
        set columns [llength [lindex $map 0]]
        set broken 0
        for {set r 0} {$r < $rows_count} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[lindex $map $r $c] ne [lindex $map [expr {$rows_count - 1 - $r}] [expr {$columns - 1 - $c}]]} {
                    incr broken
                }
            }
        }
        set broken
    } 0

    test plan-centroids-$section "section $section every capacitor's centroid is the grid centre" {
        set map [dict get $plan map]
        set centre [list [expr {[llength [lindex $map 0]] / 2.0}] [expr {[llength $map] / 2.0}]]
        set off {}
        dict for {name point} [dowel::map_centroids $map] {
            if {abs([lindex $point 0] - [lindex $centre 0]) > 1e-9
                    || abs([lindex $point 1] - [lindex $centre 1]) > 1e-9} {
                lappend off $name
            }
        }
        set off
    } {}

    test plan-rows-$section "section $section every row holds one bottom net" {
        set bottoms {}
        foreach {name top bottom} $arcpf::capacitors {
            dict set bottoms $name $bottom
        }
        set mixed 0
        foreach line [dict get $plan map] {
            if {[llength [lsort -unique [lmap name $line {dict get $bottoms $name}]]] != 1} {
                incr mixed
            }
        }
        set mixed
    } 0
}

test plan-section-1 {section 1 by hand: 3 columns, Cz of 4 units, Cp of 2} {
    set plan [arcpf::capacitor_plan [lindex $rows 0] $unit]
    list [dict get $plan columns] [lindex [dict get $plan values cz] 0] [lindex [dict get $plan values cp] 0] \
        [lindex [dict get $plan map] 0]
} {3 4 2 {cz_ip cp_ip cz_ip}}

# ------------------------------------------------------------
#  Unit dict and table row
# ------------------------------------------------------------
foreach {case broken message} {
    missing  {area 2 edge 0.3}           {has no number offset}
    garbled  {area 2 edge 0.3x offset 0} {has no number edge}
    odd      {area 2 edge}               {has no number area}
    zero     {area 0 edge 0.3 offset 0}  {has no positive area value}
} {
    test unit-$case "a unit dict $case fails" \
        [list failure [list arcpf::capacitor_plan [lindex $rows 0] $broken]] \
        "arcpf::capacitor_plan: the MiM unit {$broken} $message"
}

test unit-absent {no unit and no dowel::mim_unit fails} {
    failure {arcpf::capacitor_plan [lindex $rows 0]}
} {arcpf::capacitor_plan: no dowel::mim_unit, source build/units.tcl first}

test plan-too-large {a capacitor too large for 30 um units in 8 rows fails} {
    failure {arcpf::capacitor_plan {section 9 cz_pf 900 cp_pf 1} $unit}
} {arcpf::capacitor_plan: section 9 has no array of 8 rows for Cz 900 pF and Cp 1 pF}

# ------------------------------------------------------------
#  Netlist and map
# ------------------------------------------------------------
test netlist-section-1 {section 1 netlist: ports, unit lines and counts} {
    set lines [split [arcpf::capacitor_netlist [lindex $rows 0] $unit] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [llength [lsearch -all $lines {X*cap_mim*}]] [lindex $lines end-1]
} {{.subckt arcpf_cap_s1 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss} {* cz_ip, 4 units of 17.5 by 6.20 um from q_n to vi_p} {Xcz_ip_1 q_n vi_p sky130_fd_pr__cap_mim_m3_1 w=17.5 l=6.20} 24 {.ends arcpf_cap_s1}}

test map-section-1 {section 1 centroid map} {
    arcpf::capacitor_map [lindex $rows 0] $unit
} {cell arcpf_cap_s1
dummy vss
capacitor cz_ip q_n vi_p
capacitor cp_ip oi_p vi_p
capacitor cz_qp i_p vq_p
capacitor cp_qp oq_p vq_p
capacitor cz_in q_p vi_n
capacitor cp_in oi_n vi_n
capacitor cz_qn i_n vq_n
capacitor cp_qn oq_n vq_n
}

cleanupTests
