set root [pwd]
source [file join $root lib rf.tcl]

set start 2.0e-6
set slot 0.5e-6
set codes 32

# trapezoid mean of one column over t0..t1
proc mean {rows index t0 t1} {
    set area 0.0
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne ""} {
            lassign $previous ta va
            set ta [expr {max($ta, $t0)}]
            set tb [expr {min($time, $t1)}]
            if {$tb > $ta} {
                set area [expr {$area + 0.5 * ($va + [lindex $row $index]) * ($tb - $ta)}]
            }
        }
        set previous [list $time [lindex $row $index]]
        if {$time >= $t1} break
    }
    if {[lindex $rows end 0] < $t1} {
        error "samples end before $t1"
    }
    return [expr {$area / ($t1 - $t0)}]
}

# columns: time, vdd, current into the supply's plus node
if {[catch {
    set rows [rf::read_columns [file join $env(SIGNOFF_DIR) power.txt] 3]
    set powers {}
    for {set code 0} {$code < $codes} {incr code} {
        set t0 [expr {$start + ($code + 0.5) * $slot}]
        set t1 [expr {$start + ($code + 1) * $slot}]
        set volts [mean $rows 1 $t0 $t1]
        set amps [expr {-[mean $rows 2 $t0 $t1]}]
        lappend powers [rf::power_mw $volts $amps]
    }
    set worst [rf::worst_max $powers]
} message]} {
    puts stderr "power: $message"
    exit 1
}
puts [format "power_mw = %.3f" $worst]
