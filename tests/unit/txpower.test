package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib txpower.tcl]
set cases [file join $root tests cases]
set curve [txpower::read_curve [file join $cases txpower_curve_linear.csv]]

# the linear curve runs from -1.5 dBm at code 0 to 2.0 dBm at code 7, 0.5 dB a code; mid code 4 at 0.5 dBm
test txpower-pick-on-curve {a part on the curve picks the code nearest 0.45 dBm} -body {
    lrange [txpower::pick $curve 0.5] 0 1
} -result {4 0.5}
test txpower-pick-high {a part 1 dB high moves two codes down, not up} -body {
    lrange [txpower::pick $curve 1.5] 0 1
} -result {2 0.5}
test txpower-pick-low {a part 1 dB low moves two codes up} -body {
    lrange [txpower::pick $curve -0.5] 0 1
} -result {6 0.5}
test txpower-pick-extreme-high {a part 2.5 dB high needs code 0} -body {
    lrange [txpower::pick $curve 3.0] 0 0
} -result 0
test txpower-pick-extreme-low {a part 2.5 dB low needs code 7} -body {
    lrange [txpower::pick $curve -2.0] 0 0
} -result 7
test txpower-clamp-low {a part whose least power lies above the target is clamped to code 0} -body {
    txpower::pick $curve 4.5
} -result {0 2.5 low}
test txpower-clamp-high {a part whose greatest power lies below the target is clamped to code 7} -body {
    txpower::pick $curve -3.0
} -result {7 -1.5 high}
test txpower-pick-overflow {an overflowing measurement is refused} -body { txpower::pick $curve 1e400 } \
    -returnCodes error -match glob -result *not\ finite*
test txpower-pick-nan {nan is refused} -body { txpower::pick $curve nan } -returnCodes error -match glob -result *not\ a\ number*
test txpower-pick-garbled {a garbled measurement is refused} -body { txpower::pick $curve 0.5dBm } \
    -returnCodes error -match glob -result *not\ a\ number*

test txpower-accept-window {0 and 0.9 dBm are accepted, -0.1 and 1.0 dBm rejected} -body {
    list [txpower::accepted 0.0] [txpower::accepted 0.9] [txpower::accepted -0.1] [txpower::accepted 1.0]
} -result {1 1 0 0}

test txpower-read-missing {a missing curve fails} -body { txpower::read_curve [file join $cases no_such_curve.csv] } \
    -returnCodes error -match glob -result *missing*
test txpower-read-garbled {a garbled row fails} -body { txpower::read_curve [file join $cases txpower_curve_garbled.csv] } \
    -returnCodes error -match glob -result *garbled*
test txpower-read-short {a curve without code 6 fails} -body { txpower::read_curve [file join $cases txpower_curve_missing_code.csv] } \
    -returnCodes error -match glob -result *no\ row\ for\ code\ 6*
test txpower-read-unmarked {a curve that does not name its generator fails} -body {
    txpower::read_curve [file join $cases txpower_curve_unmarked.csv]
} -returnCodes error -match glob -result *make\ txpower-curve*
test txpower-read-gain-curve {the gain trim's curve is not a power curve} -body {
    txpower::read_curve [file join $cases gain_curve_linear.csv]
} -returnCodes error -match glob -result *make\ txpower-curve*

test txpower-steps-known {0.5 dB steps over a 3.5 dB span} -body { txpower::steps $curve } -result {0.5 3.5}
test txpower-steps-order {the largest step is found wherever it lies} -body {
    set first [dict create 0 0.0 1 0.7 2 1.0 3 1.3 4 1.6 5 1.9 6 2.2 7 2.5]
    set last [dict create 0 0.0 1 0.3 2 0.6 3 0.9 4 1.2 5 1.5 6 1.8 7 2.5]
    list [lindex [txpower::steps $first] 0] [lindex [txpower::steps $last] 0]
} -result {0.7 0.7}
test txpower-steps-falling {a curve that falls between codes fails} -body {
    txpower::steps [dict create 0 0.0 1 0.5 2 0.4 3 1.0 4 1.5 5 2.0 6 2.5 7 3.0]
} -returnCodes error -match glob -result *falls*

proc post_log {{skip -1}} {
    set lines {}
    for {set code 0} {$code < 8} {incr code} {
        if {$code != $skip} { lappend lines "ant_dbm_code_$code = [expr {-1.5 + 0.5 * $code}]" }
    }
    return [join $lines \n]
}
test txpower-log-known {codes 0 and 7 read back from the bench's print} -body {
    set read [txpower::curve_from_log [post_log]]
    list [dict get $read 0] [dict get $read 7]
} -result {-1.5 2.0}
test txpower-log-missing {a print without code 3 fails} -body { txpower::curve_from_log [post_log 3] } \
    -returnCodes error -match glob -result *no\ power\ for\ code\ 3*

# the script's statuses for the test floor
proc script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root trim txpower.tcl] {*}$args} output options]
    if {$status} { set status [lindex [dict get $options -errorcode] 2] }
    return [list $status $output]
}
set linear [file join $cases txpower_curve_linear.csv]
test txpower-script-pick {a part on the curve gets code 4 and status 0} -body {
    lassign [script 0.5 $linear] status output
    list $status [string match "code = 4*" $output]
} -result {0 1}
test txpower-script-nan {a measurement of nan exits 1 with no code} -body {
    lassign [script nan $linear] status output
    list $status [string match "*code = *" $output]
} -result {1 0}
test txpower-script-usage {no measurement exits 2} -body { lindex [script] 0 } -result 2
test txpower-script-reject {a part 4 dB high exits 3 with a plain reason} -body {
    lassign [script 4.5 $linear] status output
    list $status [string match "*reject: the predicted output power*" $output]
} -result {3 1}

cleanupTests
