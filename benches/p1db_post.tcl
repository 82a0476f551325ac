set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib p1db.tcl]

if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
set powers {0 5 15 20 25}
# device stress judged at 5 dBm, the least compression point the specification allows
set stress_power 5
set frequency 2.441e9
set z0 50.0

# transient from the transmit operating point, the bias network settled there; last 16 periods measured
set t1 16e-9
set t0 [expr {$t1 - 16.0 / $frequency}]

# columns: time, ant, then ats gts ptx dtx gth stx ars grs prx drx grh srx, sub
set devices {
    tx_series {1 2 3}
    tx_shunt {4 5 6}
    rx_series {7 8 9}
    rx_shunt {10 11 12}
}
foreach {name -} $devices { foreach kind {vds vgd vdb} { set peak($kind,$name) 0.0 } }

set gains {}
foreach power $powers index {1 2 3 4 5} {
    set rows [rf::read_columns [file join $env(SIGNOFF_DIR) p1db$index.txt] 15]
    set ant {}
    foreach row $rows { lappend ant [list [lindex $row 0] [lindex $row 1]] }
    set amplitude [p1db::fundamental $ant $frequency $t0 $t1]
    set delivered [expr {$amplitude * $amplitude / (2.0 * $z0)}]
    set available [expr {1e-3 * pow(10.0, $power / 10.0)}]
    lappend gains [rf::db10 [expr {$delivered / $available}]]
    puts [format "point: %g dBm in, gain %.3f dB" $power [lindex $gains end]]

    if {$power != $stress_power} continue
    foreach {name columns} $devices {
        lassign $columns d g s
        set terminals {}
        set vds {}
        set vgd {}
        set vdb {}
        foreach row $rows {
            set vd [lindex $row [expr {$d + 1}]]
            set vg [lindex $row [expr {$g + 1}]]
            set vs [lindex $row [expr {$s + 1}]]
            set vb [lindex $row 14]
            lappend terminals [list $vd $vg $vs $vb]
            lappend vds [expr {$vd - $vs}]
            lappend vgd [expr {$vg - $vd}] [expr {$vg - $vs}]
            lappend vdb [expr {$vd - $vb}] [expr {$vs - $vb}]
        }
        foreach kind {vds vgd vdb} {
            set peak($kind,$name) [expr {max($peak($kind,$name), [p1db::peak [set $kind]])}]
        }
        set stress($name) [p1db::stress $terminals]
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
