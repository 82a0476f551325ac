package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib spice.tcl]
set cases [file join $root tests cases]
set scratch [file join [pwd] build unit spice]
file mkdir $scratch

test log-clean {a clean log passes} -body {
    file tail [spice::check_log [file join $cases ngspice_clean.log]]
} -result ngspice_clean.log
test log-error {an error line fails} -body {
    spice::check_log [file join $cases ngspice_error.log]
} -returnCodes error -match glob -result {*reports 'Error: unknown subckt*}
test log-singular {a singular matrix fails} -body {
    spice::check_log [file join $cases ngspice_singular.log]
} -returnCodes error -match glob -result {*singular matrix*}
test log-timestep {a timestep too small fails} -body {
    spice::check_log [file join $cases ngspice_timestep.log]
} -returnCodes error -match glob -result {*Timestep too small*}
test log-aborted {an aborted analysis fails} -body {
    spice::check_log [file join $cases ngspice_aborted.log]
} -returnCodes error -match glob -result {*simulation(s) aborted*}
test log-fatal {a fatal line fails} -body {
    spice::check_log [file join $cases ngspice_fatal.log]
} -returnCodes error -match glob -result {*Fatal error*}
test log-missing {a missing log fails} -body {
    spice::check_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {no ngspice log*}
test log-empty {an empty log fails} -setup {
    close [open [file join $scratch empty.log] w]
} -body {
    spice::check_log [file join $scratch empty.log]
} -returnCodes error -match glob -result {*is empty}

test run-clean {a divider deck runs and leaves its log beside the deck} -setup {
    file copy -force [file join $cases divider.sp] $scratch
} -body {
    file tail [spice::run [file join $scratch divider.sp]]
} -result divider.log
test run-error {a deck with an unknown subcircuit fails} -setup {
    file copy -force [file join $cases missing_subcircuit.sp] $scratch
} -body {
    spice::run [file join $scratch missing_subcircuit.sp]
} -returnCodes error -match glob -result {ngspice failed*}
test run-exit-status {a non-zero exit status fails} -setup {
    file copy -force [file join $cases divider.sp] $scratch
} -body {
    spice::run [file join $scratch divider.sp] false
} -returnCodes error -match glob -result {ngspice failed*}
test run-no-deck {a missing deck fails} -body {
    spice::run [file join $scratch no_such.sp]
} -returnCodes error -match glob -result {no deck*}

test ran-extracted-known {the line signoff sim prints for configured netlists} -body {
    spice::ran_extracted "row x, met\nNot a sign-off. Configured netlists; runs in build/x"
} -result 1
test ran-extracted-schematic {a schematic run is not the extracted core} -body {
    spice::ran_extracted "Not a sign-off. Schematic of pemrx_core; runs in build/x"
} -result 0
test ran-extracted-empty {no verdict line at all} -body { spice::ran_extracted "" } -result 0

test pemrx-lines-code {code 5 ties trim2 and trim0 high and the rest to vss} -body {
    lsearch -all -inline [spice::pemrx_lines vss 5] rtrim*
} -result {{rtrim4 vss trim4 1k} {rtrim3 vss trim3 1k} {rtrim2 high trim2 1k} {rtrim1 vss trim1 1k} {rtrim0 high trim0 1k}}
test pemrx-lines-transmit {txen high in transmit} -body {
    lsearch -inline [spice::pemrx_lines high 15] rtxen*
} -result {rtxen high txen 1k}
test pemrx-lines-stepped {stepped drives each pin from a source at 0 V and exports the high level} -body {
    set lines [spice::pemrx_lines vss stepped]
    list [lsearch -inline $lines .csparam*] [lsearch -inline $lines vtrim4*] [lsearch -inline $lines rtrim0*]
} -result {{.csparam trim_high={vdd}} {vtrim4 drive4 0 0} {rtrim0 drive0 trim0 1k}}
test pemrx-lines-code-range {code 32 fails} -body { spice::pemrx_lines vss 32 } \
    -returnCodes error -match glob -result *neither*
test pemrx-lines-txen {a txen other than vss or high fails} -body { spice::pemrx_lines vdd 3 } \
    -returnCodes error -match glob -result *txen*

test code-alters {each source at the bit's level, msb first} -body {
    spice::code_alters 18
} -result {{alter vtrim4 dc = $&trim_high} {alter vtrim3 dc = 0} {alter vtrim2 dc = 0} {alter vtrim1 dc = $&trim_high} {alter vtrim0 dc = 0}}
test code-alters-ends {codes 0 and 31} -body {
    list [lindex [spice::code_alters 0] 0] [lindex [spice::code_alters 31] end]
} -result {{alter vtrim4 dc = 0} {alter vtrim0 dc = $&trim_high}}
test code-alters-range {code 32 fails} -body { spice::code_alters 32 } -returnCodes error -match glob -result *not*
test code-alters-garbled {a code that is no number fails} -body { spice::code_alters 1x } -returnCodes error -match glob -result *not*

cleanupTests
