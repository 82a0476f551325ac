package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib body.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc slurp {file} { set fd [open $file]; set text [read $fd]; close $fd; return $text }

test ring-known {20 ohm cm inside a 50 by 15 um ring gives 1538 ohm} -body {
    near [body::ring_resistance 0.2 50e-6 15e-6] 1538.46 0.01
} -result 1
test ring-square {a 60 um square ring gives rho over four sides} -body {
    near [body::ring_resistance 0.2 60e-6 60e-6] 833.33 0.01
} -result 1
test ring-negative {a negative side fails} -body { body::ring_resistance 0.2 -50e-6 15e-6 } \
    -returnCodes error -match glob -result *not\ positive*
test ring-garbled {a garbled resistivity fails} -body { body::ring_resistance abc 50e-6 15e-6 } \
    -returnCodes error -match glob -result *not\ a\ number*

test layout-read {the layout constants read in metres} -body {
    set ring [body::layout_ring "RING_LENGTH = 50.0\nRING_HEIGHT = 15.0\n"]
    list [near [dict get $ring length] 50e-6 1e-12] [near [dict get $ring height] 15e-6 1e-12]
} -result {1 1}
test layout-missing {a script without RING_HEIGHT fails} -body { body::layout_ring "RING_LENGTH = 50.0\n" } \
    -returnCodes error -match glob -result *RING_HEIGHT*
test board-read {the board parameters read in metres and ohm metres} -body {
    set ring [body::board_ring ".param ring_length=50u ring_height=15u substrate_rho=0.2\n"]
    list [near [dict get $ring length] 50e-6 1e-12] [near [dict get $ring rho] 0.2 1e-12]
} -result {1 1}
test board-garbled {a garbled height fails} -body { body::board_ring ".param ring_length=50u ring_height=xu substrate_rho=0.2\n" } \
    -returnCodes error -match glob -result *ring_height*

test drawn-read {the draw's ring line reads in metres, length first} -body {
    set ring [body::drawn_ring "placing\ntrsw ring inner 72.40 x 18.00 um, taps 310.2 um2\n"]
    list [near [dict get $ring length] 72.4e-6 1e-12] [near [dict get $ring height] 18e-6 1e-12]
} -result {1 1}
test drawn-missing {a draw log without the ring line fails} -body { body::drawn_ring "pemrx_core 442.1 x 849.7 um\n" } \
    -returnCodes error -match glob -result *no\ trsw\ ring*
test drawn-garbled {a garbled ring side fails} -body { body::drawn_ring "trsw ring inner 72.40 x 1o.0 um\n" } \
    -returnCodes error -match glob -result *not\ a\ number*
test drawn-zero {a ring of no height fails} -body { body::drawn_ring "trsw ring inner 72.40 x 0 um\n" } \
    -returnCodes error -match glob -result *not\ positive*

test drawn-ring {cells/pemrx.spice states the ring that layout/pemrx_core.py draws} -body {
    set drawn [body::layout_ring [slurp [file join $root layout pemrx_core.py]]]
    set stated [body::board_ring [slurp [file join $root cells pemrx.spice]]]
    list [near [dict get $drawn length] [dict get $stated length] 1e-12] [near [dict get $drawn height] [dict get $stated height] 1e-12]
} -result {1 1}

cleanupTests
