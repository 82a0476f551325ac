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

test terminal-peaks-known {off device at 1.32 V with a 0.5 V drain swing: each pair its own peak} -body {
    set rows {}
    foreach phase {0 1 2 3} {
        set swing [expr {0.5 * sin($phase * acos(-1) / 2)}]
        lappend rows [list [expr {1.32 + $swing}] [expr {0.25 * $swing}] 1.32 [expr {0.1 * $swing}]]
    }
    set peaks {}
    dict for {kind x} [p1db::terminal_peaks $rows] { lappend peaks $kind [format %.3f $x] }
    set peaks
} -result {vgs 1.445 vgd 1.695 vgb 0.075 vds 0.500 vdb 1.770 vsb 1.370}
test terminal-peaks-orders {same peaks with the samples in either order} -body {
    set rows {{1.0 0 1.0 0} {1.6 0.2 1.0 0.1} {0.9 -0.3 1.1 0}}
    expr {[p1db::terminal_peaks $rows] eq [p1db::terminal_peaks [lreverse $rows]]}
} -result 1
test terminal-peaks-sign {a negative gate excursion counts by its magnitude} -body {
    dict get [p1db::terminal_peaks {{0 -1.7 0 0}}] vgs
} -result 1.7
test terminal-peaks-garbled {a garbled voltage fails} -body {
    p1db::terminal_peaks {{1.0 0 x 0}}
} -returnCodes error -match glob -result *not\ a\ number*
test terminal-peaks-short {a sample without its body voltage fails} -body {
    p1db::terminal_peaks {{1.0 0 1.0}}
} -returnCodes error -match glob -result *not\ \{vd\ vg\ vs\ vb\}*
test terminal-peaks-empty {no samples fail} -body { p1db::terminal_peaks {} } -returnCodes error -result {no samples}

test first-above-known {1.6 V is passed a third of the way from 2 to 3 dBm} -body {
    format %.4f [p1db::first_above {0 1 2 3} {1.2 1.4 1.5 1.8} 1.6]
} -result 2.3333
test first-above-orders {same power with the sweep in either order} -body {
    list [format %.4f [p1db::first_above {3 2 1 0} {1.8 1.5 1.4 1.2} 1.6]] \
         [format %.4f [p1db::first_above {2 0 3 1} {1.5 1.2 1.8 1.4} 1.6]]
} -result {2.3333 2.3333}
test first-above-first {the first crossing counts when the curve falls back and rises again} -body {
    format %.4f [p1db::first_above {0 1 2 3 4} {1.5 1.7 1.5 1.5 1.9} 1.6]
} -result 0.5000
test first-above-none {no point above the limit gives no power} -body {
    p1db::first_above {0 5 10} {1.2 1.5 1.6} 1.6
} -result {}
test first-above-lowest {a curve above the limit at its lowest power fails} -body {
    p1db::first_above {0 5 10} {1.7 1.8 1.9} 1.6
} -returnCodes error -match glob -result *already\ above*
test first-above-missing {a missing value fails} -body {
    p1db::first_above {0 5 10} {1.2 1.5} 1.6
} -returnCodes error -match glob -result *matching*
test first-above-garbled {a garbled value fails} -body {
    p1db::first_above {0 5 10} {1.2 x 1.7} 1.6
} -returnCodes error -match glob -result *not\ a\ number*

test largest-orders {the largest entry in either order} -body {
    list [p1db::largest {a 1.2 b 1.5 c 0.3}] [p1db::largest {c 0.3 b 1.5 a 1.2}]
} -result {{b 1.5} {b 1.5}}
test largest-negative {the largest is by value, not by magnitude} -body {
    p1db::largest {a -2.0 b -1.0}
} -result {b -1.0}
test largest-garbled {a garbled value fails} -body {
    p1db::largest {a 1.2 b NaN}
} -returnCodes error -match glob -result *not\ a\ number*
test largest-empty {no values fail} -body { p1db::largest {} } -returnCodes error -result {no values}

cleanupTests
