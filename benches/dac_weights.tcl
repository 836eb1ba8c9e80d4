# ============================================================
#  dac_weights.tcl   capacitor weights and linearity of sar_dac
# ============================================================
# tclsh8.6 benches/dac_weights.tcl, with the SIGNOFF_* variables set
source [file join [file dirname [file normalize [info script]]] sar_weights.tcl]

# Samples lie close to each edge, because the 1e12 ohm leak droops the
# floating plate by about 1 nV a ns, some 1e-7 of the smallest step.
namespace eval dac_weights {
    variable period  10e-9
    variable edge    1e-9
    variable tstep   0.1e-9
    variable before  0.2e-9
    variable after   1.2e-9
    variable leak    1e12
    variable sense   10e-12
    variable codes   256
}

proc dac_weights::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Sample index of a time on the linearized grid
proc dac_weights::index {time} {
    variable tstep
    return [expr {round($time / $tstep)}]
}

# ------------------------------------------------------------
#  Deck
# ------------------------------------------------------------
# Both copies of sar_dac share the bottom-plate sources. The plates step
# from vss to vdd one period apart, b7 first, and stay there.
proc dac_weights::deck {ports header netlist vdd} {
    variable period
    variable edge
    variable tstep
    variable before
    variable after
    variable leak
    variable sense

    set lines [list "* dac_weights   bottom-plate steps of sar_dac" \
        ".include $header" ".include $netlist" ""]

    lappend lines "* Bottom plates"
    set m 0
    foreach plate $sar_weights::plates {
        incr m
        set rise [expr {$m * $period}]
        lappend lines [format "V%-3s %-3s 0 pwl(0 0 %g 0 %g %s)" \
            $plate $plate $rise [expr {$rise + $edge}] $vdd]
    }
    set stop [expr {($m + 1) * $period}]

    lappend lines "" "* Floating top plate"
    lappend lines "Xfloat [dac_weights::nodes $ports topf] sar_dac"
    lappend lines "Rleak topf 0 $leak"

    # ngspice takes a first-order step after every breakpoint, so a
    # trapezoidal sum of the current samples (meas integ) was 2e-4 off the
    # charge of b7 at a 10 ps step. Fsense and Csense integrate the held
    # plate's current with the simulator's own steps, which is exact.
    lappend lines "" "* Held top plate and its charge"
    lappend lines "Xheld [dac_weights::nodes $ports toph] sar_dac"
    lappend lines "Vtop   toph   0      0"
    lappend lines "Fsense 0      qsense Vtop 1"
    lappend lines "Csense qsense 0      $sense"
    lappend lines "Rsense qsense 0      $leak"

    lappend lines "" ".tran $tstep $stop 0 $tstep" "" ".control" "set numdgt=15" "run"
    lappend lines "linearize v(topf) v(qsense)"
    set m 0
    set names {}
    foreach plate $sar_weights::plates {
        incr m
        set rise [expr {$m * $period}]
        set from [index [expr {$rise - $before}]]
        set to [index [expr {$rise + $after}]]
        lappend lines "let w_$plate = v(topf)\[$to\] - v(topf)\[$from\]"
        lappend lines "let q_$plate = $sense * (v(qsense)\[$to\] - v(qsense)\[$from\])"
        lappend names w_$plate q_$plate
    }
    lappend lines "print $names" ".endc" "" ".end"
    return [join $lines \n]\n
}

# Instance nodes in the netlist's port order, with the given top node
proc dac_weights::nodes {ports top} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            top     { lappend nodes $top }
            vss     { lappend nodes 0 }
            default { lappend nodes $port }
        }
    }
    return [join $nodes]
}

# ------------------------------------------------------------
#  Run
# ------------------------------------------------------------
proc dac_weights::simulate {dir deck} {
    set log [file join $dir dac_weights.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice failed (exit [lindex $code 2]), see $log"
        }
        error "ngspice did not run: $message"
    }
    # A missing model is only a warning to ngspice, which then runs on
    # with the element at a wrong value.
    set pattern {(?i)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|can't find model}
    foreach line [split [shapes::read_text $log "ngspice log"] \n] {
        if {[regexp $pattern $line]} {
            error "ngspice printed '[string trim $line]', see $log"
        }
    }
    return $log
}

# A negative zero is printed as 0
proc dac_weights::figure {name value digits} {
    set text [format "%.${digits}f" $value]
    if {[regexp {^-0\.0*$} $text]} {
        set text [string range $text 1 end]
    }
    puts "$name = $text"
}

proc dac_weights::main {} {
    variable codes
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set dir [file normalize [setting SIGNOFF_DIR]]
    set vdd [setting SIGNOFF_VDD]
    if {![sar_weights::number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a supply above zero"
    }
    shapes::read_text $header header
    set ports [sar_weights::ports $netlist]

    # Simulation
    file mkdir $dir
    set deck [file join $dir dac_weights.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck $ports $header $netlist $vdd]
    close $channel
    set measures [sar_weights::read_output [simulate $dir $deck]]

    # Loop and capacitances
    set weights {}
    foreach plate [lrange $sar_weights::plates 0 end-1] {
        lappend weights [dict get $measures w $plate]
    }
    set result [sar_weights::figures $weights [expr {$vdd / 2.0}] $codes]
    set capacitance [sar_weights::capacitances $measures $vdd]

    # Figures
    figure dnl_lsb [dict get $result dnl_max] 6
    figure inl_lsb [dict get $result inl_max] 6
    figure dnl_mid_lsb [dict get $result dnl_mid] 6
    foreach plate $sar_weights::plates {
        figure c_${plate}_ff [expr {[dict get $capacitance c $plate] * 1e15}] 4
    }
    figure ctot_ff [expr {[dict get $capacitance ctot] * 1e15}] 4
    figure cpar_ff [expr {[dict get $capacitance cpar] * 1e15}] 4
    figure gain [dict get $capacitance gain] 6
    puts "dac_weights: worst DNL at code [dict get $result dnl_code]"
    puts "dac_weights: worst INL at code [dict get $result inl_code]"
}

if {[catch {dac_weights::main} message]} {
    puts stderr "dac_weights: $message"
    exit 1
}
