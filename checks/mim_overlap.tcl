# ============================================================
#  mim_overlap.tcl   capacitor values less the plate overlap
# ============================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     checks/mim_overlap.tcl RUN_LOG SECTIONS_CSV NETLIST_DIR WORK_DIR
# Magic's sky130A extraction counts metal4 over metal3 under every capm,
# where the top plate lies between them, so each extracted MiM unit
# carries a plate-to-plate capacitance that the kit's model already
# holds. This check draws each unit size alone, extracts it, takes that
# capacitance off every capacitor of the passive_values run log and
# holds what is left to its sections.csv value. The last line is
# "mim_overlap: PASS ..." or "mim_overlap: FAIL reason".

# Shared file and rectangle procedures
source [file join [file dirname [file normalize [info script]]] shapes.tcl]

namespace eval mim_overlap {
    variable limit_pct 2.0
}

# ------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------
# A plain decimal above zero, never NaN or Inf
proc mim_overlap::positive {value} {
    return [expr {[regexp {^[+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && $value > 0}]
}

# Capacitor lines of the bench log: a dict of section to name to farad
proc mim_overlap::read_log {path} {
    set values {}
    foreach line [split [shapes::read_text $path "run log"] \n] {
        if {![regexp {^section (\d+) (c[zp]_[iq][pn]): (\S+) F$} $line -> section name value]} {
            if {[regexp {^section \d+ c} $line]} {
                error "$path: unparsed line '$line'"
            }
            continue
        }
        if {![positive $value]} {
            error "$path: unparsed line '$line'"
        }
        dict set values $section $name $value
    }
    if {![dict size $values]} {
        error "$path: no capacitor line"
    }
    return $values
}

# Unit lines of a section's schematic netlist: a dict of name to
# {count w l}
proc mim_overlap::read_units {path} {
    set units {}
    foreach line [split [shapes::read_text $path netlist] \n] {
        if {[regexp {^\* (c[zp]_[iq][pn]), (\S+) units of (\S+) by (\S+) um} $line -> name count w l]} {
            foreach value [list $count $w $l] {
                if {![positive $value]} {
                    error "$path: unparsed line '$line'"
                }
            }
            dict set units $name [list $count $w $l]
        }
    }
    if {[dict size $units] != 8} {
        error "$path: [dict size $units] capacitors, 8 expected"
    }
    return $units
}

# ------------------------------------------------------------
#  Judging
# ------------------------------------------------------------
# targets: section to {cz farad cp farad}; units: section to name to
# {count w l}; lone: "w l" to farad. Returns {status lines}, status 0
# for a pass. The first capacitor in section and name order wins a tie.
proc mim_overlap::judge {values targets units lone} {
    variable limit_pct
    set lines {}
    set worst {}
    set worst_pct -1.0
    foreach section [lsort -integer [dict keys $targets]] {
        if {![dict exists $values $section]} {
            return [list 1 [list "mim_overlap: FAIL section $section has no capacitor in the run log"]]
        }
        foreach kind {cz cp} {
            foreach phase {ip qp in qn} {
                set name ${kind}_$phase
                if {![dict exists $values $section $name] || ![dict exists $units $section $name]} {
                    return [list 1 [list "mim_overlap: FAIL section $section $name is missing"]]
                }
                lassign [dict get $units $section $name] count w l
                if {![dict exists $lone "$w $l"]} {
                    return [list 1 [list "mim_overlap: FAIL no lone unit of $w by $l um"]]
                }
                set overlap [expr {$count * [dict get $lone "$w $l"]}]
                set value [expr {[dict get $values $section $name] - $overlap}]
                set target [dict get $targets $section $kind]
                set pct [expr {100.0 * ($value / $target - 1)}]
                lappend lines [format "mim_overlap: section %s %s %.5f pF less %.2f fF, %+.3f %%" \
                    $section $name [expr {$value * 1e12}] [expr {$overlap * 1e15}] $pct]
                if {abs($pct) > $worst_pct} {
                    set worst "section $section $name"
                    set worst_pct [expr {abs($pct)}]
                }
            }
        }
    }
    if {$worst eq {}} {
        return [list 1 [list "mim_overlap: FAIL no capacitor judged"]]
    }
    if {$worst_pct > $limit_pct} {
        lappend lines [format "mim_overlap: FAIL %s is %.3f %% off its value, limit %s %%" \
            $worst $worst_pct $limit_pct]
        return [list 1 $lines]
    }
    lappend lines [format "mim_overlap: PASS worst %s at %.3f %%, limit %s %%" $worst $worst_pct $limit_pct]
    return [list 0 $lines]
}

# ------------------------------------------------------------
#  Lone units under Magic
# ------------------------------------------------------------
# Plate-to-plate capacitance in farad of one kit unit drawn alone
proc mim_overlap::lone_unit {w l work} {
    set cell lone_[string map {. p} ${w}_$l]
    if {[cellname list exists $cell] ne "0"} {
        cellname delete $cell
    }
    dowel::mim_cap -cell $cell -w $w -l $l
    load $cell
    cellname filepath $cell $work
    select top cell
    extract path $work
    extract all
    ext2spice cthresh 0
    ext2spice -o [file join $work $cell.spice]
    set found {}
    foreach line [split [shapes::read_text [file join $work $cell.spice] "lone unit netlist"] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match C* [lindex $fields 0]] && [llength $fields] >= 4
                && "VSUBS" ni [lrange $fields 1 2]} {
            lappend found [lindex $fields 3]
        }
    }
    if {[llength $found] != 1 || ![regexp {^([0-9.eE+-]+)f$} [lindex $found 0] -> femto]} {
        error "lone unit $w by $l um: [llength $found] plate-to-plate capacitors in its extraction"
    }
    return [expr {$femto * 1e-15}]
}

proc mim_overlap::check {log csv netlist_dir work} {
    if {[catch {
        set values [read_log $log]
        set targets {}
        set units {}
        set lone {}
        file mkdir $work
        foreach row [arcpf::sections $csv] {
            set section [dict get $row section]
            dict set targets $section [dict create cz [expr {[dict get $row cz_pf] * 1e-12}] \
                cp [expr {[dict get $row cp_pf] * 1e-12}]]
            set found [read_units [file join $netlist_dir arcpf_cap_s$section.spice]]
            dict set units $section $found
            dict for {name unit} $found {
                lassign $unit count w l
                if {![dict exists $lone "$w $l"]} {
                    dict set lone "$w $l" [lone_unit $w $l $work]
                }
            }
        }
        set result [judge $values $targets $units $lone]
    } message]} {
        return [list 1 [list "mim_overlap: FAIL $message"]]
    }
    return $result
}

# Run only when Magic was given this script, never when a test sources it
set mim_overlap::script [file normalize [info script]]
set mim_overlap::position [lsearch -exact [lmap word $::argv {file normalize $word}] $mim_overlap::script]
if {$mim_overlap::position >= 0} {
    set mim_overlap::arguments [lrange $::argv [expr {$mim_overlap::position + 1}] end]
    if {[llength $mim_overlap::arguments] != 4} {
        puts "mim_overlap: FAIL expected RUN_LOG SECTIONS_CSV NETLIST_DIR WORK_DIR"
        exit 1
    }
    set mim_overlap::root [file normalize [file join [file dirname $mim_overlap::script] ..]]
    if {[catch {
        lappend auto_path [file join $mim_overlap::root generators]
        package require dowel
        source [file join $mim_overlap::root blocks arcpf sections.tcl]
        lassign [mim_overlap::check {*}$mim_overlap::arguments] status lines
        puts [join $lines \n]
    } message]} {
        puts "mim_overlap: FAIL $message"
        set status 1
    }
    exit $status
}
