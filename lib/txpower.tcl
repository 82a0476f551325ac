source [file join [file dirname [file normalize [info script]]] trim.tcl]
namespace eval txpower {
    variable codes 8
    variable mid 4
    # antenna power from 0 to 0.9 dBm: at least 0 dBm, and low in the window for the transmit supply budget;
    # 2 dBm into tx lies above it after the switch's least transmit loss
    variable target 0.45
    variable window 0.45
}

# power-versus-code curve as a dict code -> dBm at the antenna
proc txpower::read_curve {path} {
    variable codes
    return [trim::read_code_curve $path $codes "make txpower-curve" ant_dbm "power curve"]
}

# code whose predicted antenna power is nearest the target, from one antenna power at mid code;
# returns {code predicted_dbm clamp}
proc txpower::pick {curve power_mid {target ""}} {
    variable codes
    variable mid
    if {$target eq ""} { set target $txpower::target }
    rf::number $power_mid "output power at mid code"
    return [trim::nearest $curve $codes $mid $power_mid $target "power curve"]
}

proc txpower::accepted {predicted} {
    variable target
    variable window
    rf::number $predicted "predicted output power"
    return [expr {abs($predicted - $target) <= $window}]
}

proc txpower::write_curve {path header curve} {
    variable codes
    return [trim::write_code_curve $path $header $curve $codes ant_dbm]
}

# the curve that the tx bench printed as ant_dbm_code_N = value
proc txpower::curve_from_log {log} {
    variable codes
    return [trim::code_values $log ant_dbm_code $codes "the tx bench" power]
}

# largest step between neighbouring codes and the span from code 0 to the last, in dB
proc txpower::steps {curve} {
    variable codes
    if {[dict size $curve] != $codes} { error "power curve has [dict size $curve] codes, not $codes" }
    set largest -Inf
    for {set code 1} {$code < $codes} {incr code} {
        set step [expr {[dict get $curve $code] - [dict get $curve [expr {$code - 1}]]}]
        if {$step <= 0} { error "power falls or stays from code [expr {$code - 1}] to $code" }
        set largest [expr {max($largest, $step)}]
    }
    return [list $largest [expr {[dict get $curve [expr {$codes - 1}]] - [dict get $curve 0]}]]
}
