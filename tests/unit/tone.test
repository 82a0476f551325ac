package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib tone.tcl]

# uneven steps, 0.3 V at 1 GHz, 0.1 V at 1.2 GHz and 0.5 V of offset
proc signal {stop} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    set t 0.0
    set n 0
    while {$t <= $stop} {
        lappend rows [list $t [expr {0.5 + 0.3 * sin(2*$pi*1e9*$t + 0.4) + 0.1 * cos(2*$pi*1.2e9*$t)}]]
        set t [expr {$t + (($n % 3) + 1) * 3e-12}]
        incr n
    }
    lappend rows [list $stop 0.5]
    return $rows
}
set rows [signal 12e-9]

test tone-1 {amplitude of the 1 GHz tone over the common 5 ns period} {
    format %.3f [tone::amplitude $rows 1e9 1e-9 11.5e-9 5e-9]
} {0.300}

test tone-2 {amplitude of the 1.2 GHz tone, not the larger one} {
    format %.3f [tone::amplitude $rows 1.2e9 1e-9 11.5e-9 5e-9]
} {0.100}

test tone-3 {an absent tone reads near zero} {
    expr {[tone::amplitude $rows 1.4e9 1e-9 11.5e-9 5e-9] < 1e-3}
} {1}

test tone-short {a window shorter than a period fails} -body {
    tone::amplitude $rows 1e9 1e-9 1.5e-9
} -returnCodes error -match glob -result {*no whole period*}

test tone-uncovered {a window past the samples fails} -body {
    tone::amplitude $rows 1e9 5e-9 20e-9
} -returnCodes error -match glob -result {*do not cover*}

test tone-garbled {a garbled sample fails} -body {
    tone::amplitude [linsert $rows 5 {1e-9 nan?}] 1e9 1e-9 11e-9
} -returnCodes error -match glob -result {*garbled*}

test tone-empty {no samples fails} -body {
    tone::amplitude {} 1e9 0 1e-9
} -returnCodes error -match glob -result {*fewer than two*}

cleanupTests
