source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval rf_noise {
    variable boltzmann 1.380649e-23
}

# noise figure for a 290 K source, from the density referred to the source emf
proc rf_noise::nf_db {density rs {t0 290.0}} {
    variable boltzmann
    foreach {value what} [list $density "input-referred density" $rs "source resistance"] {
        rf::number $value $what
    }
    if {$density < 0} {
        error "input-referred density $density is negative"
    }
    if {$rs <= 0} {
        error "source resistance $rs is not positive"
    }
    set factor [expr {1.0 + $density * $density / (4.0 * $boltzmann * $t0 * $rs)}]
    return [expr {10.0 * log10($factor)}]
}
