package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib trim.tcl]
set cases [file join $root tests cases]
set typical [trim::read_curve [file join $root trim gain_curve_tt.csv]]

# corner case as {gain_mid curve}: the mid-code gain of the corner's process at the test condition, and
# the corner's own curve at its supply and temperature; anything short or garbled is an error
proc read_case {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {![string match "#*make trim-cases*" [lindex $lines 0]]} {
        error "$path does not say that make trim-cases generated it"
    }
    if {![regexp {^gain_mid_db,(\S+)$} [lindex $lines 1] -> gain_mid] || ![string is double -strict $gain_mid]} {
        error "$path has no mid-code gain"
    }
    if {[lindex $lines 2] ne "code,gain_db"} {
        error "$path has no code,gain_db header"
    }
    set curve [dict create]
    foreach line [lrange $lines 3 end] {
        if {![regexp {^(\d+),(\S+)$} $line -> code gain] || ![string is double -strict $gain]} {
            error "$path has a garbled row: $line"
        }
        dict set curve [scan $code %d] $gain
    }
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $curve $code]} {
            error "$path has no row for code $code"
        }
    }
    return [list $gain_mid $curve]
}

# clamp that the typical curve's reach implies, worked out apart from trim::pick
proc expected_clamp {typical gain_mid} {
    set offset [expr {$gain_mid - [dict get $typical 15]}]
    if {[dict get $typical 31] + $offset < $trim::target} {
        return {31 high}
    }
    if {[dict get $typical 0] + $offset > $trim::target} {
        return {0 low}
    }
    return none
}

# signoff corners, then the crossings; picked as at test, judged where the part runs
foreach corner {tt ss_hot ss_cold ff_cold ff_hot ss_bcs ff_wcs} {
    set path [file join $cases trim_$corner.csv]

    test trim-corner-$corner-gain "picked code on the own curve of $corner lies within 12 +/- 1 dB" -body {
        lassign [read_case $path] gain_mid curve
        lassign [trim::pick $typical $gain_mid] code predicted clamp
        set gain [dict get $curve $code]
        puts [format "%s: mid-code gain %.3f dB, code %d, predicted %.3f dB, own curve %.3f dB, clamp %s" \
            $corner $gain_mid $code $predicted $gain $clamp]
        if {$gain < 11.0 || $gain > 13.0} {
            return [format "%.3f dB at code %d" $gain $code]
        }
        return within
    } -result within

    test trim-corner-$corner-clamp "clamp at $corner follows the typical curve's reach" -body {
        lassign [read_case $path] gain_mid curve
        lassign [trim::pick $typical $gain_mid] code predicted clamp
        set expected [expected_clamp $typical $gain_mid]
        if {$expected eq "none" && $clamp eq "none"} {
            return agrees
        }
        if {[list $code $clamp] eq $expected} {
            return agrees
        }
        return "code $code with clamp $clamp, expected $expected"
    } -result agrees
}

test trim-corner-missing {a missing case file fails} -body {
    read_case [file join $cases trim_nocorner.csv]
} -returnCodes error -match glob -result {*no such file*}

test trim-corner-garbled {a garbled curve row fails} -body {
    read_case [file join $cases trim_garbled.csv]
} -returnCodes error -match glob -result {*garbled*}

# measured parts 4 dB under and 5 dB over typical, beyond the typical curve's reach
test trim-corner-beyond-high {a part 4 dB under typical at mid code clamps to 31} -body {
    set gain_mid [expr {[dict get $typical 15] - 4.0}]
    lassign [trim::pick $typical $gain_mid] code predicted clamp
    list $code $clamp [expected_clamp $typical $gain_mid] [expr {abs($predicted - ([dict get $typical 31] - 4.0)) < 1e-9}]
} -result {31 high {31 high} 1}

test trim-corner-beyond-low {a part 5 dB over typical at mid code clamps to 0} -body {
    set gain_mid [expr {[dict get $typical 15] + 5.0}]
    lassign [trim::pick $typical $gain_mid] code predicted clamp
    list $code $clamp [expected_clamp $typical $gain_mid] [expr {abs($predicted - ([dict get $typical 0] + 5.0)) < 1e-9}]
} -result {0 low {0 low} 1}

cleanupTests
