package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib txpower.tcl]
set cases [file join $root tests cases]
set typical [txpower::read_curve [file join $root trim txpower_curve_tt.csv]]

# corner case as {power_mid curve}: the mid-code antenna power of the corner's process at the test
# condition, and the corner's own curve at its supply and temperature; anything short or garbled is an error
proc read_case {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {![string match "#*make txpower-cases*" [lindex $lines 0]]} {
        error "$path does not say that make txpower-cases generated it"
    }
    if {![regexp {^ant_dbm_mid,(\S+)$} [lindex $lines 1] -> power_mid] || ![string is double -strict $power_mid]} {
        error "$path has no mid-code power"
    }
    if {[lindex $lines 2] ne "code,ant_dbm"} {
        error "$path has no code,ant_dbm header"
    }
    set curve [dict create]
    foreach line [lrange $lines 3 end] {
        if {![regexp {^(\d+),(\S+)$} $line -> code power] || ![string is double -strict $power]} {
            error "$path has a garbled row: $line"
        }
        dict set curve [scan $code %d] $power
    }
    for {set code 0} {$code < 8} {incr code} {
        if {![dict exists $curve $code]} { error "$path has no row for code $code" }
    }
    return [list $power_mid $curve]
}

# signoff corners, then the crossings; the part's own curve at the picked code must lie in the window
foreach corner {tt ss_hot ss_cold ff_cold ff_hot ss_bcs ff_wcs} {
    set path [file join $cases txpower_$corner.csv]
    test txpower-corner-$corner "picked code on the own curve of $corner lies within 0 to 0.9 dBm at the antenna" -body {
        lassign [read_case $path] power_mid curve
        lassign [txpower::pick $typical $power_mid] code predicted clamp
        set power [dict get $curve $code]
        puts [format "%s: mid-code power %.3f dBm, code %d, predicted %.3f dBm, own curve %.3f dBm, clamp %s" \
            $corner $power_mid $code $predicted $power $clamp]
        if {![txpower::accepted $power]} { return [format "%.3f dBm at code %d" $power $code] }
        return within
    } -result within
}

test txpower-corner-missing {a missing case file fails} -body {
    read_case [file join $cases txpower_nocorner.csv]
} -returnCodes error -match glob -result {*no such file*}
test txpower-corner-unmarked {a case without its generator's mark fails} -body {
    read_case [file join $cases txpower_curve_linear.csv]
} -returnCodes error -match glob -result {*make txpower-cases*}

# parts 3 dB under and over typical at mid code, beyond the typical curve's reach
test txpower-corner-beyond-high {a part 3 dB under typical needs code 7} -body {
    lrange [txpower::pick $typical [expr {[dict get $typical 4] - 3.0}]] 0 0
} -result 7
test txpower-corner-beyond-low {a part 3 dB over typical needs code 0} -body {
    lrange [txpower::pick $typical [expr {[dict get $typical 4] + 3.0}]] 0 0
} -result 0

cleanupTests
