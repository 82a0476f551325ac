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

# ngspice is started inside the deck's folder, so that wrdata files land beside the deck
proc spice::run {deck {program ngspice}} {
    if {![file readable $deck]} { error "no deck $deck" }
    set deck [file normalize $deck]
    set log [file rootname $deck].log
    if {[catch {exec sh -c {cd "$1" && exec "$2" -b "$3"} sh [file dirname $deck] $program $deck >& $log} message]} {
        error "ngspice failed on $deck, see $log: $message"
    }
    return [spice::check_log $log]
}

# whether signoff sim said that it simulated the configured netlists, the extracted core, and not the schematic
proc spice::ran_extracted {text} {
    return [string match "*Not a sign-off. Configured netlists*" $text]
}
