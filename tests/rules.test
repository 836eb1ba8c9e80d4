# ============================================================
#  rules.test   rule look-up and grid arithmetic
# ============================================================
package require tcltest
namespace import ::tcltest::*
package require dowel

# ------------------------------------------------------------
#  Grid
# ------------------------------------------------------------
test snap-1 {rounds to the nearest 5 nm} {
    list [dowel::snap 0.1234] [dowel::snap 0.1224] [dowel::snap -0.1226] [dowel::snap 2.0]
} {0.125 0.12 -0.125 2.0}

test snap-2 {rounds to a coarser step} {
    list [dowel::snap 0.674 0.01] [dowel::snap 0.676 0.01]
} {0.67 0.68}

test snap-3 {rounds up and down, and leaves grid values alone} {
    list [dowel::snap_up 0.121] [dowel::snap_up 0.12] [dowel::snap_down 0.124] \
         [dowel::snap_down 0.125] [dowel::snap_up 0.665 0.01] [dowel::snap_up -0.121]
} {0.125 0.12 0.12 0.125 0.67 -0.12}

test snap-4 {drops float noise from sums} {
    dowel::snap [expr {0.1 + 0.2}]
} 0.3

test on-grid-1 {accepts 5 nm multiples only} {
    list [dowel::on_grid 0.125] [dowel::on_grid 0.1225] [dowel::on_grid -3.005] [dowel::on_grid 0]
} {1 0 1 1}

test on-grid-2 {device grid of 0.01 um} {
    list [dowel::on_grid 0.35 0.01] [dowel::on_grid 0.355 0.01]
} {1 0}

test snap-rect-1 {snaps each corner} {
    dowel::snap_rect {0.1234 0.0001 1.0026 2}
} {0.125 0.0 1.005 2.0}

test snap-shapes-1 {keeps the layer and snaps the corners} {
    dowel::snap_shapes {{m1 0.0001 0 0.3 0.4999} {poly 1 1 2 2}}
} {{m1 0.0 0.0 0.3 0.5} {poly 1.0 1.0 2.0 2.0}}

test um-1 {Magic coordinate text} {
    list [dowel::um 0.1234] [dowel::um -2]
} {0.125um -2.000um}

# ------------------------------------------------------------
#  Rules
# ------------------------------------------------------------
test rule-1 {values held by the kit come from sky130::ruleset} {
    list [dowel::rule contact_size] [dowel::rule diff_spacing] [dowel::rule mmetal_spacing] \
         [dowel::rule sub_surround]
} [list [dict get $::sky130::ruleset contact_size] [dict get $::sky130::ruleset diff_spacing] \
        [dict get $::sky130::ruleset mmetal_spacing] [dict get $::sky130::ruleset sub_surround]]

test rule-2 {hand values of kit rules} {
    list [dowel::rule contact_size] [dowel::rule diff_spacing] [dowel::rule gate_to_diffcont]
} {0.17 0.28 0.145}

test rule-3 {values the kit lacks come from the package table} {
    list [dowel::rule nwell_width] [dowel::rule via1_size] [dowel::rule m3_area]
} {0.84 0.26 0.24}

test rule-4 {unknown rule} -body {
    dowel::rule no_such_rule
} -returnCodes error -result {no rule named no_such_rule for kit sky130}

test rule-5 {unknown kit} -body {
    dowel::rule contact_size nokit
} -returnCodes error -result {kit nokit is not supported, allowed: sky130}

test rule-6 {no rule name appears in both the kit and the table} {
    set both {}
    foreach name [dict keys $dowel::table] {
        if {[dict exists $::sky130::ruleset $name]} {
            lappend both $name
        }
    }
    set both
} {}

test device-limits-1 {device width and length limits} {
    list [dowel::device_limits nfet_01v8] [dowel::device_limits pfet_01v8]
} {{w_min 0.42 w_max 100.0 l_min 0.15 l_max 100.0} {w_min 0.42 w_max 100.0 l_min 0.15 l_max 100.0}}

test device-limits-2 {unknown kit} -body {
    dowel::device_limits nfet_01v8 nokit
} -returnCodes error -result {kit nokit is not supported, allowed: sky130}

# ------------------------------------------------------------
#  Option parsing
# ------------------------------------------------------------
test options-1 {pairs become a dictionary} {
    dowel::options demo {-a 1 -b x} {a b c}
} {a 1 b x}

test options-2 {unknown option} -body {
    dowel::options demo {-a 1 -d 2} {a b}
} -returnCodes error -result {demo: unknown option -d, allowed: -a -b}

test options-3 {option without a value} -body {
    dowel::options demo {-a 1 -b} {a b}
} -returnCodes error -result {demo: option -b has no value, allowed: -a -b}

test options-4 {option given twice} -body {
    dowel::options demo {-a 1 -a 2} {a b}
} -returnCodes error -result {demo: option -a given twice}

test options-5 {value without a dash} -body {
    dowel::options demo {a 1} {a b}
} -returnCodes error -result {demo: unknown option a, allowed: -a -b}

test decimal-1 {plain decimals pass, other number forms are garbled} {
    lmap text {0.42 .5 1e-3 -2 0x10 abc {} 1,5 Inf NaN 0.42u 08} {dowel::is_decimal $text}
} {1 1 1 1 0 0 0 0 0 0 0 1}

test decimal-2 {leading zeros read as decimal} {
    dowel::decimal 08
} 8.0

test check-length-1 {limit values pass} {
    list [dowel::check_length demo w {w 0.42} 0.42 100 0.01] \
         [dowel::check_length demo w {w 100} 0.42 100 0.01]
} {0.42 100.0}

test check-length-2 {default when the option is absent} {
    dowel::check_length demo w {} 0.42 100 0.01 0.5
} 0.5

test check-count-1 {limit values pass} {
    list [dowel::check_count demo n {n 1} 1 64] [dowel::check_count demo n {n 64} 1 64]
} {1 64}

test check-count-2 {signs and spaces} -body {
    list [catch {dowel::check_count demo n {n -1} 1 64} a] $a \
         [catch {dowel::check_count demo n {n { 2}} 1 64} b] $b
} -result {1 {demo: -n -1 is out of range, allowed n an integer from 1 to 64} 1 {demo: -n  2 is not an integer, allowed n an integer from 1 to 64}}

tcltest::cleanupTests
