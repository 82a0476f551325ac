package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib ratings.tcl]
set cases [file join $root tests cases]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc cell {name} { rf::read_text [file join $::root cells $name.spice] }
proc core_devices {} {
    set texts [dict create]
    foreach name $ratings::cells { dict set texts $name [cell $name] }
    return [ratings::core_devices [cell pemrx_core] $texts]
}
proc record {name} { ratings::read_record [file join $::cases $name] }

# columns of the deck
test columns-known {each node voltage in wrdata order after the time column} -body {
    ratings::columns [rf::read_text [file join $cases rx_ratings_deck.sp]]
} -result {ant 1 xcore.x3.casc 2 lna_d 3}
test columns-current {a current in wrdata fails} -body {
    ratings::columns [rf::read_text [file join $cases rx_ratings_deck_current.sp]]
} -returnCodes error -match glob -result *no\ node\ voltage*
test columns-none {a deck without wrdata fails} -body {
    ratings::columns ".control\nrun\n.endc"
} -returnCodes error -match glob -result *0\ wrdata*

# nodes of core devices
test node-kinds {inner net, core net and core port} -body {
    set ports {lna_g lna_s lna_d sel4 vdd vss}
    set binding {lna_g lna_s lna_d sel4 vdd vss}
    set core {ant lna_g lna_s lna_d vdd vss sub}
    list [ratings::node casc $ports $binding 3 $core] [ratings::node sel4 $ports $binding 3 $core] \
        [ratings::node lna_g $ports $binding 3 $core]
} -result {xcore.x3.casc xcore.sel4 lna_g}
test node-bound {a port bound to another net takes that net} -body {
    ratings::node vg {vg tx_on} {lna_g tx_on} 5 {lna_g}
} -result lna_g
test node-mismatch {binding and ports of unequal length fail} -body {
    ratings::node vg {vg tx_on} {lna_g} 5 {lna_g}
} -returnCodes error -match glob -result *bound*
test devices-count {the switch, lna and bias hold 52, 161 and 35 MOS devices} -body {
    set counts [dict create trsw 0 lna 0 bias 0]
    foreach device [core_devices] { dict incr counts [lindex $device 0] }
    set counts
} -result {trsw 52 lna 161 bias 35}
test devices-terminals {input finger, series switch finger and replica as deck nodes} -body {
    set found {}
    foreach device [core_devices] {
        if {[lindex $device 1] in {xm1_1 xmts1 xmr}} { lappend found $device }
    }
    set found
} -result {{trsw xmts1 xcore.x1.ats xcore.x1.gts xcore.x1.ptx sub} {lna xm1_1 xcore.x3.casc lna_g lna_s vss} {bias xmr xcore.x5.vrep xcore.x5.vmir vss vss}}
test devices-missing-cell {a cell that the core does not hold fails} -body {
    ratings::core_devices [cell pemrx_core] [dict create coil [cell coil]]
} -returnCodes error -match glob -result *does\ not\ hold\ coil*

# worst over devices
test worst-known {the largest pair over two devices} -body {
    ratings::worst {{lna xb1 {vgs 1.0 vdb 1.8}} {trsw xmts1 {vgb 1.5 vds 1.9}}}
} -result {trsw xmts1 vds 1.9}
test worst-reversed {the same with the devices the other way round} -body {
    ratings::worst {{trsw xmts1 {vgb 1.5 vds 1.9}} {lna xb1 {vgs 1.0 vdb 1.8}}}
} -result {trsw xmts1 vds 1.9}
test worst-first {the first of two devices wins when the other is lower} -body {
    ratings::worst {{lna xb1 {vgs 1.0 vdb 2.1}} {trsw xmts1 {vgb 1.5 vds 1.9}}}
} -result {lna xb1 vdb 2.1}
test worst-garbled {a garbled voltage fails} -body {
    ratings::worst {{lna xb1 {vgs 1.0 vdb high}}}
} -returnCodes error -match glob -result *not\ a\ number*
test worst-none {no devices fail} -body {
    ratings::worst {}
} -returnCodes error -result {no devices}

# record
test record-rows {the record's rows as corner, power, volts, cell, device and pair} -body {
    lrange [record rx_ratings_record.csv] 0 1
} -result {{tt -20.0 1.40 lna xb1 vdb} {tt -18.0 1.50 lna xb1 vdb}}
test record-garbled {a voltage that is no number fails} -body {
    record rx_ratings_garbled.csv
} -returnCodes error -match glob -result *not\ a\ number*
test record-unmarked {a record without its header fails} -body {
    record rx_ratings_unmarked.csv
} -returnCodes error -match glob -result *no\ header*
test record-pair {an unknown terminal pair fails} -body {
    record rx_ratings_pair.csv
} -returnCodes error -match glob -result *garbled*
test record-twice {a point given twice fails} -body {
    record rx_ratings_twice.csv
} -returnCodes error -match glob -result *twice*
test record-switch {the switch's columns as the switch's rows} -body {
    lrange [ratings::read_record [file join $cases rx_ratings_record.csv] switch] 2 3
} -result {{tt -16.0 1.50 trsw xmts1 vgd} {tt -14.0 1.90 trsw xmrs1 vgs}}
test record-part {an unknown part fails} -body {
    ratings::read_record [file join $cases rx_ratings_record.csv] lna
} -returnCodes error -match glob -result *neither*
test record-short {a row without the switch's columns fails} -body {
    record rx_ratings_short.csv
} -returnCodes error -match glob -result *garbled*
test record-missing {a missing record fails} -body {
    record rx_ratings_none.csv
} -returnCodes error -match glob -result *no\ file*

# crossings
test crossings-known {tt halfway from -18 to -16 dBm, ff_cold halfway from -20 to -18 dBm, with the device past} -body {
    set result {}
    foreach crossing [ratings::crossings [record rx_ratings_record.csv] {tt ff_cold} 1.6] {
        lassign $crossing corner power cell device pair
        lappend result $corner [format %.3f $power] $cell $device $pair
    }
    set result
} -result {tt -17.000 lna xb1 vdb ff_cold -19.000 lna xs3_1 vgb}
test crossings-switch {the switch alone at tt a quarter of the way from -16 to -14 dBm, none at ff_cold up to -18 dBm} -body {
    set result {}
    foreach crossing [ratings::crossings [ratings::read_record [file join $cases rx_ratings_record.csv] switch] {tt ff_cold} 1.6] {
        lassign $crossing corner power cell device pair
        if {$power ne ""} { set power [format %.3f $power] }
        lappend result $corner $power $cell $device $pair
    }
    set result
} -result {tt -15.500 trsw xmrs1 vgs ff_cold {} top -18.0 {}}
test crossings-top {a corner that never passes gives no power and the top of its sweep} -body {
    ratings::crossings [record rx_ratings_record.csv] {tt} 2.0
} -result {{tt {} top -14.0 {}}}
test crossings-lowest {a corner past the limit at its lowest power fails} -body {
    ratings::crossings [record rx_ratings_record.csv] {tt} 1.3
} -returnCodes error -match glob -result *already\ above*
test crossings-missing-corner {a corner without rows fails} -body {
    ratings::crossings [record rx_ratings_record.csv] {tt ss_hot} 1.6
} -returnCodes error -match glob -result *ss_hot*

# earliest over corners
test earliest-known {ff_cold comes first} -body {
    ratings::earliest {{tt -17.0 lna xb1 vdb} {ff_cold -19.0 trsw xmts1 vgd}}
} -result {ff_cold -19.0 trsw xmts1 vgd}
test earliest-reversed {the same with the corners the other way round} -body {
    ratings::earliest {{ff_cold -19.0 trsw xmts1 vgd} {tt -17.0 lna xb1 vdb}}
} -result {ff_cold -19.0 trsw xmts1 vgd}
test earliest-skips-top {a corner without a crossing is passed over} -body {
    ratings::earliest {{tt {} top 15 {}} {ss_hot -12.5 lna xb1 vdb}}
} -result {ss_hot -12.5 lna xb1 vdb}
test earliest-none {no corner with a crossing fails} -body {
    ratings::earliest {{tt {} top 15 {}}}
} -returnCodes error -result {no corner passes the limit}
test earliest-garbled {a garbled power fails} -body {
    ratings::earliest {{tt -1x lna xb1 vdb}}
} -returnCodes error -match glob -result *not\ a\ number*

cleanupTests
