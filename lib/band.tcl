source [file join [file dirname [file normalize [info script]]] rf.tcl]
source [file join [file dirname [file normalize [info script]]] rf_noise.tcl]
namespace eval band {
    variable columns {corner code frequency_ghz gain_db nf_db s11_db il_db iso_db}
}

# power reaching a port, 0.5 re(v conj(i)), against the available power of an emf behind z0
proc band::isolation_db {emf z0 v_re v_im i_re i_im} {
    foreach {value what} [list $emf emf $z0 "source impedance" $v_re voltage $v_im voltage $i_re current $i_im current] {
        rf::number $value $what
    }
    if {$z0 <= 0} { error "source impedance $z0 is not positive" }
    set available [expr {$emf * $emf / (8.0 * $z0)}]
    set delivered [expr {0.5 * ($v_re * $i_re + $v_im * $i_im)}]
    if {$delivered <= 0} { error "no power reaches the port ($delivered W)" }
    return [rf::db10 [expr {$available / $delivered}]]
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
        lappend points [list $frequency $loss [band::isolation_db $emf $z0 $rre $rim $ire $iim]]
    }
    return $points
}

# rows of a band csv with the column header, every field but the corner a number
proc band::read_csv {path} {
    variable columns
    if {![file readable $path]} { error "no band file $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne [join $columns ,]} { error "$path has no header [join $columns ,]" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns] || ![regexp {^\w+$} [lindex $fields 0]]} {
            error "$path has a garbled row: $line"
        }
        foreach field [lrange $fields 1 end] { rf::number $field "field in $path" }
        lappend rows $fields
    }
    if {![llength $rows]} { error "$path holds no rows" }
    return $rows
}
