set root [pwd]
source [file join $root lib tx.tcl]
source [file join $root lib txpower.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib codes.tcl]

set mode [expr {[llength $argv] ? [lindex $argv 0] : "pick"}]
if {$mode ni {pick curve}} {
    puts stderr "usage: tclsh benches/tx.tcl ?pick|curve?"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "tx: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set temp [rf::number $env(SIGNOFF_TEMP) temperature]
set vdd [rf::number $env(SIGNOFF_VDD) supply]
set pemrx [file join $root cells pemrx.spice]

proc fail {message} {
    puts stderr "tx: $message"
    exit 1
}

# nets to save: every terminal of the driver's and the switch's devices
if {[catch {
    set extracted [regexp {(?n)^\* pemrx_core, extracted by Magic$} [rf::read_text $env(SIGNOFF_NETLIST)]]
    lassign [tx::devices [rf::read_text [file join $root cells txdrv.spice]] txdrv] ports driver
    set nets {}
    foreach device $driver { lappend nets {*}[lrange $device 1 4] }
    set driver_probes [tx::probes [lsort -unique $nets] $ports {lo tx_on txp2 txp1 txp0 drv vdd vss} 6 $extracted]
    set switch_nets {sub}
    foreach {- terminals} $tx::switch_devices { lappend switch_nets {*}$terminals }
    set switch_probes [tx::probes $switch_nets {sub} {sub} 1 $extracted]
} message]} { fail $message }
set vectors {v(ant) v(tx) i(vpa) i(vvdd) v(readback_temp) v(vdd)}
set columns [dict create ant 1 tx 2 ipa 3 ivdd 4 readback_temp 5 vdd 6]
foreach probes [list $driver_probes $switch_probes] {
    dict for {net probe} $probes {
        if {$probe eq "vss" || [dict exists $columns $probe]} continue
        dict set columns $probe [expr {[llength $vectors] + 1}]
        lappend vectors "v($probe)"
    }
}

# transmit with pa joined to tx; the loop steps one parameter, code or frequency
# klu solves the transient steps in about a third less cpu than the default solver, with the same time points
proc write_deck {name title header step values code frequency stop} {
    global run pemrx vectors env gain_code
    set lines [list $title ".include \"$header\"" ".include \"$env(SIGNOFF_NETLIST)\"" ".include \"$pemrx\"" "" \
        "xcore ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 lo txp2 txp1 txp0 drv vdd vss sub pemrx_core" \
        "xboard rxsw lna_g lna_s lna_d out drv pa vdd vss sub pemrx_board" \
        "vvss vss 0 0" "vvdd vdd 0 {vdd}" "vhigh high 0 {vdd}" "rtxen high txen 1k" \
        {*}[lsearch -all -inline [spice::code_lines "" $gain_code 0] rtrim*] ".param code=$code frequency=$frequency"]
    foreach bit {2 1 0} {
        set weight [expr {1 << $bit}]
        lappend lines "vtxp$bit txdrive$bit 0 {vdd*(floor(code/$weight)-2*floor(code/[expr {2 * $weight}]))}" \
            "rtxp$bit txdrive$bit txp$bit 1k"
    }
    lappend lines "" "* the synthesizer's cmos buffer, 25 ps edges through 300 ohm; low at the operating point and first\n* rising 50 ps in, as an edge at t = 0 stalled the first step" \
        "vlo lodrive 0 pulse(0 {vdd} 50p 25p 25p {0.5/frequency-25p} {1/frequency})" "rlo lodrive lo 300" "" \
        "vpa pa tx 0" "rant ant vss 50" "rout out vss 50" [spice::readback_source] "" \
        "* the operating point starts with gmin stepping: the plain newton start met a singular matrix at the receive\n* arm's antenna-side channel at ff, 27 C and 1.2 V, and a nodeset there moved the failure to other nodes at ss_hot" \
        "* rshunt gives the nodes that float in transmit, the trim buffers' outputs on vcas at vss among them, a path\n* to ground: without it the operating point met a singular matrix at ss_cold at the slow part's codes" \
        ".options method=gear reltol=1e-3 klu noopiter rshunt=1e12" ".control" "set wr_singlescale" "save [join $vectors]" \
        "foreach value $values" "  alterparam $step = \$value" "  reset" "  tran 20p $stop 0 5p" \
        {*}[lmap line [spice::readback_lines] {string cat "  " $line}] \
        "  wrdata ${name}_\{\$value\}.txt [join $vectors]" "end" ".endc" ".end"
    return [spice::write_deck [file join $run $name.sp] $lines]
}

# a run voids on a log problem, and on a temperature or supply other than the one it was written for
proc simulate {deck temp vdd} {
    if {[catch {spice::check_readback [spice::run $deck] $temp $vdd} conditions]} { fail $conditions }
    return $conditions
}

# figures of one run: antenna, into tx, harmonics, supply, largest device voltage
proc measure {file frequency vdd} {
    global columns driver driver_probes switch_probes
    set rows [rf::read_columns $file [expr {[dict size $columns] + 1}]]
    set stop [lindex $rows end 0]
    lassign [tx::window $stop $frequency $tx::periods] t0 t1
    set antenna {}
    set port {}
    set supply {}
    foreach row $rows {
        set time [lindex $row 0]
        lappend antenna [list $time [lindex $row 1]]
        lappend port [list $time [lindex $row 2] [lindex $row 3]]
        lappend supply [list $time $vdd [expr {-[lindex $row 4]}]]
    }
    set figures [dict create]
    dict set figures ant_dbm [tx::dbm [tone::amplitude $antenna $frequency $t0 $t1] $tx::z0]
    set delivered [tx::mean_product $port $t0 $t1]
    if {$delivered <= 0} { error "no power into tx over the window" }
    dict set figures tx_dbm [expr {10.0 * log10($delivered / 1e-3)}]
    lassign [tx::harmonics_dbm $antenna $frequency {2 3} $t0 $t1 $tx::z0] h2 h3
    dict set figures h2_dbm $h2
    dict set figures h3_dbm $h3
    dict set figures supply_mw [rf::power_mw $vdd [expr {[tx::mean_product $supply $t0 $t1] / $vdd}]]

    # terminal voltages in steady state, over the window; the driver's start from the operating point is a
    # mode change and is judged with the sequenced edges
    set steady {}
    foreach row $rows {
        if {[lindex $row 0] >= $t0} { lappend steady $row }
    }
    set stresses [dict create]
    foreach device $driver {
        set terminals {}
        foreach net [lrange $device 1 4] { lappend terminals [dict get $driver_probes $net] }
        dict set stresses [lindex $device 0] [device_stress $steady $terminals $vdd]
    }
    foreach {name nets} $tx::switch_devices {
        set terminals {}
        foreach net $nets { lappend terminals [dict get $switch_probes $net] }
        lappend terminals [dict get $switch_probes sub]
        dict set stresses $name [device_stress $steady $terminals $vdd]
    }
    lassign [p1db::largest $stresses] worst voltage
    dict set figures device_voltage $voltage
    dict set figures worst_device $worst
    return $figures
}

proc device_stress {rows terminals vdd} {
    global columns
    set samples {}
    foreach row $rows {
        set sample {}
        foreach probe $terminals {
            switch -- $probe {
                vss { lappend sample 0.0 }
                vdd { lappend sample $vdd }
                default { lappend sample [lindex $row [dict get $columns $probe]] }
            }
        }
        lappend samples $sample
    }
    return [p1db::stress $samples]
}

proc report {figures suffix} {
    foreach name {ant_dbm tx_dbm h2_dbm h3_dbm supply_mw device_voltage} {
        puts [format "%s%s = %.4f" $name $suffix [dict get $figures $name]]
    }
    puts "worst_device$suffix: [dict get $figures worst_device]"
}

# the codes set at test for this process and passives; the pick mode picks the power code itself and prints how
# far it lies from the table's
if {[catch {codes::at_test $root $env(SIGNOFF_HEADER)} table_codes]} { fail $table_codes }
lassign $table_codes gain_code table_power_code

set middle [lindex $tx::channels 1]
set stop [expr {$tx::settle + $tx::periods / [lindex $tx::channels 0]}]

if {$mode eq "curve"} {
    # every code at the middle channel: the curve that the power trim uses, and its steps
    set codes {0 1 2 3 4 5 6 7}
    set conditions [simulate [write_deck curve "pemrx transmit, every power code" $env(SIGNOFF_HEADER) code $codes 0 $middle $stop] $temp $vdd]
    if {[catch {
        set curve [dict create]
        foreach code $codes {
            set figures [measure [file join $run curve_$code.txt] $middle $vdd]
            report $figures _code_$code
            dict set curve $code [dict get $figures ant_dbm]
        }
        lassign [txpower::steps $curve] step span
    } message]} { fail $message }
    puts [format "run_temp_c = %g" [lindex $conditions 0]]
    puts [format "run_vdd_v = %g" [lindex $conditions 1]]
    puts [format "code_step_db = %.4f" $step]
    puts [format "code_span_db = %.4f" $span]
    exit 0
}

# one measurement at mid code at the test condition, the code picked there as at test, then the three
# channels at that code at the corner's own supply and temperature
if {[catch {spice::write_test_header $env(SIGNOFF_HEADER) [file join $run test_header.spice]} test_header]} {
    fail $test_header
}
set test_conditions [simulate [write_deck mid "pemrx transmit at mid code, test condition" $test_header \
    code $txpower::mid $txpower::mid $middle $stop] $spice::test_temp $spice::test_vdd]
if {[catch {
    set mid [measure [file join $run mid_$txpower::mid.txt] $middle $spice::test_vdd]
    set curve [txpower::read_curve [file join $root trim txpower_curve_tt.csv]]
    lassign [txpower::pick $curve [dict get $mid ant_dbm]] code predicted clamp
} message]} { fail $message }
puts [format "ant_dbm_mid = %.4f" [dict get $mid ant_dbm]]
puts "tx_code = $code"
puts "gain_code = $gain_code"
puts [format "predicted_ant_dbm = %.4f (clamp %s)" $predicted $clamp]
puts "power_code_drift = [codes::drift $code $table_power_code]"
puts [format "test_temp_c = %g" [lindex $test_conditions 0]]
puts [format "test_vdd_v = %g" [lindex $test_conditions 1]]

set run_conditions [simulate [write_deck channels "pemrx transmit at code $code, three channels" $env(SIGNOFF_HEADER) \
    frequency $tx::channels $code $middle $stop] $temp $vdd]
if {[catch {
    foreach frequency $tx::channels {
        lappend results [measure [file join $run channels_$frequency.txt] $frequency $vdd]
    }
} message]} { fail $message }
puts [format "run_temp_c = %g" [lindex $run_conditions 0]]
puts [format "run_vdd_v = %g" [lindex $run_conditions 1]]
foreach frequency $tx::channels figures $results {
    puts [format "channel: %.3f GHz" [expr {$frequency / 1e9}]]
    report $figures ""
}
