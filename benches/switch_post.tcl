set root [pwd]
source [file join $root lib rf.tcl]

if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
set rows [rf::read_columns [file join $env(SIGNOFF_DIR) switch.txt] 8]
if {[llength $rows] != 3} { error "expected 3 frequencies, got [llength $rows]" }

# tx emf of 1 V into 50 ohm, ant loaded by 50 ohm
set z0 50.0
set available [expr {1.0 / (8.0 * $z0)}]
set il {}
set iso {}
foreach row $rows {
    lassign $row frequency - are aim rre rim ire iim
    lappend il [rf::loss_db [expr {2.0 * hypot($are, $aim)}]]
    set delivered [expr {0.5 * ($rre * $ire + $rim * $iim)}]
    if {$delivered <= 0} { error "no power reaches the rx port at $frequency Hz" }
    lappend iso [rf::db10 [expr {$available / $delivered}]]
}

foreach value $il { puts [format "il_db = %.4f" $value] }
foreach value $iso { puts [format "iso_db = %.4f" $value] }
