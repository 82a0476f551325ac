package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib band.tcl]
set cases [file join $root tests cases]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# 1 V emf behind 50 ohm makes 2.5 mW available, so 25 uW delivered is 20 dB
test transmit-half {half the emf at ant is a 6.02 dB loss} -body {
    lassign [lindex [band::transmit {{2.4e9 0.25 0 0.05 0 0.001 0}} 1.0 50.0] 0] frequency loss iso
    list [near $loss 6.0206 1e-4] [near $iso 20.0 1e-9]
} -result {1 1}
test transmit-short {a row with six columns fails} -body {
    band::transmit {{2.4e9 0.25 0 0.05 0 0.001}} 1.0 50.0
} -returnCodes error -match glob -result {garbled transmit row*}

# a density of sqrt(4 k 290 K 50 ohm) doubles the noise factor
test receive-nf {source noise matched by the front end is 3.01 dB} -body {
    set density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    lassign [lindex [band::receive {{2.4e9 12.0 -13.0}} [list [list 2.4e9 $density]] 50.0] 0] f gain nf s11
    list $gain [near $nf 3.0103 1e-4] $s11
} -result {12.0 1 -13.0}
test receive-count {more ac points than noise points fails} -body {
    band::receive {{2.4e9 12.0 -13.0} {2.5e9 12.0 -13.0}} {{2.4e9 1e-9}} 50.0
} -returnCodes error -match glob -result {2 ac points against 1 noise points}
test receive-frequency {points at different frequencies fail} -body {
    band::receive {{2.4e9 12.0 -13.0}} {{2.5e9 1e-9}} 50.0
} -returnCodes error -match glob -result {ac point at * against noise point at *}

test csv-read {rows of a band file} -body {
    lindex [band::read_csv [file join $cases band_tt.csv]] 1
} -result {tt 14 2.410 11.956 2.914 -13.609 1.2413 26.731}
test csv-garbled {a nan in a band file fails} -body {
    band::read_csv [file join $cases band_garbled.csv]
} -returnCodes error -match glob -result {*not a number*}
test csv-missing {a missing band file fails} -body {
    band::read_csv [file join $cases no_such_band.csv]
} -returnCodes error -match glob -result {no band file*}

cleanupTests
