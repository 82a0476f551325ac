source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval model {
    variable parameters {base_units switch_loss_db lna_gain_db k noise_factor_full partition tx_loss_db isolation_db}
}

# noise factor F(c) = F31 + p (31 - c)/(B + c), solved from the noise figures at codes 0 and 15
proc model::fit_noise {nf0_db nf15_db base} {
    rf::number $nf0_db "noise figure at code 0"
    rf::number $nf15_db "noise figure at code 15"
    if {![string is integer -strict $base] || $base <= 0} { error "base units '$base' is not a positive count" }
    set f0 [expr {pow(10.0, $nf0_db / 10.0)}]
    set f15 [expr {pow(10.0, $nf15_db / 10.0)}]
    set a0 [expr {31.0 / $base}]
    set a15 [expr {16.0 / ($base + 15)}]
    set partition [expr {($f0 - $f15) / ($a0 - $a15)}]
    set full [expr {$f15 - $partition * $a15}]
    if {$full < 1.0} { error "fitted noise factor at code 31 is $full, below 1" }
    return [list $full $partition]
}

# largest |a - b| over two lists of equal length
proc model::largest_error {a b} {
    if {[llength $a] != [llength $b] || ![llength $a]} {
        error "expected two lists of equal, non-zero length, got [llength $a] and [llength $b]"
    }
    set worst 0.0
    foreach x $a y $b {
        set difference [expr {abs([rf::number $x model] - [rf::number $y transistors])}]
        if {$difference > $worst} { set worst $difference }
    }
    return $worst
}

# -P options of iverilog for the top module; every parameter must be given, as a number
proc model::icarus_options {top values} {
    variable parameters
    set options {}
    foreach name $parameters {
        if {![dict exists $values $name]} { error "model parameter $name is missing" }
        lappend options "-P$top.$name=[rf::number [dict get $values $name] $name]"
    }
    foreach name [dict keys $values] {
        if {$name ni $parameters} { error "unknown model parameter $name" }
    }
    return $options
}

# output of model/pemrx_sweep.sv: "rx code gain nf" for codes 0 to 31, then "tx il iso"
proc model::read_sweep {text} {
    set gains {}
    set noise {}
    set transmit {}
    set expected 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^rx\s+(\d+)\s+(\S+)\s+(\S+)$} $line -> code gain nf]} {
            if {$code != $expected} { error "model sweep: code $code where $expected was expected" }
            lappend gains [rf::number $gain "model gain at code $code"]
            lappend noise [rf::number $nf "model noise figure at code $code"]
            incr expected
        } elseif {[regexp {^tx\s+(\S+)\s+(\S+)$} $line -> il iso]} {
            set transmit [list [rf::number $il "model insertion loss"] [rf::number $iso "model isolation"]]
        } elseif {[regexp -nocase {error|fatal|warning} $line]} {
            error "model sweep: '$line'"
        }
    }
    if {$expected != 32} { error "model sweep: $expected receive codes, not 32" }
    if {![llength $transmit]} { error "model sweep: no transmit line" }
    return [dict create gain_db $gains nf_db $noise il_db [lindex $transmit 0] iso_db [lindex $transmit 1]]
}

# compiles and runs the sweep in folder; returns what vvp printed
proc model::run_sweep {root folder values} {
    set sources [list [file join $root model pemrx.sv] [file join $root model pemrx_sweep.sv]]
    set binary [file join $folder pemrx_sweep.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}[model::icarus_options pemrx_sweep $values] {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}
