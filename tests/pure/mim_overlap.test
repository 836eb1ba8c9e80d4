# ============================================================
#  mim_overlap.test   capacitor values less the plate overlap
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks mim_overlap.tcl]

set work [file join $root build test mim_overlap]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ------------------------------------------------------------
#  One section, worked by hand
# ------------------------------------------------------------
# Cz 1 pF of four units, Cp 0.5 pF of two, each lone unit 10 fF, so a
# clean log reads 1.04 pF and 0.52 pF.
set targets {1 {cz 1e-12 cp 5e-13}}
set units {1 {cz_ip {4 10 10} cz_qp {4 10 10} cz_in {4 10 10} cz_qn {4 10 10}
              cp_ip {2 12 5} cp_qp {2 12 5} cp_in {2 12 5} cp_qn {2 12 5}}}
set lone {{10 10} 1e-14 {12 5} 1e-14}

proc values {changes} {
    set values {}
    foreach name {cz_ip cz_qp cz_in cz_qn} {
        dict set values 1 $name 1.04e-12
    }
    foreach name {cp_ip cp_qp cp_in cp_qn} {
        dict set values 1 $name 5.2e-13
    }
    foreach {name value} $changes {
        dict set values 1 $name $value
    }
    return $values
}

proc verdict {changes} {
    lassign [mim_overlap::judge [values $changes] $::targets $::units $::lone] status lines
    return [list $status [lindex $lines end]]
}

test overlap-clean {the overlap comes off and the rest meets the table} {
    verdict {}
} {0 {mim_overlap: PASS worst section 1 cz_ip at 0.000 %, limit 2.0 %}}

test overlap-hand {one capacitor worked by hand: 1.05 pF less 40 fF is 1 % over} {
    lassign [mim_overlap::judge [values {cz_qp 1.05e-12}] $targets $units $lone] status lines
    lindex $lines 1
} {mim_overlap: section 1 cz_qp 1.01000 pF less 40.00 fF, +1.000 %}

test overlap-inside {1.99 % passes} {
    verdict {cp_in 5.2995e-13}
} {0 {mim_overlap: PASS worst section 1 cp_in at 1.990 %, limit 2.0 %}}

test overlap-past {2.01 % fails} {
    verdict {cp_in 5.3005e-13}
} {1 {mim_overlap: FAIL section 1 cp_in is 2.010 % off its value, limit 2.0 %}}

test overlap-low {2.01 % low fails too} {
    verdict {cz_ip 1.0199e-12}
} {1 {mim_overlap: FAIL section 1 cz_ip is 2.010 % off its value, limit 2.0 %}}

test overlap-worst-first {the larger of two distances is named when it comes first} {
    verdict {cz_ip 1.065e-12 cp_qn 5.25e-13}
} {1 {mim_overlap: FAIL section 1 cz_ip is 2.500 % off its value, limit 2.0 %}}

test overlap-worst-second {the larger of two distances is named when it comes second} {
    verdict {cz_ip 1.05e-12 cp_qn 5.35e-13}
} {1 {mim_overlap: FAIL section 1 cp_qn is 3.000 % off its value, limit 2.0 %}}

test overlap-missing-capacitor {a capacitor missing from the log fails} {
    set values [values {}]
    dict unset values 1 cp_qp
    lindex [mim_overlap::judge $values $targets $units $lone] 1
} {{mim_overlap: FAIL section 1 cp_qp is missing}}

test overlap-missing-section {a section missing from the log fails} {
    lindex [mim_overlap::judge {} $targets $units $lone] 1
} {{mim_overlap: FAIL section 1 has no capacitor in the run log}}

test overlap-missing-lone {a unit size with no lone extraction fails} {
    lindex [mim_overlap::judge [values {}] $targets $units {{10 10} 1e-14}] 1
} {{mim_overlap: FAIL no lone unit of 12 by 5 um}}

test overlap-no-target {no section at all fails} {
    lindex [mim_overlap::judge [values {}] {} $units $lone] 1
} {{mim_overlap: FAIL no capacitor judged}}

# ------------------------------------------------------------
#  Run log
# ------------------------------------------------------------
test log-good {capacitor lines are read and other lines skipped} {
    mim_overlap::read_log [write good.log "section 1 rz_ip: 19987 ohm\nsection 1 cz_ip: 9.40863E-13 F\nvalue_dev_pct = 5\n"]
} {1 {cz_ip 9.40863E-13}}

test log-garbled {a garbled capacitor line fails} {
    failure {mim_overlap::read_log [write garbled.log "section 1 cz_ip: 9.4E-13F\n"]}
} "[file join $work garbled.log]: unparsed line 'section 1 cz_ip: 9.4E-13F'"

test log-negative {a capacitor below zero fails} {
    failure {mim_overlap::read_log [write negative.log "section 1 cz_ip: -9.4E-13 F\n"]}
} "[file join $work negative.log]: unparsed line 'section 1 cz_ip: -9.4E-13 F'"

test log-nan {NaN fails} {
    failure {mim_overlap::read_log [write nan.log "section 1 cz_ip: NaN F\n"]}
} "[file join $work nan.log]: unparsed line 'section 1 cz_ip: NaN F'"

test log-empty {a log with no capacitor fails} {
    failure {mim_overlap::read_log [write empty.log "value_dev_pct = 5\n"]}
} "[file join $work empty.log]: no capacitor line"

test log-missing {a missing log fails} {
    failure {mim_overlap::read_log [file join $work none.log]}
} "run log [file join $work none.log] does not exist"

test log-folder {a folder in place of the log fails} {
    file mkdir [file join $work folder.log]
    failure {mim_overlap::read_log [file join $work folder.log]}
} "run log [file join $work folder.log] cannot be read"

# ------------------------------------------------------------
#  Netlist unit lines
# ------------------------------------------------------------
set unit_lines {}
foreach name {cz_ip cp_ip cz_qp cp_qp cz_in cp_in cz_qn cp_qn} {
    lappend unit_lines "* $name, 4 units of 17.5 by 6.20 um from a to b"
}

test units-good {eight unit lines are read} {
    dict get [mim_overlap::read_units [write good.spice [join $unit_lines \n]]] cp_qn
} {4 17.5 6.20}

test units-seven {seven capacitors fail} {
    failure {mim_overlap::read_units [write seven.spice [join [lrange $unit_lines 1 end] \n]]}
} "[file join $work seven.spice]: 7 capacitors, 8 expected"

test units-garbled {a garbled size fails} {
    failure {mim_overlap::read_units [write garbled.spice [join [lreplace $unit_lines 0 0 \
        "* cz_ip, 4 units of 17.5x by 6.20 um from a to b"] \n]]}
} "[file join $work garbled.spice]: unparsed line '* cz_ip, 4 units of 17.5x by 6.20 um from a to b'"

test units-missing {a missing netlist fails} {
    failure {mim_overlap::read_units [file join $work none.spice]}
} "netlist [file join $work none.spice] does not exist"

cleanupTests
