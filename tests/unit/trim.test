package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib trim.tcl]
set cases [file join $root tests cases]

# the linear case curve is 8 dB + 0.25 dB per code, 11.75 dB at code 15
set curve [trim::read_curve [file join $cases gain_curve_linear.csv]]

test trim-read-1 {reads all 32 codes} {
    list [dict size $curve] [dict get $curve 0] [dict get $curve 31]
} {32 8.0 15.75}

test trim-pick-1 {gain at mid on the curve picks code 16} {
    trim::pick $curve 11.75
} {16 12.0 none}

test trim-pick-2 {half a dB high at mid moves two codes down, not up} {
    trim::pick $curve 12.5
} {13 12.0 none}

test trim-pick-3 {a low part needs code 31} {
    trim::pick $curve 8.0
} {31 12.0 none}

test trim-pick-4 {a high part needs code 0} {
    trim::pick $curve 15.75
} {0 12.0 none}

test trim-pick-5 {nearest code between two} {
    lrange [trim::pick $curve 11.85] 0 0
} {16}

test trim-clamp-1 {target above the curve clamps to 31} {
    trim::pick $curve 7.0
} {31 11.0 high}

test trim-clamp-2 {target below the curve clamps to 0} {
    trim::pick $curve 16.5
} {0 12.75 low}

test trim-pick-garbled-gain {a non-numeric gain fails} -body {
    trim::pick $curve abc
} -returnCodes error -match glob -result {*not a number*}

test trim-read-missing-file {a missing curve fails} -body {
    trim::read_curve [file join $cases no_such_curve.csv]
} -returnCodes error -match glob -result {*missing*}

test trim-read-garbled {a garbled row fails} -body {
    trim::read_curve [file join $cases gain_curve_garbled.csv]
} -returnCodes error -match glob -result {*garbled*}

test trim-read-missing-code {a curve without code 20 fails} -body {
    trim::read_curve [file join $cases gain_curve_missing_code.csv]
} -returnCodes error -match glob -result {*no row for code 20*}

test trim-read-unmarked {a curve without its generated-by line fails} -body {
    trim::read_curve [file join $cases gain_curve_unmarked.csv]
} -returnCodes error -match glob -result {*make trim-curve*}

# gains as the dac post prints them, code n at 7 + n / 4 dB
proc post_log {{skip -1} {bad -1}} {
    set lines {}
    for {set code 0} {$code < 32} {incr code} {
        if {$code == $skip} continue
        set gain [expr {$code == $bad ? "nan" : 7.0 + $code / 4.0}]
        lappend lines [format "gain_code_%02d = %s" $code $gain]
    }
    return [join $lines \n]
}
test trim-log-known {codes 0, 15 and 31 read back from the post log} -body {
    set curve [trim::curve_from_log [post_log]]
    list [dict size $curve] [dict get $curve 0] [dict get $curve 15] [dict get $curve 31]
} -result {32 7.0 10.75 14.75}
test trim-log-missing {a log without code 20 fails} -body { trim::curve_from_log [post_log 20] } \
    -returnCodes error -match glob -result {*no gain for code 20*}
test trim-log-nan {a NaN gain fails} -body { trim::curve_from_log [post_log -1 9] } \
    -returnCodes error -match glob -result {*garbled gain for code 09*}

cleanupTests
