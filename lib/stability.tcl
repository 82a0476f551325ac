namespace eval stability {}

# string is double takes NaN, which compares false with everything
proc stability::number {x {what value}} {
    if {![string is double -strict $x] || $x != $x} {
        error "$what is not a number: '$x'"
    }
    return $x
}

# complex numbers are {re im} pairs
proc stability::complex {z {what value}} {
    if {[llength $z] != 2} {
        error "$what is not a {re im} pair: '$z'"
    }
    foreach part $z {
        stability::number $part $what
    }
    return $z
}

proc stability::multiply {a b} {
    lassign [stability::complex $a] ar ai
    lassign [stability::complex $b] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc stability::subtract {a b} {
    lassign [stability::complex $a] ar ai
    lassign [stability::complex $b] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc stability::conjugate {a} {
    lassign [stability::complex $a] ar ai
    return [list $ar [expr {-$ai}]]
}

proc stability::magnitude {a} {
    lassign [stability::complex $a] ar ai
    return [expr {hypot($ar, $ai)}]
}

# Edwards-Sinsky mu, unconditionally stable above 1
proc stability::mu {s11 s12 s21 s22} {
    foreach z [list $s11 $s12 $s21 $s22] name {s11 s12 s21 s22} {
        stability::complex $z $name
    }
    set loop [stability::multiply $s12 $s21]
    set delta [stability::subtract [stability::multiply $s11 $s22] $loop]
    set output [stability::subtract $s22 [stability::multiply [stability::conjugate $s11] $delta]]
    set denominator [expr {[stability::magnitude $output] + [stability::magnitude $loop]}]
    if {$denominator <= 0} {
        error "mu has a zero denominator"
    }
    return [expr {(1.0 - pow([stability::magnitude $s11], 2)) / $denominator}]
}

# forward and reverse are {v1 v2}, port 1 then port 2 driven by emf through
# 50 ohm with the other port loaded by 50 ohm. The source resistance equals the
# reference, so the driven port's s is 2 v / emf - 1 and the other's 2 v / emf.
proc stability::sparameters {forward reverse {emf 1.0}} {
    if {[llength $forward] != 2 || [llength $reverse] != 2} {
        error "forward and reverse must each hold two port voltages"
    }
    if {[stability::number $emf emf] == 0} {
        error "emf is zero"
    }
    lassign $forward v1 v2
    lassign $reverse u1 u2
    foreach z [list $v1 $v2 $u1 $u2] name {"forward v1" "forward v2" "reverse v1" "reverse v2"} {
        stability::complex $z $name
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
        stability::number $frequency frequency
        stability::number $mu mu
        if {$worst eq "" || $mu < [lindex $worst 1]} { set worst $row }
    }
    return $worst
}
