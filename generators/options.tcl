# ============================================================
#  options.tcl   option parsing and parameter checks
# ============================================================

# ------------------------------------------------------------
#  Option pairs
# ------------------------------------------------------------
proc dowel::options {caller argv names} {
    set allowed -[join $names { -}]
    if {[llength $argv] % 2} {
        error "$caller: option [lindex $argv end] has no value, allowed: $allowed"
    }
    set result {}
    foreach {key value} $argv {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $names} {
            error "$caller: unknown option $key, allowed: $allowed"
        }
        if {[dict exists $result $name]} {
            error "$caller: option $key given twice"
        }
        dict set result $name $value
    }
    return $result
}

# Refuses options that were renamed or dropped. replaced maps each old
# name to the rest of its message.
proc dowel::old_options {caller argv replaced} {
    foreach {key value} $argv {
        set name [string range $key 1 end]
        if {[string index $key 0] eq "-" && [dict exists $replaced $name]} {
            error "$caller: -$name [dict get $replaced $name]"
        }
    }
}

proc dowel::is_decimal {text} {
    return [regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

proc dowel::decimal {text} {
    scan $text %f value
    return $value
}

# Returns the given value or the default, and fails when neither exists
proc dowel::given {caller name options default allowed} {
    if {[dict exists $options $name]} {
        return [dict get $options $name]
    }
    if {[llength $default]} {
        return [lindex $default 0]
    }
    error "$caller: missing -$name, allowed $allowed"
}

# ------------------------------------------------------------
#  Value checks
# ------------------------------------------------------------
proc dowel::check_length {caller name options min max step args} {
    set allowed "$name from $min to $max um on a $step um grid"
    set text [given $caller $name $options $args $allowed]
    if {![is_decimal $text]} {
        error "$caller: -$name $text is not a number, allowed $allowed"
    }
    set value [decimal $text]
    if {$value < $min - 1e-9 || $value > $max + 1e-9} {
        error "$caller: -$name $text is out of range, allowed $allowed"
    }
    if {![on_grid $value $step]} {
        error "$caller: -$name $text is off the grid, allowed $allowed"
    }
    return [snap $value $step]
}

proc dowel::check_count {caller name options min max args} {
    set allowed "$name an integer from $min to $max"
    set text [given $caller $name $options $args $allowed]
    if {![regexp {^[+-]?[0-9]+$} $text]} {
        error "$caller: -$name $text is not an integer, allowed $allowed"
    }
    scan $text %d value
    if {$value < $min || $value > $max} {
        error "$caller: -$name $text is out of range, allowed $allowed"
    }
    return $value
}

proc dowel::check_choice {caller name options choices args} {
    set allowed "$name one of: [join $choices {, }]"
    set text [given $caller $name $options $args $allowed]
    if {$text ni $choices} {
        error "$caller: -$name $text is not known, allowed $allowed"
    }
    return $text
}

# The kit must also be loaded, so a script run outside Magic stops here
# with the procedure's name.
proc dowel::check_kit {caller options} {
    set kit [check_choice $caller kit $options $dowel::kits sky130]
    kit_rules $kit $caller
    return $kit
}

proc dowel::check_cell {caller options} {
    set allowed "cell a name of letters, digits and _ that starts with a letter"
    set text [given $caller cell $options {} $allowed]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $text]} {
        error "$caller: -cell $text is not a valid name, allowed $allowed"
    }
    return $text
}

# Coordinate lists: a box {x0 y0 x1 y1} or a path {x0 y0 x1 y1 ...}
proc dowel::check_coordinates {caller name text allowed} {
    if {[catch {llength $text} count] || $count == 0} {
        error "$caller: -$name {$text} is not a coordinate list, allowed $allowed"
    }
    set limit [rule box_max]
    set values {}
    foreach item $text {
        if {![is_decimal $item]} {
            error "$caller: -$name {$text} holds $item, not a number, allowed $allowed"
        }
        set value [decimal $item]
        if {abs($value) > $limit} {
            error "$caller: -$name {$text} is out of range, allowed $allowed"
        }
        if {![on_grid $value]} {
            error "$caller: -$name {$text} is off the grid, allowed $allowed"
        }
        lappend values [snap $value]
    }
    return $values
}

proc dowel::check_box {caller name options} {
    set limit [rule box_max]
    set allowed "$name {x0 y0 x1 y1} in um on the $dowel::grid um grid,\
        x0 < x1, y0 < y1, |coordinate| <= $limit"
    set text [given $caller $name $options {} $allowed]
    set box [check_coordinates $caller $name $text $allowed]
    if {[llength $box] != 4} {
        error "$caller: -$name {$text} does not hold four numbers, allowed $allowed"
    }
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$caller: -$name {$text} has no area, allowed $allowed"
    }
    return $box
}

proc dowel::check_path {caller name options} {
    set allowed "$name {x0 y0 x1 y1 ...} in um on the $dowel::grid um grid, two points or more"
    set text [given $caller $name $options {} $allowed]
    set path [check_coordinates $caller $name $text $allowed]
    if {[llength $path] % 2 || [llength $path] < 4} {
        error "$caller: -$name {$text} is not a list of two points or more, allowed $allowed"
    }
    return $path
}

proc dowel::check_point {caller name options} {
    set allowed "$name {x y} in um on the $dowel::grid um grid"
    set text [given $caller $name $options {} $allowed]
    set point [check_coordinates $caller $name $text $allowed]
    if {[llength $point] != 2} {
        error "$caller: -$name {$text} is not one point, allowed $allowed"
    }
    return $point
}
