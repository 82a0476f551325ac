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

# pemrx at the top of a deck with its supply, txen (vss or high) and the trim pins through 1 kohm; code is
# a number, or "stepped" for pins driven from sources vtrim4 to vtrim0, which spice::code_alters sets
proc spice::pemrx_lines {txen code} {
    if {$txen ni {vss high}} { error "txen must be vss or high, not '$txen'" }
    if {$code ne "stepped" && (![string is integer -strict $code] || $code < 0 || $code > 31)} {
        error "code '$code' is neither 0 to 31 nor stepped"
    }
    set lines [list "xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx" \
        "vvss vss 0 0" "vvdd vdd 0 {vdd}" "vhigh high 0 {vdd}" "rtxen $txen txen 1k" \
        "rlo vss lo 300" "rtxp2 vss txp2 1k" "rtxp1 vss txp1 1k" "rtxp0 vss txp0 1k" "rpa pa vss 50"]
    if {$code eq "stepped"} { lappend lines ".csparam trim_high={vdd}" }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        if {$code eq "stepped"} {
            lappend lines "vtrim$bit drive$bit 0 0" "rtrim$bit drive$bit trim$bit 1k"
        } else {
            lappend lines "rtrim$bit [expr {($code >> $bit) & 1 ? "high" : "vss"}] trim$bit 1k"
        }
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
