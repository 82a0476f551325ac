package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib dac.tcl]

proc ramp {slope {bend 0}} {
    set gains {}
    for {set code 0} {$code < 32} {incr code} {
        lappend gains [expr {10.0 + $slope * $code + ($code == 20 ? $bend : 0)}]
    }
    return $gains
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

test step-known {a 0.2 dB ramp steps 0.2 dB} -body { near [dac::step_max [ramp 0.2]] 0.2 1e-9 } -result 1
test step-falling {a falling curve's step counts by size} -body { near [dac::step_max [ramp -0.3]] 0.3 1e-9 } -result 1
test step-bump-up {a bump up at code 20 is the largest step} -body { near [dac::step_max [ramp 0.2 0.5]] 0.7 1e-9 } -result 1
test step-bump-down {a dip at code 20 is the largest step} -body { near [dac::step_max [ramp 0.2 -0.5]] 0.7 1e-9 } -result 1
test span-known {spans of a 0.2 dB ramp} -body {
    set gains [ramp 0.2]
    list [near [dac::span_up $gains] 3.2 1e-9] [near [dac::span_down $gains] 3.0 1e-9]
} -result {1 1}
test span-sign {a falling curve gives negative spans} -body {
    expr {[dac::span_up [ramp -0.2]] < 0 && [dac::span_down [ramp -0.2]] < 0}
} -result 1
test steps-short {31 gains fail} -body { dac::steps [lrange [ramp 0.2] 0 30] } -returnCodes error -match glob -result *expected\ 32*
test steps-garbled {a garbled gain fails} -body { dac::steps [lreplace [ramp 0.2] 7 7 nan?] } -returnCodes error -match glob -result *not\ a\ number*

# plain fraction law with B = 22: code 15 lies 20 log10(37/53) = -3.122 dB below code 31
test fraction-plain {k = 0 is the plain law} -body {
    near [expr {20 * log10([dac::fraction 15 0] / [dac::fraction 31 0])}] -3.1215 1e-4
} -result 1
test fit-k-zero {gains from the plain law fit k = 0} -body {
    set g31 14.0
    set g15 [expr {$g31 + 20 * log10(37.0 / 53)}]
    set g0 [expr {$g31 + 20 * log10(22.0 / 53)}]
    near [dac::fit_k $g0 $g15 $g31] 0.0 0.001
} -result 1
test fit-k-known {gains made with k = 0.05 fit 0.05} -body {
    set g31 14.0
    set g15 [expr {$g31 + 20 * log10([dac::fraction 15 0.05] / [dac::fraction 31 0.05])}]
    set g0 [expr {$g31 + 20 * log10([dac::fraction 0 0.05] / [dac::fraction 31 0.05])}]
    near [dac::fit_k $g0 $g15 $g31] 0.05 0.001
} -result 1
test fit-k-garbled {a missing gain fails} -body { dac::fit_k "" 11 14 } -returnCodes error -match glob -result *not\ a\ number*


test base-units-known {three xb lines inside lna, one outside} -body {
    dac::base_units ".subckt lna a b\nxb1 d g s b n\nxb2 d g s b n\nxs0_1 d g s b n\nXB3 d g s b n\n.ends lna\nxb4 d g s b n\n"
} -result 3
test base-units-missing {a netlist without lna fails} -body {
    dac::base_units ".subckt bias a b\nxb1 d g s b n\n.ends bias\n"
} -returnCodes error -match glob -result *no\ lna*
test base-units-empty {an lna without base units fails} -body {
    dac::base_units ".subckt lna a b\nxs0_1 d g s b n\n.ends\n"
} -returnCodes error -match glob -result *no\ base*

cleanupTests
