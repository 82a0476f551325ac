source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval body {}

# body-to-substrate resistance of the switch through its ring's inner perimeter, in ohm
proc body::ring_resistance {rho length height} {
    foreach {value what} [list $rho "substrate resistivity" $length "ring length" $height "ring height"] {
        rf::number $value $what
        if {$value <= 0} { error "$what is not positive: $value" }
    }
    return [expr {$rho / (2.0 * ($length + $height))}]
}

# ring sides in metres from the layout script's RING_LENGTH and RING_HEIGHT, given in um
proc body::layout_ring {text} {
    set ring {}
    foreach {name key} {RING_LENGTH length RING_HEIGHT height} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || [catch {rf::number $value}]} {
            error "no number for $name in the layout script"
        }
        dict set ring $key [expr {$value * 1e-6}]
    }
    return $ring
}

# ring sides and resistivity from the .param line of the pemrx_board subcircuit
proc body::board_ring {text} {
    set ring {}
    foreach {name key scale} {ring_length length 1e-6 ring_height height 1e-6 substrate_rho rho 1.0} {
        set pattern [expr {$scale == 1.0 ? "\\m$name=(\[0-9.eE+-\]+)(\\s|$)" : "\\m$name=(\[0-9.eE+-\]+)u(\\s|$)"}]
        if {![regexp -line "^\\.param\\s.*$pattern" $text -> value] || [catch {rf::number $value}]} {
            error "no value for $name on a .param line"
        }
        dict set ring $key [expr {$value * $scale}]
    }
    return $ring
}

# ring sides in metres from the line "trsw ring inner L x H um" that the draw of the switch prints
proc body::drawn_ring {text} {
    if {![regexp {\mtrsw ring inner (\S+) x (\S+) um\M} $text -> length height]} {
        error "the draw printed no trsw ring line"
    }
    set ring {}
    foreach {key value} [list length $length height $height] {
        rf::number $value "ring $key"
        if {$value <= 0} { error "ring $key is not positive: $value" }
        dict set ring $key [expr {$value * 1e-6}]
    }
    return $ring
}
