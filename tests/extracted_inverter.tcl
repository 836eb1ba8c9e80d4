# ============================================================
#  extracted_inverter.tcl   extracted inverter against its asked sizes
# ============================================================
# tclsh8.6 tests/extracted_inverter.tcl NETLIST -wn W -wp W -l L -fingers N

namespace eval extracted {}

# Devices of a flat netlist as {model drain gate source body w l}. Any
# device line that does not read as one is an error.
proc extracted::devices {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {![string match {X*} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields - drain gate source body model
        set sizes {}
        foreach field [lrange $fields 6 end] {
            if {[regexp {^(\w+)=(.*)$} $field - key value]} {
                dict set sizes $key $value
            }
        }
        foreach key {w l} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                error "unparsed device line: $line"
            }
        }
        if {$body eq "" || ![string match sky130_fd_pr__* $model]} {
            error "unparsed device line: $line"
        }
        lappend devices [list [string range $model 14 end] $drain $gate $source $body \
            [dict get $sizes w] [dict get $sizes l]]
    }
    if {![llength $devices]} {
        error "no device in $path"
    }
    return $devices
}

# Counts by {model gate {drain source} body w l}, drain and source in
# order, because fingers alternate them
proc extracted::tally {devices} {
    set counts {}
    foreach device $devices {
        lassign $device model drain gate source body w l
        set key [list $model $gate [lsort [list $drain $source]] $body \
            [format %.3f $w] [format %.3f $l]]
        dict incr counts $key
    }
    return $counts
}

proc extracted::asked {wn wp l fingers} {
    foreach value [list $wn $wp $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "asked size $value is not a positive number"
        }
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "asked finger count $fingers is not a positive integer"
    }
    return [dict create \
        [list nfet_01v8 in {out vss} vss [format %.3f $wn] [format %.3f $l]] $fingers \
        [list pfet_01v8 in {out vdd} vdd [format %.3f $wp] [format %.3f $l]] $fingers]
}

# Differences between two tallies, one line each, in key order
proc extracted::compare {asked found} {
    set lines {}
    foreach key [lsort -unique [concat [dict keys $asked] [dict keys $found]]] {
        set want [expr {[dict exists $asked $key] ? [dict get $asked $key] : 0}]
        set got [expr {[dict exists $found $key] ? [dict get $found $key] : 0}]
        if {$want != $got} {
            lappend lines "$key: asked $want, extracted $got"
        }
    }
    return $lines
}

proc extracted::main {argv} {
    set path [lindex $argv 0]
    set options [lrange $argv 1 end]
    foreach name {wn wp l fingers} {
        set index [lsearch -exact $options -$name]
        if {$index < 0 || $index + 1 >= [llength $options]} {
            error "missing -$name"
        }
        set $name [lindex $options [expr {$index + 1}]]
    }
    set asked [asked $wn $wp $l $fingers]
    set found [tally [devices $path]]
    set lines [compare $asked $found]
    foreach line $lines {
        puts "inverter: $line"
    }
    if {[llength $lines]} {
        error "[llength $lines] device kinds differ"
    }
    puts "inverter: PASS $fingers fingers of nfet $wn and pfet $wp um at l $l um"
}

if {[info exists argv0] && [file tail $argv0] eq "extracted_inverter.tcl"} {
    if {[catch {extracted::main $argv} message]} {
        puts "inverter: FAIL $message"
        exit 1
    }
    exit 0
}
