set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib trim.tcl]
source [file join $root lib rf_noise.tcl]
source [file join $root lib spice.tcl]

set run $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set pemrx [file join $root cells pemrx.spice]
set curve_file [file join $root trim gain_curve_tt.csv]
set source_ohms 50.0

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

# receive deck at one code, txen low and trim pins through 1 kohm
proc write_deck {name code analyses} {
    global run header netlist pemrx
    set lines [list "pemrx receive at code $code" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$pemrx\"" "" {*}[spice::pemrx_lines vss $code]]
    lappend lines "" "* noiseless source and load, so nf is the front end's own" \
        "vant antemf 0 dc 0 ac 1" "rant antemf ant 50 noisy=0" \
        "rtx tx vss 50" "rout out vss 50 noisy=0" "" ".control" $analyses ".endc" ".end"
    set path [file join $run $name.sp]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

proc simulate {deck} {
    if {[catch {spice::run $deck} message]} { fail $message }
}

# one gain measurement at mid code
set analyses [join {
    "set wr_singlescale"
    "ac lin 1 2.441g 2.441g"
    "let gain = db(2 * v(out))"
    "wrdata mid.txt gain"
} "\n"]
simulate [write_deck mid 15 $analyses]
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

# channels at the picked code
set analyses [join {
    "set wr_singlescale"
    "ac lin 3 2.402g 2.480g"
    "let gain = db(2 * v(out))"
    "let s11 = db(2 * v(ant) - 1)"
    "wrdata picked_ac.txt gain s11"
    "noise v(out) vant lin 3 2.402g 2.480g"
    "setplot noise1"
    "wrdata picked_noise.txt inoise_spectrum"
} "\n"]
simulate [write_deck picked $code $analyses]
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
puts "code = $code"
foreach {name value} $figures {
    puts [format "%s = %.3f" $name $value]
}
