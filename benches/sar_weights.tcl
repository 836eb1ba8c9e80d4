# ============================================================
#  sar_weights.tcl   SAR DAC weights, conversion loop and linearity
# ============================================================
source [file join [file dirname [file dirname [file normalize [info script]]]] checks shapes.tcl]

namespace eval sar_weights {
    variable plates {b7 b6 b5 b4 b3 b2 b1 b0 bt}
    variable steps  60
    variable tie    1e-9
}

# ------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------
# A plain decimal, never NaN, and below 1e300 so that it cannot be Inf
proc sar_weights::number {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && [string is double -strict $value] && abs(double($value)) < 1e300}]
}

# Port names of .subckt sar_dac in the netlist's order, lower case
proc sar_weights::ports {path} {
    variable plates
    set text [shapes::read_text $path netlist]

    # Continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "sar_dac"} {
            lappend found [lrange $words 2 end]
        }
    }
    if {[llength $found] == 0} {
        error "$path: no .subckt sar_dac"
    }
    if {[llength $found] > 1} {
        error "$path: .subckt sar_dac is defined [llength $found] times"
    }

    set ports {}
    foreach word [lindex $found 0] {
        if {$word eq "params:" || [string match *=* $word]} {
            break
        }
        if {$word in $ports} {
            error "$path: .subckt sar_dac lists port $word twice"
        }
        lappend ports $word
    }
    set nets [list top {*}$plates vss]
    set missing {}
    foreach net $nets {
        if {$net ni $ports} {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        error "$path: .subckt sar_dac has no port [join $missing {, }]"
    }
    # Every port must be driven or held by the bench, so an unknown one
    # stops it rather than being left floating or tied by guess.
    foreach port $ports {
        if {$port ni $nets} {
            error "$path: .subckt sar_dac has port $port, which is not one of $nets"
        }
    }
    return $ports
}

# Steps and charges printed by the deck: a dict with w (plate to the
# floating top plate's step in volts) and q (plate to the charge through
# the held top plate's source in coulombs)
proc sar_weights::read_output {path} {
    variable plates
    set values {}
    foreach line [split [shapes::read_text $path "ngspice output"] \n] {
        if {![regexp {^(w|q)_(b[0-7]|bt)\M} $line]} {
            continue
        }
        if {![regexp {^(w|q)_(b[0-7]|bt) = (\S+)$} $line -> kind plate value] || ![number $value]} {
            error "$path: unparsed line '$line'"
        }
        if {[dict exists $values $kind $plate]} {
            error "$path: ${kind}_$plate is printed twice"
        }
        if {$value <= 0} {
            error "$path: ${kind}_$plate is $value, not above zero"
        }
        dict set values $kind $plate $value
    }
    foreach kind {w q} {
        foreach plate $plates {
            if {![dict exists $values $kind $plate]} {
                error "$path: no ${kind}_$plate"
            }
        }
    }
    return $values
}

# Plate capacitances from the measures: a dict with c (plate to farad),
# ctot, cfloat, cpar (farad) and gain
proc sar_weights::capacitances {measures vdd} {
    variable plates
    set c {}
    set ctot 0.0
    set swing 0.0
    foreach plate $plates {
        set value [expr {[dict get $measures q $plate] / $vdd}]
        dict set c $plate $value
        set ctot [expr {$ctot + $value}]
        set swing [expr {$swing + [dict get $measures w $plate]}]
    }
    set cfloat [expr {$ctot * $vdd / $swing}]
    return [dict create c $c ctot $ctot cfloat $cfloat \
        cpar [expr {$cfloat - $ctot}] gain [expr {$ctot / $cfloat}]]
}

# ------------------------------------------------------------
#  Conversion loop
# ------------------------------------------------------------
# weights: top-plate steps in volts, MSB first. The top plate samples
# vin with the plates at the mid code (MSB at vdd, the rest at vss), so
# the MSB decision needs no plate to move.
proc sar_weights::code {weights vref vin} {
    set bits [llength $weights]
    set mid [lrepeat $bits 0]
    lset mid 0 1
    set plates $mid
    set code 0
    for {set i 0} {$i < $bits} {incr i} {
        lset plates $i 1
        set top $vin
        foreach weight $weights plate $plates start $mid {
            set top [expr {$top + ($plate - $start) * $weight}]
        }
        set decision [expr {$top > $vref}]
        lset plates $i [expr {!$decision}]
        set code [expr {2 * $code + $decision}]
    }
    return $code
}

# T(1) .. T(2^n - 1), each the least vin whose code is k or more
proc sar_weights::transitions {weights vref} {
    variable steps
    set span 0.0
    foreach weight $weights {
        set span [expr {$span + abs($weight)}]
    }
    # Every comparison threshold lies within vref +- span
    set low [expr {$vref - 2 * $span}]
    set high [expr {$vref + 2 * $span}]

    set codes [expr {1 << [llength $weights]}]
    set found {}
    for {set k 1} {$k < $codes} {incr k} {
        set below $low
        set above $high
        for {set step 0} {$step < $steps} {incr step} {
            set middle [expr {($below + $above) / 2.0}]
            if {[code $weights $vref $middle] >= $k} {
                set above $middle
            } else {
                set below $middle
            }
        }
        lappend found $above
    }
    return $found
}

# ------------------------------------------------------------
#  Linearity
# ------------------------------------------------------------
# Endpoint fit over T(1) .. T(2^n - 1). Returns a dict with lsb, dnl
# (codes 1 .. 2^n - 2), inl (codes 1 .. 2^n - 1), dnl_max, dnl_code,
# inl_max, inl_code and dnl_mid, the width of code 2^(n-1), which the
# major carry of the MSB sets because T(2^(n-1)) is vref itself.
proc sar_weights::linearity {transitions} {
    variable tie
    set count [llength $transitions]
    set codes [expr {$count + 1}]
    if {$count < 3 || ($codes & ($codes - 1)) != 0} {
        error "$count transitions, 2^n - 1 for 2 bits or more expected"
    }
    foreach value $transitions {
        if {![number $value]} {
            error "transition '$value' is not a number"
        }
    }
    set first [lindex $transitions 0]
    set lsb [expr {([lindex $transitions end] - $first) / ($count - 1)}]
    if {$lsb <= 0} {
        error "endpoint LSB $lsb is not above zero"
    }

    set dnl {}
    set inl {}
    for {set k 1} {$k <= $count} {incr k} {
        set here [lindex $transitions [expr {$k - 1}]]
        if {$k < $count} {
            set next [lindex $transitions $k]
            lappend dnl [expr {($next - $here) / $lsb - 1}]
        }
        lappend inl [expr {($here - $first) / $lsb - ($k - 1)}]
    }

    set result [dict create lsb $lsb dnl $dnl inl $inl \
        dnl_mid [lindex $dnl [expr {$codes / 2 - 1}]]]
    # Equal errors worked by hand differ in the last bits, so a later
    # code must beat the worst by more than the tie margin to replace it.
    foreach name {dnl inl} {
        set worst -1.0
        set worst_code 0
        set k 0
        foreach value [dict get $result $name] {
            incr k
            if {abs($value) > $worst + $tie} {
                set worst [expr {abs($value)}]
                set worst_code $k
            }
        }
        dict set result ${name}_max $worst
        dict set result ${name}_code $worst_code
    }
    return $result
}

# The loop over every code of an n-bit weight list, where codes is the
# count the caller expects; the linearity dict plus transitions
proc sar_weights::figures {weights vref codes} {
    foreach weight $weights {
        if {![number $weight] || $weight <= 0} {
            error "weight '$weight' is not above zero"
        }
    }
    set bits [llength $weights]
    if {(1 << $bits) != $codes} {
        error "$bits weights give [expr {1 << $bits}] codes, $codes expected"
    }
    set found [transitions $weights $vref]
    set result [linearity $found]
    dict set result transitions $found
    return $result
}
