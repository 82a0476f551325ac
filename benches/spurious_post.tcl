set root [pwd]
source [file join $root lib tx.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} { error "SIGNOFF_DIR and SIGNOFF_VDD must be set" }
set vdd [rf::number $env(SIGNOFF_VDD) supply]
set frequency 2.441e9
# every harmonic of lo up to 12.75 GHz
set orders {1 2 3 4 5}

# the kick must reach the antenna above the row's -60 dBm, or the quiet figure after it could not fail
set antenna [rf::read_columns [file join $env(SIGNOFF_DIR) quiet.txt] 2]
set kick [tx::quiet_dbm $antenna 0.15e-9 2e-9]
if {$kick < -60} { error [format "the supply step reached ANT at %.2f dBm only" $kick] }
puts [format "kick_dbm = %.2f" $kick]
puts [format "quiet_dbm = %.2f" [tx::quiet_dbm $antenna 10e-9 20e-9]]

set supply {}
foreach row [rf::read_columns [file join $env(SIGNOFF_DIR) idle.txt] 2] {
    lassign $row time amps
    lappend supply [list $time $vdd [expr {-$amps}]]
}
set watts [tx::mean_product $supply 10e-9 20e-9]
if {$watts <= 0} { error "the supply delivers no power in transmit" }
puts [format "idle_power_uw = %.3f" [expr {$watts * 1e6}]]

set rows [rf::read_columns [file join $env(SIGNOFF_DIR) receive.txt] 2]
lassign [tx::window 9e-9 $frequency 12] t0 t1
set powers [tx::harmonics_dbm $rows $frequency $orders $t0 $t1]
foreach order $orders power $powers {
    puts [format "rx_harmonic_%d_dbm = %.2f" $order $power]
}
puts [format "rx_spur_dbm = %.2f" [rf::worst_max $powers]]
