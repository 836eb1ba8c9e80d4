# ============================================================
#  arcpf_resistors.test   section table, resistor plans and netlists
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root blocks arcpf sections.tcl]
source [file join $root blocks arcpf resistors.tcl]

set table_dir [file join $root build test arcpf_resistors]
file delete -force $table_dir
file mkdir $table_dir

set header section,position,r_kohm,cz_pf,cp_pf,fz_mhz,fp_mhz
set line_1 1,2,20,0.897035,0.414048,8.871171,19.219402
set line_2 2,3,40,0.934078,0.845329,4.259682,4.706895
set unit   {width 1.41 length 3.35 ohms 4996.91 target 5000}

proc table {name lines} {
    set path [file join $::table_dir $name.csv]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Message of a call that must fail, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ------------------------------------------------------------
#  Section table
# ------------------------------------------------------------
test sections-good {comments and blank lines are skipped} {
    arcpf::sections [table good [list "# written by: tests" $header "" $line_1 "  $line_2  " ""]]
} {{section 1 position 2 r_kohm 20 cz_pf 0.897035 cp_pf 0.414048 fz_mhz 8.871171 fp_mhz 19.219402} {section 2 position 3 r_kohm 40 cz_pf 0.934078 cp_pf 0.845329 fz_mhz 4.259682 fp_mhz 4.706895}}

test sections-columns {the required columns in another order} {
    arcpf::sections [table columns {r_kohm,cp_pf,section,cz_pf,position 20,0.4,1,0.9,2}]
} {{r_kohm 20 cp_pf 0.4 section 1 cz_pf 0.9 position 2}}

test sections-project {the project table holds six sections} {
    set rows [arcpf::sections [file join $root blocks arcpf sections.csv]]
    set result {}
    foreach row $rows {
        lappend result [dict get $row section] [dict get $row r_kohm]
    }
    set result
} {1 20 2 40 3 60 4 90 5 150 6 260}

test sections-missing-file {a missing file fails} {
    failure {arcpf::sections [file join $table_dir absent.csv]}
} "arcpf::sections: cannot read [file join $table_dir absent.csv]"

foreach column {section position r_kohm cz_pf cp_pf} {
    set names [lsearch -all -inline -not -exact [split $header ,] $column]
    set fields {}
    foreach name [split $header ,] value [split $line_1 ,] {
        if {$name ne $column} {
            lappend fields $value
        }
    }
    set path [table no_$column [list [join $names ,] [join $fields ,]]]
    test sections-missing-$column "a table without $column fails" \
        [list failure [list arcpf::sections $path]] \
        "arcpf::sections: $path has no column $column"
}

# The bad value sits in r_kohm on line 3
foreach {name value} {
    letter   2O
    unit     20k
    empty    {}
    zero     0
    negative -20
    nan      NaN
    infinite Inf
} {
    set path [table garbled_$name [list "# r_kohm $name" $header \
        [string map [list ,20, ,$value,] $line_1]]]
    test sections-garbled-$name "r_kohm '$value' fails" \
        [list failure [list arcpf::sections $path]] \
        "arcpf::sections: $path line 3, r_kohm '$value' is not a positive number"
}
test sections-small-pass {r_kohm 1e-6 is positive} {
    dict get [lindex [arcpf::sections [table small [list $header \
        [string map {,20, ,1e-6,} $line_1]]]] 0] r_kohm
} 1e-6

foreach {name line count} [list \
    more   $line_2,5           8 \
    fewer  2,3,40,0.9,0.8,4.2  6] {
    set path [table fields_$name [list $header $line_1 $line]]
    test sections-fields-$name "a line of $count fields fails" \
        [list failure [list arcpf::sections $path]] \
        "arcpf::sections: $path line 3 has $count fields, not 7"
}

foreach {name lines} [list \
    header   [list $header] \
    comments {{# nothing} {}} \
    nothing  {}] {
    set path [table empty_$name $lines]
    test sections-empty-$name "a table of $name only fails" \
        [list failure [list arcpf::sections $path]] \
        "arcpf::sections: $path holds no section"
}

# ------------------------------------------------------------
#  Resistor plan
# ------------------------------------------------------------
test plan-units {units of sections 1 to 6} {
    set result {}
    foreach row [arcpf::sections [file join $root blocks arcpf sections.csv]] {
        set plan [arcpf::resistor_plan $row $unit]
        lappend result [dict get $plan section] [dict get $plan units]
    }
    set result
} {1 4 2 8 3 12 4 18 5 30 6 52}

test plan-columns {every section splits into an even number of columns} {
    set result {}
    foreach row [arcpf::sections [file join $root blocks arcpf sections.csv]] {
        set plan [arcpf::resistor_plan $row $unit]
        dict with plan {}
        lappend result [expr {$units % $rows == 0 && ($units / $rows) % 2 == 0 \
            && $dummy_units == 2 * $dummies * $rows}]
    }
    set result
} {1 1 1 1 1 1}

test plan-strings {section 1: cell, unit and the eight strings} {
    set plan [arcpf::resistor_plan {section 1 r_kohm 20} $unit]
    list [dict get $plan cell] [dict get $plan width] [dict get $plan length] \
        [dict get $plan ohms] [dict get $plan rows] [dict get $plan strings]
} {arcpf_res_s1 1.41 3.35 4996.91 2 {{rz_ip 4 i_p vi_p} {rp_ip 4 oi_p vi_p} {rz_qp 4 q_p vq_p} {rp_qp 4 oq_p vq_p} {rz_in 4 i_n vi_n} {rp_in 4 oi_n vi_n} {rz_qn 4 q_n vq_n} {rp_qn 4 oq_n vq_n}}}

# 10 kohm is two units, the fewest
foreach {r_kohm units} {
    10    2
    20.0  4
    260   52
} {
    test plan-pass-$r_kohm "r_kohm $r_kohm is $units units" \
        [list dict get [arcpf::resistor_plan [list section 7 r_kohm $r_kohm] $unit] units] $units
}

foreach {r_kohm reason} {
    5      {one unit}
    25     {an odd count}
    22     {no whole count}
    20.01  {just off a whole count}
    0      {no unit}
} {
    test plan-fail-$r_kohm "r_kohm $r_kohm fails, $reason" \
        [list failure [list arcpf::resistor_plan [list section 7 r_kohm $r_kohm] $unit]] \
        "arcpf::resistor_plan: section 7, r_kohm $r_kohm is not an even number of 5.0 kohm units"
}

foreach key {width length ohms target} {
    set broken [dict remove $unit $key]
    test plan-unit-missing-$key "a unit without $key fails" \
        [list failure [list arcpf::resistor_plan {section 1 r_kohm 20} $broken]] \
        "arcpf::resistor_plan: the resistor unit {$broken} has no positive number $key"
}
foreach {key value} {
    width   1.41um
    length  {}
    ohms    5k
    target  five
} {
    set broken [dict replace $unit $key $value]
    test plan-unit-garbled-$key "a unit with $key '$value' fails" \
        [list failure [list arcpf::resistor_plan {section 1 r_kohm 20} $broken]] \
        "arcpf::resistor_plan: the resistor unit {$broken} has no positive number $key"
}
test plan-unit-odd {a unit that is no dict fails} \
    [list failure [list arcpf::resistor_plan {section 1 r_kohm 20} {width 1.41 length}]] \
    "arcpf::resistor_plan: the resistor unit {width 1.41 length} has no positive number width"

# Every figure of the unit is a size or a resistance, so zero is past
# its limit and must be refused by the plan itself.
foreach key {width length ohms target} {
    test plan-unit-zero-$key "a unit with $key 0 fails" -body [list \
        failure [list arcpf::resistor_plan {section 1 r_kohm 20} [dict replace $unit $key 0]]] \
        -match glob -result "arcpf::resistor_plan: *"
}

test plan-default-unit {without a unit, dowel::res_unit is used} -setup {
    namespace eval ::dowel {}
    set ::dowel::res_unit {width 0.69 length 2 ohms 5000 target 10000}
} -body {
    set plan [arcpf::resistor_plan {section 2 r_kohm 40}]
    list [dict get $plan width] [dict get $plan units]
} -cleanup {
    unset ::dowel::res_unit
} -result {0.69 4}

test plan-no-unit {without a unit or dowel::res_unit the plan fails} -body {
    list [info exists ::dowel::res_unit] [failure {arcpf::resistor_plan {section 1 r_kohm 20}}]
} -result {0 {arcpf::resistor_plan: no dowel::res_unit, source build/units.tcl first}}

# ------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------
# Two units a string, two dummy units on one row
set netlist_10k {.subckt arcpf_res_s9 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
* rz_ip, 2 units from i_p to vi_p
Xrz_ip_1 i_p rz_ip_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_2 rz_ip_1 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_ip, 2 units from oi_p to vi_p
Xrp_ip_1 oi_p rp_ip_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_2 rp_ip_1 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qp, 2 units from q_p to vq_p
Xrz_qp_1 q_p rz_qp_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_2 rz_qp_1 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qp, 2 units from oq_p to vq_p
Xrp_qp_1 oq_p rp_qp_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_2 rp_qp_1 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_in, 2 units from i_n to vi_n
Xrz_in_1 i_n rz_in_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_2 rz_in_1 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_in, 2 units from oi_n to vi_n
Xrp_in_1 oi_n rp_in_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_2 rp_in_1 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qn, 2 units from q_n to vq_n
Xrz_qn_1 q_n rz_qn_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_2 rz_qn_1 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qn, 2 units from oq_n to vq_n
Xrp_qn_1 oq_n rp_qn_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_2 rp_qn_1 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* dummies
Xdummy_1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
.ends arcpf_res_s9
}

test netlist-hand {a 10 kohm section} {
    arcpf::resistor_netlist {section 9 r_kohm 10} $unit
} $netlist_10k

test netlist-ports {the subckt line carries arcpf::ports} {
    set first [lindex [split [arcpf::resistor_netlist {section 1 r_kohm 20} $unit] \n] 0]
    expr {$first eq ".subckt arcpf_res_s1 [join $arcpf::ports]"}
} 1

test netlist-device {the device follows the unit width and length} {
    set lines [split [arcpf::resistor_netlist {section 3 r_kohm 20} \
        {width 0.69 length 2 ohms 10000 target 10000}] \n]
    list [lindex $lines 2] [lindex $lines end-2]
} {{Xrz_ip_1 i_p rz_ip_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=2} {Xdummy_2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2}}

# Walks each string's chain from its first net and counts the units
proc netlist_walk {text} {
    set chains {}
    set dummies 0
    foreach line [split $text \n] {
        if {[regexp {^Xdummy_\d+ vss vss vss } $line]} {
            incr dummies
        } elseif {[regexp {^X([a-z]+_[a-z]+)_(\d+) (\S+) (\S+) vss } $line - name index from to]} {
            dict lappend chains $name [list $from $to]
        }
    }
    set result {}
    dict for {name links} $chains {
        set net [lindex $links 0 0]
        set start $net
        foreach link $links {
            if {[lindex $link 0] ne $net} {
                return "$name breaks at $link"
            }
            set net [lindex $link 1]
        }
        lappend result $name $start $net [llength $links]
    }
    lappend result dummies $dummies
    return $result
}

test netlist-section-6 {section 6: eight unbroken chains of 52 units and 26 dummies} {
    set rows [arcpf::sections [file join $root blocks arcpf sections.csv]]
    netlist_walk [arcpf::resistor_netlist [lindex $rows end] $unit]
} {rz_ip i_p vi_p 52 rp_ip oi_p vi_p 52 rz_qp q_p vq_p 52 rp_qp oq_p vq_p 52 rz_in i_n vi_n 52 rp_in oi_n vi_n 52 rz_qn q_n vq_n 52 rp_qn oq_n vq_n 52 dummies 26}

test netlist-bad-row {a row the plan refuses gives no netlist} \
    {failure {arcpf::resistor_netlist {section 7 r_kohm 25} $unit}} \
    {arcpf::resistor_plan: section 7, r_kohm 25 is not an even number of 5.0 kohm units}

cleanupTests
