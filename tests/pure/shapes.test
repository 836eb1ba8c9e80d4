# ============================================================
#  shapes.test   GDS record walk of the shared check procedures
# ============================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks shapes.tcl]

set work [file join $root build test shapes]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------
#  Test files
# ------------------------------------------------------------
proc record {type datatype {payload ""}} {
    return [binary format Scca* [expr {4 + [string length $payload]}] $type $datatype $payload]
}

# HEADER at byte 0, BGNLIB at 6, LIBNAME at 34, UNITS at 46, BGNSTR at
# 66, STRNAME at 94, ENDSTR at 104 and ENDLIB at 108, 112 bytes in all
set header  [record 0x00 2 [binary format S 600]]
set bgnlib  [record 0x01 2 [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]]
set libname [record 0x02 6 "testlib\0"]
set units   [record 0x03 5 [string repeat \x3e 16]]
set bgnstr  [record 0x05 2 [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]]
set strname [record 0x06 6 "cell\0\0"]
set endstr  [record 0x07 0]
set endlib  [record 0x04 0]
set clean   "$header$bgnlib$libname$units$bgnstr$strname$endstr$endlib"

proc write {name data} {
    set path [file join $::work $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Walks a file written from data and returns the message with the path
# replaced by FILE, or "passes"
proc walk {data} {
    set path [write walk $data]
    if {[catch {shapes::check_gds $path} message]} {
        return [string map [list $path FILE] $message]
    }
    return passes
}

# The clean file with its LIBNAME record replaced
proc with_libname {record} {
    return "$::header$::bgnlib$record$::units$::bgnstr$::strname$::endstr$::endlib"
}

# The clean file with a wrong length or type in its LIBNAME record
proc libname_length {length} {
    return [with_libname [binary format Sa* $length "\x02\x06testlib\0"]]
}

proc libname_type {type} {
    return [with_libname [record $type 6 "testlib\0"]]
}

# ------------------------------------------------------------
#  Clean files
# ------------------------------------------------------------
test gds-clean-1 {the test file is laid out as its comment says} {
    list [string length $clean] [string first $libname $clean] [string first $endlib $clean]
} {112 34 108}

test gds-clean-2 {a clean file passes} {
    walk $clean
} passes

test gds-clean-3 {zero padding after ENDLIB passes} {
    walk "$clean[string repeat \0 2048]"
} passes

test gds-clean-4 {the highest known record type passes} {
    walk "$header$bgnlib$libname[record 0x3b 0 xy]$units$bgnstr$strname$endstr$endlib"
} passes

test gds-clean-5 {HEADER and ENDLIB alone pass} {
    walk "$header$endlib"
} passes

# ------------------------------------------------------------
#  Files cut short
# ------------------------------------------------------------
test gds-cut-1 {a file without its ENDLIB record fails} {
    walk [string range $clean 0 end-4]
} {layout FILE ends without an ENDLIB record}

test gds-cut-2 {a file cut inside the four bytes of ENDLIB fails} {
    walk [string range $clean 0 end-1]
} {layout FILE ends without an ENDLIB record}

test gds-cut-3 {a file cut after a whole record fails} {
    walk [string range $clean 0 45]
} {layout FILE ends without an ENDLIB record}

test gds-cut-4 {a file cut one byte inside a record fails} {
    walk [string range $clean 0 44]
} {layout FILE is cut short inside the record at byte 34}

test gds-cut-5 {a record length past 32767 is read unsigned} {
    walk [libname_length 40000]
} {layout FILE is cut short inside the record at byte 34}

# ------------------------------------------------------------
#  Garbled records
# ------------------------------------------------------------
foreach {case length} {1 0 2 2 3 7} {
    test gds-garbled-$case "a record of length $length fails" \
        "walk \[libname_length $length\]" "layout FILE holds a record of length $length at byte 34"
}

foreach {case type} {4 0x3c 5 0xff} {
    test gds-garbled-$case "the record type [expr {$type}] fails" \
        "walk \[libname_type $type\]" "layout FILE holds the unknown record type [expr {$type}] at byte 34"
}

test gds-garbled-6 {data after ENDLIB fails} {
    walk "$clean\0\0junk"
} {layout FILE holds data after its ENDLIB record}

test gds-garbled-7 {one byte other than zero after ENDLIB fails} {
    walk "$clean[string repeat \0 2047]\x01"
} {layout FILE holds data after its ENDLIB record}

test gds-garbled-8 {records after an early ENDLIB fail} {
    walk "$header$endlib$bgnlib$endlib"
} {layout FILE holds data after its ENDLIB record}

# ------------------------------------------------------------
#  Missing and foreign files
# ------------------------------------------------------------
test gds-input-1 {a text file fails} {
    walk "not a layout\n"
} {layout FILE is not a GDS file, it does not start with a HEADER record}

test gds-input-2 {an empty file fails} {
    walk ""
} {layout FILE is not a GDS file, it does not start with a HEADER record}

test gds-input-3 {a file of three bytes fails} {
    walk [string range $header 0 2]
} {layout FILE is not a GDS file, it does not start with a HEADER record}

test gds-input-4 {a file that starts with BGNLIB fails} {
    walk "$bgnlib$endlib"
} {layout FILE is not a GDS file, it does not start with a HEADER record}

test gds-input-5 {a missing file fails} -body {
    shapes::check_gds [file join $work no_such.gds]
} -returnCodes error -result "layout [file join $work no_such.gds] does not exist"

test gds-input-6 {no path fails} -body {
    shapes::check_gds ""
} -returnCodes error -result {no layout given}

test gds-input-7 {a directory fails} -body {
    shapes::check_gds $work
} -returnCodes error -result "layout $work cannot be read"

cleanupTests
