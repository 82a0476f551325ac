source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval mim {
    # the kit's Magic extraction rules, metal5 to substrate, nominal variant: aF/um2 and aF/um
    variable area_cap 7.136
    variable fringe_cap 27.527
    # metal5 plate of the kit's rfcmim PCell, read from the drawn 70 um cell: 0.6 um beyond the mim on
    # every side, and a feed tab of 5 by 3 um
    variable plate_margin 0.6
    variable feed_length 5.0
    variable feed_width 3.0
}

# substrate capacitance that Magic gives the metal5 plate of one rfcmim of w by l um, in farad
proc mim::plate_cap {w l} {
    variable area_cap
    variable fringe_cap
    variable plate_margin
    variable feed_length
    variable feed_width
    foreach value [list $w $l] {
        rf::number $value "mim side"
        if {$value <= 0} { error "mim side is not positive: $value" }
    }
    set width [expr {$w + 2.0 * $plate_margin}]
    set length [expr {$l + 2.0 * $plate_margin}]
    set area [expr {$width * $length + $feed_length * $feed_width}]
    set perimeter [expr {2.0 * ($width + $length + $feed_length)}]
    return [expr {1e-18 * ($area_cap * $area + $fringe_cap * $perimeter)}]
}

proc mim::micron {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number]} { error "size '$value' is not in um" }
    return [rf::number $number]
}

# an extracted netlist with each rfcmim's plate capacitance taken off its bottom plate's capacitor to the
# substrate pin; returns the netlist and a list of {node removed_farad}
proc mim::strip_plates {text} {
    set lines [split $text \n]
    set plates {}
    foreach line $lines {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+cap_rfcmim\s+(.*)$} $line -> plus minus bulk rest]} continue
        if {![regexp {\ml=(\S+)} $rest -> l] || ![regexp {\mw=(\S+)} $rest -> w]} { error "rfcmim without w and l: '$line'" }
        lappend plates [list $minus $bulk [mim::plate_cap [mim::micron $w] [mim::micron $l]]]
    }
    if {![llength $plates]} { error "the netlist holds no rfcmim" }
    set removed {}
    foreach plate $plates {
        lassign $plate node bulk farad
        set found -1
        set index 0
        foreach line $lines {
            if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]
                && ([list $a $b] eq [list $node $bulk] || [list $a $b] eq [list $bulk $node])} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} { error "no capacitor from $node to $bulk" }
        set left [expr {[rf::number $value] - $farad}]
        if {$left < 0} { error "the capacitor from $node to $bulk, $value F, is smaller than its plate's $farad F" }
        lset lines $found [lreplace [lindex $lines $found] 3 3 [format %.6g $left]]
        lappend removed [list $node $farad]
    }
    return [list [join $lines \n] $removed]
}
