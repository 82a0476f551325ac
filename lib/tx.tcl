set here [file dirname [file normalize [info script]]]
source [file join $here rf.tcl]
source [file join $here tone.tcl]
source [file join $here p1db.tcl]
source [file join $here spice.tcl]
namespace eval tx {
    variable channels {2.402e9 2.441e9 2.480e9}
    # settling of the match from the transmit operating point, then whole periods measured
    variable settle 3e-9
    variable periods 8
    variable z0 50.0
    # switch devices as {drain gate source} in the core's switch instance
    variable switch_devices {
        tx_series {ats gts ptx}
        tx_shunt {dtx gth stx}
        rx_series {ars grs prx}
        rx_shunt {drx grh srx}
    }
}

# dBm of a tone of the given peak amplitude across r
proc tx::dbm {amplitude {r 50.0}} {
    rf::number $amplitude amplitude
    if {$amplitude <= 0} { error "amplitude $amplitude V holds no power" }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $r) / 1e-3)}]
}

# window of whole periods that ends at stop
proc tx::window {stop frequency periods} {
    rf::number $stop "window end"
    rf::number $frequency frequency
    if {$frequency <= 0 || $periods < 1} { error "no window of $periods periods at $frequency Hz" }
    return [list [expr {$stop - $periods / $frequency}] $stop]
}

# mean of the product of the two value columns over t0..t1, samples {time a b}, trapezoid rule
proc tx::mean_product {rows t0 t1} {
    if {$t1 <= $t0} { error "empty window $t0..$t1" }
    set area 0.0
    set previous ""
    foreach row $rows {
        if {[llength $row] != 3} { error "sample '$row' is not {time a b}" }
        lassign $row time a b
        foreach x $row { rf::number $x sample }
        set product [expr {$a * $b}]
        if {$previous ne ""} {
            lassign $previous ta pa
            set lo [expr {max($ta, $t0)}]
            set hi [expr {min($time, $t1)}]
            if {$hi > $lo} {
                set slope [expr {($product - $pa) / ($time - $ta)}]
                set plo [expr {$pa + $slope * ($lo - $ta)}]
                set phi [expr {$pa + $slope * ($hi - $ta)}]
                set area [expr {$area + 0.5 * ($plo + $phi) * ($hi - $lo)}]
            }
        }
        set previous [list $time $product]
    }
    if {[lindex $rows 0 0] > $t0 || [lindex $rows end 0] < $t1 * (1.0 - 1e-12)} {
        error "samples do not cover the window $t0..$t1"
    }
    return [expr {$area / ($t1 - $t0)}]
}

# power of each harmonic order of frequency, in dBm across r, over whole periods of the fundamental
proc tx::harmonics_dbm {rows frequency orders t0 t1 {r 50.0}} {
    set powers {}
    foreach order $orders {
        set amplitude [tone::amplitude $rows [expr {$order * $frequency}] $t0 $t1 [expr {1.0 / $frequency}]]
        lappend powers [tx::dbm [expr {max($amplitude, 1e-12)}] $r]
    }
    return $powers
}

# bound, in dBm across r, on every tone of a waveform over t0..t1: no tone's amplitude exceeds the
# waveform's swing from least to greatest; a swing under 1 nV reads as 1 nV, -170 dBm
proc tx::quiet_dbm {rows t0 t1 {r 50.0}} {
    set least Inf
    set greatest -Inf
    set inside 0
    foreach row $rows {
        lassign $row time value
        rf::number $time time
        rf::number $value sample
        if {$time < $t0 || $time > $t1} continue
        incr inside
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    if {$inside < 2} { error "fewer than two samples in $t0..$t1" }
    return [tx::dbm [expr {max($greatest - $least, 1e-9)}] $r]
}

# MOS devices of a cell's text as {name drain gate source body}
proc tx::devices {text cell} {
    if {![regexp "(?n)^\\.subckt $cell (\[^\\n\]*)\$" $text -> ports]} { error "no subcircuit $cell" }
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".subckt $cell *" $line]} { set inside 1; continue }
        if {[string match ".ends*" $line]} { set inside 0 }
        if {!$inside || ![regexp -nocase {^x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_[np]mos\y} $line]} continue
        lappend devices [lrange $line 0 4]
    }
    if {![llength $devices]} { error "subcircuit $cell holds no MOS device" }
    return [list $ports $devices]
}

# probe of each net of a core instance: its ports as bound at the core's level, where a core port keeps
# its name at the top and a core net is xcore.NET; its inner nets as the netlist names them, flat
# xcore.x6_net once extracted and xcore.x6.net in the schematic
proc tx::probes {nets ports binding instance extracted} {
    set core_ports {lo txp2 txp1 txp0 drv vdd vss sub}
    set probes [dict create]
    foreach net $nets {
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            set outer [lindex $binding $index]
            dict set probes $net [expr {$outer in $core_ports ? $outer : "xcore.$outer"}]
        } elseif {$extracted} {
            dict set probes $net "xcore.x${instance}_$net"
        } else {
            dict set probes $net "xcore.x$instance.$net"
        }
    }
    return $probes
}
