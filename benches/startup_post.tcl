set root [pwd]
source [file join $root lib rf.tcl]

if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }

# reference current after the slow ramp and from the zero-current start, over its normal operating value
if {[catch {
    set file [file join $env(SIGNOFF_DIR) startup.txt]
    foreach name {ramp_ratio held_ratio zero_ratio} { set ratio($name) [rf::figure $file $name] }
} message]} {
    puts stderr "startup: $message"
    exit 1
}
puts [format "held at %.3g of the normal reference current" $ratio(held_ratio)]
puts [format "current_ratio = %.6g" $ratio(ramp_ratio)]
puts [format "current_ratio = %.6g" $ratio(zero_ratio)]
