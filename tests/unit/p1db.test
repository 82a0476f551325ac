package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib p1db.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

proc tone {amplitude frequency phase steps periods} {
    set rows {}
    set period [expr {1.0 / $frequency}]
    for {set i 0} {$i <= $steps * $periods} {incr i} {
        set t [expr {$i * $period / $steps}]
        lappend rows [list $t [expr {0.3 + $amplitude * sin(2 * acos(-1) * $frequency * $t + $phase)
                                       + 0.2 * $amplitude * sin(6 * acos(-1) * $frequency * $t)}]]
    }
    return $rows
}

test fundamental-known {a 0.7 V tone with offset and third harmonic reads 0.7 V} -body {
    near [p1db::fundamental [tone 0.7 2.441e9 0.4 64 20] 2.441e9 0 [expr {20 / 2.441e9}]] 0.7 1e-3
} -result 1
test fundamental-window {a window past the samples fails} -body {
    p1db::fundamental [tone 0.7 2.441e9 0 64 4] 2.441e9 0 [expr {8 / 2.441e9}]
} -returnCodes error -match glob -result *do\ not\ cover*
test fundamental-garbled {a garbled sample fails} -body {
    p1db::fundamental {{0 1} {1e-10 x}} 2.441e9 0 1e-10
} -returnCodes error -match glob -result *not\ a\ number*

test compression-interpolated {1 dB point between 10 and 15 dBm} -body {
    near [p1db::compression_point {-5 0 5 10 15} {-0.8 -0.8 -0.9 -1.3 -2.3}] 12.5 1e-9
} -result 1
test compression-orders {same point with the sweep in either order} -body {
    list [near [p1db::compression_point {15 10 5 0 -5} {-2.3 -1.3 -0.9 -0.8 -0.8}] 12.5 1e-9] \
         [near [p1db::compression_point {0 -5 15 5 10} {-0.8 -0.8 -2.3 -0.9 -1.3}] 12.5 1e-9]
} -result {1 1}
test compression-sign {a gain rise is no compression} -body {
    p1db::compression_point {0 5 10} {-1.0 0.5 1.0}
} -returnCodes error -match glob -result *no\ 1\ dB*
test compression-none {no compression within the sweep fails} -body {
    p1db::compression_point {0 5 10} {-1.0 -1.2 -1.5}
} -returnCodes error -match glob -result *no\ 1\ dB*
test compression-missing {a missing gain fails} -body {
    p1db::compression_point {0 5 10} {-1.0 -1.2}
} -returnCodes error -match glob -result *matching*
test compression-garbled {a garbled power fails} -body {
    p1db::compression_point {0 five 10} {-1.0 -1.2 -3}
} -returnCodes error -match glob -result *not\ a\ number*

test peak-orders {peak magnitude in either order} -body {
    list [p1db::peak {0.3 -1.2 0.9}] [p1db::peak {0.9 -1.2 0.3}]
} -result {1.2 1.2}
test peak-empty {no samples fail} -body { p1db::peak {} } -returnCodes error -result {no values}

test stress-off-series {off device at 1.32 V, drain swing 0.5 V, body 0.05 V: drain to body 1.77 V} -body {
    set rows {}
    foreach phase {0 1 2 3} {
        set swing [expr {0.5 * sin($phase * acos(-1) / 2)}]
        lappend rows [list [expr {1.32 + $swing}] [expr {0.25 * $swing}] 1.32 [expr {0.1 * $swing}]]
    }
    near [p1db::stress $rows] 1.77 1e-9
} -result 1
test stress-pairs {the two extreme terminals set the peak, whichever pair they are} -body {
    set peaks {}
    foreach row {{0.5 1.5 0 0.5} {0 1.5 0.5 0.5} {0.5 1.5 0.5 0} {1.5 0.5 0 0.5} {1.5 0.5 0.5 0} {0.5 0.5 1.5 0}} {
        lappend peaks [format %.3f [p1db::stress [list $row]]]
    }
    set peaks
} -result {1.500 1.500 1.500 1.500 1.500 1.500}
test stress-orders {peak is the same with the samples in either order} -body {
    list [p1db::stress {{1.0 0 1.0 0} {1.6 0 1.0 0.1}}] [p1db::stress {{1.6 0 1.0 0.1} {1.0 0 1.0 0}}]
} -result {1.6 1.6}
test stress-garbled {a garbled voltage fails} -body {
    p1db::stress {{1.0 0 x 0}}
} -returnCodes error -match glob -result *not\ a\ number*
test stress-nan {a NaN voltage fails} -body {
    p1db::stress {{1.0 0 NaN 0}}
} -returnCodes error -match glob -result *not\ a\ number*
test stress-short {a sample without its body voltage fails} -body {
    p1db::stress {{1.0 0 1.0}}
} -returnCodes error -match glob -result *not\ \{vd\ vg\ vs\ vb\}*
test stress-empty {no samples fail} -body { p1db::stress {} } -returnCodes error -result {no samples}

cleanupTests
