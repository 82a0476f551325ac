set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib p1db.tcl]

set frequency 2.441e9
set z0 50.0
set t1 16e-9
set t0 [expr {$t1 - 16.0 / $frequency}]

# columns: time, source emf, ant, then ats gts ptx dtx gth stx ars grs prx drx grh srx, sub
set devices {
    tx_series {3 4 5}
    tx_shunt {6 7 8}
    rx_series {9 10 11}
    rx_shunt {12 13 14}
}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_POWER_DBM} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set power [rf::number $env(SIGNOFF_POWER_DBM) power_dbm]
    set rows [rf::read_columns [file join $env(SIGNOFF_DIR) p1db_full.txt] 16]

    set emf {}
    set ant {}
    set substrate {}
    set tx_node {}
    set rx_node {}
    foreach row $rows {
        set t [lindex $row 0]
        lappend emf [list $t [lindex $row 1]]
        lappend ant [list $t [lindex $row 2]]
        lappend tx_node [list $t [lindex $row 3]]
        lappend rx_node [list $t [lindex $row 9]]
        lappend substrate [list $t [lindex $row 15]]
    }
    set expected [rf::emf_peak $power]
    set found [p1db::fundamental $emf $frequency $t0 $t1]
    if {abs($found / $expected - 1.0) > 0.01} {
        error "source emf $found V differs from $expected V for $power dBm"
    }
    set amplitude [p1db::fundamental $ant $frequency $t0 $t1]
    set delivered [expr {$amplitude * $amplitude / (2.0 * $z0)}]
    set available [expr {1e-3 * pow(10.0, $power / 10.0)}]
    set gain [rf::db10 [expr {$delivered / $available}]]

    set follow [p1db::follow $substrate $tx_node $frequency $t0 $t1]
    set follow_off [p1db::follow $substrate $rx_node $frequency $t0 $t1]

    # peaks over the whole run, tone onset included, as in the p1db bench
    set figures {}
    foreach {name columns} $devices {
        lassign $columns d g s
        set terminals {}
        foreach row $rows {
            lappend terminals [list [lindex $row $d] [lindex $row $g] [lindex $row $s] [lindex $row 15]]
        }
        dict for {kind peak} [p1db::terminal_peaks $terminals] {
            dict set figures ${kind}_$name $peak
        }
    }
} message]} {
    puts stderr "p1db_full: $message"
    exit 1
}

puts [format "gain_db = %.4f" $gain]
dict for {name peak} $figures { puts [format "%s = %.4f" $name $peak] }
puts [format "device_voltage_peak = %.4f" [lindex [p1db::largest $figures] 1]]
puts [format "substrate_follow = %.4f" $follow]
puts [format "substrate_follow_off_arm = %.4f" $follow_off]
