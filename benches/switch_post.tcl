set root [pwd]
source [file join $root lib rf.tcl]

if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
set rows [rf::read_columns [file join $env(SIGNOFF_DIR) switch.txt] 8]
if {[llength $rows] != 3} { error "expected 3 frequencies, got [llength $rows]" }

# tx emf of 1 V into 50 ohm, ant loaded by 50 ohm
set il {}
set iso {}
foreach row $rows {
    lassign $row frequency - are aim rre rim ire iim
    lappend il [rf::loss_db [expr {2.0 * hypot($are, $aim)}]]
    if {[catch {rf::isolation_db $rre $rim $ire $iim 1.0 50.0} value]} { error "rx port at $frequency Hz: $value" }
    lappend iso $value
}

foreach value $il { puts [format "il_db = %.4f" $value] }
foreach value $iso { puts [format "iso_db = %.4f" $value] }
