# ============================================================
#  extracted_inverter.test   device tally of the user's flow
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests extracted_inverter.tcl]

set work [file join $root build test extracted_inverter]
file delete -force $work
file mkdir $work

# Two fingers a device, source and drain alternating as Magic writes them
set clean {* flat inverter
.subckt inv in out vdd vss
X0 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=3 l=0.25
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=3 l=0.25
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.3 ps=3 w=1.2 l=0.25
X3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.2 l=0.25
.ends
}

proc netlist {name text} {
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc verdict {name text {sizes {-wn 1.20 -wp 3.00 -l 0.25 -fingers 2}}} {
    set path [netlist $name $text]
    if {[catch {extracted::main [list $path {*}$sizes]} message]} {
        return "FAIL $message"
    }
    return PASS
}

proc edited {from to} {
    set index [string first $from $::clean]
    if {$index < 0} {
        error "no '$from' in the clean netlist"
    }
    return [string replace $::clean $index [expr {$index + [string length $from] - 1}] $to]
}

# ------------------------------------------------------------
#  Sizes just past the asked ones
# ------------------------------------------------------------
test inverter-clean {the asked inverter passes} {verdict clean $clean} PASS
test inverter-wn-wide {one nfet 0.01 um wide} \
    {verdict wn_wide [edited "w=1.2 l=0.25\nX3" "w=1.21 l=0.25\nX3"]} {FAIL 2 device kinds differ}
test inverter-wn-narrow {one nfet 0.01 um narrow} \
    {verdict wn_narrow [edited "w=1.2 l=0.25\nX3" "w=1.19 l=0.25\nX3"]} {FAIL 2 device kinds differ}
test inverter-l-long {one pfet 0.01 um long} \
    {verdict l_long [edited "w=3 l=0.25\nX1" "w=3 l=0.26\nX1"]} {FAIL 2 device kinds differ}
test inverter-asked-wp {an asked wp 0.01 um wider than drawn} \
    {verdict asked_wp $clean {-wn 1.20 -wp 3.01 -l 0.25 -fingers 2}} {FAIL 2 device kinds differ}
test inverter-asked-fingers {one finger more asked than drawn} \
    {verdict asked_fingers $clean {-wn 1.20 -wp 3.00 -l 0.25 -fingers 3}} {FAIL 2 device kinds differ}

# ------------------------------------------------------------
#  Counts and nets
# ------------------------------------------------------------
test inverter-missing-finger {a pfet finger missing} \
    {verdict missing_finger [edited "X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=3 l=0.25\n" ""]} \
    {FAIL 1 device kinds differ}
test inverter-extra-finger {a third nfet finger} \
    {verdict extra_finger [edited ".ends" "X4 out in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25\n.ends"]} \
    {FAIL 1 device kinds differ}
test inverter-gate-drain {gate and drain swapped on one nfet} \
    {verdict gate_drain [edited "X2 out in vss" "X2 in out vss"]} {FAIL 2 device kinds differ}
test inverter-body {a pfet body on vss} \
    {verdict body [edited "X0 vdd in out vdd" "X0 vdd in out vss"]} {FAIL 2 device kinds differ}

# Differences are listed in key order whichever comes first in the file
test inverter-order {two differences listed alike in both file orders} -body {
    set one [extracted::compare [extracted::asked 1.2 3 0.25 2] \
        [extracted::tally {{nfet_01v8 out in vss vss 1.2 0.25} {pfet_01v8 out in vdd vdd 3 0.26}}]]
    set two [extracted::compare [extracted::asked 1.2 3 0.25 2] \
        [extracted::tally {{pfet_01v8 out in vdd vdd 3 0.26} {nfet_01v8 out in vss vss 1.2 0.25}}]]
    list [expr {$one eq $two}] [llength $one]
} -result {1 3}

# ------------------------------------------------------------
#  Missing and garbled
# ------------------------------------------------------------
test inverter-no-file {a missing netlist fails} -body {
    catch {extracted::main [list [file join $work none.spice] -wn 1.2 -wp 3 -l 0.25 -fingers 2]} message
    set message
} -match glob -result {no netlist *none.spice}
test inverter-no-device {a netlist without devices fails} \
    {verdict empty "* nothing\n.end\n"} "FAIL no device in [file join $work empty.spice]"
test inverter-garbled-w {a garbled width fails} \
    {verdict garbled_w [edited "w=3 l=0.25\nX1" "w=3u l=0.25\nX1"]} \
    {FAIL unparsed device line: X0 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=3u l=0.25}
test inverter-garbled-line {a device line cut short fails} \
    {verdict cut [edited "X3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.2 l=0.25" "X3 vss in"]} \
    {FAIL unparsed device line: X3 vss in}
test inverter-missing-option {a missing -fingers fails} \
    {verdict no_fingers $clean {-wn 1.20 -wp 3.00 -l 0.25}} {FAIL missing -fingers}
test inverter-garbled-option {a garbled -l fails} \
    {verdict garbled_l $clean {-wn 1.20 -wp 3.00 -l 0.25u -fingers 2}} \
    {FAIL asked size 0.25u is not a positive number}

tcltest::cleanupTests
