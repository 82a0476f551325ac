package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib tx.tcl]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# samples of a sum of sines {amplitude order} at f over n periods, k points a period
proc wave {f tones periods {k 200}} {
    set rows {}
    set count [expr {$periods * $k}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i / ($k * $f)}]
        set v 0.0
        foreach {amplitude order} $tones {
            set v [expr {$v + $amplitude * sin(2 * acos(-1) * $order * $f * $t)}]
        }
        lappend rows [list $t $v]
    }
    return $rows
}

test dbm-known {0.316228 V peak in 50 ohm is 0 dBm, twice the amplitude 6.02 dBm} -body {
    list [near [tx::dbm 0.316228] 0.0 1e-4] [near [tx::dbm 0.632456] 6.0206 1e-3]
} -result {1 1}
test dbm-zero {no amplitude holds no power} -body { tx::dbm 0 } -returnCodes error -match glob -result *no\ power*
test dbm-garbled {a garbled amplitude fails} -body { tx::dbm 0.3x } -returnCodes error -match glob -result *not\ a\ number*

test window-known {four periods at 1 GHz end at the stop} -body {
    lassign [tx::window 10e-9 1e9 4] t0 t1
    list [near $t0 6e-9 1e-18] [near $t1 10e-9 1e-18]
} -result {1 1}
test window-none {no whole period fails} -body { tx::window 10e-9 1e9 0 } -returnCodes error -match glob -result *no\ window*

# power into a port from {time v i}
proc product_rows {f amplitude current phase} {
    set rows {}
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i / (200.0 * $f)}]
        set w [expr {2 * acos(-1) * $f * $t}]
        lappend rows [list $t [expr {$amplitude * sin($w)}] [expr {$current * sin($w + $phase)}]]
    }
    return $rows
}
test power-in-phase {1 V and 20 mA in phase deliver 10 mW} -body {
    near [tx::mean_product [product_rows 1e9 1.0 0.02 0.0] 0 4e-9] 0.01 1e-6
} -result 1
test power-sign {current in antiphase gives minus 10 mW, not its size} -body {
    near [tx::mean_product [product_rows 1e9 1.0 0.02 [expr {acos(-1)}]] 0 4e-9] -0.01 1e-6
} -result 1
test power-quadrature {current in quadrature delivers nothing} -body {
    near [tx::mean_product [product_rows 1e9 1.0 0.02 [expr {acos(0)}]] 0 4e-9] 0.0 1e-6
} -result 1
test power-short {samples that end before the window fail} -body {
    tx::mean_product [product_rows 1e9 1.0 0.02 0.0] 0 5e-9
} -returnCodes error -match glob -result *do\ not\ cover*
test power-garbled {a garbled sample fails} -body { tx::mean_product {{0 1 1} {1e-9 x 1}} 0 1e-9 } \
    -returnCodes error -match glob -result *not\ a\ number*
test power-columns {a sample without current fails} -body { tx::mean_product {{0 1 1} {1e-9 1}} 0 1e-9 } \
    -returnCodes error -match glob -result *not\ \{time\ a\ b\}*

test harmonics-known {0 dBm fundamental, -30 dBm second, -50 dBm third} -body {
    set rows [wave 2.441e9 {0.316228 1 0.01 2 0.001 3} 8]
    lassign [tx::harmonics_dbm $rows 2.441e9 {1 2 3} 0 [expr {8 / 2.441e9}]] h1 h2 h3
    list [near $h1 0.0 0.01] [near $h2 -30.0 0.01] [near $h3 -50.0 0.01]
} -result {1 1 1}
test harmonics-order {orders asked the other way round come back the other way round} -body {
    set rows [wave 2.441e9 {0.316228 1 0.01 2 0.001 3} 8]
    lassign [tx::harmonics_dbm $rows 2.441e9 {3 2} 0 [expr {8 / 2.441e9}]] h3 h2
    list [near $h2 -30.0 0.01] [near $h3 -50.0 0.01]
} -result {1 1}
test harmonics-short {a window beyond the samples fails} -body {
    tx::harmonics_dbm [wave 2.441e9 {0.316228 1} 4] 2.441e9 {2} 0 [expr {8 / 2.441e9}]
} -returnCodes error -match glob -result *do\ not\ cover*

test quiet-bound {the bound lies 6 dB above a lone 0 dBm tone, never below it} -body {
    near [tx::quiet_dbm [wave 2.441e9 {0.316228 1} 4] 0 [expr {4 / 2.441e9}]] 6.0206 1e-3
} -result 1
test quiet-still {a still waveform reads -170 dBm} -body {
    tx::quiet_dbm {{0 0.1} {1e-9 0.1} {2e-9 0.1}} 0 2e-9
} -result -170.0
test quiet-empty {a window with no samples fails} -body { tx::quiet_dbm {{0 0.1} {1e-9 0.1}} 5e-9 6e-9 } \
    -returnCodes error -match glob -result *fewer\ than\ two*
test quiet-garbled {a garbled sample fails} -body { tx::quiet_dbm {{0 0.1} {1e-9 y}} 0 1e-9 } \
    -returnCodes error -match glob -result *not\ a\ number*

set cell ".subckt inv in out vdd vss\nxp out in vdd vdd sg13_lv_pmos w=2u l=0.13u\n* label\nxn out in vss vss sg13_lv_nmos w=1u l=0.13u\nrload out vss 1k\n.ends inv"
test devices-known {two devices with drain, gate, source and body} -body { tx::devices $cell inv } \
    -result {{in out vdd vss} {{xp out in vdd vdd} {xn out in vss vss}}}
test devices-missing {another cell's name fails} -body { tx::devices $cell nand } -returnCodes error -match glob -result *no\ subcircuit*
test devices-none {a cell without MOS fails} -body { tx::devices ".subckt r a b\nr1 a b 1k\n.ends r" r } \
    -returnCodes error -match glob -result *no\ MOS*

test probes-extracted {inner nets flat once extracted, core ports at the top, core nets under xcore} -body {
    set probes [tx::probes {lob drv en vdd} {lo en drv vdd vss} {lo tx_on drv vdd vss} 6 1]
    list [dict get $probes lob] [dict get $probes drv] [dict get $probes en] [dict get $probes vdd]
} -result {xcore.x6_lob drv xcore.tx_on vdd}
test probes-schematic {inner nets hierarchical in the schematic} -body {
    dict get [tx::probes {lob} {lo} {lo} 6 0] lob
} -result xcore.x6.lob

cleanupTests
