source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval tone {}

# amplitude of the tone at freq in rows of {time value}, by a single-bin DFT
# over the whole periods that fit in t0..t1; period defaults to 1/freq and is
# the common period when several tones share the window. Each sample interval
# is integrated exactly as a straight line, so uneven solver steps are fine.
proc tone::amplitude {rows freq t0 t1 {period ""}} {
    foreach {value what} [list $freq frequency $t0 "window start" $t1 "window end"] {
        rf::number $value $what
    }
    if {$freq <= 0} {
        error "frequency $freq is not positive"
    }
    if {$period eq ""} {
        set period [expr {1.0 / $freq}]
    }
    set periods [expr {int(floor(($t1 - $t0) / $period * (1.0 + 1e-9)))}]
    if {$periods < 1} {
        error "window $t0 to $t1 holds no whole period of $period s"
    }
    set stop [expr {$t0 + $periods * $period}]
    if {[llength $rows] < 2} {
        error "fewer than two samples"
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $t0 || $last < $stop * (1.0 - 1e-12)} {
        error "samples from $first to $last do not cover the window $t0 to $stop"
    }

    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set in_phase 0.0
    set quadrature 0.0
    set previous ""
    foreach row $rows {
        if {[llength $row] < 2} {
            error "garbled sample: $row"
        }
        lassign $row time value
        if {[catch {rf::number $time; rf::number $value}]} {
            error "garbled sample: $row"
        }
        if {$previous ne ""} {
            lassign $previous ta va
            if {$time < $ta} {
                error "time runs backwards at $time"
            }
            set tb $time
            set vb $value
            if {$tb > $t0 && $ta < $stop && $tb > $ta} {
                set slope [expr {($vb - $va) / ($tb - $ta)}]
                if {$ta < $t0} {
                    set va [expr {$va + $slope * ($t0 - $ta)}]
                    set ta $t0
                }
                if {$tb > $stop} {
                    set tb $stop
                }
                lassign [tone::segment $omega [expr {$ta - $t0}] [expr {$tb - $ta}] $va $slope] c s
                set in_phase [expr {$in_phase + $c}]
                set quadrature [expr {$quadrature + $s}]
            }
        }
        set previous [list $time $value]
    }
    set length [expr {$stop - $t0}]
    return [expr {2.0 / $length * hypot($in_phase, $quadrature)}]
}

# integrals of (v0 + slope tau) cos and sin of omega (start + tau), tau 0..h
proc tone::segment {omega start h v0 slope} {
    set phase [expr {$omega * $start}]
    set wh [expr {$omega * $h}]
    set c0 [expr {sin($wh) / $omega}]
    set s0 [expr {(1.0 - cos($wh)) / $omega}]
    set c1 [expr {$h * sin($wh) / $omega + (cos($wh) - 1.0) / ($omega * $omega)}]
    set s1 [expr {-$h * cos($wh) / $omega + sin($wh) / ($omega * $omega)}]
    set cos_part [expr {$v0 * $c0 + $slope * $c1}]
    set sin_part [expr {$v0 * $s0 + $slope * $s1}]
    set c [expr {cos($phase) * $cos_part - sin($phase) * $sin_part}]
    set s [expr {sin($phase) * $cos_part + cos($phase) * $sin_part}]
    return [list $c $s]
}
