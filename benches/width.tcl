set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib width.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib body.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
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

proc tag {w} { string map {. p} $w }

# drawn width from the extracted core; ports, node names and series devices from the cell
set chosen [format %.1f [width::series_width [rf::read_text $env(SIGNOFF_NETLIST)]]]
set cell_text [rf::read_text [file join $root cells trsw.spice]]
lassign [width::subcircuit $cell_text trsw] ports - cell_lines
if {$ports ne {ant tx rxsw tx_on rx_on vss sub}} { error "unexpected trsw ports: $ports" }
set named $ports
set series {}
foreach line $cell_lines {
    lassign [width::element $line] kind nodes
    foreach node $nodes {
        if {$node ni $named} { lappend named $node }
    }
    if {$kind eq "mos" && [string match *series_width* [lrange $line 6 end]]} {
        dict set series [width::mos_key $nodes] [list [regsub {\d+$} [lindex $line 0] ""] $nodes]
    }
}
if {![dict size $series]} { error "trsw has no device that scales with series_width" }
set rho [dict get [body::board_ring [rf::read_text [file join $root cells pemrx.spice]]] rho]

# each width drawn alone, with its schematic copy for the extraction; the kit's pcells write fixed file
# names in TMPDIR, so every draw gets its own
set draw_script {
    folder=$1
    TMPDIR=$folder/tmp KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cell=trsw \
        -rd series_width=$2 -rd out=$folder/trsw.gds -r layout/pemrx_core.py > $folder/draw.log 2>&1 &&
    signoff extract studies/trsw_width.toml trsw -j 1 -D folder=$folder --out $folder/signoff \
        --to $folder/extracted > $folder/extract.log 2>&1
}
set drawn {}

proc any_named {nodes} {
    foreach node $nodes {
        if {$node in $::named} { return 1 }
    }
    return 0
}

# draw and extract the widths not drawn yet, three at a time, and read each extracted switch
proc draw {widths} {
    global run drawn draw_script cell_text ports series named rho
    set jobs {}
    foreach w $widths {
        if {[dict exists $drawn $w]} continue
        set folder [file join $run draw [tag $w]]
        file delete -force $folder
        file mkdir [file join $folder tmp]
        spice::write_deck [file join $folder trsw.spice] [list [width::with_series_width $cell_text $w]]
        lappend jobs "$folder $w"
    }
    if {![llength $jobs]} return
    if {[catch {exec xargs -P 3 -L 1 sh -c $draw_script sh << [join $jobs \n]}]} {
        set failed {}
        foreach job $jobs {
            if {![file readable [file join [lindex $job 0] extracted trsw.spice]]} { lappend failed [lindex $job 1] }
        }
        if {![llength $failed]} { set failed [lmap job $jobs { lindex $job 1 }] }
        error "drawing or extracting the switch failed at [join $failed {, }] um, see draw.log and extract.log under [file join $run draw]"
    }
    foreach job $jobs {
        lassign $job folder w
        set netlist [file join $folder extracted trsw.spice]
        set ring [body::drawn_ring [rf::read_text [file join $folder draw.log]]]
        set text [rf::read_text $netlist]
        lassign [width::subcircuit $text trsw] extracted_ports - lines
        if {$extracted_ports ne $ports} { error "the switch extracted at $w um has ports $extracted_ports" }

        # series fingers by device, capacitors by node pair, every other element as extracted but for the
        # ties that hold floating metal, whose names follow its place
        set fingers {}
        set others {}
        foreach line $lines {
            lassign [width::element $line] kind nodes
            if {$kind eq "mos" && [dict exists $series [width::mos_key $nodes]]} {
                dict lappend fingers [lindex [dict get $series [width::mos_key $nodes]] 0] $line
            } elseif {$kind ne "capacitor" && [any_named $nodes]} {
                lappend others "[string index [lindex $line 0] 0] [lrange $line 1 end]"
            }
        }
        dict for {- entry} $series {
            set label [lindex $entry 0]
            if {![dict exists $fingers $label]} { error "the switch extracted at $w um has no $label fingers" }
            set total [width::finger_width [dict get $fingers $label]]
            if {abs($total - $w) > 0.005 * $w} { error "the $label fingers extracted at $w um add up to $total um" }
        }
        lassign [width::node_capacitances $lines $named] capacitances dropped
        set copy [file join $folder trsw_[tag $w].spice]
        spice::write_deck $copy [list [width::rename_cell $text trsw trsw_[tag $w]]]
        dict set drawn $w [dict create ring $ring body [body::ring_resistance $rho [dict get $ring length] \
            [dict get $ring height]] fingers $fingers capacitances $capacitances dropped $dropped \
            others [lsort $others] netlist $copy]
    }
}

# whole switch in transmit, rails through 1 kohm, ports loaded by 50 ohm
proc switch_lines {k instance rbody} {
    return [list "xs$k ant$k tx$k rx$k txon$k rxon$k 0 sub$k $instance" "rbody$k sub$k 0 $rbody" \
        "rtxon$k vdd txon$k 1k" "rrxon$k 0 rxon$k 1k" \
        "vtx$k source$k 0 dc 0 ac 1" "rtx$k source$k tx$k 50" "rant$k ant$k 0 50" "rrx$k rx$k 0 50"]
}

proc ac_lines {widths prefix} {
    set out [list "ac lin 3 2.402e9 2.480e9"]
    foreach w $widths {
        set k [tag $w]
        lappend out "let t$k = mag(v(ant$k))" "let r$k = mag(v(rx$k))" "wrdata ${prefix}_$k.txt t$k" \
            "wrdata ${prefix}_iso_$k.txt r$k"
    }
    return $out
}

proc losses {widths prefix} {
    global run
    set losses {}
    set isolations {}
    foreach w $widths {
        lappend losses [worst_loss [file join $run ${prefix}_[tag $w].txt]]
        lappend isolations [worst_loss [file join $run ${prefix}_iso_[tag $w].txt]]
    }
    return [list $losses $isolations]
}

set fit_widths [lsort -unique -real [list 100.0 140.0 190.0 $chosen 300.0 380.0 480.0]]
draw $fit_widths
set reference [dict get $drawn $chosen others]
foreach w $fit_widths {
    if {[dict get $drawn $w others] ne $reference} {
        error "the switch extracted at $w um holds other mims, resistors or shunts than at $chosen um"
    }
}

# operating point of the series device nodes in transmit at each fitted width
set probes [lsort -unique [concat {*}[lmap {- entry} $series { lrange [lindex $entry 1] 0 2 }]]]
set deck [list "width study operating point" ".include \"$env(SIGNOFF_HEADER)\"" "vsupply vdd 0 {vdd}"]
foreach w $fit_widths {
    set k [tag $w]
    lappend deck ".include \"[dict get $drawn $w netlist]\"" {*}[switch_lines $k trsw_$k [dict get $drawn $w body]]
}
lappend deck ".control" "set wr_singlescale" "op"
foreach w $fit_widths {
    lappend deck "wrdata op_[tag $w].txt [join [lmap node $probes { format v(xs%s.%s) [tag $w] $node }]]"
}
lappend deck ".endc" ".end"
spice::run [spice::write_deck [file join $run op.sp] $deck]
set levels {}
foreach w $fit_widths {
    set row [lindex [rf::read_columns [file join $run op_[tag $w].txt] [expr {[llength $probes] + 1}]] 0]
    foreach node $probes value [lrange $row 1 end] { dict set levels $w $node $value }
}

# one device's fingers as extracted at its own bias, driven at d, g and s in turn; every terminal held by a
# source that measures its current
proc drive_lines {copy nodes fingers bias} {
    set out {}
    foreach drive {0 1 2} {
        set terminals {}
        foreach node $nodes terminal {0 1 2 3} {
            set ac [expr {$terminal == $drive ? " ac 1" : ""}]
            lappend out "v$copy${drive}t$terminal $copy${drive}t$terminal 0 dc [lindex $bias $terminal]$ac"
            dict set terminals $node $copy${drive}t$terminal
        }
        set index 0
        foreach finger $fingers {
            set ends [lmap node [lrange $finger 1 4] { dict get $terminals $node }]
            lappend out "x$copy${drive}f[incr index] [join $ends] [join [lrange $finger 5 end]]"
        }
    }
    return $out
}

# admittances of the series devices at each fitted width, one run
set deck [list "width study fit" ".include \"$env(SIGNOFF_HEADER)\""]
set copies {}
foreach w $fit_widths {
    dict for {- entry} $series {
        lassign $entry label nodes
        set bias [list {*}[lmap node [lrange $nodes 0 2] { dict get $levels $w $node }] 0]
        lappend deck {*}[drive_lines $label[tag $w] $nodes [dict get $drawn $w fingers $label] $bias]
        lappend copies $label[tag $w]
    }
}
lappend deck ".options method=gear reltol=1e-4" ".control" "set wr_singlescale" "ac lin 3 2.402e9 2.480e9"
foreach copy $copies {
    foreach drive {0 1 2} {
        set vectors {}
        foreach terminal {0 1 2 3} {
            lappend vectors "real(i(v$copy${drive}t$terminal))" "imag(i(v$copy${drive}t$terminal))"
        }
        lappend deck "wrdata fit_$copy$drive.txt [join $vectors]"
    }
}
lappend deck ".endc" ".end"
spice::run [spice::write_deck [file join $run fit.sp] $deck]

set omega [expr {2.0 * acos(-1) * 2.441e9}]
set pairs {{0 1} {0 2} {0 3} {1 2} {1 3} {2 3}}

# element admittance between terminals a and b is the current into the source at a with b driven
proc admittances {copy} {
    global run pairs omega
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
    foreach pair $pairs {
        lassign $pair a b
        set values {}
        foreach {i j} [list $a $b $b $a] {
            if {$j <= 2} { lappend values [dict get $y $i,$j] }
        }
        set g 0.0
        set c 0.0
        foreach value $values {
            set g [expr {$g + [lindex $value 0] / [llength $values]}]
            set c [expr {$c + [lindex $value 1] / $omega / [llength $values]}]
        }
        lappend elements $g $c
    }
    return $elements
}

# series elements, node capacitances and body conductance against width
set fit {}
dict for {- entry} $series {
    set label [lindex $entry 0]
    set columns [lmap w $fit_widths { admittances $label[tag $w] }]
    set lines_fit {}
    for {set e 0} {$e < 12} {incr e} {
        lappend lines_fit [width::line $fit_widths [lmap column $columns { lindex $column $e }]]
    }
    dict set fit $label $lines_fit
}
set node_pairs [lsort -unique [concat {*}[lmap w $fit_widths { dict keys [dict get $drawn $w capacitances] }]]]
set node_fit {}
foreach pair $node_pairs {
    set values {}
    foreach w $fit_widths {
        set capacitances [dict get $drawn $w capacitances]
        lappend values [expr {[dict exists $capacitances $pair] ? [dict get $capacitances $pair] : 0.0}]
    }
    dict set node_fit $pair [width::line $fit_widths $values]
}
lassign [width::line $fit_widths [lmap w $fit_widths { expr {1.0 / [dict get $drawn $w body]} }]] body_slope body_intercept

# element e of pair p is 2p for conductance and 2p + 1 for capacitance; pairs run dg ds db gs gb sb
dict for {label values} $fit {
    set conductance [lindex $values 2 0]
    set on [expr {$conductance > 0 ? [format "%.0f ohm um" [expr {1.0 / $conductance}]] : "open"}]
    puts [format "fit %s: drain to source %s and %.3f fF/um, gate to drain %.3f fF/um, drain to body %.3f fF/um" \
        $label $on [expr {[lindex $values 3 0] * 1e15}] [expr {[lindex $values 1 0] * 1e15}] \
        [expr {[lindex $values 5 0] * 1e15}]]
}
set slope 0.0
set intercept 0.0
dict for {pair line} $node_fit {
    set slope [expr {$slope + [lindex $line 0]}]
    set intercept [expr {$intercept + [lindex $line 1]}]
}
puts [format "fit drawn capacitance: %d node pairs, %.1f fF and %.3f fF/um, %.2f fF to unnamed nodes left out at %s um" \
    [dict size $node_fit] [expr {$intercept * 1e15}] [expr {$slope * 1e15}] [expr {[dict get $drawn $chosen dropped] * 1e15}] $chosen]
puts [format "fit body: %.0f ohm at %s um" [expr {1.0 / ($body_slope * $chosen + $body_intercept)}] $chosen]

# equivalent circuit: fitted series devices and node capacitances, other elements as extracted at the drawn width
set model [list ".subckt trsw_model [join $ports] w=$chosen"]
set names {d g s b}
dict for {- entry} $series {
    lassign $entry device nodes
    set values [dict get $fit $device]
    foreach pair $pairs {
        lassign $pair a b
        set p [lsearch $pairs $pair]
        set label ${device}_[lindex $names $a][lindex $names $b]
        set ends "[lindex $nodes $a] [lindex $nodes $b]"
        lassign [lindex $values [expr {2 * $p}]] gs gi
        lassign [lindex $values [expr {2 * $p + 1}]] cs ci
        lappend model "r$label $ends {1/max(1e-15, $gs*w + $gi)}" "c$label $ends {$cs*w + $ci}"
    }
}
set index 0
dict for {pair line} $node_fit {
    lassign $line cs ci
    lappend model "cnode[incr index] [join $pair] {$cs*w + $ci}"
}
set index 0
foreach line $reference { lappend model "[lindex $line 0]extracted[incr index] [lrange $line 1 end]" }
lappend model ".ends trsw_model"
spice::write_deck [file join $run trsw_model.spice] $model

# loss and isolation of the equivalent circuit at a set of widths, one run
proc evaluate {name widths} {
    global run env body_slope body_intercept
    set deck [list "width study equivalent circuit" ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"[file join $run trsw_model.spice]\"" "vsupply vdd 0 {vdd}"]
    foreach w $widths {
        lappend deck {*}[switch_lines [tag $w] "trsw_model w=$w" [expr {1.0 / ($body_slope * $w + $body_intercept)}]]
    }
    lappend deck ".options method=gear reltol=1e-4" ".control" "set wr_singlescale" {*}[ac_lines $widths $name] ".endc" ".end"
    spice::run [spice::write_deck [file join $run $name.sp] $deck]
    return [losses $widths $name]
}

# search: 2% grid over the fitted widths, then 0.1% around its best
set coarse [lmap w [width::grid $chosen [lindex $fit_widths 0] [lindex $fit_widths end] 1.02] { format %.1f $w }]
lassign [evaluate model_coarse $coarse] coarse_losses isolations
lassign [width::constrained_min $coarse $coarse_losses $isolations 20.0] best
if {$best == [lindex $coarse 0] || $best == [lindex $coarse end]} {
    error "the equivalent circuit loses least at $best um, an end of the fitted widths"
}
set fine {}
for {set i -20} {$i <= 20} {incr i} { lappend fine [format %.2f [expr {$best * pow(1.001, $i)}]] }
lappend fine $chosen
lassign [evaluate model_fine $fine] losses isolations
lassign [width::constrained_min [lrange $fine 0 end-1] [lrange $losses 0 end-1] [lrange $isolations 0 end-1] 20.0] \
    w_opt il_opt iso_opt
set model_il [lindex $losses end]
puts [format "model: least loss %.4f dB at %.1f um, isolation %.2f dB" $il_opt $w_opt $iso_opt]

# sweep of the extracted switch in 5% steps through the drawn width, bracketing the model's least loss
lassign [width::bracket $chosen $w_opt 1.7] low high
set sweep [lmap w [width::grid $chosen $low $high 1.05] { format %.1f $w }]
draw $sweep
set deck [list "width study sweep" ".include \"$env(SIGNOFF_HEADER)\"" "vsupply vdd 0 {vdd}"]
foreach w $sweep {
    set k [tag $w]
    lappend deck ".include \"[dict get $drawn $w netlist]\"" {*}[switch_lines $k trsw_$k [dict get $drawn $w body]]
}
lappend deck ".options method=gear reltol=1e-4" ".control" "set wr_singlescale" {*}[ac_lines $sweep sweep] ".endc" ".end"
spice::run [spice::write_deck [file join $run sweep.sp] $deck]
lassign [losses $sweep sweep] losses isolations
foreach w $sweep loss $losses isolation $isolations {
    set ring [dict get $drawn $w ring]
    puts [format "sweep: %.1f um, %.4f dB, isolation %.2f dB, ring %.2f x %.2f um, R_body %.0f ohm" $w $loss $isolation \
        [expr {[dict get $ring length] * 1e6}] [expr {[dict get $ring height] * 1e6}] [dict get $drawn $w body]]
}
set swept_il [lindex $losses [lsearch -exact $sweep $chosen]]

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
