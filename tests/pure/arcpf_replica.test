# ============================================================
#  arcpf_replica.test   section replica from the OTA schematic
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
namespace eval dowel {}
source [file join $root blocks arcpf section.tcl]

set dir [file join $root build test arcpf_replica]
file delete -force $dir
file mkdir $dir
set ota [file join $root blocks ota ota.spice]

# A copy of the OTA schematic with one sed-like substitution
proc edited {name pattern replacement} {
    set channel [open $::ota]
    set text [read $channel]
    close $channel
    regsub -line -- $pattern $text $replacement text
    set path [file join $::dir $name.spice]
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

test replica-ota "the section replica is the OTA's group A inverter" {
    set arcpf::replica
} {0.84 2.52 0.50}

test replica-follows "a wider group A nfet moves the replica with it" {
    arcpf::unit_inverter [edited wider {^(XNA1 .*) w=0.84 } {\1 w=1.00 }]
} {1.00 2.52 0.50}

test replica-two-lengths "group A nfet and pfet of two lengths are refused" {
    failure {arcpf::unit_inverter [edited lengths {^(XPA1 .*) l=0.5 } {\1 l=0.35 }]}
} "arcpf::unit_inverter: [file join $dir lengths.spice] gives XNA1 l=0.5 and XPA1 l=0.35"

test replica-no-pfet "a schematic without XPA1 is refused" {
    failure {arcpf::unit_inverter [edited no_pfet {^XPA1 .*$} {}]}
} "arcpf::unit_inverter: [file join $dir no_pfet.spice] holds no pfet XPA1 with w= and l="

test replica-missing "a missing schematic is refused" {
    failure {arcpf::unit_inverter [file join $dir none.spice]}
} "arcpf::unit_inverter: cannot read [file join $dir none.spice]"

cleanupTests
