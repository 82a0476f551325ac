set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib tone.tcl]
source [file join $root lib iip3.tcl]

set pin_dbm -30.0
set low 2.440e9
set high 2.450e9
set period 100e-9
set window {10e-9 110e-9}

# columns: time, out, source emf
if {[catch {
    set rows [rf::read_columns [file join $env(SIGNOFF_DIR) iip3.txt] 3]
    foreach index {1 2} {
        set pairs($index) {}
        foreach row $rows {
            lappend pairs($index) [list [lindex $row 0] [lindex $row $index]]
        }
    }
    lassign $window t0 t1
    foreach frequency [list $low $high] {
        set emf [tone::amplitude $pairs(2) $frequency $t0 $t1 $period]
        set expected [rf::emf_peak $pin_dbm]
        if {abs($emf / $expected - 1.0) > 0.01} {
            error "tone emf $emf V differs from $expected V for $pin_dbm dBm"
        }
    }
    set fund_low [tone::amplitude $pairs(1) $low $t0 $t1 $period]
    set fund_high [tone::amplitude $pairs(1) $high $t0 $t1 $period]
    set im3_low [tone::amplitude $pairs(1) [expr {2 * $low - $high}] $t0 $t1 $period]
    set im3_high [tone::amplitude $pairs(1) [expr {2 * $high - $low}] $t0 $t1 $period]
    set result [iip3::worst_dbm $pin_dbm $fund_low $im3_low $fund_high $im3_high]
} message]} {
    puts stderr "iip3: $message"
    exit 1
}
puts [format "iip3_dbm = %.2f" $result]
