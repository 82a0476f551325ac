set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib dac.tcl]

# the drawn ratio, which lvs holds the layout to
set fd [open [file join $root cells lna.spice]]
set base [dac::base_units [read $fd]]
close $fd

set gains {}
foreach row [rf::read_columns [file join $env(SIGNOFF_DIR) dac.txt] 1] {
    lappend gains [rf::db20 [lindex $row 0]]
}
set steps [dac::steps $gains]

for {set code 0} {$code < 32} {incr code} {
    puts [format "gain_code_%02d = %.4f" $code [lindex $gains $code]]
}
for {set code 1} {$code < 32} {incr code} {
    puts [format "step_%02d = %.4f" $code [lindex $steps [expr {$code - 1}]]]
}
puts [format "gain_mid_db = %.4f" [lindex $gains 15]]
puts [format "span_up_db = %.4f" [dac::span_up $gains]]
puts [format "span_down_db = %.4f" [dac::span_down $gains]]
puts [format "step_max_db = %.4f" [dac::step_max $gains]]
puts "base units: $base"
puts [format "k = %.4f" [dac::fit_k [lindex $gains 0] [lindex $gains 15] [lindex $gains 31] $base]]
