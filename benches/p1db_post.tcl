set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib p1db.tcl]

if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
set powers {0 5 15 20 25}
# device stress judged at 5 dBm, the least compression point the specification allows
set stress_power 5
set rated_power [p1db::deck_param [rf::read_text [file join $root benches p1db.sp]] rated_dbm]
if {![string is integer -strict $rated_power]} { error "rated_dbm $rated_power is not a whole dBm" }
set frequency 2.441e9
set z0 50.0

# transient from the transmit operating point, the bias network settled there; last 16 periods measured
set t1 16e-9
set t0 [expr {$t1 - 16.0 / $frequency}]

# columns: time, source emf, ant, then ats gts ptx dtx gth stx ars grs prx drx grh srx, sub
set devices {
    tx_series {3 4 5}
    tx_shunt {6 7 8}
    rx_series {9 10 11}
    rx_shunt {12 13 14}
}
set ats 3
set ars 9
set sub 15

proc wave {rows column} {
    set samples {}
    foreach row $rows { lappend samples [list [lindex $row 0] [lindex $row $column]] }
    return $samples
}

# peaks over the whole run, tone onset included, refined between samples as 2 and 5 dBm run at 20 ps steps
proc terminals {rows columns} {
    lassign $columns d g s
    set samples {}
    foreach row $rows {
        lappend samples [list [lindex $row 0] [lindex $row $d] [lindex $row $g] [lindex $row $s] [lindex $row $::sub]]
    }
    return $samples
}

set gains {}
foreach power [lsort -integer -unique [concat $powers $rated_power]] {
    set rows [rf::read_columns [file join $env(SIGNOFF_DIR) p1db_$power.txt] 16]

    set expected [rf::emf_peak $power]
    set found [p1db::fundamental [wave $rows 1] $frequency $t0 $t1]
    if {abs($found / $expected - 1.0) > 0.01} {
        error "source emf $found V differs from $expected V for $power dBm"
    }

    set amplitude [p1db::fundamental [wave $rows 2] $frequency $t0 $t1]
    set delivered [expr {$amplitude * $amplitude / (2.0 * $z0)}]
    set available [expr {1e-3 * pow(10.0, $power / 10.0)}]
    set gain [rf::db10 [expr {$delivered / $available}]]
    if {$power in $powers} { lappend gains $gain }
    puts [format "point: %g dBm in, gain %.3f dB" $power $gain]

    set follow($power) [p1db::follow [wave $rows $sub] [wave $rows $ats] $frequency $t0 $t1]
    set follow_off($power) [p1db::follow [wave $rows $sub] [wave $rows $ars] $frequency $t0 $t1]
    puts [format "substrate_follow_%ddbm = %.4f" $power $follow($power)]
    puts [format "substrate_follow_off_arm_%ddbm = %.4f" $power $follow_off($power)]

    if {$power == $stress_power} {
        foreach {name columns} $devices {
            set peaks [p1db::refined_terminal_peaks [terminals $rows $columns]]
            set peak(vds,$name) [dict get $peaks vds]
            set peak(vgd,$name) [expr {max([dict get $peaks vgd], [dict get $peaks vgs])}]
            set peak(vdb,$name) [expr {max([dict get $peaks vdb], [dict get $peaks vsb])}]
            set stress($name) [lindex [p1db::largest $peaks] 1]
        }
    }
    if {$power == $rated_power} {
        set rated {}
        foreach {name columns} $devices {
            lappend rated [lindex [p1db::largest [p1db::refined_terminal_peaks [terminals $rows $columns]]] 1]
        }
        set rated_voltage [rf::worst_max $rated]
    }
}

puts [format "ip1db_dbm = %.3f" [p1db::compression_point $powers $gains]]
foreach {name -} $devices {
    foreach kind {vds vgd vdb} { puts [format "%s_%s_peak = %.4f" $kind $name $peak($kind,$name)] }
    puts [format "device_voltage_%s = %.4f" $name $stress($name)]
}
set worst {}
foreach {name -} $devices { lappend worst $stress($name) }
puts [format "device_voltage_peak = %.4f" [rf::worst_max $worst]]
puts [format "substrate_follow = %.4f" $follow($stress_power)]
puts [format "substrate_follow_off_arm = %.4f" $follow_off($stress_power)]
puts [format "rated_dbm = %d" $rated_power]
puts [format "device_voltage_rated = %.4f" $rated_voltage]
