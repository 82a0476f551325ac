package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib rf_noise.tcl]

# 4 k 290 50 = 8.0064e-19 V^2/Hz, the emf noise of a 50 ohm source
set source_density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]

test nf-1 {added noise equal to the source noise gives 3.01 dB} {
    format %.3f [rf_noise::nf_db $source_density 50]
} {3.010}

test nf-2 {added noise power twice the source gives 4.77 dB, not 3.01} {
    format %.3f [rf_noise::nf_db [expr {sqrt(2.0) * $source_density}] 50]
} {4.771}

test nf-3 {1 nV/rtHz on 50 ohm} {
    format %.3f [rf_noise::nf_db 1e-9 50]
} {3.519}

test nf-4 {a noiseless circuit gives 0 dB} {
    rf_noise::nf_db 0.0 50
} {0.0}

test nf-negative {a negative density fails} -body {
    rf_noise::nf_db -1e-9 50
} -returnCodes error -match glob -result {*negative*}

test nf-missing {a missing density fails} -body {
    rf_noise::nf_db "" 50
} -returnCodes error -match glob -result {*not a number*}

test nf-bad-rs {zero source resistance fails} -body {
    rf_noise::nf_db 1e-9 0
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
