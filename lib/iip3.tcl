source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval iip3 {}

# input third-order intercept from the input power per tone and the output
# amplitudes of one fundamental and the IM3 product beside it
proc iip3::iip3_dbm {pin_dbm fundamental im3} {
    foreach {value what} [list $pin_dbm "input power" $fundamental "fundamental amplitude" $im3 "IM3 amplitude"] {
        rf::number $value $what
    }
    if {$fundamental <= 0 || $im3 <= 0} {
        error "amplitudes must be positive: fundamental $fundamental, IM3 $im3"
    }
    if {$im3 >= $fundamental} {
        error "IM3 amplitude $im3 is not below the fundamental $fundamental"
    }
    return [expr {$pin_dbm + 10.0 * log10($fundamental / $im3)}]
}

# the worse of the lower and upper products counts
proc iip3::worst_dbm {pin_dbm fund_low im3_low fund_high im3_high} {
    set low [iip3::iip3_dbm $pin_dbm $fund_low $im3_low]
    set high [iip3::iip3_dbm $pin_dbm $fund_high $im3_high]
    return [expr {min($low, $high)}]
}
