source [file join [file dirname [file normalize [info script]]] rf.tcl]
source [file join [file dirname [file normalize [info script]]] complex.tcl]

namespace eval stability {}

# Edwards-Sinsky mu, unconditionally stable above 1
proc stability::mu {s11 s12 s21 s22} {
    foreach z [list $s11 $s12 $s21 $s22] name {s11 s12 s21 s22} {
        complex::pair $z $name
    }
    set loop [complex::mul $s12 $s21]
    set delta [complex::sub [complex::mul $s11 $s22] $loop]
    set output [complex::sub $s22 [complex::mul [complex::conj $s11] $delta]]
    set denominator [expr {[complex::abs $output] + [complex::abs $loop]}]
    if {$denominator <= 0} {
        error "mu has a zero denominator"
    }
    return [expr {(1.0 - pow([complex::abs $s11], 2)) / $denominator}]
}

# forward and reverse are {v1 v2}, port 1 then port 2 driven by emf through
# 50 ohm with the other port loaded by 50 ohm. The source resistance equals the
# reference, so the driven port's s is 2 v / emf - 1 and the other's 2 v / emf.
proc stability::sparameters {forward reverse {emf 1.0}} {
    if {[llength $forward] != 2 || [llength $reverse] != 2} {
        error "forward and reverse must each hold two port voltages"
    }
    if {[rf::number $emf emf] == 0} {
        error "emf is zero"
    }
    lassign $forward v1 v2
    lassign $reverse u1 u2
    foreach z [list $v1 $v2 $u1 $u2] name {"forward v1" "forward v2" "reverse v1" "reverse v2"} {
        complex::pair $z $name
    }
    set scale [expr {2.0 / $emf}]
    set s11 [list [expr {$scale * [lindex $v1 0] - 1.0}] [expr {$scale * [lindex $v1 1]}]]
    set s21 [list [expr {$scale * [lindex $v2 0]}] [expr {$scale * [lindex $v2 1]}]]
    set s12 [list [expr {$scale * [lindex $u1 0]}] [expr {$scale * [lindex $u1 1]}]]
    set s22 [list [expr {$scale * [lindex $u2 0] - 1.0}] [expr {$scale * [lindex $u2 1]}]]
    return [list $s11 $s12 $s21 $s22]
}

# rows of {frequency mu}; the row of least mu, the first of equals
proc stability::worst {rows} {
    if {![llength $rows]} { error "no values" }
    set worst ""
    foreach row $rows {
        if {[llength $row] != 2} { error "not a {frequency mu} row: '$row'" }
        lassign $row frequency mu
        rf::number $frequency frequency
        rf::number $mu mu
        if {$worst eq "" || $mu < [lindex $worst 1]} { set worst $row }
    }
    return $worst
}
