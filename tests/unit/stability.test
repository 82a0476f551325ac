package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib stability.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

test mu-pad {a matched 6 dB pad has mu 4} -body {
    near [stability::mu {0 0} {0.5 0} {0.5 0} {0 0}] 4.0 1e-12
} -result 1
test mu-exact-one {s11 0.6, s12 0.1, s21 2, s22 0.5: delta 0.1, mu 0.64 / (0.44 + 0.2)} -body {
    near [stability::mu {0.6 0} {0.1 0} {2 0} {0.5 0}] 1.0 1e-12
} -result 1
test mu-inverting {s21 -2: delta 0.5, mu 0.64 / (0.2 + 0.2)} -body {
    near [stability::mu {0.6 0} {0.1 0} {-2 0} {0.5 0}] 1.6 1e-12
} -result 1
test mu-feedback {s12 0.2: delta -0.1, mu 0.64 / (0.56 + 0.4)} -body {
    near [stability::mu {0.6 0} {0.2 0} {2 0} {0.5 0}] [expr {2.0 / 3}] 1e-12
} -result 1
test mu-conjugate {s11 0.6j: delta -0.2+0.3j, s22 - conj(s11) delta = 0.32-0.12j} -body {
    near [stability::mu {0 0.6} {0.1 0} {2 0} {0.5 0}] [expr {0.64 / (sqrt(0.1168) + 0.2)}] 1e-12
} -result 1
test mu-unilateral {no feedback gives 1 / |s22|} -body {
    near [stability::mu {0.3 0.4} {0 0} {3 -1} {0.4 -0.6}] [expr {1.0 / hypot(0.4, 0.6)}] 1e-12
} -result 1
test mu-garbled {a garbled s21 fails} -body { stability::mu {0 0} {0.5 0} {0.5 x} {0 0} } -returnCodes error -match glob -result *not\ a\ number*
test mu-missing {a missing s22 fails} -body { stability::mu {0 0} {0.5 0} {0.5 0} {} } -returnCodes error -match glob -result *pair*
test mu-nan {a nan s11 fails} -body { stability::mu {NaN 0} {0.5 0} {0.5 0} {0 0} } -returnCodes error -match glob -result *not\ a\ number*

test sparameters-pad {a matched 6 dB pad reads back} -body {
    stability::sparameters {{0.5 0} {0.25 0}} {{0.25 0} {0.5 0}}
} -result {{0.0 0.0} {0.5 0.0} {0.5 0.0} {0.0 0.0}}
test sparameters-device {port voltages of the mu 1 device, 2 V of emf} -body {
    lassign [stability::sparameters {{1.6 0} {2.0 0}} {{0.1 0} {1.5 0}} 2.0] s11 s12 s21 s22
    near [stability::mu $s11 $s12 $s21 $s22] 1.0 1e-12
} -result 1
test sparameters-short {a shorted port 1 reflects -1} -body {
    lindex [stability::sparameters {{0 0} {0 0}} {{0 0} {0.5 0}}] 0
} -result {-1.0 0.0}
test sparameters-missing {a missing reverse run fails} -body {
    stability::sparameters {{0.5 0} {0.25 0}} {}
} -returnCodes error -match glob -result *two\ port\ voltages*
test sparameters-garbled {a garbled voltage fails} -body {
    stability::sparameters {{0.5 0} {0.25 0}} {{0.25 0} {0.5 abc}}
} -returnCodes error -match glob -result *not\ a\ number*

test worst-orders {worst picks the least mu in both orders} -body {
    list [stability::worst {{1e9 1.8} {4e9 1.2}}] [stability::worst {{4e9 1.2} {1e9 1.8}}]
} -result {{4e9 1.2} {4e9 1.2}}
test worst-empty {no values fails} -body { stability::worst {} } -returnCodes error -result {no values}
test worst-garbled {a garbled mu fails} -body { stability::worst {{1e9 1.8} {4e9 abc}} } -returnCodes error -match glob -result *not\ a\ number*
test worst-short {a row without mu fails} -body { stability::worst {{1e9 1.8} {4e9}} } -returnCodes error -match glob -result *row*

cleanupTests
