set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib spice.tcl]
source [file join $root lib ratings.tcl]

set config studies/pemrx_studies.toml
set out build/signoff/rx_ratings
set output [file join $root doc records rx_ratings.csv]
set corners {tt ss_hot ss_cold ff_cold ff_hot}
set limit 1.6
set top 15
set jobs 2
# coarse blocks in 2 dB steps, each run only at the corners that no earlier block took past the limit
set blocks {
    {-30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10}
    {-8 -6 -4 -2 0 2}
    {4 6 8 10 12 14 15}
}
# then 0.5 dB steps inside the coarse step that passes
set fine {0.5 1.0 1.5}

set usage "usage: tclsh studies/rx_ratings.tcl ?-corners tt,ff_cold? ?-j 2? ?-record file.csv?"
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 1
}
foreach {option value} $argv {
    switch -- $option {
        -corners { set corners [split $value ,] }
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
    if {![string is integer -strict $jobs] || $jobs < 1} { error "-j $jobs is not a count" }
} message]} {
    puts stderr "rx_ratings: $message"
    puts stderr $usage
    exit 1
}
cd $root

if {[catch {exec git -C $root describe --always --dirty} commit]} { set commit "unknown" }
set start [clock seconds]
set cpu_start [lrange [exec sh -c {cat /proc/$PPID/stat}] 13 16]

# one signoff sim over corners and powers into its own folder; returns the rows read back from each point
set commands {}
proc sweep {name run_corners powers} {
    global config out jobs commands
    set folder [file join $out $name]
    set command [list signoff sim $config rx_ratings --corner [join $run_corners ,] \
                     --at power_dbm=[join $powers ,] -j $jobs --out $folder]
    lappend commands $command
    catch {exec {*}$command 2>@1} text
    puts $text
    if {![spice::ran_extracted $text]} { error "signoff sim did not run the extracted core ($name)" }
    set rows {}
    foreach corner $run_corners {
        foreach power $powers {
            set point [file join $folder spec rx_ratings [format "%s_power_dbm_%.1f" $corner $power]]
            set reason ""
            regexp "(?n)^rx_ratings $corner power_dbm=[format %.1f $power]: (.*)\$" $text -> reason
            if {[catch {
                set cells [rf::read_text [file join $point cells.spice]]
                if {![regexp {(?n)^\* pemrx_core, extracted by Magic$} $cells]} {
                    error "the run did not simulate the extracted core"
                }
                set post [file join $point command.log]
                set gain [rf::figure $post gain_db]
                set volts [rf::figure $post device_voltage]
                if {![regexp {(?n)^worst_device: (\w+) (\w+) (\w+)$} [rf::read_text $post] -> cell device pair]} {
                    error "$post names no worst device"
                }
                set switch_volts [rf::figure $post switch_voltage]
                if {![regexp {(?n)^worst_switch_device: trsw (\w+) (\w+)$} [rf::read_text $post] -> switch_device switch_pair]} {
                    error "$post names no worst switch device"
                }
            } message]} {
                if {$reason ne ""} { set message "$message ($reason)" }
                error "$corner at $power dBm: $message"
            }
            lappend rows [list $corner $power $gain $volts $cell $device $pair $switch_volts $switch_device $switch_pair]
        }
    }
    return $rows
}

proc past {rows corner limit} {
    foreach row $rows {
        if {[lindex $row 0] eq $corner && [lindex $row 3] > $limit} { return 1 }
    }
    return 0
}

if {[catch {
    set rows {}
    set open $corners
    set index 0
    foreach block $blocks {
        if {![llength $open]} break
        lappend rows {*}[sweep coarse$index $open $block]
        set still {}
        foreach corner $open {
            if {![past $rows $corner $limit]} { lappend still $corner }
        }
        set open $still
        incr index
    }
    foreach corner $corners {
        if {$corner in $open} continue
        set below ""
        set above ""
        foreach row [lsort -real -index 1 $rows] {
            if {[lindex $row 0] ne $corner} continue
            if {[lindex $row 3] > $limit} { set above [lindex $row 1]; break }
            set below [lindex $row 1]
        }
        if {$below eq ""} { error "$corner is past $limit V at the lowest power, $above dBm" }
        set powers {}
        foreach step $fine {
            set power [expr {$below + $step}]
            if {$power < $above} { lappend powers $power }
        }
        if {[llength $powers]} { lappend rows {*}[sweep fine_$corner [list $corner] $powers] }
    }
} message]} {
    puts stderr "rx_ratings: $message"
    exit 1
}

set cpu_end [lrange [exec sh -c {cat /proc/$PPID/stat}] 13 16]
set ticks 100.0
set cpu 0.0
foreach a $cpu_start b $cpu_end { set cpu [expr {$cpu + ($b - $a) / $ticks}] }
set minutes [expr {([clock seconds] - $start) / 60.0}]

set date [clock format $start -format %Y-%m-%d -gmt 1]
file mkdir [file dirname $output]
set fd [open $output w]
puts $fd "# generated by make rx-ratings (studies/rx_ratings.tcl) on $date at commit $commit, corners [join $corners {, }], extracted pemrx_core (layout/pemrx_core.py) with the schematic pemrx_board"
puts $fd "# receive at the codes set at test (trim/codes.csv), 2.441 GHz from 50 ohm at ant, tx and out into 50 ohm; [format %.0f $minutes] min of wall time and [format %.0f [expr {$cpu / 60.0}]] min of cpu"
puts $fd "# voltages are the largest of vgs, vgd, vgb, vds, vdb and vsb in V over the last 8 periods, device_voltage over the devices of trsw, lna and bias, switch_voltage over those of trsw"
puts $fd "corner,ant_dbm,gain_db,device_voltage,cell,device,pair,switch_voltage,switch_device,switch_pair"
foreach row [lsort -index 0 [lsort -real -index 1 $rows]] {
    lassign $row corner power gain volts cell device pair switch_volts switch_device switch_pair
    puts $fd [join [list $corner [format %.1f $power] [format %.4f $gain] [format %.4f $volts] $cell $device $pair \
                        [format %.4f $switch_volts] $switch_device $switch_pair] ,]
}
close $fd

if {[catch {
    set crossings [ratings::crossings [ratings::read_record $output] $corners $limit]
    set first [ratings::earliest $crossings]
    set switch_crossings [ratings::crossings [ratings::read_record $output switch] $corners $limit]
} message]} {
    puts stderr "rx_ratings: $message"
    exit 1
}

set fd [open $output a]
puts $fd "# crossing columns: corner, antenna power at which a device first passes $limit V (dBm, linear in volts between the swept powers around it), cell, device and pair largest at the first power past it"
foreach crossing $crossings {
    lassign $crossing corner power cell device pair
    if {$power eq ""} {
        puts $fd "# crossing,$corner,none up to $device dBm,,,"
    } else {
        puts $fd "# crossing,$corner,[format %.2f $power],$cell,$device,$pair"
    }
}
lassign $first corner power cell device pair
puts $fd "# first,$corner,[format %.2f $power],$cell,$device,$pair"
puts $fd "# switch columns: corner, antenna power at which a switch device first passes $limit V, device and pair"
foreach crossing $switch_crossings {
    lassign $crossing corner power - device pair
    if {$power eq ""} {
        puts $fd "# switch,$corner,none up to $device dBm,,"
    } else {
        puts $fd "# switch,$corner,[format %.2f $power],$device,$pair"
    }
}
foreach command $commands { puts $fd "# [join $command]" }
close $fd

puts "wrote $output"
foreach crossing $crossings { puts "crossing: [join $crossing {, }]" }
puts "first: [join $first {, }]"
puts [format "rx_ratings: %.1f min of wall time, %.1f min of cpu" $minutes [expr {$cpu / 60.0}]]
