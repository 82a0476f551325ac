set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib trim.tcl]
source [file join $root lib rf_noise.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib codes.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)
set pemrx [file join $root cells pemrx.spice]
set curve_file [file join $root trim gain_curve_tt.csv]
set source_ohms 50.0

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

# receive deck at one code and the power code set at test, txen low and the code pins through 1 kohm
proc write_deck {name header code analyses} {
    global run netlist pemrx power_code
    set lines [list "pemrx receive at code $code" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$pemrx\"" "" {*}[spice::pemrx_lines vss $code $power_code]]
    lappend lines "" "* noiseless source and load, so nf is the front end's own" \
        "vant antemf 0 dc 0 ac 1" "rant antemf ant 50 noisy=0" \
        "rtx tx vss 50" "rout out vss 50 noisy=0" [spice::readback_source] "" \
        "* keepopinfo keeps the ac run's operating point as op1, which the read-back takes, so no op runs twice" \
        ".options keepopinfo" ".control" $analyses {*}[spice::readback_lines op1] ".endc" ".end"
    return [spice::write_deck [file join $run $name.sp] $lines]
}

# a run voids on a log problem, and on a temperature or supply other than the one it was written for
proc simulate {deck temp vdd} {
    if {[catch {spice::check_readback [spice::run $deck] $temp $vdd} conditions]} { fail $conditions }
    return $conditions
}

# the codes set at test for this process and passives; the bench picks the gain code itself and prints how far
# it lies from the table's
if {[catch {codes::at_test $root $env(SIGNOFF_HEADER)} table_codes]} { fail $table_codes }
lassign $table_codes table_gain_code power_code

# one gain measurement at mid code at the test condition
if {[catch {spice::write_test_header $env(SIGNOFF_HEADER) [file join $run test_header.spice]} test_header]} {
    fail $test_header
}
set analyses [join {
    "set wr_singlescale"
    "ac lin 1 2.441g 2.441g"
    "let gain = db(2 * v(out))"
    "wrdata mid.txt gain"
} "\n"]
set test_conditions [simulate [write_deck mid $test_header 15 $analyses] $spice::test_temp $spice::test_vdd]
if {[catch {
    set rows [rf::read_columns [file join $run mid.txt]]
    set gain_mid [lindex $rows 0 end]
    set curve [trim::read_curve $curve_file]
    lassign [trim::pick $curve $gain_mid] code predicted clamp
} message]} {
    fail $message
}
if {$clamp ne "none"} {
    puts "note: target gain lies outside the curve, code clamped to $code"
}
puts "code = $code"
puts "power_code = $power_code"
puts "gain_code_drift = [codes::drift $code $table_gain_code]"

# channels at the picked code, at the corner's own supply and temperature; noise leaves its integrated plot
# current, and the spectrum is the plot before it, whose number keepopinfo moves
set analyses [join {
    "set wr_singlescale"
    "ac lin 3 2.402g 2.480g"
    "let gain = db(2 * v(out))"
    "let s11 = db(2 * v(ant) - 1)"
    "wrdata picked_ac.txt gain s11"
    "noise v(out) vant lin 3 2.402g 2.480g"
    "setplot previous"
    "wrdata picked_noise.txt inoise_spectrum"
} "\n"]
set run_conditions [simulate [write_deck picked $env(SIGNOFF_HEADER) $code $analyses] $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)]
if {[catch {
    set ac [rf::read_columns [file join $run picked_ac.txt]]
    set noise [rf::read_columns [file join $run picked_noise.txt]]
    if {[llength $ac] != 3 || [llength $noise] != 3} {
        error "expected three channels, got [llength $ac] and [llength $noise]"
    }
    set figures {}
    foreach row $ac noise_row $noise {
        lappend figures gain_db [lindex $row end-1] s11_db [lindex $row end] \
            nf_db [rf_noise::nf_db [lindex $noise_row end] $source_ohms]
    }
} message]} {
    fail $message
}

puts [format "gain_mid_db = %.3f" $gain_mid]
puts [format "predicted_gain_db = %.3f" $predicted]
puts [format "test_temp_c = %g" [lindex $test_conditions 0]]
puts [format "test_vdd_v = %g" [lindex $test_conditions 1]]
puts [format "run_temp_c = %g" [lindex $run_conditions 0]]
puts [format "run_vdd_v = %g" [lindex $run_conditions 1]]
foreach {name value} $figures {
    puts [format "%s = %.3f" $name $value]
}
