namespace eval p1db {}

proc p1db::number {x what} {
    if {![string is double -strict $x]} { error "$what is not a number: '$x'" }
    return [expr {double($x)}]
}

# amplitude of the tone at frequency in samples {time value} over t0..t1, trapezoid rule
proc p1db::fundamental {rows frequency t0 t1} {
    set frequency [p1db::number $frequency frequency]
    set t0 [p1db::number $t0 "window start"]
    set t1 [p1db::number $t1 "window end"]
    if {$frequency <= 0 || $t1 <= $t0} { error "bad window $t0..$t1 at $frequency Hz" }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    set previous ""
    set first ""
    set last ""
    foreach row $rows {
        if {[llength $row] < 2} { error "sample '$row' has no value" }
        set t [p1db::number [lindex $row 0] time]
        set v [p1db::number [lindex $row 1] sample]
        if {$t < $t0 || $t > $t1} { set previous ""; continue }
        if {$first eq ""} { set first $t }
        set last $t
        if {$previous ne ""} {
            lassign $previous tp vp
            set h [expr {$t - $tp}]
            set re [expr {$re + 0.5 * $h * ($vp * cos($omega * $tp) + $v * cos($omega * $t))}]
            set im [expr {$im + 0.5 * $h * ($vp * sin($omega * $tp) + $v * sin($omega * $t))}]
        }
        set previous [list $t $v]
    }
    if {$first eq "" || ($last - $first) < 0.99 * ($t1 - $t0)} {
        error "samples do not cover the window $t0..$t1"
    }
    set span [expr {$last - $first}]
    return [expr {2.0 / $span * hypot($re, $im)}]
}

# input power where the gain has fallen 1 dB below the gain at the lowest power, by linear interpolation
proc p1db::compression_point {powers gains} {
    if {[llength $powers] != [llength $gains] || [llength $powers] < 3} {
        error "need matching lists of three or more powers and gains"
    }
    set points {}
    foreach p $powers g $gains {
        lappend points [list [p1db::number $p power] [p1db::number $g gain]]
    }
    set points [lsort -real -index 0 $points]
    set reference [lindex $points 0 1]
    set previous ""
    foreach point $points {
        lassign $point p g
        set drop [expr {$reference - $g}]
        if {$previous ne "" && $drop >= 1.0} {
            lassign $previous pp dp
            return [expr {$pp + (1.0 - $dp) * ($p - $pp) / ($drop - $dp)}]
        }
        set previous [list $p $drop]
    }
    error "gain falls [format %.3f [lindex $previous 1]] dB at most, no 1 dB compression up to [lindex $previous 0] dBm"
}

# largest magnitude in a list
proc p1db::peak {values} {
    if {![llength $values]} { error "no values" }
    set peak 0.0
    foreach x $values {
        set x [p1db::number $x voltage]
        if {abs($x) > $peak} { set peak [expr {abs($x)}] }
    }
    return $peak
}
