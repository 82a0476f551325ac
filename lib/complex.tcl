source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval complex {}

# complex numbers are {re im} pairs
proc complex::pair {z {what value}} {
    if {[llength $z] != 2} { error "$what is not a {re im} pair: '$z'" }
    foreach part $z {
        rf::number $part $what
    }
    return $z
}

proc complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc complex::conj {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

proc complex::abs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}
