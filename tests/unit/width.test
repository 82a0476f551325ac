package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib width.tcl]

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

test edge-ratio-known {least loss at 240 um in a sweep from 120 to 480 um} -body {
    near [width::edge_ratio {120 170 240 340 480} {0.90 0.82 0.80 0.83 0.93}] 2.0 1e-12
} -result 1
test edge-ratio-unsorted {widths in any order give the same ratio} -body {
    list [near [width::edge_ratio {480 240 120 340 170} {0.93 0.80 0.90 0.83 0.82}] 2.0 1e-12] \
         [near [width::edge_ratio {120 170 240 340 480} {0.90 0.79 0.80 0.83 0.93}] [expr {170.0 / 120}] 1e-12]
} -result {1 1}
test edge-ratio-ends {least loss at either end gives 1} -body {
    list [width::edge_ratio {50 100 150} {1.2 1.4 1.5}] [width::edge_ratio {50 100 150} {1.5 1.4 1.2}]
} -result {1.0 1.0}
test edge-ratio-garbled {a garbled loss fails} -body {
    width::edge_ratio {50 100 150} {1.2 x 1.3}
} -returnCodes error -match glob -result *not\ a\ number*
test edge-ratio-short {two widths fail} -body {
    width::edge_ratio {50 100} {1.2 1.3}
} -returnCodes error -match glob -result *three\ or\ more*

test step-near-least {coarse steps outside a factor of 1.5 of the least loss do not count} -body {
    set widths {30 60 85 93 102 112 123 133 146 160 176 193 210 420}
    set losses {1.9 1.4 1.1 1.0 0.95 0.92 0.90 0.89 0.90 0.91 0.93 0.96 1.0 1.3}
    near [width::step_near_least $widths $losses 1.5] 1.1 1e-9
} -result 1
test step-near-least-orders {the same step with the widths in either order, and the coarse end counts once the least loss is there} -body {
    set widths {420 210 193 176 160 146 133 123 112 102 93 85 60 30}
    set losses {1.3 1.0 0.96 0.93 0.91 0.90 0.89 0.90 0.92 0.95 1.0 1.1 1.4 1.9}
    list [near [width::step_near_least $widths $losses 1.5] 1.1 1e-9] \
         [near [width::step_near_least $widths [lreplace $losses end end 0.5] 1.5] 2.0 1e-9]
} -result {1 1}
test step-near-least-garbled {a garbled width fails} -body {
    width::step_near_least {50 q} {1 2} 1.5
} -returnCodes error -match glob -result *not\ a\ number*

test grid-ratio {grid keeps the centre and steps by no more than the ratio} -body {
    set widths [width::grid 240 120 480 1.05]
    set worst 1.0
    foreach a [lrange $widths 0 end-1] b [lrange $widths 1 end] { set worst [expr {max($worst, $b / $a)}] }
    list [expr {[lsearch -exact -real $widths 240] >= 0}] [lindex $widths 0] [lindex $widths end] [expr {$worst <= 1.05 + 1e-3}] [llength $widths]
} -result {1 120.0 480.0 1 31}
test grid-empty {a centre outside the range fails} -body {
    width::grid 600 120 480 1.05
} -returnCodes error -match glob -result {no grid*}

test constrained-min {the isolation limit excludes the widest width} -body {
    list [width::constrained_min {100 200 300} {1.0 0.8 0.7} {30 25 18} 20] \
         [width::constrained_min {300 200 100} {0.7 0.8 1.0} {18 25 30} 20]
} -result {{200 0.8 25} {200 0.8 25}}
test constrained-none {no width reaching the isolation fails} -body {
    width::constrained_min {100 200} {1.0 0.8} {18 19} 20
} -returnCodes error -match glob -result {no width*}
test constrained-garbled {a garbled isolation fails} -body {
    width::constrained_min {100 200} {1.0 0.8} {30 NaN} 20
} -returnCodes error -match glob -result *not\ a\ number*

test difference-orders {model error has the same size in both orders} -body {
    list [near [width::difference_db 0.74 0.50] 0.24 1e-12] [near [width::difference_db 0.50 0.74] 0.24 1e-12]
} -result {1 1}
test difference-missing {a missing loss fails} -body {
    width::difference_db 0.74 ""
} -returnCodes error -match glob -result *not\ a\ number*

test line-known {slope and intercept of 2x + 3} -body {
    lassign [width::line {1 2 4} {5 7 11}] slope intercept
    list [near $slope 2.0 1e-12] [near $intercept 3.0 1e-12]
} -result {1 1}
test line-negative {a falling line keeps its sign} -body {
    lassign [width::line {1 2 4} {1 -1 -5}] slope intercept
    list [near $slope -2.0 1e-12] [near $intercept 3.0 1e-12]
} -result {1 1}
test line-garbled {a garbled point fails} -body {
    width::line {1 2} {2 q}
} -returnCodes error -match glob -result *not\ a\ number*
test line-flat {equal abscissae fail} -body {
    width::line {2 2} {1 3}
} -returnCodes error -match glob -result *equal*

test spice-value {suffixes and exponents} -body {
    list [near [width::spice_value 240u] 240e-6 1e-15] [near [width::spice_value 1.2e-05] 12e-6 1e-15] \
         [near [width::spice_value 2meg] 2e6 1e-6] [near [width::spice_value 3k] 3e3 1e-9] [near [width::spice_value 70U] 70e-6 1e-15]
} -result {1 1 1 1 1}
test spice-value-garbled {a garbled number fails} -body {
    width::spice_value u240
} -returnCodes error -match glob -result {not a spice number*}

proc case {name} {
    set fd [open [file join $::root tests cases $name]]
    set text [read $fd]
    close $fd
    return $text
}
test series-hierarchical {series width from the trsw default} -body {
    near [width::series_width [case trsw_hierarchical.spice]] 240.0 1e-9
} -result 1
test series-flat {series width summed over the fingers of a flat core} -body {
    near [width::series_width [case core_flat.spice]] 54.0 1e-9
} -result 1
test series-neither {a core without the series fingers fails} -body {
    width::series_width [case core_without_switch.spice]
} -returnCodes error -match glob -result {*neither*}
test series-no-default {a trsw subcircuit without its default fails} -body {
    width::series_width ".subckt trsw ant tx rxsw tx_on rx_on vss sub\n.ends"
} -returnCodes error -match glob -result {*no series_width default*}

test series-extracted {series width of a switch extracted alone, fingers drawn either way} -body {
    lassign [width::subcircuit [case trsw_extracted.spice] trsw] ports defaults lines
    set fingers [lmap line $lines { expr {[lindex [width::element $line] 0] eq "mos"
        && [width::mos_key [lrange $line 1 4]] eq {{ats ptx} gts sub} ? $line : [continue]} }]
    list [llength $fingers] [near [width::finger_width $fingers] 36.0 1e-9]
} -result {3 1}
test finger-without-width {a finger without w fails} -body {
    width::finger_width {{X0 ats gts ptx sub sg13_lv_nmos l=0.13u}}
} -returnCodes error -match glob -result {finger without w*}

test subcircuit-ports {ports and defaults of the cell, parameters apart} -body {
    lassign [width::subcircuit [case trsw_hierarchical.spice] trsw] ports defaults lines
    list $ports [near [dict get $defaults series_width] 240e-6 1e-15] [near [dict get $defaults shunt_width] 60e-6 1e-15] [llength $lines]
} -result {{ant tx rxsw tx_on rx_on vss sub} 1 1 2}
test subcircuit-prefix {a subcircuit whose name begins with the cell's is another cell} -body {
    lassign [width::subcircuit ".subckt trsw_model a b w=240\n.ends\n.subckt trsw c d\nCw1 c d 1f\n.ends\n" trsw] ports defaults lines
    list $ports $defaults $lines
} -result {{c d} {} {{Cw1 c d 1f}}}
test subcircuit-missing {a netlist without the cell fails} -body {
    width::subcircuit [case core_flat.spice] trsw
} -returnCodes error -match glob -result {no trsw subcircuit}
test subcircuit-unended {a cell without .ends fails} -body {
    width::subcircuit ".subckt trsw a b\nX0 a b sub rhigh w=0.5u l=7.5u b=0\n" trsw
} -returnCodes error -match glob -result {*no .ends}

test element-kinds {kind and nodes of each element} -body {
    lmap line {{X3 dtx gth stx sub sg13_lv_nmos w=10u} {X4 ant ats sub cap_rfcmim l=70u} {X5 gts tx_on sub rhigh l=7.5u}
        {Cw1 ant ats 5.5e-15} {Rfloat0 net_10_2_0_6 0 1e15}} { width::element $line }
} -result {{mos {dtx gth stx sub}} {mim {ant ats sub}} {resistor {gts tx_on sub}} {capacitor {ant ats}} {resistor {net_10_2_0_6 0}}}
test element-unknown {a device of another model fails} -body {
    width::element {X9 a b dantenna l=0.78u w=0.78u}
} -returnCodes error -match glob -result {*does not model*}
test element-source {a source fails} -body {
    width::element {V1 a 0 dc 1}
} -returnCodes error -match glob -result {not a capacitor, a resistor*}

test node-capacitances {capacitors summed by pair in either order, others dropped} -body {
    lassign [width::subcircuit [case trsw_extracted.spice] trsw] ports defaults lines
    lassign [width::node_capacitances $lines {ant ats ptx sub}] pairs dropped
    list [lsort [dict keys $pairs]] [near [dict get $pairs {ant ats}] 7.0e-15 1e-21] \
        [near [dict get $pairs {ats sub}] 6.4e-14 1e-20] [near $dropped 2.5e-17 1e-24]
} -result {{{ant ats} {ats sub}} 1 1 1}
test node-capacitances-garbled {a garbled capacitance fails} -body {
    width::node_capacitances {{Cw1 ant ats 5.5q-15}} {ant ats}
} -returnCodes error -match glob -result {not a spice number*}
test node-capacitances-empty {a capacitor without a value fails} -body {
    width::node_capacitances {{Cw1 ant ats}} {ant ats}
} -returnCodes error -match glob -result {capacitor without a value*}

test mos-key {a finger drawn either way gives the same key} -body {
    list [width::mos_key {ptx gts ats sub}] [width::mos_key {ats gts ptx sub}]
} -result {{{ats ptx} gts sub} {{ats ptx} gts sub}}
test mos-key-short {a finger with three nodes fails} -body {
    width::mos_key {ats gts ptx}
} -returnCodes error -match glob -result {*four nodes*}

test with-series-width {the default series width is set on the cell's first line alone} -body {
    set text [width::with_series_width [case trsw_hierarchical.spice] 163.4]
    list [near [width::series_width $text] 163.4 1e-9] [string match "*series_width/20*" $text] [string match "*shunt_width=60u*" $text]
} -result {1 1 1}
test with-series-width-missing {a netlist without the default fails} -body {
    width::with_series_width [case core_flat.spice] 240
} -returnCodes error -match glob -result {no trsw subcircuit*}
test with-series-width-garbled {a garbled width fails} -body {
    width::with_series_width [case trsw_hierarchical.spice] 24o
} -returnCodes error -match glob -result {*not a number*}

test rename-cell {the cell and its .ends are renamed, a cell with a longer name is not} -body {
    set text [width::rename_cell [case trsw_extracted.spice] trsw trsw_w240]
    list [llength [lindex [width::subcircuit $text trsw_w240] 2]] [regexp -line {^\.ends trsw_w240$} $text] \
        [regexp -line {^\.subckt trsw_model } $text] [catch {width::subcircuit $text trsw}]
} -result {12 1 1 1}
test rename-cell-missing {a netlist without the cell fails} -body {
    width::rename_cell [case core_flat.spice] trsw trsw_w240
} -returnCodes error -match glob -result {0 trsw subcircuits*}

test bracket-orders {the range is the same with the widths in either order} -body {
    list [lmap x [width::bracket 240 180 1.6] { format %.1f $x }] [lmap x [width::bracket 180 240 1.6] { format %.1f $x }]
} -result {{112.5 384.0} {112.5 384.0}}
test bracket-narrow {a span of 1 fails} -body {
    width::bracket 240 180 1.0
} -returnCodes error -match glob -result {span*}
test bracket-garbled {a garbled width fails} -body {
    width::bracket 240 x 1.6
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
