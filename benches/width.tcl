set root [pwd]
source [file join $root lib width.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} { error "$name is not set" }
}
set run $env(SIGNOFF_DIR)
file mkdir $run

proc slurp {file} {
    if {![file readable $file]} { error "no file $file" }
    set fd [open $file]
    set text [read $fd]
    close $fd
    return $text
}

proc simulate {run name deck} {
    set file [file join $run $name.sp]
    set fd [open $file w]
    puts $fd $deck
    close $fd
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b $file >& [file join $run $name.log]}]
    cd $here
    if {$failed} { error "ngspice failed on $name, see [file join $run $name.log]" }
    set log [slurp [file join $run $name.log]]
    if {[regexp -nocase {\merror\M} $log]} { error "ngspice reported an error in $name.log" }
}

proc columns {file count} {
    set rows {}
    foreach line [split [slurp $file] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $count} { error "$file: expected $count columns in '$line'" }
        foreach field $line { width::number $field "field in $file" }
        lappend rows $line
    }
    if {![llength $rows]} { error "$file holds no data" }
    return $rows
}

# chosen widths from the cell, r_body from the body network of pemrx
set netlist [slurp $env(SIGNOFF_NETLIST)]
if {![regexp -line {^\.subckt\s+trsw\s.*\mseries_width=([0-9.]+)u} $netlist -> chosen]} {
    error "no series_width default on the trsw subcircuit"
}
if {![regexp -line {^\.subckt\s+trsw\s.*\mshunt_width=([0-9.]+)u} $netlist -> shunt]} {
    error "no shunt_width default on the trsw subcircuit"
}
if {![regexp -line {^\s*rbody\s+sub\s+vss\s+([0-9.eE+-]+)\s*$} [slurp [file join $root cells pemrx.spice]] -> rbody]} {
    error "no rbody line in cells/pemrx.spice"
}
width::positive $rbody rbody

set frequency 2.441e9
set omega [expr {2.0 * acos(-1) * $frequency}]
set header [list "width study arm" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]

# one arm device at six widths, on and off, body grounded
set widths {50 100 150 200 300 400}
set deck $header
lappend deck "vsupply vdd 0 {vdd}"
set probes {}
foreach w $widths {
    lappend deck "xon$w don$w gon$w son$w 0 sg13_lv_nmos w=${w}u l=0.13u ng=20" \
        "rgon$w vdd gon$w 20k" "vdon$w don$w 0 dc 0 ac 1" "vson$w son$w 0 dc 0" \
        "xoff$w doff$w goff$w soff$w 0 sg13_lv_nmos w=${w}u l=0.13u ng=20" \
        "rgoff$w 0 goff$w 20k" "vdoff$w doff$w 0 dc {vdd} ac 1" "vsoff$w soff$w 0 dc {vdd}"
}
lappend deck "xcm mim 0 0 cap_rfcmim w=70u l=70u" "vmim mim 0 dc 0 ac 1"
lappend deck ".options method=gear reltol=1e-4" ".control" "set wr_singlescale" "ac lin 1 $frequency $frequency"
foreach w $widths {
    lappend deck "let a$w = i(vdon$w)" "let b$w = i(vson$w)" "let c$w = i(vdoff$w)" "let d$w = i(vsoff$w)"
    lappend deck "wrdata arm$w.txt real(a$w) imag(a$w) real(b$w) imag(b$w) real(c$w) imag(c$w) real(d$w) imag(d$w)"
}
lappend deck "let m = i(vmim)" "wrdata mim.txt real(m) imag(m)" ".endc" ".end"
simulate $run arm [join $deck \n]

set conductance {}
set coff {}
set cjoff {}
set cjon {}
foreach w $widths {
    lassign [lindex [columns [file join $run arm$w.txt] 9] 0] - ar ai br bi cr ci dr di
    set rs [expr {$br / ($br * $br + $bi * $bi)}]
    if {$rs <= 0} { error "no on resistance at $w um" }
    lappend conductance [expr {1.0 / $rs}]
    lappend coff [expr {$di / $omega}]
    lappend cjoff [expr {-($ci + $di) / $omega}]
    lappend cjon [expr {-($ai + $bi) / $omega}]
}
set ron_w [expr {1.0 / [width::slope $widths $conductance]}]
set coff_w [width::slope $widths $coff]
set cj_w [width::slope $widths $cjoff]
set cj_on_w [width::slope $widths $cjon]
lassign [lindex [columns [file join $run mim.txt] 3] 0] - - mi
set cmim [expr {-$mi / $omega}]
foreach {value what} [list $coff_w "off capacitance" $cj_w "junction capacitance" $cmim "mim capacitance"] {
    if {$value <= 0} { error "$what per width is not positive: $value" }
}
puts [format "fit: ron %.0f ohm um, coff %.3f fF/um, junction off %.3f fF/um, on %.3f fF/um, mim %.2f pF" \
    $ron_w [expr {$coff_w * 1e15}] [expr {$cj_w * 1e15}] [expr {$cj_on_w * 1e15}] [expr {$cmim * 1e12}]]

# equivalent circuit of the switch in transmit, r_body scaled as 1/w from the chosen width
set params [dict create ron_w $ron_w coff_w $coff_w cj_w $cj_w cj_on_w $cj_on_w wsh $shunt \
    cmim $cmim rbody $rbody wref $chosen frequency $frequency]
lassign [width::optimum $params 20.0] w_opt il_opt iso_opt
puts [format "model: least loss %.3f dB at %.1f um, isolation %.2f dB" $il_opt $w_opt $iso_opt]

# transistor-level switch over width, the chosen width among them
set sweep {}
foreach factor {0.5 0.7 1.0 1.4 2.0} { lappend sweep [expr {round($chosen * $factor)}] }
set deck $header
lappend deck "vsupply vdd 0 {vdd}"
foreach w $sweep {
    set body [expr {$rbody * $chosen / $w}]
    lappend deck "x$w ant$w tx$w rx$w txon$w rxon$w 0 sub$w trsw series_width=${w}u" \
        "rbody$w sub$w 0 $body" "rtxon$w vdd txon$w 1k" "rrxon$w 0 rxon$w 1k" \
        "vtx$w source$w 0 dc 0 ac 1" "rtx$w source$w tx$w 50" "rant$w ant$w 0 50" "rrx$w rx$w 0 50"
}
lappend deck ".options method=gear reltol=1e-4" ".control" "set wr_singlescale" "ac lin 3 2.402e9 2.480e9"
foreach w $sweep { lappend deck "let t$w = mag(v(ant$w))" "wrdata sweep$w.txt t$w" }
lappend deck ".endc" ".end"
simulate $run sweep [join $deck \n]

set losses {}
foreach w $sweep {
    set worst ""
    foreach row [columns [file join $run sweep$w.txt] 2] {
        set loss [expr {-20.0 * log10(2.0 * [lindex $row 1])}]
        if {$worst eq "" || $loss > $worst} { set worst $loss }
    }
    lappend losses $worst
    puts [format "sweep: %d um, %.4f dB" $w $worst]
}

puts [format "il_gap_db = %.4f" [width::gap_db $chosen $sweep $losses]]
puts [format "w_opt_um = %.1f" $w_opt]
puts [format "w_swept_min_um = %.1f" [width::swept_min $sweep $losses]]
puts [format "edge_margin = %d" [width::edge_margin $sweep $losses]]
