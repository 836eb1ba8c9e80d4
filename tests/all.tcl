# ============================================================
#  all.tcl   unit tests under Magic
# ============================================================
# Magic's own command line would read as tcltest options
set argv {}
if {[catch {package require tcltest} message]} {
    puts "==== all.tcl FAILED: $message"
    puts "unit: 0 passed, 1 failed"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root generators]

# Counts add up over all files instead of being reset at each file's end
set ::tcltest::testSingleFile false

# ------------------------------------------------------------
#  Helpers shared by the test files
# ------------------------------------------------------------
proc cells_now {} {
    return [lsort [cellname list allcells]]
}

# Runs a call that must fail, and reports its message and whether any
# cell appeared.
proc refused {command} {
    set before [cells_now]
    if {![catch {uplevel 1 $command} message]} {
        return "no error"
    }
    set new {}
    foreach cell [cells_now] {
        if {$cell ni $before} {
            lappend new $cell
        }
    }
    if {[llength $new]} {
        return "$message|new cells: $new"
    }
    return "$message|no new cell"
}

# Size of the top cell's bounding box in um
proc cell_size {cell} {
    return [dowel::cell_size $cell]
}

# Layers painted anywhere in a cell
proc cell_paint {cell} {
    set previous [cellname list window]
    load $cell
    box values -10000um -10000um 10000um 10000um
    select area
    set layers [lindex [what -list] 0]
    select clear
    box values 0 0 0 0
    load $previous
    return $layers
}

# Port indices and names of a cell, in index order
proc cell_ports {cell} {
    set previous [cellname list window]
    load $cell
    box values 0 0 0 0
    set ports {}
    set last [port last]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend ports $index [port $index name]
        if {$index == $last} break
    }
    load $previous
    return $ports
}

# Writes dir/drc.tcl, a Magic script that reads each {path cell} pair of
# its command line from GDS and prints the cell's metal1 box, full DRC
# count and reasons. DRC runs in a second Magic on written GDS, because
# DRC in the drawing process is not trustworthy after a MiM array.
proc gds_drc_script {dir} {
    set script [file join $dir drc.tcl]
    set channel [open $script w]
    puts $channel {# drc.tcl   full DRC counts of cells read from GDS files
foreach {path cell} [lrange $argv [expr {[lsearch -glob $argv *drc.tcl] + 1}] end] {
    gds read $path
    if {[cellname list exists $cell] eq "0"} {
        puts "drc: no cell $cell in $path"
        continue
    }
    load $cell
    box values -10000um -10000um 10000um 10000um
    select area metal1
    set metal1 {}
    foreach value [select bbox] {
        lappend metal1 [magic::i2u $value]
    }
    select clear
    drc style drc(full)
    drc check
    drc catchup
    puts "drc: cell $cell metal1 $metal1 count [drc listall count total]"
    foreach {why boxes} [drc listall why] {
        puts "drc: why $cell [llength $boxes] x $why"
    }
}
exit 0}
    close $channel
    return $script
}

# Runs the script of gds_drc_script in dir on the {path cell} pairs of
# arguments and returns a dict of cell to {count reasons}. drawn holds
# each cell's metal1 box as drawn, and a cell whose box reads back
# otherwise gets {error message} instead.
proc gds_drc {dir arguments drawn} {
    set script [gds_drc_script $dir]
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on the PATH"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec {*}$magic -dnull -noconsole -rcfile $rcfile $script \
        {*}$arguments < /dev/null 2>@1} output
    set channel [open [file join $dir drc.out] w]
    puts $channel $output
    close $channel

    set reasons {}
    foreach line [split $output \n] {
        if {[regexp {^drc: why (\S+) (.*)$} $line - cell reason]} {
            dict lappend reasons $cell $reason
        }
    }
    set results {}
    foreach line [split $output \n] {
        if {![regexp {^drc: cell (\S+) metal1 (.*) count (\d+)$} $line - cell metal1 count]} {
            continue
        }
        set own [dict get $drawn $cell]
        set result [list $count [expr {[dict exists $reasons $cell] ? [dict get $reasons $cell] : {}}]]
        foreach value $metal1 expected $own {
            if {![string is double -strict $value] || abs($value - $expected) > 1e-6} {
                set result [list error "metal1 read back as {$metal1}, drawn {$own}"]
            }
        }
        dict set results $cell $result
    }
    return $results
}

# ------------------------------------------------------------
#  Run
# ------------------------------------------------------------
# Returns the passed and failed counts. A file that fails to load or
# holds no test counts as one failure, and a skipped test as failed,
# because no test here has a constraint.
proc run_files {root} {
    set load_failures 0
    set files [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
    if {![llength $files]} {
        puts "==== tests FAILED to load: no *.test file found"
        incr load_failures
    }
    foreach file $files {
        set total_before $::tcltest::numTests(Total)
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "==== [file tail $file] FAILED to load: $message"
            incr load_failures
        } elseif {$::tcltest::numTests(Total) == $total_before} {
            puts "==== [file tail $file] FAILED to load: it holds no test"
            incr load_failures
        }
    }
    return [list $::tcltest::numTests(Passed) \
        [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped) + $load_failures}]]
}

# An error outside the test files must still end the run with a count,
# because Magic would otherwise wait at its prompt.
if {[catch {run_files $root} counts]} {
    puts "==== all.tcl FAILED: $counts"
    set counts {0 1}
}
lassign $counts passed failed
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
