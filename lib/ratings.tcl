set here [file dirname [file normalize [info script]]]
source [file join $here rf.tcl]
source [file join $here p1db.tcl]
source [file join $here tx.tcl]

namespace eval ratings {
    # cells whose devices the receive sweep judges, by their instance in pemrx_core
    variable cells {trsw lna bias}
}

# column of each vector that a deck's wrdata line writes, counted from 1 after the time column
proc ratings::columns {deck} {
    set lines [regexp -all -inline -line {^\s*wrdata\s+\S+\s+(.*)$} $deck]
    if {[llength $lines] != 2} { error "the deck holds [expr {[llength $lines] / 2}] wrdata lines, not one" }
    set columns [dict create]
    set index 1
    foreach vector [lindex $lines 1] {
        if {![regexp {^v\(([^()\s]+)\)$} $vector -> net]} { error "wrdata writes '$vector', which is no node voltage" }
        if {[dict exists $columns $net]} { error "wrdata writes $net twice" }
        dict set columns $net $index
        incr index
    }
    return $columns
}

# node of a net of a core instance, in a deck where the core is xcore and the top nets carry the core's port names:
# a core port keeps its name, a core net is xcore.NET and an inner net of the instance xcore.xN.NET
proc ratings::node {net ports binding instance core_ports} {
    if {[llength $ports] != [llength $binding]} { error "[llength $binding] nets bound to [llength $ports] ports" }
    set index [lsearch -exact $ports $net]
    if {$index < 0} { return "xcore.x$instance.$net" }
    set outer [lindex $binding $index]
    if {$outer in $core_ports} { return $outer }
    return "xcore.$outer"
}

# MOS devices of the named cells of pemrx_core as {cell name drain gate source body}, each terminal given
# as its deck node, from the core's text and the text of each cell
proc ratings::core_devices {core texts} {
    if {![regexp {(?n)^\.subckt pemrx_core ([^\n]*)$} $core -> core_ports]} { error "no subcircuit pemrx_core" }
    set devices {}
    dict for {cell text} $texts {
        set lines [regexp -all -inline -line "^x(\\d+)\\s+(\[^\\n\]*)\\s+$cell\\s*\$" $core]
        if {[llength $lines] != 3} { error "pemrx_core does not hold $cell once" }
        lassign $lines - instance binding
        lassign [tx::devices $text $cell] words cell_devices
        set ports {}
        foreach word $words {
            if {![string match *=* $word]} { lappend ports $word }
        }
        foreach device $cell_devices {
            set terminals {}
            foreach net [lrange $device 1 4] {
                lappend terminals [ratings::node $net $ports $binding $instance $core_ports]
            }
            lappend devices [list $cell [lindex $device 0] {*}$terminals]
        }
    }
    return $devices
}

# largest terminal pair over devices, as {cell name pair volts}; devices is a list of {cell name peaks}, peaks a
# dict of pair and volts; the first of equal values wins
proc ratings::worst {devices} {
    if {![llength $devices]} { error "no devices" }
    set best ""
    foreach device $devices {
        if {[llength $device] != 3} { error "device '$device' is not {cell name peaks}" }
        lassign $device cell name peaks
        lassign [p1db::largest $peaks] pair volts
        if {$best eq "" || $volts > [lindex $best 3]} { set best [list $cell $name $pair $volts] }
    }
    return $best
}

# rows of a receive sweep record as {corner power volts cell device pair}: the largest over every device, or with
# part switch the largest over the switch's devices
proc ratings::read_record {file {part all}} {
    if {$part ni {all switch}} { error "part '$part' is neither all nor switch" }
    set header {corner ant_dbm gain_db device_voltage cell device pair switch_voltage switch_device switch_pair}
    set rows {}
    set seen [dict create]
    foreach line [split [rf::read_text $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {$line eq [join $header ,]} { set header ""; continue }
        if {$header ne ""} { error "$file has no header [join $header ,]" }
        set fields [split $line ,]
        if {[llength $fields] != 10} { error "$file has a garbled row: $line" }
        lassign $fields corner power gain volts cell device pair switch_volts switch_device switch_pair
        foreach word [list $corner $cell $device $switch_device] {
            if {![regexp {^\w+$} $word]} { error "$file has a garbled row: $line" }
        }
        foreach word [list $pair $switch_pair] {
            if {$word ni {vgs vgd vgb vds vdb vsb}} { error "$file has a garbled row: $line" }
        }
        set power [expr {double([rf::number $power "power in $file"])}]
        foreach number [list $gain $volts $switch_volts] { rf::number $number "field in $file" }
        if {[dict exists $seen $corner $power]} { error "$file holds $corner at $power dBm twice" }
        dict set seen $corner $power 1
        if {$part eq "switch"} {
            lappend rows [list $corner $power $switch_volts trsw $switch_device $switch_pair]
        } else {
            lappend rows [list $corner $power $volts $cell $device $pair]
        }
    }
    if {$header ne ""} { error "$file has no header [join $header ,]" }
    if {![llength $rows]} { error "$file holds no rows" }
    return $rows
}

# at each corner the antenna power at which the largest voltage first passes limit, interpolated linearly in
# volts between the swept powers around it, with the device and pair largest at the first power past it:
# {corner power cell device pair}, power empty when no point passes, then "top" and the highest power
proc ratings::crossings {rows corners limit} {
    set limit [rf::number $limit limit]
    if {![llength $corners]} { error "no corners" }
    set result {}
    foreach corner $corners {
        set points {}
        foreach row $rows {
            if {[lindex $row 0] eq $corner} { lappend points [lrange $row 1 end] }
        }
        if {[llength $points] < 2} { error "fewer than two powers at $corner" }
        set points [lsort -real -index 0 $points]
        set powers {}
        set volts {}
        foreach point $points {
            lappend powers [lindex $point 0]
            lappend volts [lindex $point 1]
        }
        set crossing [p1db::first_above $powers $volts $limit]
        if {$crossing eq ""} {
            lappend result [list $corner "" top [lindex $powers end] ""]
            continue
        }
        foreach point $points {
            if {[lindex $point 1] > $limit} {
                lappend result [list $corner $crossing {*}[lrange $point 2 4]]
                break
            }
        }
    }
    return $result
}

# the crossing that comes at the lowest power over corners, from ratings::crossings; the first of equal powers
# wins, and a corner without a crossing counts only when no corner has one, which is an error
proc ratings::earliest {crossings} {
    set best ""
    foreach crossing $crossings {
        if {[llength $crossing] != 5} { error "crossing '$crossing' is not {corner power cell device pair}" }
        set power [lindex $crossing 1]
        if {$power eq ""} continue
        rf::number $power power
        if {$best eq "" || $power < [lindex $best 1]} { set best $crossing }
    }
    if {$best eq ""} { error "no corner passes the limit" }
    return $best
}
