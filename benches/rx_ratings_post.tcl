set root [pwd]
source [file join $root lib ratings.tcl]

set z0 50.0

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_POWER_DBM SIGNOFF_VDD} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set power [rf::number $env(SIGNOFF_POWER_DBM) power_dbm]
    set vdd [rf::number $env(SIGNOFF_VDD) supply]

    set deck [rf::read_text [file join $root benches rx_ratings.sp]]
    set columns [ratings::columns $deck]
    set frequency [p1db::deck_param $deck frequency]
    set periods [p1db::deck_param $deck periods]
    set rows [rf::read_columns [file join $env(SIGNOFF_DIR) rx_ratings.txt] [expr {[dict size $columns] + 1}]]
    set t1 [lindex $rows end 0]
    set t0 [expr {$t1 - $periods / $frequency}]

    set core [rf::read_text [file join $root cells pemrx_core.spice]]
    set texts [dict create]
    foreach cell $ratings::cells {
        dict set texts $cell [rf::read_text [file join $root cells $cell.spice]]
    }
    set devices [ratings::core_devices $core $texts]

    # samples in the window of each node
    set window {}
    foreach row $rows {
        if {[lindex $row 0] >= $t0} { lappend window $row }
    }
    proc trace {net} {
        global window columns
        set samples {}
        set column [dict get $columns $net]
        foreach row $window { lappend samples [list [lindex $row 0] [lindex $row $column]] }
        return $samples
    }

    set expected [rf::emf_peak $power]
    set found [p1db::fundamental [trace source] $frequency $t0 $t1]
    if {abs($found / $expected - 1.0) > 0.01} {
        error "source emf $found V differs from $expected V for $power dBm"
    }
    set amplitude [p1db::fundamental [trace out] $frequency $t0 $t1]
    set available [expr {1e-3 * pow(10.0, $power / 10.0)}]
    set gain [rf::db10 [expr {$amplitude * $amplitude / (2.0 * $z0) / $available}]]

    # devices that share all four nodes are judged once, under the first name
    set judged [dict create]
    set results {}
    foreach device $devices {
        lassign $device cell name drain gate source body
        set key [list $drain $gate $source $body]
        if {[dict exists $judged $key]} continue
        dict set judged $key $name
        set samples {}
        foreach row $window {
            set sample [list [lindex $row 0]]
            foreach node $key {
                switch -- $node {
                    vss { lappend sample 0.0 }
                    vdd { lappend sample $vdd }
                    default {
                        if {![dict exists $columns $node]} { error "the deck does not write node $node of $cell $name" }
                        lappend sample [lindex $row [dict get $columns $node]]
                    }
                }
            }
            lappend samples $sample
        }
        lappend results [list $cell $name [p1db::refined_terminal_peaks $samples]]
    }

    set switch {}
    set receiver {}
    foreach result $results {
        if {[lindex $result 0] eq "trsw"} { lappend switch $result } else { lappend receiver $result }
    }
    set worst [ratings::worst $results]
    set worst_switch [ratings::worst $switch]
    set worst_receiver [ratings::worst $receiver]
} message]} {
    puts stderr "rx_ratings: $message"
    exit 1
}

puts [format "gain_db = %.4f" $gain]
puts [format "device_voltage = %.4f" [lindex $worst 3]]
puts "worst_device: [lrange $worst 0 2]"
puts [format "switch_voltage = %.4f" [lindex $worst_switch 3]]
puts "worst_switch_device: [lrange $worst_switch 0 2]"
puts [format "lna_voltage = %.4f" [lindex $worst_receiver 3]]
puts "worst_lna_device: [lrange $worst_receiver 0 2]"
puts "devices_judged = [dict size $judged]"
