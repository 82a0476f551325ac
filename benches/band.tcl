set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib band.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib codes.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "band: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner $env(SIGNOFF_CORNER)
set pemrx [file join $root cells pemrx.spice]
set source_ohms 50.0

# 2.0 to 2.9 GHz in 10 MHz steps
set sweep "lin 91 2.0g 2.9g"

proc fail {message} {
    puts stderr "band: $message"
    exit 1
}

# pemrx with txen and the code pins through 1 kohm, and the given ports and analyses
proc write_deck {name title header txen code ports analyses} {
    global run netlist pemrx power_code
    set lines [list $title ".include \"$header\"" ".include \"$netlist\"" ".include \"$pemrx\"" "" \
        {*}[spice::pemrx_lines $txen $code $power_code]]
    lappend lines "" {*}$ports [spice::readback_source] "" ".options method=gear reltol=1e-4" ".control" "op" \
        {*}[spice::readback_lines] {*}$analyses ".endc" ".end"
    return [spice::write_deck [file join $run $name.sp] $lines]
}

# a run voids on a log problem, and on a temperature or supply other than the one it was written for
proc simulate {deck temp vdd} {
    if {[catch {spice::check_readback [spice::run $deck] $temp $vdd} conditions]} { fail $conditions }
    return $conditions
}

# noiseless source and load, so nf is the front end's own
set receive_ports {"vant antemf 0 dc 0 ac 1" "rant antemf ant 50 noisy=0" "rtx tx vss 50" "rout out vss 50 noisy=0"}

# the codes set at test for this process and passives, which the trim and tx benches pick and check
if {[catch {codes::at_test $root $header} table_codes]} { fail $table_codes }
lassign $table_codes code power_code

# receive over the sweep at the codes set at test, at the corner's own supply and temperature
set run_conditions [simulate [write_deck receive "pemrx receive over the band at code $code" $header vss $code $receive_ports [list \
    "set wr_singlescale" "ac $sweep" "let gain = db(2 * v(out))" "let s11 = db(2 * v(ant) - 1)" \
    "wrdata receive_ac.txt gain s11" "noise v(out) vant $sweep" "setplot noise1" \
    "wrdata receive_noise.txt inoise_spectrum"]] $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)]

# transmit over the sweep at the same codes, as the switch bench has it, with a 1 V emf at tx
set transmit_ports {"vtx source 0 dc 0 ac 1" "rtx source tx 50" "rant ant vss 50" "rout out vss 50"}
simulate [write_deck transmit "pemrx transmit over the band" $header high $code $transmit_ports [list \
    "set wr_singlescale" "ac $sweep" "let are = real(v(ant))" "let aim = imag(v(ant))" \
    "let rre = real(v(xdut.rxsw))" "let rim = imag(v(xdut.rxsw))" \
    "let ire = real(i(l.xdut.xboard.xlg.l1))" "let iim = imag(i(l.xdut.xboard.xlg.l1))" \
    "wrdata transmit.txt are aim rre rim ire iim"]] $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)

if {[catch {
    set ac [rf::read_columns [file join $run receive_ac.txt] 3]
    set noise [rf::read_columns [file join $run receive_noise.txt] 2]
    set receive [band::receive $ac $noise $source_ohms]
    set transmit [band::transmit [rf::read_columns [file join $run transmit.txt] 7] 1.0 50.0]
    if {[llength $receive] != 91 || [llength $transmit] != 91} {
        error "expected 91 points, got [llength $receive] in receive and [llength $transmit] in transmit"
    }
} message]} {
    fail $message
}

set channel [open [file join $run band.csv] w]
puts $channel [join $band::columns ,]
foreach point $receive tx_point $transmit {
    lassign $point frequency gain nf s11
    lassign $tx_point tx_frequency il iso
    if {abs($frequency - $tx_frequency) > 1.0} { fail "receive at $frequency Hz against transmit at $tx_frequency Hz" }
    puts $channel [format "%s,%d,%.3f,%.3f,%.3f,%.3f,%.4f,%.3f" $corner $code [expr {$frequency / 1e9}] \
        $gain $nf $s11 $il $iso]
}
close $channel

puts "code = $code"
puts "power_code = $power_code"
puts [format "run_temp_c = %g" [lindex $run_conditions 0]]
puts [format "run_vdd_v = %g" [lindex $run_conditions 1]]
puts "points = [llength $receive]"
