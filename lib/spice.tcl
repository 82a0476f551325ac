namespace eval spice {}

# first line of an ngspice log that voids the run, empty for a clean log
proc spice::log_problem {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small|simulation\(s\) aborted} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc spice::check_log {log} {
    if {![file readable $log]} { error "no ngspice log $log" }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} { error "ngspice log $log is empty" }
    set problem [spice::log_problem $text]
    if {$problem ne ""} { error "ngspice reports '$problem' in $log" }
    return $log
}

proc spice::write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# ngspice is started inside the deck's folder, so that wrdata files land beside the deck, and on one thread,
# since its OpenMP build otherwise starts one for each core
proc spice::run {deck {program ngspice}} {
    if {![file readable $deck]} { error "no deck $deck" }
    set deck [file normalize $deck]
    set log [file rootname $deck].log
    if {[catch {exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec "$2" -b "$3"} sh [file dirname $deck] $program $deck >& $log} message]} {
        error "ngspice failed on $deck, see $log: $message"
    }
    return [spice::check_log $log]
}

# whether signoff sim said that it simulated the configured netlists, the extracted core, and not the schematic
proc spice::ran_extracted {text} {
    return [string match "*Not a sign-off. Configured netlists*" $text]
}

# the trim and power code pins of one pemrx whose pins carry the given prefix, each through 1 kohm to high or vss
proc spice::code_lines {prefix gain power} {
    if {![string is integer -strict $gain] || $gain < 0 || $gain > 31} { error "code '$gain' is not 0 to 31" }
    if {![string is integer -strict $power] || $power < 0 || $power > 7} { error "power code '$power' is not 0 to 7" }
    set lines {}
    foreach {name code bits} [list trim $gain {4 3 2 1 0} txp $power {2 1 0}] {
        foreach bit $bits {
            lappend lines "r$prefix$name$bit [expr {($code >> $bit) & 1 ? "high" : "vss"}] $prefix$name$bit 1k"
        }
    }
    return $lines
}

# the printed log of each bench of one signoff sim at a corner, two runs at once, into the folder out below
# root; signoff sim exits 1 when a row is missed, so only the printed figures decide, and a run on anything
# but the configured netlists, or a bench that left no log, fails with what signoff printed
proc spice::bench_logs {root config corner benches out} {
    set command [list signoff sim $config {*}$benches --corner $corner -j 2 --out $out]
    file delete -force [file join $root $out]
    catch {exec {*}$command 2>@1} text
    puts [join [lrange $command 0 end-2]]
    if {![regexp {Not a sign-off\. Configured netlists;} $text]} {
        error "the run at $corner did not run on the extracted core:\n$text"
    }
    set logs {}
    foreach bench $benches {
        set log [file join $root $out spec $bench $corner command.log]
        if {![file readable $log]} { error "the $bench bench left no $log:\n$text" }
        lappend logs [rf::read_text $log]
    }
    return $logs
}

# pemrx at the top of a deck with its supply, txen (vss or high) and the code pins through 1 kohm; code is a
# number, or "stepped" for trim pins driven from sources vtrim4 to vtrim0, which spice::code_alters sets
proc spice::pemrx_lines {txen code power} {
    if {$txen ni {vss high}} { error "txen must be vss or high, not '$txen'" }
    if {$code ne "stepped" && (![string is integer -strict $code] || $code < 0 || $code > 31)} {
        error "code '$code' is neither 0 to 31 nor stepped"
    }
    set lines [list "xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx" \
        "vvss vss 0 0" "vvdd vdd 0 {vdd}" "vhigh high 0 {vdd}" "rtxen $txen txen 1k" "rlo vss lo 300" "rpa pa vss 50"]
    if {$code ne "stepped"} { return [concat $lines [spice::code_lines "" $code $power]] }
    lappend lines {*}[lsearch -all -inline [spice::code_lines "" 0 $power] rtxp*] ".csparam trim_high={vdd}"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit drive$bit 0 0" "rtrim$bit drive$bit trim$bit 1k"
    }
    return $lines
}

# control lines that set the vtrim sources of spice::pemrx_lines to a code without a reset, which would
# set up the extracted core's devices again
proc spice::code_alters {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "code '$code' is not 0 to 31" }
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? {$&trim_high} : 0}]"
    }
    return $lines
}

# the production test condition: the part's own process and passives at 27 C and 1.2 V
namespace eval spice {
    variable test_temp 27
    variable test_vdd 1.2
}

# the .temp value and the .param vdd= value of a header, each on exactly one line of its own
proc spice::header_conditions {text} {
    set temps [regexp -all -inline -line -nocase {^\s*\.temp\s+(\S+)\s*$} $text]
    set supplies [regexp -all -inline -line -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text]
    if {[llength $temps] != 2} {
        error "header has [expr {[llength $temps] / 2}] .temp lines, not one"
    }
    if {[llength $supplies] != 2} {
        error "header has [expr {[llength $supplies] / 2}] .param vdd= lines, not one"
    }
    set temp [lindex $temps 1]
    set vdd [lindex $supplies 1]
    if {![string is double -strict $temp] || ![string is double -strict $vdd]} {
        error "header has a garbled .temp '$temp' or .param vdd= '$vdd'"
    }
    return [list $temp $vdd]
}

# the header text with its temperature and supply replaced, everything else kept as it is
proc spice::header_at {text temp vdd} {
    spice::header_conditions $text
    foreach value [list $temp $vdd] {
        if {![string is double -strict $value]} { error "'$value' is not a number" }
    }
    regsub -line -nocase {^\s*\.temp\s+\S+\s*$} $text ".temp $temp" text
    regsub -line -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $text ".param vdd=$vdd" text
    return $text
}

# a copy of a corner's header at the test condition
proc spice::write_test_header {header path} {
    variable test_temp
    variable test_vdd
    if {![file readable $header]} { error "no header $header" }
    set channel [open $header]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [spice::header_at $text $test_temp $test_vdd]
    close $channel
    return $path
}

# a source on the simulator's own temperature; the supply is read on the deck's vdd node
proc spice::readback_source {} {
    return "breadback readback_temp 0 v=temper"
}

# control lines after an op or tran that print the run's temperature and supply into the log; plot names the
# operating point that an ac run keeps with keepopinfo
proc spice::readback_lines {{plot ""}} {
    if {$plot ne "" && ![regexp {^[a-z]+[0-9]+$} $plot]} { error "'$plot' is not a plot name" }
    set prefix [expr {$plot eq "" ? "" : "$plot."}]
    return [list "let readback_temp = mean(${prefix}v(readback_temp))" "let readback_vdd = mean(${prefix}v(vdd))" \
        {echo readback: temp $&readback_temp vdd $&readback_vdd}]
}

# every {temp vdd} that a log's runs printed; a log without one, or with a garbled one, fails
proc spice::readbacks {text} {
    set runs {}
    foreach line [split $text \n] {
        if {![string match "readback:*" [string trim $line]]} continue
        if {![regexp {^\s*readback: temp (\S+) vdd (\S+)\s*$} $line -> temp vdd] ||
            ![string is double -strict $temp] || ![string is double -strict $vdd]} {
            error "garbled read-back line '[string trim $line]'"
        }
        lappend runs [list $temp $vdd]
    }
    if {![llength $runs]} { error "the log holds no read-back of temperature and supply" }
    return $runs
}

# the {temp vdd} of a log's runs, once each has been found at the expected temperature and supply
proc spice::check_readback {log temp vdd} {
    if {![file readable $log]} { error "no ngspice log $log" }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach value [list $temp $vdd] {
        if {![string is double -strict $value]} { error "expected condition '$value' is not a number" }
    }
    set runs [spice::readbacks $text]
    foreach run $runs {
        lassign $run run_temp run_vdd
        if {abs($run_temp - $temp) > 0.01 || abs($run_vdd - $vdd) > 1e-4} {
            error "a run in $log read back $run_temp C and $run_vdd V, not $temp C and $vdd V"
        }
    }
    return [lindex $runs 0]
}
