package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib p1db.tcl]
set cases [file join $root tests cases]
set scratch [file join [pwd] build unit p1db]
file mkdir $scratch

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

proc tone {amplitude frequency phase steps periods {offset 0.3}} {
    set rows {}
    set period [expr {1.0 / $frequency}]
    for {set i 0} {$i <= $steps * $periods} {incr i} {
        set t [expr {$i * $period / $steps}]
        lappend rows [list $t [expr {$offset + $amplitude * sin(2 * acos(-1) * $frequency * $t + $phase)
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

proc sine {amplitude offset steps periods phase} {
    set samples {}
    for {set i 0} {$i <= $steps * $periods} {incr i} {
        set t [expr {$i * 1e-9 / $steps}]
        lappend samples [list $t [expr {$offset + $amplitude * sin(2 * acos(-1) * 1e9 * $t + $phase)}]]
    }
    return $samples
}

test refined-peak-sine {a 0.36 V sine on 1.2 V, 20 samples a period, none at its crest, reads 1.56 V} -body {
    set samples [sine 0.36 1.2 20 4 [expr {acos(-1) / 20}]]
    list [expr {[p1db::peak [lmap sample $samples { lindex $sample 1 }]] < 1.556}] \
         [near [p1db::refined_peak $samples] 1.56 1e-4]
} -result {1 1}
test refined-peak-uneven {a parabola sampled at uneven steps reads its vertex, 2 V at 0.3} -body {
    set samples {}
    foreach t {0 0.25 0.7 1.0} { lappend samples [list $t [expr {2 - ($t - 0.3) * ($t - 0.3)}]] }
    near [p1db::refined_peak $samples] 2.0 1e-12
} -result 1
test refined-peak-sign {a negative crest counts by its magnitude} -body {
    near [p1db::refined_peak [sine 0.5 -1.0 20 2 0.3]] 1.5 1e-4
} -result 1
test refined-peak-orders {the larger of two crests, whichever comes first} -body {
    set first {{0 0} {1 0.8} {2 1.0} {3 0.8} {4 0} {5 0.4} {6 0.5} {7 0.4} {8 0}}
    set second {{0 0} {1 0.4} {2 0.5} {3 0.4} {4 0} {5 0.8} {6 1.0} {7 0.8} {8 0}}
    list [p1db::refined_peak $first] [p1db::refined_peak $second]
} -result {1.0 1.0}
test refined-peak-flat {a level wave reads its level} -body {
    p1db::refined_peak {{0 1.2} {1 1.2} {2 1.2}}
} -result 1.2
test refined-peak-edge {a crest at the last sample reads that sample} -body {
    p1db::refined_peak {{0 0.1} {1 0.5} {2 0.9}}
} -result 0.9
test refined-peak-time {samples out of time order fail} -body {
    p1db::refined_peak {{0 0.1} {2 0.5} {1 0.9}}
} -returnCodes error -match glob -result *does\ not\ follow*
test refined-peak-garbled {a garbled voltage fails} -body {
    p1db::refined_peak {{0 0.1} {1 x} {2 0.9}}
} -returnCodes error -match glob -result *not\ a\ number*
test refined-peak-short {a sample without its value fails} -body {
    p1db::refined_peak {{0 0.1} {1}}
} -returnCodes error -match glob -result *not\ \{time\ value\}*
test refined-peak-empty {no samples fail} -body { p1db::refined_peak {} } -returnCodes error -result {no samples}

test refined-terminal-peaks-known {off device at 1.32 V with a 0.5 V drain swing, 20 samples a period} -body {
    set rows {}
    foreach sample [sine 0.5 0 20 2 [expr {acos(-1) / 20}]] {
        lassign $sample t swing
        lappend rows [list $t [expr {1.32 + $swing}] [expr {0.25 * $swing}] 1.32 [expr {0.1 * $swing}]]
    }
    set peaks {}
    dict for {kind x} [p1db::refined_terminal_peaks $rows] { lappend peaks $kind [format %.3f $x] }
    set peaks
} -result {vgs 1.445 vgd 1.695 vgb 0.075 vds 0.500 vdb 1.770 vsb 1.370}
test refined-terminal-peaks-plain {on the samples of terminal-peaks-known, with times, the same peaks} -body {
    set rows {}
    foreach phase {0 1 2 3} {
        set swing [expr {0.5 * sin($phase * acos(-1) / 2)}]
        lappend rows [list [expr {1.32 + $swing}] [expr {0.25 * $swing}] 1.32 [expr {0.1 * $swing}]]
    }
    set timed {}
    foreach row $rows t {0 1 2 3} { lappend timed [list $t {*}$row] }
    set plain [p1db::terminal_peaks $rows]
    set refined [p1db::refined_terminal_peaks $timed]
    set same 1
    dict for {kind x} $plain { if {![near $x [dict get $refined $kind] 1e-12]} { set same 0 } }
    set same
} -result 1
test refined-terminal-peaks-garbled {a garbled voltage fails} -body {
    p1db::refined_terminal_peaks {{0 1.0 0 x 0}}
} -returnCodes error -match glob -result *not\ a\ number*
test refined-terminal-peaks-short {a sample without its time fails} -body {
    p1db::refined_terminal_peaks {{1.0 0 1.0 0}}
} -returnCodes error -match glob -result *not\ \{time\ vd\ vg\ vs\ vb\}*
test refined-terminal-peaks-empty {no samples fail} -body {
    p1db::refined_terminal_peaks {}
} -returnCodes error -result {no samples}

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

test follow-known {sub at 0.2044 V against 0.56 V on the node, each with its own phase and offset, follows 0.365} -body {
    set window [expr {20 / 2.441e9}]
    format %.4f [p1db::follow [tone 0.2044 2.441e9 0.3 64 20 0.0] [tone 0.56 2.441e9 1.1 64 20 1.32] 2.441e9 0 $window]
} -result 0.3650
test follow-window {only the window counts: sub doubles its swing before it} -body {
    set rows [tone 0.2044 2.441e9 0.3 64 20 0.0]
    set early [expr {10 / 2.441e9}]
    set substrate {}
    foreach row $rows {
        lassign $row t v
        lappend substrate [list $t [expr {$t < $early ? 2 * $v : $v}]]
    }
    format %.4f [p1db::follow $substrate [tone 0.56 2.441e9 1.1 64 20 1.32] 2.441e9 $early [expr {20 / 2.441e9}]]
} -result 0.3650
test follow-still {a node without swing fails} -body {
    p1db::follow [tone 0.2 2.441e9 0 64 4] [tone 0.0 2.441e9 0 64 4] 2.441e9 0 [expr {4 / 2.441e9}]
} -returnCodes error -match glob -result *no\ swing*
test follow-missing {a substrate wave that does not reach the window fails} -body {
    p1db::follow [tone 0.2 2.441e9 0 64 2] [tone 0.56 2.441e9 0 64 4] 2.441e9 0 [expr {4 / 2.441e9}]
} -returnCodes error -match glob -result *do\ not\ cover*
test follow-garbled {a garbled substrate sample fails} -body {
    set substrate [lreplace [tone 0.2 2.441e9 0 64 4] 10 10 {4.1e-11 x}]
    p1db::follow $substrate [tone 0.56 2.441e9 0 64 4] 2.441e9 0 [expr {4 / 2.441e9}]
} -returnCodes error -match glob -result *not\ a\ number*

test deck-param-known {the value of a .param line, whatever its spacing} -body {
    list [p1db::deck_param "title\n.param power_dbm=0\n.param rated_dbm=4\n.end\n" rated_dbm] \
         [p1db::deck_param "title\n.param  rated_dbm = -3\n" rated_dbm]
} -result {4 -3}
test deck-param-other {a longer name or a comment is not the line} -body {
    p1db::deck_param "title\n.param rated_dbm_low=2\n* .param rated_dbm=3\n" rated_dbm
} -returnCodes error -result {no .param rated_dbm line}
test deck-param-twice {two lines for one name fail} -body {
    p1db::deck_param "title\n.param rated_dbm=4\n.param rated_dbm=5\n" rated_dbm
} -returnCodes error -result {more than one .param rated_dbm line}
test deck-param-garbled {an expression is no value} -body {
    p1db::deck_param "title\n.param rated_dbm={power_dbm}\n" rated_dbm
} -returnCodes error -match glob -result *not\ a\ number*

proc record {name lines} {
    set path [file join $::scratch $name]
    set fd [open $path w]
    puts $fd "corner,input_dbm,gain_db,largest_v,substrate_follow,substrate_follow_off_arm"
    puts $fd [join $lines \n]
    close $fd
    return $path
}

test rated-known {ff_cold reaches 1.600 V at 5 dBm and 1.630 V at 6, tt crosses at 8} -body {
    p1db::rated_power [file join $cases p1db_record.csv] {tt ff_cold} 1.6
} -result 5
test rated-orders {the same power with corners and rows in either order} -body {
    list [p1db::rated_power [file join $cases p1db_record.csv] {ff_cold tt} 1.6] \
         [p1db::rated_power [file join $cases p1db_record_reversed.csv] {tt ff_cold} 1.6] \
         [p1db::rated_power [file join $cases p1db_record_reversed.csv] {ff_cold tt} 1.6]
} -result {5 5 5}
test rated-corner {each corner alone} -body {
    list [p1db::rated_power [file join $cases p1db_record.csv] tt 1.6] \
         [p1db::rated_power [file join $cases p1db_record.csv] ff_cold 1.6]
} -result {7 5}
test rated-limit {a lower limit lowers the power} -body {
    p1db::rated_power [file join $cases p1db_record.csv] {tt ff_cold} 1.5
} -result 2
test rated-first {a power past the limit caps every power above it, though they fall back} -body {
    p1db::rated_power [record first.csv {tt,0,-1.2,1.40,0.37,0.36 tt,1,-1.2,1.62,0.37,0.36
        tt,2,-1.2,1.50,0.37,0.36 tt,3,-1.2,1.55,0.37,0.36}] tt 1.6
} -result 0
test rated-whole {a half dBm that holds is no rated power} -body {
    p1db::rated_power [record whole.csv {tt,4,-1.2,1.50,0.37,0.36 tt,4.5,-1.2,1.58,0.37,0.36
        tt,5,-1.2,1.62,0.37,0.36}] tt 1.6
} -result 4
test rated-gap {a point missing at one corner does not hold} -body {
    p1db::rated_power [record gap.csv {tt,0,-1.2,1.40,0.37,0.36 tt,1,-1.2,1.45,0.37,0.36
        tt,2,-1.2,1.50,0.37,0.36 ff_cold,0,-1.2,1.40,0.37,0.36 ff_cold,2,-1.2,1.50,0.37,0.36}] {tt ff_cold} 1.6
} -result 0
test rated-lowest {a record past the limit at its lowest power fails} -body {
    p1db::rated_power [record lowest.csv {tt,0,-1.2,1.61,0.37,0.36 tt,1,-1.2,1.50,0.37,0.36}] tt 1.6
} -returnCodes error -match glob -result *no\ whole\ dBm*
test rated-no-corner {a corner without rows fails} -body {
    p1db::rated_power [file join $cases p1db_record.csv] {tt ss_hot} 1.6
} -returnCodes error -match glob -result *no\ rows\ at\ ss_hot*
test rated-twice {a point written twice fails} -body {
    p1db::rated_power [record twice.csv {tt,0,-1.2,1.40,0.37,0.36 tt,0,-1.2,1.45,0.37,0.36}] tt 1.6
} -returnCodes error -match glob -result *twice*
test rated-garbled {a garbled voltage fails} -body {
    p1db::rated_power [record garbled.csv {tt,0,-1.2,1.40,0.37,0.36 tt,1,-1.2,x,0.37,0.36}] tt 1.6
} -returnCodes error -match glob -result *not\ a\ number*
test rated-short {a row short of a field fails} -body {
    p1db::rated_power [record short.csv {tt,0,-1.2,1.40,0.37,0.36 tt,1,-1.2,1.45,0.37}] tt 1.6
} -returnCodes error -match glob -result *garbled\ row*
test rated-header {a record without the largest_v column fails} -setup {
    set fd [open [file join $scratch header.csv] w]
    puts $fd "corner,input_dbm,gain_db\ntt,0,-1.2"
    close $fd
} -body {
    p1db::rated_power [file join $scratch header.csv] tt 1.6
} -returnCodes error -match glob -result *no\ column\ largest_v*
test rated-missing {a missing record fails} -body {
    p1db::rated_power [file join $cases no_such.csv] tt 1.6
} -returnCodes error -match glob -result {no file*}

cleanupTests
