set root [pwd]
source [file join $root lib rf.tcl]

if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
if {[catch {rf::figure [file join $env(SIGNOFF_DIR) core_switch.txt] il_db} loss]} {
    puts stderr "core_switch: $loss"
    exit 1
}
puts [format "il_db = %.4f" $loss]
