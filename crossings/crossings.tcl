set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config crossings/pemrx_crossings.toml
set output [file join $root doc crossings.rst]

# slow and cold, and fast and hot at low supply, are the included corners ss_cold and ff_hot
set crossings {
    ss_cold "slow and cold"
    ff_hot "fast and hot at low supply"
    ss_bcs "slow transistors, fast passives"
    ff_wcs "fast transistors, slow passives"
}
set benches {
    switch switch
    frontend "switch drivers and the whole path"
    trim "LNA with trim"
    dac "trim DAC"
    startup bias
}

# tables of a toml file as a list of {header dict}, values kept as written
proc read_tables {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tables {}
    set header ""
    set entries [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> name]} {
            lappend tables [list $header $entries]
            set header $name
            set entries [dict create]
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set entries $key [string trim $value {" }]
        }
    }
    lappend tables [list $header $entries]
    return $tables
}

proc configuration_tables {path} {
    global root
    set tables [read_tables [file join $root $path]]
    set found {}
    foreach table $tables {
        lassign $table header entries
        if {$header eq "" && [dict exists $entries include]} {
            lappend found {*}[configuration_tables [dict get $entries include]]
        }
    }
    return [concat $found $tables]
}

proc run_bench {bench corner} {
    global config
    set command [list signoff sim $config $bench --corner $corner]
    if {$bench eq "dac"} {
        lappend command --samples 0
    }
    set start [clock milliseconds]
    set status [catch {exec {*}$command 2>@1} text]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list $text $seconds [join $command]]
}

set tables [configuration_tables $config]
set corners [dict create]
set rows [dict create]
foreach table $tables {
    lassign $table header entries
    if {$header eq "corner"} {
        dict set corners [dict get $entries name] $entries
    } elseif {$header eq "spec"} {
        dict set rows [dict get $entries name] $entries
    }
}

set results {}
set picks {}
set failures {}
set total_start [clock milliseconds]
foreach {corner description} $crossings {
    if {![dict exists $corners $corner]} {
        puts stderr "crossings: $config has no corner $corner"
        exit 1
    }
    foreach {bench block} $benches {
        lassign [run_bench $bench $corner] text seconds command
        puts "$command ([format %.0f $seconds] s)"

        # rows that this bench judges at every corner
        set expected {}
        dict for {name entries} $rows {
            if {![string match $bench.* [dict get $entries figure]]} continue
            if {[dict exists $entries samples] || [dict exists $entries at] || [dict exists $entries corners]} continue
            lappend expected $name
        }

        set netlist "not stated"
        regexp {Not a sign-off\. ([^;]+);} $text -> netlist
        if {$netlist eq "Schematic of pemrx_core"} {
            set netlist schematic
        } elseif {$netlist eq "Configured netlists"} {
            # signoff/pemrx.toml names the drawn core's layout, so its configured netlist is the extraction
            set netlist "extracted core"
        }
        if {$bench eq "trim"} {
            set code ""
            set gain_mid ""
            regexp {[ ,]code=(\d+)} $text -> code
            regexp {gain_mid_db=([^,\s]+)} $text -> gain_mid
            if {$code eq "" || $gain_mid eq ""} {
                set code "not printed"
                lappend failures "$corner trim: the bench printed no picked code or mid-code gain"
            }
            lappend picks [list $corner $gain_mid $code $command $netlist]
        }
        set printed {}
        foreach line [split $text "\n"] {
            if {![string match "row *" $line]} continue
            if {![regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status detail]} {
                lappend failures "$corner $bench: unreadable line '$line'"
                continue
            }
            if {$name ni $expected} continue
            set value ""
            set limit ""
            set measured [regexp {^(\S+)( \S+)? \(([^)]*)\) at } $detail -> value unit limit]
            set result FAIL
            if {[string match "met*" $status]} {
                set result pass
            } elseif {[string match "measured*" $status]} {
                set result "printed, no limit"
            }
            lappend printed $name
            set figure [dict get $rows $name figure]
            set unit ""
            if {[dict exists $rows $name unit]} {
                set unit [dict get $rows $name unit]
            }
            if {!$measured} {
                set result FAIL
                set value none
                lappend failures "$corner $bench: row $name $status, $detail"
            } elseif {$result eq "FAIL"} {
                lappend failures "$corner $bench: row $name $status, $figure = [string trim "$value $unit"] ($limit)"
            }
            lappend results [list $corner $block $name $figure $limit [string trim "$value [expr {$measured ? $unit : {}}]"] $result $command $netlist]
        }
        foreach name $expected {
            if {$name ni $printed} {
                lappend results [list $corner $block $name [dict get $rows $name figure] "" "none" FAIL $command $netlist]
                lappend failures "$corner $bench: row $name gave no figure"
                puts stderr [string range $text 0 2000]
            }
        }
    }
}
set total [expr {([clock milliseconds] - $total_start) / 1000.0}]

proc cell {text} {
    return "\"[string map {\" \"\"} $text]\""
}

set lines {}
lappend lines ".. generated by make crossings (crossings/crossings.tcl), which rewrites this file on every run" ""
lappend lines "Crossings" "=========" ""
lappend lines "Each block's shortest bench was run once at the crossings of process, supply, temperature and passives\
that the specified ranges allow and that the signoff corners do not pair. The corners are defined in\
crossings/pemrx_crossings.toml, which includes signoff/pemrx.toml, so CI never runs them. Each figure\
comes from one ``signoff sim`` run of that configuration at that corner, named in the table, and is judged\
by signoff against the specification's row. The circuit has not been changed to meet a crossing. The startup deck's hold, which stalled the run at ss_bcs when it came in over 100 ns, now comes in over 1 us (see the design notes).\
Slow and cold is the signoff corner ss_cold, which already takes the low supply and the wcs passives, and fast\
and hot at low supply is the signoff corner ff_hot, and both are run here again so that the table holds every\
crossing. The comment beside each corner in the\
configuration gives the reason for its supply and temperature." ""
lappend lines ".. csv-table:: Crossing corners" "   :header: Corner, Crossing, MOS, Supply (V), Temperature (C), Passives" ""
foreach {corner description} $crossings {
    set entries [dict get $corners $corner]
    set passives typical
    if {[dict exists $entries res]} {
        set passives [dict get $entries res]
    }
    lappend lines "   [join [lmap field [list $corner $description [dict get $entries process] [dict get $entries vdd] [dict get $entries temp] $passives] {cell $field}] {, }]"
}
lappend lines ""
lappend lines ".. csv-table:: Results" "   :header: Corner, Block, Row, Figure, Limit, Value, Result, Run, Netlist" ""
foreach result $results {
    lappend lines "   [join [lmap field $result {cell $field}] {, }]"
}
lappend lines ""
lappend lines "The trim bench measures the gain at mid code at the test condition, the corner's process and passives at\
27 C and 1.2 V, picks its code there from the typical curve, as in production, and judges the gain at that code\
at the corner's own supply and temperature." ""
lappend lines ".. csv-table:: Trim code at each crossing" "   :header: Corner, Gain at mid code at 27 C and 1.2 V (dB), Picked code, Run, Netlist" ""
foreach pick $picks {
    lappend lines "   [join [lmap field $pick {cell $field}] {, }]"
}
lappend lines ""
if {[llength $failures]} {
    lappend lines "The following rows fail at a crossing. They are recorded here and not yet mended." ""
    foreach failure $failures {
        lappend lines "- $failure"
    }
} else {
    lappend lines "Every row printed at the crossings is met."
}
lappend lines "" [format "The last run of make crossings took %.0f s of wall time." $total]

set channel [open $output.new w]
puts $channel [join $lines "\n"]
close $channel
file rename -force $output.new $output
puts "wrote $output in [format %.0f $total] s"
foreach failure $failures {
    puts "FAIL: $failure"
}
exit [expr {[llength $failures] > 0}]
