package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib iip3.tcl]

test iip3-1 {IM3 40 dB down at -30 dBm gives -10 dBm} {
    format %.2f [iip3::iip3_dbm -30 1.0 0.01]
} {-10.00}

test iip3-2 {IM3 60 dB down at -30 dBm gives 0 dBm} {
    format %.2f [iip3::iip3_dbm -30 0.5 0.0005]
} {0.00}

test iip3-worst-1 {the lower product is worse} {
    format %.2f [iip3::worst_dbm -30 1.0 0.01 1.0 0.001]
} {-10.00}

test iip3-worst-2 {the upper product is worse} {
    format %.2f [iip3::worst_dbm -30 1.0 0.001 1.0 0.01]
} {-10.00}

test iip3-zero {a zero IM3 amplitude fails} -body {
    iip3::iip3_dbm -30 1.0 0.0
} -returnCodes error -match glob -result {*positive*}

test iip3-swapped {IM3 above the fundamental fails} -body {
    iip3::iip3_dbm -30 0.01 1.0
} -returnCodes error -match glob -result {*not below*}

test iip3-missing {a missing power fails} -body {
    iip3::iip3_dbm "" 1.0 0.01
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
