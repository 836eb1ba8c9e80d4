# ============================================================
#  met_rows.tcl   pending rows against met keys
# ============================================================
# Runs under tclsh and inside Magic. Magic replaces the Tcl commands
# array and flush with its own, so neither is used here.

namespace eval met_rows {
    variable part_pattern {^[A-Za-z0-9_.*-]+$}
}

# ------------------------------------------------------------
#  Reading
# ------------------------------------------------------------
proc met_rows::plural {count word} {
    if {$count == 1} {
        return "1 $word"
    }
    return "$count ${word}s"
}

# Returns the text of a file, or raises an error naming the file.
proc met_rows::read_text {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path]} {
        error "$path: not a regular file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read ($channel)"
    }
    fconfigure $channel -encoding utf-8
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "$path: cannot be read ($text)"
    }
    return $text
}

# ------------------------------------------------------------
#  Parsing
# ------------------------------------------------------------
# Returns what is wrong with a key, or an empty string. Met keys are
# concrete, so only pending keys may hold '*'.
proc met_rows::key_problem {key kind} {
    variable part_pattern
    set parts [split $key :]
    foreach part $parts {
        if {$part eq ""} {
            return "the key $key has an empty part"
        }
        if {![regexp $part_pattern $part]} {
            return "the key $key holds a character other than letters, digits, '_', '-', '.' and '*'"
        }
    }
    if {[llength $parts] > 3} {
        return "the key $key has more than three parts"
    }
    if {$kind eq "met" && [string first * $key] >= 0} {
        return "the met key $key holds a '*', and met keys must be concrete"
    }
    return ""
}

# Returns a dictionary with rows, a list of {line key reason}, and
# errors, a list of messages that start with path:line. The reason is
# trimmed and its words counted as the sign-off tool does.
proc met_rows::parse {text kind path} {
    if {$kind ni {pending met}} {
        error "unknown kind $kind, allowed: pending met"
    }
    set rows {}
    set errors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }

        regexp {^(\S+)\s*(.*)$} $trimmed -> key rest
        set reason [string trim $rest " \t\r|#"]
        set problem [key_problem $key $kind]
        if {$problem eq "" && $kind eq "pending"} {
            set words [regexp -all {\S+} $reason]
            if {$words == 0} {
                set problem "the row $key has no reason"
            } elseif {$words < 3} {
                set problem "the row $key has a reason of [plural $words word], and needs three or more"
            }
        }

        if {$problem ne ""} {
            lappend errors "$path:$number: unparsed line, $problem"
        } else {
            lappend rows [list $number $key $reason]
        }
    }
    return [dict create rows $rows errors $errors]
}

# ------------------------------------------------------------
#  Cover
# ------------------------------------------------------------
# Parts are matched in order, with '*' as a glob inside a part. A row
# and a met key of one configuration meet when one name is the other's
# variant (NAME-VARIANT), because the sign-off tool applies a row under
# a configuration's file name to every variant.
proc met_rows::covers {row_key met_key} {
    set row_parts [split $row_key :]
    set met_parts [split $met_key :]

    set row_name [lindex $row_parts 0]
    set met_name [lindex $met_parts 0]
    if {![string match $row_name $met_name] && ![string match $row_name-* $met_name]
            && ![string match $met_name-* $row_name]} {
        return 0
    }

    # A row shorter than the met key holds it; a longer one narrows it.
    # Both reopen a met item, so only the shared parts are compared.
    set shared [expr {min([llength $row_parts], [llength $met_parts])}]
    for {set index 1} {$index < $shared} {incr index} {
        if {![string match [lindex $row_parts $index] [lindex $met_parts $index]]} {
            return 0
        }
    }
    return 1
}

# Returns {pending_line row_key met_line met_key} for every pair in
# which a pending row covers a met key, in pending order, then met order.
proc met_rows::offenders {pending_rows met_rows} {
    set found {}
    foreach row $pending_rows {
        lassign $row row_line row_key
        foreach met $met_rows {
            lassign $met met_line met_key
            if {[covers $row_key $met_key]} {
                lappend found [list $row_line $row_key $met_line $met_key]
            }
        }
    }
    return $found
}

# ------------------------------------------------------------
#  Check
# ------------------------------------------------------------
# Returns {status lines}. Status 0 is a pass, 1 means a pending row
# covers a met key, and 2 means an input could not be read or parsed.
# The last line is always the verdict.
proc met_rows::check {pending_path met_path} {
    set lines {}
    set problems 0
    set parsed {}
    foreach kind {pending met} path [list $pending_path $met_path] {
        if {$path eq ""} {
            lappend lines "met rows: the $kind file argument is empty"
            incr problems
            continue
        }
        if {[catch {read_text $path} text]} {
            lappend lines $text
            incr problems
            continue
        }
        set result [parse $text $kind $path]
        foreach message [dict get $result errors] {
            lappend lines $message
            incr problems
        }
        dict set parsed $kind [dict get $result rows]
    }

    # An unread file leaves nothing to compare
    set covered {}
    if {[dict exists $parsed pending] && [dict exists $parsed met]} {
        foreach pair [offenders [dict get $parsed pending] [dict get $parsed met]] {
            lassign $pair row_line row_key met_line met_key
            lappend lines "$pending_path:$row_line: the row $row_key covers the met key $met_key ($met_path:$met_line)"
            if {$row_line ni $covered} {
                lappend covered $row_line
            }
        }
    }

    if {$problems} {
        set verdict "met rows: FAIL, [plural $problems {input problem}]"
        if {[llength $covered]} {
            append verdict ", met keys covered by [plural [llength $covered] {pending row}]"
        }
        lappend lines $verdict
        return [list 2 $lines]
    }
    set counts "[plural [llength [dict get $parsed pending]] {pending row}], [plural [llength [dict get $parsed met]] {met key}]"
    if {[llength $covered]} {
        lappend lines "met rows: FAIL, met keys covered by [plural [llength $covered] {pending row}] ($counts)"
        return [list 1 $lines]
    }
    lappend lines "met rows: PASS, no met key covered ($counts)"
    return [list 0 $lines]
}

# ------------------------------------------------------------
#  Main
# ------------------------------------------------------------
proc met_rows::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "met rows: expected the pending and met files, got [plural [llength $arguments] argument]"
        puts stderr "usage: tclsh checks/met_rows.tcl PENDING MET"
        return 2
    }
    lassign [check {*}$arguments] status lines
    puts [join $lines \n]
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [met_rows::main $::argv]
}
