set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib rf.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib p1db.tcl]

set config studies/pemrx_studies.toml
set out build/signoff/p1db_full
set output [file join $root doc records p1db_full.csv]
set corners {tt ss_hot ss_cold ff_cold ff_hot}
set powers {-10 -8 -6 -4 -2}
for {set p 0} {$p <= 25} {incr p} { lappend powers $p }
set jobs 3
set devices {tx_series tx_shunt rx_series rx_shunt}
set kinds {vgs vgd vgb vds vdb vsb}
set limit 1.6
set stress_power 5

set usage "usage: tclsh studies/p1db_full.tcl ?-corners tt,ff_cold? ?-powers 0,1,2? ?-j 3? ?-record file.csv?"
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 1
}
foreach {option value} $argv {
    switch -- $option {
        -corners { set corners [split $value ,] }
        -powers { set powers [split $value ,] }
        -j { set jobs $value }
        -record { set output [file normalize $value] }
        default {
            puts stderr $usage
            exit 1
        }
    }
}
if {[catch {
    if {![llength $corners]} { error "no corners" }
    foreach corner $corners {
        if {![regexp {^\w+$} $corner]} { error "corner '$corner' is not a name" }
    }
    if {[llength $powers] < 3} { error "fewer than three powers" }
    foreach power $powers { rf::number $power power }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "-j $jobs is not a count" }
} message]} {
    puts stderr "p1db_full: $message"
    puts stderr $usage
    exit 1
}
cd $root

# each point in its own folder under $out
set command [list signoff sim $config p1db_full --corner [join $corners ,] \
                 --at power_dbm=[join $powers ,] -j $jobs --out $out]
# the commit that the run starts from
if {[catch {exec git -C $root describe --always --dirty} commit]} { set commit "unknown" }
set start [clock seconds]
catch {exec {*}$command 2>@1} text
set minutes [expr {([clock seconds] - $start) / 60.0}]
puts $text

if {![spice::ran_extracted $text]} {
    puts stderr "p1db_full: signoff sim did not run the extracted core"
    exit 1
}

# summary line of each point, which carries the fault of a failed run
set printed [dict create]
foreach line [split $text \n] {
    if {[regexp {^p1db_full (\S+) power_dbm=(\S+): (.*)$} $line -> corner power rest]} {
        dict set printed $corner [expr {double($power)}] $rest
    }
}

set rows {}
set failures {}
foreach corner $corners {
    foreach power $powers {
        set folder [file join $out spec p1db_full [format "%s_power_dbm_%.1f" $corner $power]]
        set reason ""
        if {[dict exists $printed $corner [expr {double($power)}]]} {
            set reason [dict get $printed $corner [expr {double($power)}]]
        }
        if {[catch {
            set fd [open [file join $folder cells.spice]]
            set cells [read $fd]
            close $fd
            if {![regexp {(?n)^\* pemrx_core, extracted by Magic$} $cells]} {
                error "the run did not simulate the extracted core"
            }
            set post [file join $folder command.log]
            set values [list $corner $power [rf::figure $post gain_db]]
            foreach device $devices {
                foreach kind $kinds { lappend values [rf::figure $post ${kind}_$device] }
            }
            lappend values [rf::figure $post device_voltage_peak]
            lappend values [rf::figure $post substrate_follow] [rf::figure $post substrate_follow_off_arm]
        } message]} {
            if {$reason eq ""} { set reason $message }
            lappend failures [list $corner $power $reason]
            continue
        }
        lappend rows $values
    }
}

# per corner: 1 dB point, first power past the limit and the pair largest there
set summary {}
foreach corner $corners {
    set curve_powers {}
    set gains {}
    set largest {}
    set named [dict create]
    foreach row $rows {
        if {[lindex $row 0] ne $corner} continue
        lassign $row - power gain
        lappend curve_powers $power
        lappend gains $gain
        lappend largest [lindex $row end-2]
        set follow($corner,$power) [lindex $row end-1]
        set index 3
        set pairs [dict create]
        foreach device $devices {
            foreach kind $kinds {
                dict set pairs "$device $kind" [lindex $row $index]
                incr index
            }
        }
        dict set named $power $pairs
    }
    if {[llength $curve_powers] < 3} {
        lappend summary [list $corner "" "" "" "" "" ""]
        continue
    }

    set reference [lindex $gains 0]
    if {[catch {format %.2f [p1db::compression_point $curve_powers $gains]} compression]} {
        if {![string match "*no 1 dB compression*" $compression]} {
            puts stderr "p1db_full: $corner: $compression"
            exit 1
        }
        set compression "none up to [lindex $curve_powers end]"
    }
    set crossing [p1db::first_above $curve_powers $largest $limit]
    set culprit ""
    if {$crossing ne ""} {
        foreach power $curve_powers value $largest {
            if {$value > $limit} {
                set culprit [lindex [p1db::largest [dict get $named $power]] 0]
                break
            }
        }
        set crossing [format %.2f $crossing]
    } else {
        set crossing "none up to [lindex $curve_powers end]"
    }
    set at_stress ""
    set follow_at_stress ""
    if {[dict exists $named $stress_power]} {
        set at_stress [format %.4f [lindex [p1db::largest [dict get $named $stress_power]] 1]]
        set follow_at_stress [format %.4f $follow($corner,$stress_power)]
    }
    lappend summary [list $corner [format %.3f $reference] $compression $crossing $culprit $at_stress $follow_at_stress]
}

set date [clock format $start -format %Y-%m-%d -gmt 1]
file mkdir [file dirname $output]
set fd [open $output w]
puts $fd "# generated by make p1db-full (studies/p1db_full.tcl) on $date at commit $commit, corners [join $corners {, }], extracted pemrx_core (layout/pemrx_core.py) with the schematic pemrx_board"
puts $fd "# [join $command], [format %.0f $minutes] min"
puts $fd "# gain is ant delivered over tx available, voltages are peak magnitudes in V over the 16 ns run from the tone's start,"
puts $fd "# substrate_follow is the fundamental of sub over that of ats (substrate_follow_off_arm: of ars) over the last 16 periods"
set header {corner input_dbm gain_db}
foreach device $devices {
    foreach kind $kinds { lappend header ${device}_$kind }
}
lappend header largest_v substrate_follow substrate_follow_off_arm
puts $fd [join $header ,]
foreach row $rows {
    set fields [lrange $row 0 1]
    foreach value [lrange $row 2 end] { lappend fields [format %.4f $value] }
    puts $fd [join $fields ,]
}
foreach failure $failures {
    lassign $failure corner power reason
    puts $fd "# failed,$corner,$power,[string map {, {}} $reason]"
}
puts $fd "# summary columns: corner, gain at the lowest power (dB), 1 dB compression (dBm), first power past $limit V (dBm), device and pair largest there, largest at $stress_power dBm (V), substrate follow at $stress_power dBm"
foreach line $summary {
    puts $fd "# summary,[join $line ,]"
}
close $fd

# a point that failed at any corner does not hold, so a failure can only lower the rated power
if {[catch {p1db::rated_power $output $corners $limit} rated]} {
    puts stderr "p1db_full: $rated"
    set rated ""
}
set top [lindex [lsort -real $powers] end]
if {$rated ne ""} {
    set fd [open $output a]
    puts $fd "# rated columns: highest whole dBm at tx at which it and every lower swept power keep every switch device within $limit V at [join $corners { }], whether that is the top of the sweep"
    puts $fd "# rated,$rated,[expr {$rated == $top ? "top of the sweep" : "below the top"}]"
    close $fd
}
puts "wrote $output"

foreach line $summary { puts "summary: [join $line {, }]" }
if {$rated ne ""} {
    puts "rated transmit power: $rated dBm at [join $corners {, }][expr {$rated == $top ? ", the top of the sweep" : ""}]"
}
foreach failure $failures { puts stderr "p1db_full: failed at [lindex $failure 0], [lindex $failure 1] dBm: [lindex $failure 2]" }
if {[llength $failures] || $rated eq ""} { exit 1 }
