package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib width.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# Table II of "A 2.4-GHz-Band 1.8-V Operation Single-Chip Si-CMOS T/R-MMIC Front-End with a
# Low Insertion Loss Switch", Section III-A: 200 um series arm, ra 6.5 ohm, rs 165 ohm, cs 0.17 pF
set k1 [expr {6.5 * 200}]
set k2 [expr {165.0 * 200}]
set c1 [expr {0.17e-12 / 200}]
set f 2.4e9

test eq1-100 {equation (1) at 100 um} -body {
    near [width::eq1_loss_db 100 $k1 $k2 $c1 $f] 1.418 0.001
} -result 1
test eq1-200 {equation (1) at 200 um} -body {
    near [width::eq1_loss_db 200 $k1 $k2 $c1 $f] 1.264 0.001
} -result 1
test eq1-minimum {exact minimum of equation (1) at 169 um and 1.246 dB} -body {
    lassign [width::minimise [list width::eq1_loss_db_at $k1 $k2 $c1 $f] 20 2000] w loss
    list [near $w 169 1.0] [near $loss 1.246 0.001]
} -setup {
    proc width::eq1_loss_db_at {k1 k2 c1 f w} { width::eq1_loss_db $w $k1 $k2 $c1 $f }
} -result {1 1}
test eq9-restored {closed form (9) at 191 um with the square restored in (5)} -body {
    near [width::eq9_width $k1 $k2 $c1 $f] 191.1 0.5
} -result 1
test eq1-garbled {garbled width fails} -body {
    width::eq1_loss_db abc $k1 $k2 $c1 $f
} -returnCodes error -match glob -result *not\ a\ number*
test eq1-missing {missing frequency fails} -body {
    width::eq1_loss_db 100 $k1 $k2 $c1 ""
} -returnCodes error -match glob -result *not\ a\ number*
test eq9-negative {negative constant fails} -body {
    width::eq9_width -1 $k2 $c1 $f
} -returnCodes error -match glob -result *positive*

test gap-off-grid {chosen width off the swept grid fails} -body {
    width::gap_db 188 {100 150 200 250} {1.30 1.2554 1.2533 1.27}
} -returnCodes error -match glob -result *not\ among*
test gap-chosen-above {chosen width above the set minimum} -body {
    near [width::gap_db 188 {100 150 188 200 250} {1.30 1.2554 1.2560 1.2533 1.27}] 0.0027 1e-9
} -result 1
test gap-orders {gap is the same in both orders and never negative} -body {
    list [near [width::gap_db 150 {150 200} {1.40 1.25}] 0.15 1e-9] \
         [near [width::gap_db 150 {200 150} {1.25 1.40}] 0.15 1e-9] \
         [near [width::gap_db 200 {150 200} {1.40 1.25}] 0.0 1e-12] \
         [near [width::gap_db 200 {200 150} {1.25 1.40}] 0.0 1e-12]
} -result {1 1 1 1}
test gap-garbled {garbled loss fails} -body {
    width::gap_db 150 {150 200} {1.40 x}
} -returnCodes error -match glob -result *not\ a\ number*
test gap-mismatch {unequal lists fail} -body {
    width::gap_db 150 {150 200} {1.40}
} -returnCodes error -match glob -result *matching*
test swept-min-orders {swept minimum in both orders} -body {
    list [width::swept_min {100 200} {1.3 1.2}] [width::swept_min {200 100} {1.2 1.3}]
} -result {200 200}

test slope-known {slope through the origin} -body {
    near [width::slope {1 2 3} {2 4 6}] 2.0 1e-12
} -result 1
test slope-garbled {garbled point fails} -body {
    width::slope {1 2} {2 q}
} -returnCodes error -match glob -result *not\ a\ number*

# whole switch: an ideal on arm (ron tiny, caps tiny, huge mims) passes everything
set ideal {ron_w 1e-6 coff_w 1e-21 cj_w 1e-21 wsh 100 cmim 1e-6 rbody 1e9 wref 100 frequency 2.441e9}
test switch-ideal {ideal switch has no loss and the on shunt isolates} -body {
    lassign [width::switch_db 100 $ideal] il iso
    list [near $il 0.0 1e-3] [expr {$iso > 60}]
} -result {1 1}
test switch-series-resistance {a 50 ohm on resistance gives 3.52 dB} -body {
    set params [dict replace $ideal ron_w 5000.0]
    near [lindex [width::switch_db 100 $params] 0] [expr {20 * log10(1.5)}] 1e-3
} -result 1
test switch-missing {missing parameter fails} -body {
    width::switch_db 100 [dict remove $ideal cmim]
} -returnCodes error -match glob -result *lack\ cmim*
test optimum-constrained {isolation limit moves the optimum to a narrower width} -body {
    set params {ron_w 1300 coff_w 0.4e-15 cj_w 0.8e-15 wsh 60 cmim 7e-12 rbody 800 wref 200 frequency 2.441e9}
    lassign [width::optimum $params 0] w0
    lassign [width::optimum $params 30] w1 il1 iso1
    list [expr {$w1 < $w0}] [expr {$iso1 >= 30 - 1e-6}]
} -result {1 1}

test edge-margin-known {least loss in the middle of five widths} -body {
    width::edge_margin {50 100 150 200 300} {1.6 1.4 1.3 1.35 1.5}
} -result 2
test edge-margin-unsorted {widths in any order give the same margin} -body {
    width::edge_margin {300 150 50 200 100} {1.5 1.3 1.6 1.35 1.4}
} -result 2
test edge-margin-low-end {least loss at the narrowest width is at an end} -body {
    width::edge_margin {50 100 150 200 300} {1.2 1.4 1.5 1.6 1.7}
} -result 0
test edge-margin-high-end {least loss at the widest width is at an end} -body {
    width::edge_margin {50 100 150 200 300} {1.7 1.6 1.5 1.4 1.2}
} -result 0
test edge-margin-garbled {a garbled loss fails} -body {
    width::edge_margin {50 100 150} {1.2 x 1.3}
} -returnCodes error -match glob -result *not\ a\ number*
test edge-margin-short {two widths fail} -body {
    width::edge_margin {50 100} {1.2 1.3}
} -returnCodes error -match glob -result *three\ or\ more*

cleanupTests
