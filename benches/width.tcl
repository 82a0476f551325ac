set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib width.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib body.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} { error "$name is not set" }
}
set run $env(SIGNOFF_DIR)
file mkdir $run

# worst of the channels in each data row: 20 log10 of 2 v, so a 1 V emf gives the loss and the isolation
proc worst_loss {file} {
    set worst ""
    foreach row [rf::read_columns $file 2] {
        set loss [rf::loss_db [expr {2.0 * [lindex $row 1]}]]
        if {$worst eq "" || $loss > $worst} { set worst $loss }
    }
    return $worst
}

# drawn width from the netlist under test, the switch itself from the cell
set chosen [width::series_width [rf::read_text $env(SIGNOFF_NETLIST)]]
set cell_file [file join $root cells trsw.spice]
set lines [width::netlist_lines [rf::read_text $cell_file]]
set header [lsearch -inline -regexp -nocase $lines {^\.subckt\s+trsw\s}]
if {$header eq ""} { error "no trsw subcircuit in $cell_file" }
set ports {}
set defaults {}
foreach field [lrange $header 2 end] {
    if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
        dict set defaults $key [width::spice_value $value]
    } else {
        lappend ports $field
    }
}
if {$ports ne {ant tx rxsw tx_on rx_on vss sub}} { error "unexpected trsw ports: $ports" }
# r_body from the drawn ring that cells/pemrx.spice states
set ring [body::board_ring [rf::read_text [file join $root cells pemrx.spice]]]
set rbody [body::ring_resistance [dict get $ring rho] [dict get $ring length] [dict get $ring height]]

# cell contents: fingers grouped by device, resistors by geometry, capacitors kept as drawn
set devices {}
set labels {}
set resistors {}
set capacitors {}
set inside 0
foreach line $lines {
    if {$line eq $header} { set inside 1; continue }
    if {!$inside} continue
    if {[regexp -nocase {^\.ends} $line]} break
    set model [string tolower [lindex $line 5]]
    if {$model eq "sg13_lv_nmos"} {
        dict lappend devices [lrange $line 1 4] [lrange $line 6 end]
        if {![dict exists $labels [lrange $line 1 4]]} {
            dict set labels [lrange $line 1 4] [regsub {\d+$} [lindex $line 0] ""]
        }
        continue
    }
    set model [string tolower [lindex $line 4]]
    if {$model eq "cap_rfcmim" || [string tolower [lindex $line 3]] eq "cap_cmim"} {
        lappend capacitors $line
    } elseif {$model in {rhigh rppd rsil}} {
        lappend resistors [list [lindex $line 0] [lrange $line 1 3] [lrange $line 4 end]]
    } else {
        error "trsw holds an element the width study does not model: '$line'"
    }
}

set frequency 2.441e9
set omega [expr {2.0 * acos(-1) * $frequency}]
set fit_widths {40 60 90 135 200 300 450 640}
set pairs {{0 1} {0 2} {0 3} {1 2} {1 3} {2 3}}

# whole switch in transmit at one width, rails through 1 kohm, ports loaded
proc switch_lines {k w} {
    global rbody chosen
    return [list "xs$k ant$k tx$k rx$k txon$k rxon$k 0 sub$k trsw series_width=${w}u" \
        "rbody$k sub$k 0 [expr {$rbody * $chosen / $w}]" "rtxon$k vdd txon$k 1k" "rrxon$k 0 rxon$k 1k" \
        "vtx$k source$k 0 dc 0 ac 1" "rtx$k source$k tx$k 50" "rant$k ant$k 0 50" "rrx$k rx$k 0 50"]
}

# operating point of every device node in transmit at the drawn width
set nodes_used [lsort -unique [concat {*}[lmap {nodes -} $devices { lrange $nodes 0 2 }]]]
set deck [list "width study operating point" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$cell_file\"" \
    "vsupply vdd 0 {vdd}" {*}[switch_lines op $chosen] ".options method=gear reltol=1e-4" ".control" \
    "set wr_singlescale" "op" "wrdata op.txt [join [lmap node $nodes_used { format v(xsop.%s) $node }]]" ".endc" ".end"]
spice::run [spice::write_deck [file join $run op.sp] $deck]
set levels {}
foreach node $nodes_used value [lrange [lindex [rf::read_columns [file join $run op.txt] [expr {[llength $nodes_used] + 1}]] 0] 1 end] {
    dict set levels $node $value
}

# fingers of one device with its widths set, on test nodes
proc finger_lines {prefix nodes fingers values} {
    set out {}
    set index 0
    foreach params $fingers {
        foreach {key value} $values { regsub -all "\\m$key\\M" $params "($value)" params }
        lappend out "x${prefix}f[incr index] $nodes sg13_lv_nmos $params"
    }
    return $out
}

# one device at its own bias, driven at d, g and s in turn; every terminal held by a source that measures its current
proc drive_lines {prefix fingers values bias} {
    set out {}
    foreach drive {0 1 2} {
        set copy $prefix$drive
        set nodes {}
        foreach terminal {0 1 2 3} {
            set ac [expr {$terminal == $drive ? " ac 1" : ""}]
            lappend out "v${copy}t$terminal ${copy}t$terminal 0 dc [lindex $bias $terminal]$ac"
            lappend nodes ${copy}t$terminal
        }
        lappend out {*}[finger_lines $copy $nodes $fingers $values]
    }
    return $out
}

# fit and transistor-level sweep in one run; series devices are fitted over width, shunts at their own width
set deck [list "width study" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$cell_file\"" "vsupply vdd 0 {vdd}"]
set copies {}
set scaled_count 0
foreach {nodes fingers} $devices {
    set label [dict get $labels $nodes]
    set bias [list {*}[lmap node [lrange $nodes 0 2] { dict get $levels $node }] 0]
    if {[string match *series_width* $fingers]} {
        incr scaled_count
        foreach w $fit_widths {
            lappend deck {*}[drive_lines $label$w $fingers [dict replace $defaults series_width ${w}e-6] $bias]
            lappend copies $label$w
        }
    } else {
        lappend deck {*}[drive_lines $label $fingers $defaults $bias]
        lappend copies $label
    }
}
if {!$scaled_count} { error "trsw has no device that scales with series_width" }
set geometries [lsort -unique [lmap resistor $resistors { lindex $resistor 2 }]]
set index 0
foreach geometry $geometries {
    incr index
    lappend deck "vres${index}a res${index}a 0 dc 0 ac 1" "vres${index}b res${index}b 0 dc 0" \
        "vres${index}c res${index}c 0 dc 0" "xres$index res${index}a res${index}b res${index}c $geometry"
}

set sweep [width::grid $chosen [expr {$chosen / 2.0}] [expr {$chosen * 2.0}] 1.05]
foreach w $sweep { lappend deck {*}[switch_lines [string map {. p} $w] $w] }

lappend deck ".options method=gear reltol=1e-4" ".control" "set wr_singlescale" "ac lin 3 2.402e9 2.480e9"
foreach copy $copies {
    foreach drive {0 1 2} {
        set name $copy$drive
        set vectors {}
        foreach terminal {0 1 2 3} {
            lappend vectors "real(i(v${name}t$terminal))" "imag(i(v${name}t$terminal))"
        }
        lappend deck "wrdata fit_$name.txt [join $vectors]"
    }
}
for {set i 1} {$i <= $index} {incr i} {
    lappend deck "wrdata fit_res$i.txt real(i(vres${i}b)) imag(i(vres${i}b)) real(i(vres${i}c)) imag(i(vres${i}c))"
}
foreach w $sweep {
    set k [string map {. p} $w]
    lappend deck "let t$k = mag(v(ant$k))" "let r$k = mag(v(rx$k))" "wrdata sweep_$k.txt t$k" "wrdata sweep_iso_$k.txt r$k"
}
lappend deck ".endc" ".end"
spice::run [spice::write_deck [file join $run fit.sp] $deck]

# element admittance between terminals a and b is the current into the source at a with b driven
proc admittances {copy} {
    global run
    set y {}
    foreach drive {0 1 2} {
        set rows [rf::read_columns [file join $run fit_$copy$drive.txt] 9]
        if {[llength $rows] != 3} { error "fit_$copy$drive.txt holds [llength $rows] frequencies, not 3" }
        set row [lindex $rows 1]
        foreach terminal {0 1 2 3} {
            dict set y $terminal,$drive [list [lindex $row [expr {2 * $terminal + 1}]] [lindex $row [expr {2 * $terminal + 2}]]]
        }
    }
    set elements {}
    foreach pair $::pairs {
        lassign $pair a b
        set values {}
        foreach {i j} [list $a $b $b $a] {
            if {$j <= 2} { lappend values [dict get $y $i,$j] }
        }
        set g 0.0
        set c 0.0
        foreach value $values {
            set g [expr {$g + [lindex $value 0] / [llength $values]}]
            set c [expr {$c + [lindex $value 1] / $::omega / [llength $values]}]
        }
        lappend elements $g $c
    }
    return $elements
}

# fitted elements of each series device against width, and of each shunt at its own width
set fit {}
foreach {nodes fingers} $devices {
    set label [dict get $labels $nodes]
    if {[string match *series_width* $fingers]} {
        set columns [lmap w $fit_widths { admittances $label$w }]
        set lines_fit {}
        for {set e 0} {$e < 12} {incr e} {
            lappend lines_fit [width::line $fit_widths [lmap column $columns { lindex $column $e }]]
        }
        dict set fit $label [list 1 $lines_fit]
    } else {
        dict set fit $label [list 0 [admittances $label]]
    }
}
# element e of pair p is 2p for conductance and 2p + 1 for capacitance; pairs run dg ds db gs gb sb
dict for {label entry} $fit {
    lassign $entry scaled values
    if {!$scaled} continue
    set conductance [lindex $values 2 0]
    set on [expr {$conductance > 0 ? [format "%.0f ohm um" [expr {1.0 / $conductance}]] : "open"}]
    puts [format "fit %s: drain to source %s and %.3f fF/um, gate to drain %.3f fF/um, drain to body %.3f fF/um" \
        $label $on [expr {[lindex $values 3 0] * 1e15}] [expr {[lindex $values 1 0] * 1e15}] \
        [expr {[lindex $values 5 0] * 1e15}]]
}

set resistance {}
set index 0
foreach geometry $geometries {
    incr index
    lassign [lindex [rf::read_columns [file join $run fit_res$index.txt] 5] 1] - gr - - ci
    if {$gr <= 0} { error "resistor $geometry has no positive conductance" }
    dict set resistance $geometry [list [expr {1.0 / $gr}] [expr {$ci / $omega}]]
}

# equivalent circuit as a netlist: fitted r and c for each device and resistor, the cell's own mims
set model [list ".subckt trsw_model [join $ports] w=240"]
set names {d g s b}
foreach {nodes -} $devices {
    set device [dict get $labels $nodes]
    lassign [dict get $fit $device] scaled values
    foreach pair $pairs {
        lassign $pair a b
        set p [lsearch $pairs $pair]
        set label ${device}_[lindex $names $a][lindex $names $b]
        set ends "[lindex $nodes $a] [lindex $nodes $b]"
        if {$scaled} {
            lassign [lindex $values [expr {2 * $p}]] gs gi
            lassign [lindex $values [expr {2 * $p + 1}]] cs ci
            lappend model "r$label $ends {1/max(1e-15, $gs*w + $gi)}" "c$label $ends {$cs*w + $ci}"
        } else {
            set g [lindex $values [expr {2 * $p}]]
            set c [lindex $values [expr {2 * $p + 1}]]
            lappend model "r$label $ends [expr {1.0 / max(1e-15, $g)}]" "c$label $ends $c"
        }
    }
}
foreach resistor $resistors {
    lassign $resistor name nodes geometry
    lassign $nodes a b bulk
    lassign [dict get $resistance $geometry] r c
    lappend model "r$name $a $b $r" "c${name}a $a $bulk $c" "c${name}b $b $bulk $c"
}
lappend model {*}$capacitors ".ends trsw_model"
spice::write_deck [file join $run trsw_model.spice] $model

# loss and isolation of the equivalent circuit at a set of widths, one run
proc evaluate {name widths} {
    global run env chosen rbody
    set deck [list "width study equivalent circuit" ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"[file join $run trsw_model.spice]\""]
    foreach w $widths {
        set k [string map {. p} $w]
        lappend deck "xm$k ant$k tx$k rx$k txon$k rxon$k 0 sub$k trsw_model w=$w" \
            "rbody$k sub$k 0 [expr {$rbody * $chosen / $w}]" "rtxon$k 0 txon$k 1k" "rrxon$k 0 rxon$k 1k" \
            "vtx$k source$k 0 dc 0 ac 1" "rtx$k source$k tx$k 50" "rant$k ant$k 0 50" "rrx$k rx$k 0 50"
    }
    lappend deck ".control" "set wr_singlescale" "ac lin 3 2.402e9 2.480e9"
    foreach w $widths {
        set k [string map {. p} $w]
        lappend deck "let t$k = mag(v(ant$k))" "let r$k = mag(v(rx$k))" "wrdata ${name}_$k.txt t$k" "wrdata ${name}_iso_$k.txt r$k"
    }
    lappend deck ".endc" ".end"
    spice::run [spice::write_deck [file join $run $name.sp] $deck]
    set losses {}
    set isolations {}
    foreach w $widths {
        set k [string map {. p} $w]
        lappend losses [worst_loss [file join $run ${name}_$k.txt]]
        lappend isolations [worst_loss [file join $run ${name}_iso_$k.txt]]
    }
    return [list $losses $isolations]
}

# search: 2% grid over the fitted range, then 0.1% around its best
set coarse [width::grid $chosen [lindex $fit_widths 0] [lindex $fit_widths end] 1.02]
lassign [evaluate model_coarse $coarse] losses isolations
set coarse_losses $losses
lassign [width::constrained_min $coarse $losses $isolations 20.0] best
set fine {}
for {set i -20} {$i <= 20} {incr i} { lappend fine [format %.2f [expr {$best * pow(1.001, $i)}]] }
lappend fine $chosen
lassign [evaluate model_fine $fine] losses isolations
lassign [width::constrained_min [lrange $fine 0 end-1] [lrange $losses 0 end-1] [lrange $isolations 0 end-1] 20.0] \
    w_opt il_opt iso_opt
set model_il [lindex $losses end]
puts [format "model: least loss %.4f dB at %.1f um, isolation %.2f dB" $il_opt $w_opt $iso_opt]

set losses {}
foreach w $sweep {
    set k [string map {. p} $w]
    lappend losses [worst_loss [file join $run sweep_$k.txt]]
    puts [format "sweep: %.1f um, %.4f dB, isolation %.2f dB" $w [lindex $losses end] \
        [worst_loss [file join $run sweep_iso_$k.txt]]]
}
set swept_il [lindex $losses [lsearch -exact -real $sweep $chosen]]

puts [format "series_width_um = %.2f" $chosen]
puts [format "model_il_db = %.4f" $model_il]
puts [format "swept_il_db = %.4f" $swept_il]
puts [format "model_error_db = %.4f" [width::difference_db $model_il $swept_il]]
puts [format "il_gap_db = %.4f" [width::gap_db $chosen $sweep $losses]]
puts [format "w_opt_um = %.1f" $w_opt]
puts [format "w_swept_min_um = %.1f" [width::swept_min $sweep $losses]]
puts [format "edge_ratio = %.3f" [width::edge_ratio $sweep $losses]]
puts [format "sweep_step = %.4f" [width::step_near_least $sweep $losses 1.5]]

# sweep and equivalent circuit by width, for make width-record
set record {}
foreach w $sweep loss $losses { dict set record [format %.2f $w] swept [format %.4f $loss] }
foreach w $coarse loss $coarse_losses { dict set record [format %.2f $w] model [format %.4f $loss] }
dict set record [format %.2f $chosen] model [format %.4f $model_il]
dict set record [format %.2f $w_opt] model [format %.4f $il_opt]
foreach {w mark} [list $chosen drawn [width::swept_min $sweep $losses] "swept least" $w_opt "model least"] {
    set key [format %.2f $w]
    set marks [expr {[dict exists $record $key mark] ? [dict get $record $key mark] : {}}]
    dict set record $key mark [linsert $marks end $mark]
}
set channel [open [file join $run width.csv] w]
puts $channel "width_um,swept_il_db,model_il_db,mark"
foreach w [lsort -real [dict keys $record]] {
    set entry [dict get $record $w]
    set fields [list $w]
    foreach key {swept model} {
        lappend fields [expr {[dict exists $entry $key] ? [dict get $entry $key] : ""}]
    }
    lappend fields [expr {[dict exists $entry mark] ? [join [dict get $entry mark] " and "] : ""}]
    puts $channel [join $fields ,]
}
close $channel
