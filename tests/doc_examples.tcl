# ============================================================
#  doc_examples.tcl   datasheet examples against the user's scripts
# ============================================================
# tclsh8.6 tests/doc_examples.tcl DOC SCRIPT ...

namespace eval examples {}

proc examples::lines_of {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Fenced blocks of a document as {line {trimmed lines}}. Every block must
# be Tcl, so no example escapes the comparison.
proc examples::blocks {path} {
    set blocks {}
    set open 0
    set number 0
    foreach line [lines_of $path] {
        incr number
        if {!$open && [regexp {^```(.*)$} $line - language]} {
            if {$language ne "tcl"} {
                error "$path:$number: a fenced block in '$language', allowed tcl only"
            }
            set open 1
            set start $number
            set body {}
        } elseif {$open && $line eq "```"} {
            if {![llength $body]} {
                error "$path:$start: an empty example"
            }
            lappend blocks [list $start $body]
            set open 0
        } elseif {$open} {
            set text [string trim $line]
            if {$text ne ""} {
                lappend body $text
            }
        }
    }
    if {$open} {
        error "$path:$start: an example that is never closed"
    }
    if {![llength $blocks]} {
        error "$path: no example"
    }
    return $blocks
}

proc examples::trimmed {path} {
    set result {}
    foreach line [lines_of $path] {
        set text [string trim $line]
        if {$text ne ""} {
            lappend result $text
        }
    }
    return $result
}

# True when body stands as consecutive lines of lines
proc examples::found {body lines} {
    set count [llength $body]
    foreach index [lsearch -all -exact $lines [lindex $body 0]] {
        if {[lrange $lines $index [expr {$index + $count - 1}]] eq $body} {
            return 1
        }
    }
    return 0
}

# One message a missing example, in document order
proc examples::missing {doc scripts} {
    set sources {}
    foreach script $scripts {
        lappend sources [trimmed $script]
    }
    set messages {}
    foreach block [blocks $doc] {
        lassign $block start body
        set hit 0
        foreach lines $sources {
            if {[found $body $lines]} {
                set hit 1
                break
            }
        }
        if {!$hit} {
            lappend messages "$doc:$start: example not in [join $scripts {, }]: [lindex $body 0]"
        }
    }
    return $messages
}

proc examples::main {argv} {
    if {[llength $argv] < 2} {
        error "usage: doc_examples.tcl DOC SCRIPT ..."
    }
    set doc [lindex $argv 0]
    set scripts [lrange $argv 1 end]
    set messages [missing $doc $scripts]
    foreach message $messages {
        puts "doc examples: $message"
    }
    if {[llength $messages]} {
        error "[llength $messages] examples differ from the scripts"
    }
    puts "doc examples: PASS [llength [blocks $doc]] examples of $doc"
}

if {[info exists argv0] && [file tail $argv0] eq "doc_examples.tcl"} {
    if {[catch {examples::main $argv} message]} {
        puts "doc examples: FAIL $message"
        exit 1
    }
    exit 0
}
