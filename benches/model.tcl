set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib rf_noise.tcl]
source [file join $root lib dac.tcl]
source [file join $root lib model.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib codes.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} { puts stderr "model: $name is not set"; exit 1 }
}
set run $env(SIGNOFF_DIR)
file mkdir $run
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set pemrx [file join $root cells pemrx.spice]
set channels {2.402e9 2.441e9 2.480e9}
set source_ohms 50.0

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# receive at each code: gain and input noise at the three channels, code pins through 1 kohm
# noopiter: with lo and the enables low, the driver's nand stacks float and direct newton fails on every
# operating point before gmin stepping finds it, so gmin stepping starts at once
proc receive_deck {name codes} {
    global run header netlist pemrx power_code
    set lines [list "pemrx receive, codes $codes" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$pemrx\"" "" {*}[spice::pemrx_lines vss stepped $power_code]]
    lappend lines "" "* noiseless source and load, so nf is the front end's own" \
        "vant antemf 0 dc 0 ac 1" "rant antemf ant 50 noisy=0" \
        "rtx tx vss 50" "rout out vss 50 noisy=0" "" ".control" "set wr_singlescale" \
        "option noopiter"
    set count 0
    foreach code $codes {
        incr count
        lappend lines {*}[spice::code_alters $code] \
            "ac lin 3 2.402g 2.480g" "let gain = db(2 * v(out))" "wrdata ${name}_${code}_ac.txt gain" \
            "noise v(out) vant lin 3 2.402g 2.480g" "setplot noise[expr {2 * $count - 1}]" \
            "wrdata ${name}_${code}_noise.txt inoise_spectrum"
    }
    lappend lines ".endc" ".end"
    return [spice::write_deck [file join $run $name.sp] $lines]
}

# gain and noise figure at each code and channel: dict code -> {gains nfs}
proc receive_results {name codes} {
    global run source_ohms
    set results {}
    foreach code $codes {
        set ac [rf::read_columns [file join $run ${name}_${code}_ac.txt] 2]
        set noise [rf::read_columns [file join $run ${name}_${code}_noise.txt] 2]
        if {[llength $ac] != 3 || [llength $noise] != 3} { error "code $code: expected three channels" }
        set gains {}
        set nfs {}
        foreach row $ac noise_row $noise {
            lappend gains [lindex $row 1]
            lappend nfs [rf_noise::nf_db [lindex $noise_row 1] $source_ohms]
        }
        dict set results $code [list $gains $nfs]
    }
    return $results
}

# the switch as blocks: receive arm into 50 ohm at rxsw (lna left on its own bias), and transmit as the switch bench
proc switch_deck {gain power} {
    global run header netlist pemrx
    set lines [list "pemrx switch in receive and in transmit" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$pemrx\"" "" \
        "vvss vss 0 0" "vvdd vdd 0 {vdd}" "vhigh high 0 {vdd}" "" \
        "* receive: rxsw into 50 ohm, the lna's own input left open" \
        "xrcore rant rtx rrxsw rlna_g rlna_s rlna_d rtxen rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 rlo rtxp2 rtxp1 rtxp0 rdrv vdd vss rsub pemrx_core" \
        "xrboard rboard_rx rlna_g rlna_s rlna_d rout rdrv rpa vdd vss rsub pemrx_board" \
        "rrlo vss rlo 300" "rrpa rpa vss 50" "rrtxen vss rtxen 1k" {*}[spice::code_lines r $gain $power] \
        "vrant rantemf 0 dc 0 ac 1" "rrant rantemf rant 50" "rrtx rtx vss 50" "rrrx rrxsw vss 50" "rrout rout vss 50" "" \
        "* transmit: tx source, ant and out loaded" \
        "xtdut tant ttx tout tpa ttxen ttrim4 ttrim3 ttrim2 ttrim1 ttrim0 ttxp2 ttxp1 ttxp0 tlo vdd vss pemrx" \
        "rtlo vss tlo 300" "rtpa tpa vss 50" "rttxen high ttxen 1k" {*}[spice::code_lines t $gain $power] \
        "vttx ttxemf 0 dc 0 ac 1" "rttx ttxemf ttx 50" "rtant tant vss 50" "rtout tout vss 50" "" \
        ".control" "set wr_singlescale" "ac lin 3 2.402g 2.480g" \
        "let rx = mag(2 * v(rrxsw))" "let il = mag(2 * v(tant))" \
        "let rre = real(v(xtdut.rxsw))" "let rim = imag(v(xtdut.rxsw))" \
        "let ire = real(i(l.xtdut.xboard.xlg.l1))" "let iim = imag(i(l.xtdut.xboard.xlg.l1))" \
        "wrdata switch.txt rx il rre rim ire iim" ".endc" ".end"]
    return [spice::write_deck [file join $run switch.sp] $lines]
}

proc simulate {deck} {
    if {[catch {spice::run $deck} message]} { fail $message }
}

# the transistors at all 32 codes, from which the fit takes codes 0, 15 and 31, and the switch as blocks
if {[catch {codes::at_test $root $header} table_codes]} { fail $table_codes }
lassign $table_codes gain_code power_code
set base [dac::base_units [rf::read_text [file join $root cells lna.spice]]]
set codes {}
for {set code 0} {$code < 32} {incr code} { lappend codes $code }
simulate [receive_deck codes $codes]
simulate [switch_deck $gain_code $power_code]
if {[catch {
    set transistors [receive_results codes $codes]
    set rows [rf::read_columns [file join $run switch.txt] 7]
    if {[llength $rows] != 3} { error "switch: expected three channels, got [llength $rows]" }
    set parameters {}
    foreach row $rows channel $channels index {0 1 2} {
        lassign $row - rx il rre rim ire iim
        set g0 [lindex [dict get $transistors 0] 0 $index]
        set g15 [lindex [dict get $transistors 15] 0 $index]
        set g31 [lindex [dict get $transistors 31] 0 $index]
        set switch_loss [rf::loss_db $rx]
        lassign [model::fit_noise [lindex [dict get $transistors 0] 1 $index] [lindex [dict get $transistors 15] 1 $index] $base] \
            full partition
        lappend parameters $channel [dict create base_units $base switch_loss_db $switch_loss \
            lna_gain_db [expr {$g31 + $switch_loss}] k [dac::fit_k $g0 $g15 $g31 $base] \
            noise_factor_full $full partition $partition tx_loss_db [rf::loss_db $il] \
            isolation_db [rf::isolation_db $rre $rim $ire $iim 1.0 $source_ohms]]
    }
} message]} {
    fail $message
}

# parameters to six figures, as written and as the model reads them
set parameters [dict map {channel values} $parameters {
    dict map {name value} $values { format %.6g $value }
}]

# the model at all 32 codes, one run a channel
set fd [open [file join $run model_params.csv] w]
puts $fd "channel_ghz,[join $model::parameters ,]"
set model {}
foreach {channel values} $parameters {
    puts $fd [format %.3f [expr {$channel / 1e9}]],[join [lmap name $model::parameters { dict get $values $name }] ,]
    set folder [file join $run model_[expr {round($channel / 1e6)}]]
    file mkdir $folder
    if {[catch {model::read_sweep [model::run_sweep $root $folder $values]} sweep]} { close $fd; fail $sweep }
    dict set model $channel $sweep
}
close $fd

# the model against the transistors at every code and channel
if {[catch {
    set fd [open [file join $run model_codes.csv] w]
    puts $fd "code,channel_ghz,gain_transistors_db,gain_model_db,nf_transistors_db,nf_model_db"
    set model_gains {}
    set transistor_gains {}
    set model_nfs {}
    set transistor_nfs {}
    foreach code $codes {
        lassign [dict get $transistors $code] gains nfs
        foreach channel $channels gain $gains nf $nfs {
            set model_gain [lindex [dict get $model $channel gain_db] $code]
            set model_nf [lindex [dict get $model $channel nf_db] $code]
            lappend model_gains $model_gain
            lappend transistor_gains $gain
            lappend model_nfs $model_nf
            lappend transistor_nfs $nf
            puts $fd [format "%d,%.3f,%.4f,%.4f,%.4f,%.4f" $code [expr {$channel / 1e9}] $gain $model_gain $nf $model_nf]
        }
    }
    close $fd
    set gain_error [model::largest_error $model_gains $transistor_gains]
    set nf_error [model::largest_error $model_nfs $transistor_nfs]
} message]} {
    fail $message
}

foreach {channel values} $parameters {
    puts [format "fit at %.3f GHz: switch %.3f dB, lna %.3f dB, k %.4f, F31 %.3f, partition %.4f, transmit %.3f dB, isolation %.2f dB" \
        [expr {$channel / 1e9}] [dict get $values switch_loss_db] [dict get $values lna_gain_db] [dict get $values k] \
        [dict get $values noise_factor_full] [dict get $values partition] [dict get $values tx_loss_db] \
        [dict get $values isolation_db]]
}
puts "base units: $base"
puts [format "nf_error_db = %.4f" $nf_error]
puts [format "gain_error_db = %.4f" $gain_error]
