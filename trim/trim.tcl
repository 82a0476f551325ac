set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib trim.tcl]

# exit status: 0 trimmed, 1 no trim (bad measurement or curve), 2 usage, 3 part rejected
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh trim/trim.tcl GAIN_AT_MID_DB ?curve.csv?"
    exit 2
}
set gain_mid [lindex $argv 0]
set curve_file [file join $root trim gain_curve_tt.csv]
if {[llength $argv] == 2} {
    set curve_file [lindex $argv 1]
}

if {[catch {
    set curve [trim::read_curve $curve_file]
    lassign [trim::pick $curve $gain_mid] code predicted clamp
} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts "code = $code"
puts [format "predicted_gain_db = %.3f" $predicted]
switch $clamp {
    high {puts "note: target $trim::target dB lies above the curve, code clamped to 31"}
    low {puts "note: target $trim::target dB lies below the curve, code clamped to 0"}
}
if {![trim::accepted $predicted]} {
    puts stderr [format "reject: the predicted gain after trim, %.3f dB, lies outside %.1f +/- %.1f dB" \
        $predicted $trim::target $trim::window]
    exit 3
}
