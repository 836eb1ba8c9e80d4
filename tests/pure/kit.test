# ============================================================
#  kit.test   refusals outside Magic name their procedure
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root generators]
package require dowel

set not_loaded {kit sky130 is not loaded, run inside Magic with the sky130A magicrc}

proc refusal {call} {
    if {![catch {uplevel #0 $call} message]} {
        return "no error"
    }
    return $message
}

# ------------------------------------------------------------
#  Every drawing procedure, with valid options
# ------------------------------------------------------------
foreach {name call} {
    inverter         {dowel::inverter -cell a -wn 1 -wp 2 -l 0.5}
    tap_ring         {dowel::tap_ring -cell a -box {0 0 5 5} -kind p}
    resistor_string  {dowel::resistor_string -cell a -width 1.41 -unit_length 3 -units 2}
    resistor_array   {dowel::resistor_array -cell a -width 1.41 -unit_length 3 -strings {{r 2 x y}} -rows 1}
    mim_cap          {dowel::mim_cap -cell a -w 5 -l 5}
    mim_array        {dowel::mim_array -cell a -map {{a}} -nets {a t b} -unit_w 5 -unit_l 5 -dummy vss -bottom west}
    route            {dowel::route -layer m1 -width 0.2 -points {0 0 1 0}}
    via              {dowel::via -from m1 -to m2 -at {0 0}}
} {
    test kit-$name "dowel::$name outside Magic" [list refusal $call] "dowel::$name: $not_loaded"
}

# ------------------------------------------------------------
#  Order of the refusals
# ------------------------------------------------------------
test kit-unknown-kit {a kit that does not exist is refused first} \
    {refusal {dowel::inverter -cell a -wn 1 -wp 2 -l 0.5 -kit nokit}} \
    {dowel::inverter: -kit nokit is not known, allowed kit one of: sky130}
test kit-garbled-option {a garbled option list is refused first} \
    {refusal {dowel::mim_cap -cell a -w}} \
    {dowel::mim_cap: option -w has no value, allowed: -cell -w -l -kit}
test kit-rule {a rule look-up without a caller keeps its own message} \
    {refusal {dowel::rule m1_width}} $not_loaded

# The map needs no kit
test kit-centroid-map {dowel::centroid_map runs outside Magic} \
    {dowel::centroid_map -counts {a 2 b 2}} {{a b} {b a}}

tcltest::cleanupTests
