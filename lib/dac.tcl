source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval dac {}

# gains in dB, index = code; steps between adjacent codes
proc dac::steps {gains} {
    if {[llength $gains] != 32} { error "expected 32 gains, got [llength $gains]" }
    set steps {}
    foreach low [lrange $gains 0 end-1] high [lrange $gains 1 end] {
        foreach x [list $low $high] {
            rf::number $x gain
        }
        lappend steps [expr {$high - $low}]
    }
    return $steps
}

proc dac::step_max {gains} {
    set worst 0.0
    foreach step [dac::steps $gains] {
        if {abs($step) > $worst} { set worst [expr {abs($step)}] }
    }
    return $worst
}

proc dac::span_up {gains} {
    dac::steps $gains
    return [expr {[lindex $gains 31] - [lindex $gains 15]}]
}

proc dac::span_down {gains} {
    dac::steps $gains
    return [expr {[lindex $gains 15] - [lindex $gains 0]}]
}

# loaded steering fraction (B + c)/((B + c) + (31 - c)(1 + k (B + c)))
proc dac::fraction {c k {base 22}} {
    set on [expr {$base + $c}]
    return [expr {$on / ($on + (31 - $c) * (1.0 + $k * $on))}]
}

# k from the gain drops of codes 0 and 15 below code 31, least squares over a grid of k
proc dac::fit_k {g0 g15 g31 {base 22}} {
    foreach x [list $g0 $g15 $g31] {
        rf::number $x gain
    }
    set target0 [expr {$g0 - $g31}]
    set target15 [expr {$g15 - $g31}]
    set best 0.0
    set bestError Inf
    for {set i 0} {$i <= 4000} {incr i} {
        set k [expr {-0.02 + $i * 0.0005}]
        set e0 [expr {20 * log10([dac::fraction 0 $k $base] / [dac::fraction 31 $k $base]) - $target0}]
        set e15 [expr {20 * log10([dac::fraction 15 $k $base] / [dac::fraction 31 $k $base]) - $target15}]
        set error [expr {$e0 * $e0 + $e15 * $e15}]
        if {$error < $bestError} { set bestError $error; set best $k }
    }
    if {$best <= -0.02 || $best >= 1.98} { error "k lies outside the fitted range: $best" }
    return $best
}

# base cascode units, the xb lines of the lna subcircuit in a netlist
proc dac::base_units {netlist} {
    set inside 0
    set count 0
    set seen 0
    foreach line [split $netlist \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+lna\s} $line]} { set inside 1; set seen 1; continue }
        if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {$inside && [regexp -nocase {^xb\d+\s} $line]} { incr count }
    }
    if {!$seen} { error "no lna subcircuit in the netlist" }
    if {$count == 0} { error "the lna subcircuit has no base units" }
    return $count
}
