# ============================================================
#  met_rows.test   met rows check
# ============================================================
package require tcltest
namespace import ::tcltest::*
source [file join $root checks met_rows.tcl]

set met_cases [file join $root tests cases met_rows]
set met_scratch [file join $root build test met_rows]
file delete -force $met_scratch
file mkdir $met_scratch

proc met_case {name} {
    return [file join $::met_cases $name]
}

# Writes a scratch file from a list of lines and returns its path
proc met_write {name lines} {
    set path [file join $::met_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Status and lines of the check, with the scratch and case folders
# shown as short names so that results do not depend on the checkout
proc met_check {pending met} {
    lassign [met_rows::check $pending $met] status lines
    set short [string map [list $::met_scratch/ scratch/ $::met_cases/ cases/] $lines]
    return [list $status $short]
}

# Runs the check as its own tclsh process and returns the exit status
# and the output, standard error included. The Debian package tcl8.6
# installs tclsh8.6 only, so that name is tried first.
proc met_exec {args} {
    set tclsh [auto_execok tclsh8.6]
    if {$tclsh eq ""} {
        set tclsh [auto_execok tclsh]
    }
    if {$tclsh eq ""} {
        error "neither tclsh8.6 nor tclsh is on the PATH"
    }
    set script [file join $::root checks met_rows.tcl]
    if {[catch {exec {*}$tclsh $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        # exec appends its own line to the output of a failed process
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# ------------------------------------------------------------
#  Loading
# ------------------------------------------------------------
test met-load-1 {sourcing the check defines its procedures and runs nothing} {
    lsort [lmap name [info procs ::met_rows::*] {namespace tail $name}]
} {check covers key_problem main offenders parse plural read_text}

# ------------------------------------------------------------
#  Parsing
# ------------------------------------------------------------
test met-parse-1 {comments, blank lines, indents and tabs} {
    met_rows::parse [join {
        "# title"
        ""
        "ota:spec:gm   the bench is not written"
        "   # indented comment"
        "\tota:spec:swing\tthe swing bench is   missing  "
        "ota   the whole OTA stands open"
        "   "
    } \n] pending p
} {rows {{3 ota:spec:gm {the bench is not written}} {5 ota:spec:swing {the swing bench is   missing}} {6 ota {the whole OTA stands open}}} errors {}}

test met-parse-2 {wildcards, dots and dashes in pending keys} {
    dict get [met_rows::parse [join {
        "ota:spec:*_mismatch  worst sample stands open"
        "arcpf:*              sections built in steps"
        "ota-dense.2:faults:no_cmff  fault not failed yet"
        "*                    everything stands open"
    } \n] pending p] errors
} {}

test met-parse-3 {bad key shapes in pending} {
    dict get [met_rows::parse [join {
        "ota:spec:gain:typical  one part too many here"
        "ota::gain              an empty part here"
        ":drc                   an empty name here"
        "ota:                   an empty check here"
        "ota:spec/gain          a slash in the key"
        "ota:spec:gain\[1\]       brackets in the key"
    } \n] pending p] errors
} {{p:1: unparsed line, the key ota:spec:gain:typical has more than three parts} {p:2: unparsed line, the key ota::gain has an empty part} {p:3: unparsed line, the key :drc has an empty part} {p:4: unparsed line, the key ota: has an empty part} {p:5: unparsed line, the key ota:spec/gain holds a character other than letters, digits, '_', '-', '.' and '*'} {p:6: unparsed line, the key ota:spec:gain[1] holds a character other than letters, digits, '_', '-', '.' and '*'}}

test met-parse-4 {pending reasons need three words} {
    dict get [met_rows::parse [join {
        "ota:spec:gm"
        "ota:spec:swing   not written"
        "ota:spec:idd     |  #"
        "ota:spec:cmrr    one two three"
    } \n] pending p] errors
} {{p:1: unparsed line, the row ota:spec:gm has no reason} {p:2: unparsed line, the row ota:spec:swing has a reason of 2 words, and needs three or more} {p:3: unparsed line, the row ota:spec:idd has no reason}}

test met-parse-5 {met keys need no reason, and may carry one} {
    met_rows::parse [join {
        "ota:drc"
        "ota:spec:gain  met"
        "ota"
    } \n] met m
} {rows {{1 ota:drc {}} {2 ota:spec:gain met} {3 ota {}}} errors {}}

test met-parse-6 {met keys must be concrete} {
    dict get [met_rows::parse [join {
        "ota:spec:*_mismatch"
        "ota:drc"
        "*"
    } \n] met m] errors
} {{m:1: unparsed line, the met key ota:spec:*_mismatch holds a '*', and met keys must be concrete} {m:3: unparsed line, the met key * holds a '*', and met keys must be concrete}}

test met-parse-7 {two garbled met lines, in both orders} {
    list [dict get [met_rows::parse "ota::drc\nota:drc\nota;lvs" met m] errors] \
         [dict get [met_rows::parse "ota;lvs\nota:drc\nota::drc" met m] errors]
} {{{m:1: unparsed line, the key ota::drc has an empty part} {m:3: unparsed line, the key ota;lvs holds a character other than letters, digits, '_', '-', '.' and '*'}} {{m:1: unparsed line, the key ota;lvs holds a character other than letters, digits, '_', '-', '.' and '*'} {m:3: unparsed line, the key ota::drc has an empty part}}}

test met-parse-8 {an empty text holds no row} {
    list [met_rows::parse "" pending p] [met_rows::parse "\n\n# only a comment\n" met m]
} {{rows {} errors {}} {rows {} errors {}}}

test met-parse-9 {unknown kind} -body {
    met_rows::parse "ota:drc" done d
} -returnCodes error -result {unknown kind done, allowed: pending met}

# ------------------------------------------------------------
#  Cover
# ------------------------------------------------------------
test met-covers-1 {an equal key covers} {
    list [met_rows::covers ota:spec:gain ota:spec:gain] [met_rows::covers ota:drc ota:drc] \
         [met_rows::covers ota ota]
} {1 1 1}

test met-covers-2 {wildcards that cover} {
    list [met_rows::covers ota:spec:* ota:spec:gain] [met_rows::covers ota:* ota:spec:gain] \
         [met_rows::covers ota:spec:*_mismatch ota:spec:idd_mismatch] \
         [met_rows::covers o*:drc ota:drc] [met_rows::covers *:drc ota:drc] \
         [met_rows::covers ota:*:gain ota:spec:gain] [met_rows::covers * ota:drc]
} {1 1 1 1 1 1 1}

test met-covers-3 {wildcards that do not cover} {
    list [met_rows::covers ota:spec:*_mismatch ota:spec:gain] [met_rows::covers arcpf:* ota:drc] \
         [met_rows::covers ota:faults:* ota:spec:gain] [met_rows::covers ota:*:idd ota:spec:gain]
} {0 0 0 0}

test met-covers-4 {a shorter key covers every longer key under it} {
    list [met_rows::covers ota:spec ota:spec:gain] [met_rows::covers ota ota:drc] \
         [met_rows::covers ota ota:spec:gain] [met_rows::covers ota:lvs ota:spec:gain]
} {1 1 1 0}

test met-covers-5 {a longer row under a shorter met key reopens it} {
    list [met_rows::covers ota:spec:gain ota:spec] [met_rows::covers ota:spec ota] \
         [met_rows::covers ota:spec:* ota:spec] [met_rows::covers ota:* ota] \
         [met_rows::covers ota:drc:li ota:spec] [met_rows::covers arcpf:drc:x ota:drc]
} {1 1 1 1 0 0}

test met-covers-6 {a wildcard stays inside its part} {
    list [met_rows::covers ota:s*n ota:spec:gain] [met_rows::covers ota:spec:gain ota:spec:gain:x] \
         [met_rows::covers ota:spec*gain ota:spec:gain]
} {0 1 0}

test met-covers-7 {a file name and its variants meet, other names never} {
    list [met_rows::covers ota:spec:gain ota-dense:spec:gain] [met_rows::covers ota ota-dense:drc] \
         [met_rows::covers ota-dense:spec:gain ota:spec:gain] [met_rows::covers ota:drc otax:drc] \
         [met_rows::covers ota-dense:drc ota-sparse:drc] [met_rows::covers ota:spec:gain ota-dense:spec:idd]
} {1 1 1 0 0 0}

test met-covers-8 {keys are compared with case} {
    met_rows::covers OTA:drc ota:drc
} 0

test met-offenders-1 {two covering rows, in both orders of pending lines} {
    set met {{1 ota:drc {}} {2 ota:spec:gain {}}}
    list [met_rows::offenders {{4 ota:drc a} {5 unbuilt:x a} {6 ota:spec:* a}} $met] \
         [met_rows::offenders {{4 ota:spec:* a} {5 unbuilt:x a} {6 ota:drc a}} $met]
} {{{4 ota:drc 1 ota:drc} {6 ota:spec:* 2 ota:spec:gain}} {{4 ota:spec:* 2 ota:spec:gain} {6 ota:drc 1 ota:drc}}}

test met-offenders-2 {one row over two met keys, in both orders of met lines} {
    set pending {{7 ota:* a}}
    list [met_rows::offenders $pending {{1 ota:drc {}} {2 arcpf:drc {}} {3 ota:spec:gain {}}}] \
         [met_rows::offenders $pending {{1 ota:spec:gain {}} {2 arcpf:drc {}} {3 ota:drc {}}}]
} {{{7 ota:* 1 ota:drc} {7 ota:* 3 ota:spec:gain}} {{7 ota:* 1 ota:spec:gain} {7 ota:* 3 ota:drc}}}

# ------------------------------------------------------------
#  Check on files
# ------------------------------------------------------------
test met-check-1 {a met row listed again fails} {
    met_check [met_case reopened.pending] [met_case met]
} {1 {{cases/reopened.pending:5: the row ota:spec:gain covers the met key ota:spec:gain (cases/met:5)} {met rows: FAIL, met keys covered by 1 pending row (2 pending rows, 3 met keys)}}}

test met-check-2 {wildcard rows over met keys fail, each pair named} {
    met_check [met_case wildcards.pending] [met_case met]
} {1 {{cases/wildcards.pending:4: the row ota:spec:* covers the met key ota:spec:gain (cases/met:5)} {cases/wildcards.pending:4: the row ota:spec:* covers the met key ota:spec:idd_mismatch (cases/met:6)} {cases/wildcards.pending:6: the row ota:* covers the met key ota:drc (cases/met:4)} {cases/wildcards.pending:6: the row ota:* covers the met key ota:spec:gain (cases/met:5)} {cases/wildcards.pending:6: the row ota:* covers the met key ota:spec:idd_mismatch (cases/met:6)} {cases/wildcards.pending:7: the row ota:spec:*_mismatch covers the met key ota:spec:idd_mismatch (cases/met:6)} {met rows: FAIL, met keys covered by 3 pending rows (4 pending rows, 3 met keys)}}}

test met-check-3 {rows that cover no met key pass} {
    met_check [met_case narrow.pending] [met_case met]
} {0 {{met rows: PASS, no met key covered (5 pending rows, 3 met keys)}}}

test met-check-4 {a mismatch wildcard against a plain met key passes} {
    met_check [met_write mismatch.pending {"ota:spec:*_mismatch  worst sample stands open"}] \
              [met_write gain.met {ota:spec:gain}]
} {0 {{met rows: PASS, no met key covered (1 pending row, 1 met key)}}}

test met-check-5 {a longer pending key under a shorter met key fails} {
    met_check [met_write longer.pending {"ota:spec:gain  the gain row stands open"}] \
              [met_write shorter.met {ota:spec}]
} {1 {{scratch/longer.pending:1: the row ota:spec:gain covers the met key ota:spec (scratch/shorter.met:1)} {met rows: FAIL, met keys covered by 1 pending row (1 pending row, 1 met key)}}}

test met-check-6 {two covering rows, in both orders of pending lines} {
    set met [met_write two.met {ota:drc ota:spec:gain}]
    list [met_check [met_write drc_first.pending {
             "ota:drc       a DRC error came back" "unbuilt:x     a cell is missing" "ota:spec:*    every OTA row is open"}] $met] \
         [met_check [met_write spec_first.pending {
             "ota:spec:*    every OTA row is open" "unbuilt:x     a cell is missing" "ota:drc       a DRC error came back"}] $met]
} {{1 {{scratch/drc_first.pending:1: the row ota:drc covers the met key ota:drc (scratch/two.met:1)} {scratch/drc_first.pending:3: the row ota:spec:* covers the met key ota:spec:gain (scratch/two.met:2)} {met rows: FAIL, met keys covered by 2 pending rows (3 pending rows, 2 met keys)}}} {1 {{scratch/spec_first.pending:1: the row ota:spec:* covers the met key ota:spec:gain (scratch/two.met:2)} {scratch/spec_first.pending:3: the row ota:drc covers the met key ota:drc (scratch/two.met:1)} {met rows: FAIL, met keys covered by 2 pending rows (3 pending rows, 2 met keys)}}}}

test met-check-7 {one row over two met keys, in both orders of met lines} {
    set pending [met_write ota.pending {"ota:spec:*_mismatch  worst sample stands open"}]
    list [met_check $pending [met_write gain_first.met {ota:spec:gain_mismatch ota:drc ota:spec:idd_mismatch}]] \
         [met_check $pending [met_write idd_first.met {ota:spec:idd_mismatch ota:drc ota:spec:gain_mismatch}]]
} {{1 {{scratch/ota.pending:1: the row ota:spec:*_mismatch covers the met key ota:spec:gain_mismatch (scratch/gain_first.met:1)} {scratch/ota.pending:1: the row ota:spec:*_mismatch covers the met key ota:spec:idd_mismatch (scratch/gain_first.met:3)} {met rows: FAIL, met keys covered by 1 pending row (1 pending row, 3 met keys)}}} {1 {{scratch/ota.pending:1: the row ota:spec:*_mismatch covers the met key ota:spec:idd_mismatch (scratch/idd_first.met:1)} {scratch/ota.pending:1: the row ota:spec:*_mismatch covers the met key ota:spec:gain_mismatch (scratch/idd_first.met:3)} {met rows: FAIL, met keys covered by 1 pending row (1 pending row, 3 met keys)}}}}

test met-check-8 {a variant met key under a file name row fails} {
    met_check [met_write variant.pending {"ota:spec:gain  the gain row stands open"}] \
              [met_write variant.met {ota-dense:spec:gain}]
} {1 {{scratch/variant.pending:1: the row ota:spec:gain covers the met key ota-dense:spec:gain (scratch/variant.met:1)} {met rows: FAIL, met keys covered by 1 pending row (1 pending row, 1 met key)}}}

test met-check-9 {an empty met file passes} {
    list [met_check [met_case narrow.pending] [met_write empty.met {}]] \
         [met_check [met_case wildcards.pending] [met_write comments.met {"# title" "" "  # note"}]]
} {{0 {{met rows: PASS, no met key covered (5 pending rows, 0 met keys)}}} {0 {{met rows: PASS, no met key covered (4 pending rows, 0 met keys)}}}}

test met-check-10 {an empty pending file passes} {
    met_check [met_write empty.pending {}] [met_case met]
} {0 {{met rows: PASS, no met key covered (0 pending rows, 3 met keys)}}}

# ------------------------------------------------------------
#  Inputs that stop the check
# ------------------------------------------------------------
test met-input-1 {a missing pending file fails} {
    met_check [file join $met_scratch no.pending] [met_case met]
} {2 {{scratch/no.pending: no such file} {met rows: FAIL, 1 input problem}}}

test met-input-2 {a missing met file fails} {
    met_check [met_case narrow.pending] [file join $met_scratch no.met]
} {2 {{scratch/no.met: no such file} {met rows: FAIL, 1 input problem}}}

test met-input-3 {a folder in place of a file fails} {
    file mkdir [file join $met_scratch folder]
    met_check [met_case narrow.pending] [file join $met_scratch folder]
} {2 {{scratch/folder: not a regular file} {met rows: FAIL, 1 input problem}}}

test met-input-4 {an empty path fails} {
    met_check "" [met_case met]
} {2 {{met rows: the pending file argument is empty} {met rows: FAIL, 1 input problem}}}

test met-input-5 {a garbled pending line fails} {
    met_check [met_case garbled.pending] [met_case met]
} {2 {{cases/garbled.pending:5: unparsed line, the key ota:spec::swing has an empty part} {met rows: FAIL, 1 input problem}}}

test met-input-6 {a pending row with a two-word reason fails} {
    met_check [met_case short_reason.pending] [met_case met]
} {2 {{cases/short_reason.pending:5: unparsed line, the row ota:spec:swing has a reason of 2 words, and needs three or more} {met rows: FAIL, 1 input problem}}}

test met-input-7 {a garbled met line fails} {
    met_check [met_case narrow.pending] [met_case garbled.met]
} {2 {{cases/garbled.met:5: unparsed line, the key ota:spec:gain,ota:spec:idd holds a character other than letters, digits, '_', '-', '.' and '*'} {met rows: FAIL, 1 input problem}}}

test met-input-8 {a met key with a wildcard fails} {
    met_check [met_case narrow.pending] [met_case star.met]
} {2 {{cases/star.met:5: unparsed line, the met key ota:spec:*_mismatch holds a '*', and met keys must be concrete} {met rows: FAIL, 1 input problem}}}

test met-input-9 {problems in both files are all named, with the covered rows} {
    met_check [met_case garbled.pending] [met_write with_gm.met {ota:spec:gm "ota:spec:idd:" ota:drc}]
} {2 {{cases/garbled.pending:5: unparsed line, the key ota:spec::swing has an empty part} {scratch/with_gm.met:2: unparsed line, the key ota:spec:idd: has an empty part} {cases/garbled.pending:4: the row ota:spec:gm covers the met key ota:spec:gm (scratch/with_gm.met:1)} {met rows: FAIL, 2 input problems, met keys covered by 1 pending row}}}

test met-input-10 {both files missing are both named} {
    met_check [file join $met_scratch no.pending] [file join $met_scratch no.met]
} {2 {{scratch/no.pending: no such file} {scratch/no.met: no such file} {met rows: FAIL, 2 input problems}}}

# ------------------------------------------------------------
#  Committed files
# ------------------------------------------------------------
test met-committed-1 {the committed pending and met files pass} {
    lassign [met_rows::check [file join $root signoff pending] [file join $root signoff met]] status lines
    list $status [llength $lines] [regexp {^met rows: PASS, no met key covered \([0-9]+ pending rows, [0-9]+ met keys\)$} [lindex $lines 0]]
} {0 1 1}

test met-committed-2 {the committed met file holds the OTA keys the locked list calls met} {
    set rows [dict get [met_rows::parse [met_rows::read_text [file join $root signoff met]] met met] rows]
    set keys [lmap row $rows {lindex $row 1}]
    lmap key {ota:drc ota:lvs ota:pex ota:spec:gain ota:spec:idd ota:spec:cmrr} {expr {$key in $keys}}
} {1 1 1 1 1 1}

# ------------------------------------------------------------
#  Command line
# ------------------------------------------------------------
test met-main-1 {the committed files pass with exit status 0 and one line} {
    lassign [met_exec [file join $root signoff pending] [file join $root signoff met]] status output
    list $status [llength [split $output \n]] [string match "met rows: PASS, *" $output]
} {0 1 1}

test met-main-2 {a covered met key exits with status 1} {
    lassign [met_exec [met_case reopened.pending] [met_case met]] status output
    list $status [lindex [split $output \n] end]
} {1 {met rows: FAIL, met keys covered by 1 pending row (2 pending rows, 3 met keys)}}

test met-main-3 {a missing file exits with status 2} {
    lassign [met_exec [met_case narrow.pending] [file join $met_scratch no.met]] status output
    list $status [string map [list $met_scratch/ scratch/] $output]
} {2 {scratch/no.met: no such file
met rows: FAIL, 1 input problem}}

test met-main-4 {a missing argument exits with status 2} {
    lassign [met_exec [met_case narrow.pending]] status output
    list $status $output
} {2 {met rows: expected the pending and met files, got 1 argument
usage: tclsh checks/met_rows.tcl PENDING MET}}

test met-main-5 {no argument and three arguments exit with status 2} {
    lassign [met_exec] none_status none_output
    lassign [met_exec a b c] three_status three_output
    list $none_status [lindex [split $none_output \n] 0] $three_status [lindex [split $three_output \n] 0]
} {2 {met rows: expected the pending and met files, got 0 arguments} 2 {met rows: expected the pending and met files, got 3 arguments}}

file delete -force $met_scratch
