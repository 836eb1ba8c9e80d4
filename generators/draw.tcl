# ============================================================
#  draw.tcl   Magic painting, cells, labels and placement
# ============================================================

proc dowel::cell_exists {name} {
    return [expr {[cellname list exists $name] ne "0"}]
}

proc dowel::set_box {rect} {
    lassign $rect x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

# Each shape is {layer x0 y0 x1 y1}, painted in list order
proc dowel::paint_shapes {shapes} {
    foreach shape $shapes {
        set_box [lrange $shape 1 4]
        paint [lindex $shape 0]
    }
}

proc dowel::put_label {text layer rect {port {}}} {
    set_box $rect
    label $text c $layer
    if {$port ne {}} {
        port make $port
    }
}

# Stops a primitive before it draws anything when one of its cells exists
proc dowel::refuse_existing {caller names} {
    foreach name $names {
        if {[cell_exists $name]} {
            error "$caller: cell $name exists already"
        }
    }
}

# Deletes a helper cell. Pending DRC areas are checked first, because
# Magic 8.3.629 crashes (exit 139) in a later drc catchup once a cell
# with pending areas has been deleted.
proc dowel::delete_cell {name} {
    drc catchup
    cellname delete $name
}

# Runs body inside a fresh cell and goes back to the previous edit cell.
# A failure deletes the half-drawn cell, so nothing is left behind.
proc dowel::in_new_cell {name body} {
    if {[cell_exists $name]} {
        error "cell $name exists already"
    }
    set previous [cellname list window]
    cellname create $name
    load $name
    box values 0 0 0 0
    if {[catch {uplevel 1 $body} message options]} {
        load $previous
        if {[cell_exists $name]} {
            delete_cell $name
        }
        return -options $options $message
    }
    load $previous
}

# Bounding box in um of the paint of one layer in the edit cell, or in
# the part of it inside rect
proc dowel::paint_bbox {layer {rect {}}} {
    select clear
    if {$rect eq {}} {
        box values -10000um -10000um 10000um 10000um
        set where [cellname list window]
    } else {
        set_box $rect
        set where "{$rect} of [cellname list window]"
    }
    select area $layer
    set found [llength [lindex [what -list] 0]]
    set box [select bbox]
    select clear
    box values 0 0 0 0
    if {!$found} {
        error "no $layer paint in $where"
    }
    set result {}
    foreach value $box {
        lappend result [snap [magic::i2u $value]]
    }
    return $result
}

# Width and height in um of a cell's bounding box
proc dowel::cell_size {cell} {
    set previous [cellname list window]
    load $cell
    select top cell
    set size [list [snap [magic::i2u [box width]]] [snap [magic::i2u [box height]]]]
    select clear
    load $previous
    return $size
}

# Places a cell with its origin at x y
proc dowel::place {cell x y {orientation {}}} {
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
}

proc dowel::flatten_children {} {
    foreach instance [cellname list childinst [cellname list window]] {
        select clear
        select cell $instance
        flatten -doinplace
    }
    select clear
}
