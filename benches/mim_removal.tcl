set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib codes.tcl]
source [file join $root lib band.tcl]
source [file join $root lib mim.tcl]

proc fail {message} {
    puts stderr "mim_removal: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set run $env(SIGNOFF_DIR)
set pemrx [file join $root cells pemrx.spice]

# the extracted core, and a copy without magic's plate capacitance under each rfcmim
if {[catch {
    set text [rf::read_text $env(SIGNOFF_NETLIST)]
    if {![regexp {(?n)^\* pemrx_core, extracted by Magic$} $text]} { error "the netlist is not the extracted core" }
    lassign [mim::strip_plates $text] stripped removed
} message]} {
    fail $message
}
set copy [spice::write_deck [file join $run stripped.spice] [list $stripped]]
foreach entry $removed {
    lassign $entry node farad
    puts [format "removed %.2f fF from %s" [expr {$farad * 1e15}] $node]
}

# transmit at the codes set at test, as the switch bench has it
if {[catch {codes::at_test $root $env(SIGNOFF_HEADER)} table_codes]} { fail $table_codes }
set results {}
foreach {name netlist} [list extracted $env(SIGNOFF_NETLIST) stripped $copy] {
    set lines [list "pemrx transmit, $name core" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$netlist\"" \
        ".include \"$pemrx\"" {*}[spice::pemrx_lines high {*}$table_codes] \
        "vtx source 0 dc 0 ac 1" "rtx source tx 50" "rant ant vss 50" "rout out vss 50" \
        ".options method=gear reltol=1e-4" ".control" "set wr_singlescale" "ac lin 3 2.402e9 2.480e9" \
        "let are = real(v(ant))" "let aim = imag(v(ant))" "let rre = real(v(xdut.rxsw))" "let rim = imag(v(xdut.rxsw))" \
        "let ire = real(i(l.xdut.xboard.xlg.l1))" "let iim = imag(i(l.xdut.xboard.xlg.l1))" \
        "wrdata $name.txt are aim rre rim ire iim" ".endc" ".end"]
    if {[catch {
        spice::run [spice::write_deck [file join $run $name.sp] $lines]
        set points [band::transmit [rf::read_columns [file join $run $name.txt] 7] 1.0 50.0]
        if {[llength $points] != 3} { error "expected 3 channels, got [llength $points]" }
    } message]} {
        fail $message
    }
    dict set results $name il [rf::worst_max [lmap point $points { lindex $point 1 }]]
    dict set results $name iso [rf::worst_min [lmap point $points { lindex $point 2 }]]
}

foreach name {extracted stripped} {
    puts [format "%s_il_db = %.4f" $name [dict get $results $name il]]
    puts [format "%s_iso_db = %.3f" $name [dict get $results $name iso]]
}
puts [format "double_count_il_db = %.4f" [expr {[dict get $results extracted il] - [dict get $results stripped il]}]]
puts [format "double_count_iso_db = %.3f" [expr {[dict get $results stripped iso] - [dict get $results extracted iso]}]]
