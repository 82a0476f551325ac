source [file join [file dirname [file normalize [info script]]] rf.tcl]
source [file join [file dirname [file normalize [info script]]] rf_noise.tcl]
namespace eval band {
    variable columns {corner code frequency_ghz gain_db nf_db s11_db il_db iso_db}
}

# frequency, gain, nf and s11 for each point, from ac rows {f gain s11} and noise rows {f density}
proc band::receive {ac noise rs} {
    if {[llength $ac] != [llength $noise]} {
        error "[llength $ac] ac points against [llength $noise] noise points"
    }
    set points {}
    foreach row $ac noise_row $noise {
        if {[llength $row] != 3 || [llength $noise_row] != 2} {
            error "garbled receive row '$row' or noise row '$noise_row'"
        }
        lassign $row frequency gain s11
        lassign $noise_row noise_frequency density
        if {abs($frequency - $noise_frequency) > 1e-6 * abs($frequency)} {
            error "ac point at $frequency Hz against noise point at $noise_frequency Hz"
        }
        lappend points [list $frequency [rf::number $gain gain] [rf_noise::nf_db $density $rs] [rf::number $s11 s11]]
    }
    return $points
}

# frequency, loss and isolation for each point, from rows {f ant_re ant_im rx_re rx_im i_re i_im}
# with an emf behind z0 at tx and z0 at ant
proc band::transmit {rows emf z0} {
    set points {}
    foreach row $rows {
        if {[llength $row] != 7} { error "garbled transmit row '$row'" }
        lassign $row frequency are aim rre rim ire iim
        set loss [rf::loss_db [expr {2.0 * hypot($are, $aim) / $emf}]]
        lappend points [list $frequency $loss [rf::isolation_db $rre $rim $ire $iim $emf $z0]]
    }
    return $points
}

# rows of a band csv with the column header, every field but the corner a number
proc band::read_csv {path} {
    variable columns
    if {![file readable $path]} { error "no band file $path" }
    return [rf::read_table $path $columns 1]
}
