# ============================================================
#  dac_weights.test   SAR DAC weights, loop and command bench
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches sar_weights.tcl]
cd $root

set work [file join $root build test dac_weights]
set cases [file join $root tests cases dac_weights]
file delete -force $work
file mkdir [file join $work files]

proc write {name text} {
    set path [file join $::work files $name]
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

# 1 when every value is within tolerance of its expected value, else
# the values found
proc near {found expected {tolerance 1e-9}} {
    if {[llength $found] != [llength $expected]} {
        return $found
    }
    foreach value $found target $expected {
        if {abs($value - $target) > $tolerance} {
            return $found
        }
    }
    return 1
}

# Ideal weights of n bits, MSB first, with bit 7 of 8 changed by extra units
proc ideal {bits unit {extra 0}} {
    set weights {}
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {
        lappend weights [expr {(1 << $i) * $unit}]
    }
    lset weights 0 [expr {[lindex $weights 0] + $extra * $unit}]
    return $weights
}

proc worst {result} {
    list [format %.9f [dict get $result dnl_max]] [dict get $result dnl_code] \
        [format %.9f [dict get $result inl_max]] [dict get $result inl_code]
}

# ------------------------------------------------------------
#  Three bits worked by hand
# ------------------------------------------------------------
# Bits of 4, 2 and 1.2 units, with bt of 0.8 unit, bring the floating
# plate to 8 units. At vdd 1.6 V a unit moves it 0.2 V, so the weights
# are 0.8, 0.4 and 0.24 V, and vref is 0.8 V.
#   bit 2 compares vin with vref                  T(4) = 0.80
#   bit 1 threshold 0.8 - 0.4 + 0.8 d2            T(2) = 0.40, T(6) = 1.20
#   bit 0 threshold 0.8 - 0.64 + 0.8 d2 + 0.4 d1  T(1) = 0.16, T(3) = 0.56,
#                                                 T(5) = 0.96, T(7) = 1.36
# LSB = (1.36 - 0.16) / 6 = 0.2 V. Steps alternate 0.24 and 0.16 V, so
# DNL(1 .. 6) = +0.2, -0.2, ... and INL(1 .. 7) = 0, 0.2, 0, 0.2, 0, 0.2, 0.
# The 3/4 step is 0.24 V, a DNL of +0.2.
set three {0.8 0.4 0.24}
set three_result [sar_weights::figures $three 0.8 8]

test three-codes {codes of four inputs, worked by hand} {
    lmap vin {0.1 0.5 0.9 1.4} {sar_weights::code $three 0.8 $vin}
} {0 2 4 7}

test three-transitions {transitions worked by hand} {
    near [dict get $three_result transitions] {0.16 0.40 0.56 0.80 0.96 1.20 1.36}
} 1

test three-dnl {DNL list worked by hand} {
    near [dict get $three_result dnl] {0.2 -0.2 0.2 -0.2 0.2 -0.2}
} 1

test three-inl {INL list worked by hand} {
    near [dict get $three_result inl] {0 0.2 0 0.2 0 0.2 0}
} 1

test three-worst {the first of equal errors is named, and code 4 is 0.2 narrow} {
    list {*}[worst $three_result] [format %.9f [dict get $three_result dnl_mid]]
} {0.200000000 1 0.200000000 2 -0.200000000}

# ------------------------------------------------------------
#  Eight bits
# ------------------------------------------------------------
test ideal-eight {ideal weights give no DNL and no INL} {
    set result [sar_weights::figures [ideal 8 0.007] 0.9 256]
    near [list [dict get $result dnl_max] [dict get $result inl_max] \
        [llength [dict get $result transitions]]] {0 0 255}
} 1

# Bit 7 heavy by e units shifts every transition above T(128) by e
# units, so LSB = (254 + e) / 254 units, DNL(128) = 253 e / (254 + e) and
# INL(128) = -127 e / (254 + e).
test heavy-past {bit 7 0.503 unit heavy is just past 0.5 LSB, at code 128} {
    worst [sar_weights::figures [ideal 8 0.007 0.503] 0.9 256]
} {0.500029469 128 0.251002935 128}

test heavy-inside {bit 7 0.502 unit heavy is just inside 0.5 LSB} {
    worst [sar_weights::figures [ideal 8 0.007 0.502] 0.9 256]
} {0.499037336 128 0.250504908 128}

# Bit 7 light by 2 units leaves T(128) = T(129) = T(130) = vref, so codes
# 128 and 129 are missing and the code above is one ideal unit of
# LSB = 252 / 254 units wide.
test light-missing {a missing code is a DNL of -1, not an error} {
    set result [sar_weights::figures [ideal 8 0.007 -2] 0.9 256]
    list [near [lrange [dict get $result dnl] 126 129] [list [expr {2 / 252.0}] -1 -1 [expr {2 / 252.0}]]] \
        {*}[lrange [worst $result] 0 1]
} {1 1.000000000 128}

# ------------------------------------------------------------
#  Picking the worst code
# ------------------------------------------------------------
# Three bits with LSB 1. T(3) moved up by a and T(6) down by b gives
# DNL(2) = a, DNL(3) = -a, DNL(5) = -b, DNL(6) = b, INL(3) = a, INL(6) = -b.
test worst-dnl-first {the larger DNL is named when it comes first} {
    lrange [worst [sar_weights::linearity {1 2 3.4 4 5 5.7 7}]] 0 1
} {0.400000000 2}

test worst-dnl-second {the larger DNL is named when it comes second} {
    lrange [worst [sar_weights::linearity {1 2 3.3 4 5 5.6 7}]] 0 1
} {0.400000000 5}

test worst-inl-first {the larger INL is named when it comes first} {
    lrange [worst [sar_weights::linearity {1 2 3.4 4 5 5.7 7}]] 2 3
} {0.400000000 3}

test worst-inl-second {the larger INL is named when it comes second} {
    lrange [worst [sar_weights::linearity {1 2 3.3 4 5 5.6 7}]] 2 3
} {0.400000000 6}

test worst-mid {the mid-code figure is the width of code 4 of 3 bits} {
    format %.9f [dict get [sar_weights::linearity {1 2 3 4.3 5 6 7}] dnl_mid]
} {-0.300000000}

# LSB 0.1 with T(3) and T(6) each 0.02 up: |DNL| is 0.2 at codes 2, 3,
# 5 and 6 by hand, but code 6 comes out 3e-16 larger in floating point.
test worst-tie {of errors equal by hand the first code is named} {
    lrange [worst [sar_weights::linearity {0.1 0.2 0.32 0.4 0.5 0.62 0.7}]] 0 1
} {0.200000000 2}

# ------------------------------------------------------------
#  Weight lists that must fail
# ------------------------------------------------------------
test weights-seven {seven bits give fewer than 256 codes} {
    failure {sar_weights::figures [ideal 7 0.007] 0.9 256}
} {7 weights give 128 codes, 256 expected}

test weights-zero {a weight of zero fails} {
    failure {sar_weights::figures {0.8 0 0.24} 0.8 8}
} {weight '0' is not above zero}

test weights-negative {a negative weight fails} {
    failure {sar_weights::figures {0.8 0.4 -0.24} 0.8 8}
} {weight '-0.24' is not above zero}

test transitions-count {six transitions are not 2^n - 1} {
    failure {sar_weights::linearity {1 2 3 4 5 6}}
} {6 transitions, 2^n - 1 for 2 bits or more expected}

# ------------------------------------------------------------
#  Netlist ports
# ------------------------------------------------------------
test ports-order {ports are read in the netlist's order across a continuation line} {
    sar_weights::ports [write order.spice "* stand-in\n.subckt sar_dac_unit a b\n.ends\n.SUBCKT sar_dac VSS bt b0 b1 b2\n+ b3 b4 b5 b6 b7 top\n.ends sar_dac\n"]
} {vss bt b0 b1 b2 b3 b4 b5 b6 b7 top}

test ports-missing-file {a missing netlist fails} {
    failure {sar_weights::ports [file join $work files none.spice]}
} "netlist [file join $work files none.spice] does not exist"

test ports-no-subckt {a netlist without sar_dac fails} {
    failure {sar_weights::ports [write other.spice ".subckt sar_dac_unit top bot\n.ends\n"]}
} "[file join $work files other.spice]: no .subckt sar_dac"

test ports-no-bit {a netlist without b3 fails} {
    failure {sar_weights::ports [write no_b3.spice ".subckt sar_dac top b7 b6 b5 b4 b2 b1 b0 bt vss\n.ends\n"]}
} "[file join $work files no_b3.spice]: .subckt sar_dac has no port b3"

test ports-extra {a port the bench cannot hold fails} {
    failure {sar_weights::ports [write extra.spice ".subckt sar_dac top b7 b6 b5 b4 b3 b2 b1 b0 bt vss vsubs\n.ends\n"]}
} "[file join $work files extra.spice]: .subckt sar_dac has port vsubs, which is not one of top b7 b6 b5 b4 b3 b2 b1 b0 bt vss"

# ------------------------------------------------------------
#  ngspice output
# ------------------------------------------------------------
set output_lines {"No. of Data Rows : 1009"}
foreach plate $sar_weights::plates step {8.8e-01 4.4e-01 2.2e-01 1.1e-01 5.5e-02 2.75e-02 1.37e-02 6.88e-03 6.88e-03} {
    lappend output_lines "w_$plate = $step" "q_$plate = [expr {$step * 2.4e-12}]"
}
lappend output_lines "Note: Simulation executed from .control section"

proc output {name changes} {
    set lines {}
    foreach line $::output_lines {
        if {[regexp {^([wq]_b[0-7t]) = } $line -> measure] && [dict exists $changes $measure]} {
            set line [dict get $changes $measure]
            if {$line eq ""} {
                continue
            }
        }
        lappend lines $line
    }
    return [write $name [join $lines \n]\n]
}

test output-good {steps and charges are read and other lines skipped} {
    set measures [sar_weights::read_output [output good.log {}]]
    list [dict get $measures w b3] [dict size [dict get $measures q]]
} {5.5e-02 9}

test output-garbled {a garbled weight fails} {
    failure {sar_weights::read_output [output garbled.log {w_b3 {w_b3 = 5.5e-0.2}}]}
} "[file join $work files garbled.log]: unparsed line 'w_b3 = 5.5e-0.2'"

test output-nan {a weight that is not a number fails} {
    failure {sar_weights::read_output [output nan.log {w_b3 {w_b3 = nan}}]}
} "[file join $work files nan.log]: unparsed line 'w_b3 = nan'"

test output-missing {a missing measurement fails} {
    failure {sar_weights::read_output [output missing.log {q_bt {}}]}
} "[file join $work files missing.log]: no q_bt"

test output-negative {a weight below zero fails} {
    failure {sar_weights::read_output [output negative.log {w_b0 {w_b0 = -6.88e-03}}]}
} "[file join $work files negative.log]: w_b0 is -6.88e-03, not above zero"

test output-zero {a charge of zero fails} {
    failure {sar_weights::read_output [output zero.log {q_b1 {q_b1 = 0.000000000000000e+00}}]}
} "[file join $work files zero.log]: q_b1 is 0.000000000000000e+00, not above zero"

test output-seven {an output of seven bits fails} {
    failure {sar_weights::read_output [output seven.log {w_b0 {} q_b0 {}}]}
} "[file join $work files seven.log]: no w_b0"

test output-twice {a measurement printed twice fails} {
    failure {sar_weights::read_output [output twice.log {w_b2 "w_b2 = 2.75e-02\nw_b2 = 2.75e-02"}]}
} "[file join $work files twice.log]: w_b2 is printed twice"

test output-missing-file {a missing output fails} {
    failure {sar_weights::read_output [file join $work files none.log]}
} "ngspice output [file join $work files none.log] does not exist"

# ------------------------------------------------------------
#  Command bench on stand-ins
# ------------------------------------------------------------
# Returns {status stdout stderr} of benches/dac_weights.tcl on a netlist
proc bench {name netlist} {
    set dir [file join $::work $name]
    file mkdir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    array set ::env [list SIGNOFF_NETLIST $netlist \
        SIGNOFF_HEADER [file join $::cases header.spice] SIGNOFF_DIR $dir \
        SIGNOFF_CORNER typical SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_SEED 1]
    set out [file join $dir stdout.txt]
    set err [file join $dir stderr.txt]
    set status 0
    if {[catch {exec tclsh8.6 [file join $::root benches dac_weights.tcl] > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [shapes::read_text $out stdout] [shapes::read_text $err stderr]]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        return "no $name"
    }
    return $value
}

# 1 when every named figure is within tolerance of its value, else the
# figures found; relative for fF and gain, absolute for LSB figures,
# which are printed to six places
proc figures {text expected} {
    set found {}
    set good 1
    foreach {name target} $expected {
        set value [figure $text $name]
        lappend found $name $value
        if {![string is double -strict $value]} {
            set good 0
        } elseif {[string match *_lsb $name]} {
            set good [expr {$good && abs($value - $target) <= 1e-4}]
        } else {
            set good [expr {$good && abs($value - $target) <= 1e-4 * abs($target)}]
        }
    }
    return [expr {$good ? 1 : $found}]
}

# 256 units of 9.245 fF and 50 fF from top to vss: ctot 2366.72 fF and
# a floating plate of 2416.72 fF, so gain is 2366.72 / 2416.72
test bench-ideal {the ideal stand-in gives no DNL and its capacitances} {
    lassign [bench ideal [file join $cases ideal.spice]] status text
    list $status [figures $text [list dnl_lsb 0 inl_lsb 0 dnl_mid_lsb 0 c_b7_ff 1183.36 \
        c_b0_ff 9.245 c_bt_ff 9.245 ctot_ff 2366.72 cpar_ff 50 gain [expr {2366.72 / 2416.72}]]]
} {0 1}

# One unit heavy: DNL(128) = 253 / 255, which dnl_mid_lsb reports, DNL(127) = -1 / 255 and
# INL(128) = -127 / 255. The gain is 2375.965 / 2425.965.
test bench-heavy-b7 {bit 7 one unit heavy, with the ports in another order} {
    lassign [bench heavy_b7 [file join $cases heavy_b7.spice]] status text
    list $status [regexp -line {^dac_weights: worst DNL at code 128$} $text] \
        [figures $text [list dnl_lsb [expr {253 / 255.0}] dnl_mid_lsb [expr {253 / 255.0}] \
        inl_lsb [expr {127 / 255.0}] c_b7_ff 1192.605 ctot_ff 2375.965 cpar_ff 50 \
        gain [expr {2375.965 / 2425.965}]]]
} {0 1 1}

test bench-no-bit {a stand-in without b3 fails} {
    bench no_b3 [file join $cases no_b3.spice]
} [list 1 {} "dac_weights: [file join $cases no_b3.spice]: .subckt sar_dac has no port b3\n"]

test bench-garbled {a stand-in that ngspice cannot read fails} {
    lassign [bench garbled [file join $cases garbled.spice]] status text message
    list $status $text $message
} [list 1 {} "dac_weights: ngspice failed (exit 1), see [file join $work garbled dac_weights.log]\n"]

test bench-no-model {an element with an unknown model fails} {
    set text [shapes::read_text [file join $cases ideal.spice] stand-in]
    set path [write no_model.spice [string map {{C3  top b3 73.96f} {C3  top b3 73x96f}} $text]]
    lassign [bench no_model $path] status text message
    list $status $text [string match "dac_weights: ngspice printed 'warning, can't find model*" $message]
} {1 {} 1}

test bench-missing-netlist {a missing netlist fails} {
    bench missing [file join $cases none.spice]
} [list 1 {} "dac_weights: netlist [file join $cases none.spice] does not exist\n"]

cleanupTests
