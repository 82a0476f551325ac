set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib tone.tcl]

set frequency 2.441e9
set edge 7.0e-6
set tx_window {6.01e-6 6.02e-6}
set rx_start 20.0e-6
set rx_window {20.01e-6 20.02e-6}
set band 5e-3

# columns: time, lna_g, ant, out, txemf, antemf
if {[catch {
    set rows [rf::read_columns [file join $env(SIGNOFF_DIR) frontend.txt] 6]
} message]} {
    puts stderr "frontend: $message"
    exit 1
}

proc column {rows index} {
    set pairs {}
    foreach row $rows {
        lappend pairs [list [lindex $row 0] [lindex $row $index]]
    }
    return $pairs
}

proc amplitude {rows index window} {
    lassign $window t0 t1
    return [tone::amplitude [column $rows $index] $::frequency $t0 $t1]
}

# source emf against the deck's sources
proc check_emf {measured dbm} {
    set expected [rf::emf_peak $dbm]
    if {abs($measured / $expected - 1.0) > 0.01} {
        error "source emf $measured V differs from $expected V for $dbm dBm"
    }
}

if {[catch {
    set tx_emf [amplitude $rows 4 $tx_window]
    check_emf $tx_emf 0.0
    set tx_ant [amplitude $rows 2 $tx_window]
    set tx_loss_db [rf::loss_db [expr {2.0 * $tx_ant / $tx_emf}]]

    # gate settling, against its value when the receive tone starts
    set final ""
    foreach row $rows {
        if {[lindex $row 0] >= $rx_start} {
            break
        }
        set final [lindex $row 1]
    }
    if {$final eq ""} {
        error "no samples before the receive tone"
    }
    set last_out $edge
    foreach row $rows {
        lassign $row time gate
        if {$time < $edge} continue
        if {$time >= $rx_start} break
        if {abs($gate - $final) > $band} {
            set last_out $time
        }
    }
    set settle [expr {$last_out - $edge}]

    # a gate still drifting at the tone would read as settled at its end,
    # so the last fifth of the quiet time must lie inside the band
    if {$last_out > $rx_start - 0.2 * ($rx_start - $edge)} {
        error [format "LNA gate settled only %.2f us after the edge, too close to the receive window at %.2f us" \
            [expr {$settle * 1e6}] [expr {($rx_start - $edge) * 1e6}]]
    }

    set rx_emf [amplitude $rows 5 $rx_window]
    check_emf $rx_emf -40.0
    set rx_out [amplitude $rows 3 $rx_window]
    set rx_gain_db [rf::db20 [expr {2.0 * $rx_out / $rx_emf}]]
} message]} {
    puts stderr "frontend: $message"
    exit 1
}

puts [format "tx_loss_db = %.3f" $tx_loss_db]
puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
puts [format "rx_gain_db = %.3f" $rx_gain_db]
