package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib mim.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# 5084.4 um2 and 294.8 um of metal5, as the kit's PCell draws it: 36.28 fF of area and 8.11 fF of fringe
test plate-known {a 70 um rfcmim plate carries 44.4 fF} -body {
    near [mim::plate_cap 70 70] 44.39e-15 0.02e-15
} -result 1
test plate-scale {a 35 um plate carries well under half} -body {
    expr {[mim::plate_cap 35 35] < 0.5 * [mim::plate_cap 70 70]}
} -result 1
test plate-garbled {a garbled side fails} -body { mim::plate_cap 70x 70 } -returnCodes error -match glob -result *not\ a\ number*
test plate-negative {a negative side fails} -body { mim::plate_cap -70 70 } -returnCodes error -match glob -result *not\ positive*

set netlist "X1 ant x1_ats sub cap_rfcmim l=70u w=70u wfeed=2u\nX2 x1_ptx tx sub cap_rfcmim l=70u w=70u\nC1 sub x1_ats 6.3e-14\nC2 tx sub 5e-14\nC3 ant sub 3.7e-14"
test strip-known {each bottom plate loses its plate capacitance, either node order, the top plate none} -body {
    lassign [mim::strip_plates $netlist] text removed
    set lines [split $text \n]
    list [near [lindex $lines 2 3] [expr {6.3e-14 - 44.39e-15}] 0.02e-15] \
        [near [lindex $lines 3 3] [expr {5e-14 - 44.39e-15}] 0.02e-15] [lindex $lines 4] [lmap r $removed { lindex $r 0 }]
} -result {1 1 {C3 ant sub 3.7e-14} {x1_ats tx}}
test strip-short {a capacitor smaller than its plate fails} -body {
    mim::strip_plates "X1 a b sub cap_rfcmim l=70u w=70u\nC1 b sub 1e-14"
} -returnCodes error -match glob -result *smaller*
test strip-missing {a bottom plate with no capacitor to the substrate fails} -body {
    mim::strip_plates "X1 a b sub cap_rfcmim l=70u w=70u\nC1 a sub 1e-13"
} -returnCodes error -match glob -result *no\ capacitor*
test strip-none {a netlist without rfcmim fails} -body { mim::strip_plates "C1 a sub 1e-13" } \
    -returnCodes error -match glob -result *no\ rfcmim*
test strip-garbled {a garbled size fails} -body { mim::strip_plates "X1 a b sub cap_rfcmim l=70 w=70u\nC1 b sub 1e-13" } \
    -returnCodes error -match glob -result *not\ in\ um*

cleanupTests
