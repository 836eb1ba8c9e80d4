# ============================================================
#  sections.tcl   section table reader, pure Tcl
# ============================================================
namespace eval arcpf {}

# ------------------------------------------------------------
#  Net names of a section
# ------------------------------------------------------------
# Inputs at 0, 90, 180 and 270 degrees, the OTA inputs (virtual
# grounds) and the OTA outputs. Each virtual ground takes Rz from its own
# phase and Cz from the phase 90 degrees behind, and Rp with Cp from its
# own OTA output.
set arcpf::ports {i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss}

#   name    from  to
set arcpf::resistors {
    rz_ip   i_p   vi_p
    rz_qp   q_p   vq_p
    rz_in   i_n   vi_n
    rz_qn   q_n   vq_n
    rp_ip   oi_p  vi_p
    rp_qp   oq_p  vq_p
    rp_in   oi_n  vi_n
    rp_qn   oq_n  vq_n
}

#   name    top   bottom
set arcpf::capacitors {
    cz_ip   q_n   vi_p
    cz_qp   i_p   vq_p
    cz_in   q_p   vi_n
    cz_qn   i_n   vq_n
    cp_ip   oi_p  vi_p
    cp_qp   oq_p  vq_p
    cp_in   oi_n  vi_n
    cp_qn   oq_n  vq_n
}

# ------------------------------------------------------------
#  Table
# ------------------------------------------------------------
# A plain decimal above zero. string is double alone would let NaN and
# Inf through.
proc arcpf::positive {value} {
    return [expr {[regexp {^[+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && $value > 0}]
}

# ------------------------------------------------------------
#  Reader
# ------------------------------------------------------------
# Returns one dict a section (section, position, r_kohm, cz_pf, cp_pf,
# fz_mhz, fp_mhz), in the table's order. Fails on a missing file, a
# missing column or a line that does not parse.
proc arcpf::sections {path} {
    if {![file readable $path]} {
        error "arcpf::sections: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            foreach column {section position r_kohm cz_pf cp_pf} {
                if {$column ni $header} {
                    error "arcpf::sections: $path has no column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "arcpf::sections: $path line $number has [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach column $header value $fields {
            if {![arcpf::positive $value]} {
                error "arcpf::sections: $path line $number, $column '$value' is not a positive number"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "arcpf::sections: $path holds no section"
    }
    return $rows
}
