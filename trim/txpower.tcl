set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib txpower.tcl]

# exit status: 0 code picked, 1 no pick (bad measurement or curve), 2 usage, 3 part rejected
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh trim/txpower.tcl ANT_POWER_AT_MID_DBM ?curve.csv?"
    exit 2
}
set power_mid [lindex $argv 0]
set curve_file [file join $root trim txpower_curve_tt.csv]
if {[llength $argv] == 2} {
    set curve_file [lindex $argv 1]
}

if {[catch {
    set curve [txpower::read_curve $curve_file]
    lassign [txpower::pick $curve $power_mid] code predicted clamp
} message]} {
    puts stderr "txpower: $message"
    exit 1
}

puts "code = $code"
puts [format "predicted_ant_dbm = %.3f" $predicted]
switch $clamp {
    high {puts "note: target $txpower::target dBm lies above the curve, code clamped to 7"}
    low {puts "note: target $txpower::target dBm lies below the curve, code clamped to 0"}
}
if {![txpower::accepted $predicted]} {
    puts stderr [format "reject: the predicted output power after trim, %.3f dBm at the antenna, lies outside %.1f +/- %.1f dBm" \
        $predicted $txpower::target $txpower::window]
    exit 3
}
