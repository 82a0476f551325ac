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
    lsearch -all -inline [spice::pemrx_lines vss 5 0] rtrim*
} -result {{rtrim4 vss trim4 1k} {rtrim3 vss trim3 1k} {rtrim2 high trim2 1k} {rtrim1 vss trim1 1k} {rtrim0 high trim0 1k}}
test pemrx-lines-power {power code 6 ties txp2 and txp1 high and txp0 to vss} -body {
    lsearch -all -inline [spice::pemrx_lines vss 5 6] rtxp*
} -result {{rtxp2 high txp2 1k} {rtxp1 high txp1 1k} {rtxp0 vss txp0 1k}}
test pemrx-lines-power-low {power code 1 ties txp0 alone high} -body {
    lsearch -all -inline [spice::pemrx_lines vss 5 1] rtxp*
} -result {{rtxp2 vss txp2 1k} {rtxp1 vss txp1 1k} {rtxp0 high txp0 1k}}
test pemrx-lines-transmit {txen high in transmit} -body {
    lsearch -inline [spice::pemrx_lines high 15 2] rtxen*
} -result {rtxen high txen 1k}
test pemrx-lines-stepped {stepped drives each trim pin from a source at 0 V, exports the high level and keeps the power code} -body {
    set lines [spice::pemrx_lines vss stepped 3]
    list [lsearch -inline $lines .csparam*] [lsearch -inline $lines vtrim4*] [lsearch -inline $lines rtrim0*] \
        [lsearch -all -inline $lines rtxp*]
} -result {{.csparam trim_high={vdd}} {vtrim4 drive4 0 0} {rtrim0 drive0 trim0 1k} {{rtxp2 vss txp2 1k} {rtxp1 high txp1 1k} {rtxp0 high txp0 1k}}}
test pemrx-lines-code-range {code 32 fails} -body { spice::pemrx_lines vss 32 0 } \
    -returnCodes error -match glob -result *neither*
test pemrx-lines-power-range {power code 8 fails} -body { spice::pemrx_lines vss 3 8 } \
    -returnCodes error -match glob -result {*power code '8'*}
test pemrx-lines-txen {a txen other than vss or high fails} -body { spice::pemrx_lines vdd 3 0 } \
    -returnCodes error -match glob -result *txen*
test code-lines-prefix {a prefixed copy names its resistors and pins with the prefix} -body {
    lrange [spice::code_lines t 16 4] 0 0
} -result {{rttrim4 high ttrim4 1k}}

test code-alters {each source at the bit's level, msb first} -body {
    spice::code_alters 18
} -result {{alter vtrim4 dc = $&trim_high} {alter vtrim3 dc = 0} {alter vtrim2 dc = 0} {alter vtrim1 dc = $&trim_high} {alter vtrim0 dc = 0}}
test code-alters-ends {codes 0 and 31} -body {
    list [lindex [spice::code_alters 0] 0] [lindex [spice::code_alters 31] end]
} -result {{alter vtrim4 dc = 0} {alter vtrim0 dc = $&trim_high}}
test code-alters-range {code 32 fails} -body { spice::code_alters 32 } -returnCodes error -match glob -result *not*
test code-alters-garbled {a code that is no number fails} -body { spice::code_alters 1x } -returnCodes error -match glob -result *not*

# header at the test condition
proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}
test header-conditions {a corner's header gives its temperature and supply} -body {
    spice::header_conditions [read_case header_corner.spice]
} -result {85 1.08}
test header-at {the two lines take the test condition and the kit lines stay} -body {
    set text [spice::header_at [read_case header_corner.spice] 27 1.2]
    list [spice::header_conditions $text] [regexp -line {^\.lib \S+cornerMOSlv\.lib mos_ff$} $text] \
        [regexp -line {^\.lib \S+cornerRES\.lib res_bcs$} $text] [llength [split [string trim $text] \n]]
} -result {{27 1.2} 1 1 6}
test header-write-test {the written copy sits at 27 C and 1.2 V, the corner's header untouched} -body {
    set copy [spice::write_test_header [file join $cases header_corner.spice] [file join $scratch test_header.spice]]
    set channel [open $copy]
    set text [read $channel]
    close $channel
    list [spice::header_conditions $text] [spice::header_conditions [read_case header_corner.spice]]
} -result {{27 1.2} {85 1.08}}
test header-no-temp {a header without .temp fails} -body {
    spice::write_test_header [file join $cases header_no_temp.spice] [file join $scratch no_temp.spice]
} -returnCodes error -match glob -result {*0 .temp lines*}
test header-no-vdd {a header without .param vdd= fails} -body {
    spice::write_test_header [file join $cases header_no_vdd.spice] [file join $scratch no_vdd.spice]
} -returnCodes error -match glob -result {*0 .param vdd= lines*}
test header-two-temps {a header with two .temp lines fails} -body {
    spice::header_at [read_case header_two_temps.spice] 27 1.2
} -returnCodes error -match glob -result {*2 .temp lines*}
test header-garbled {a temperature that is no number fails} -body {
    spice::header_at [read_case header_garbled.spice] 27 1.2
} -returnCodes error -match glob -result {*garbled .temp 'hot'*}
test header-missing {a missing header fails} -body {
    spice::write_test_header [file join $cases header_none.spice] [file join $scratch none.spice]
} -returnCodes error -match glob -result {no header*}

# read-back of temperature and supply
test readback-runs {every run's temperature and supply is read} -body {
    spice::readbacks [read_case ngspice_readback.log]
} -result {{27 1.2} {27 1.2}}
test readback-test {runs at 27 C and 1.2 V pass at the test condition} -body {
    spice::check_readback [file join $cases ngspice_readback.log] 27 1.2
} -result {27 1.2}
test readback-cold {a cold run passes at its own condition} -body {
    spice::check_readback [file join $cases ngspice_readback_cold.log] -20 1.32
} -result {-20 1.32}
test readback-sign {a cold run fails where 20 C was expected} -body {
    spice::check_readback [file join $cases ngspice_readback_cold.log] 20 1.32
} -returnCodes error -match glob -result {*read back -20 C and 1.32 V, not 20 C*}
test readback-half-supply {a run at 1.2 V fails where 0.6 V was expected} -body {
    spice::check_readback [file join $cases ngspice_readback.log] 27 0.6
} -returnCodes error -match glob -result {*read back 27 C and 1.2 V, not 27 C and 0.6 V*}
test readback-second-wrong {a second run at the corner fails the test condition} -body {
    spice::check_readback [file join $cases ngspice_readback_second_wrong.log] 27 1.2
} -returnCodes error -match glob -result {*read back 85 C and 1.08 V*}
test readback-first-wrong {a first run at the corner fails the test condition} -body {
    spice::check_readback [file join $cases ngspice_readback_first_wrong.log] 27 1.2
} -returnCodes error -match glob -result {*read back 85 C and 1.08 V*}
test readback-none {a log without a read-back fails} -body {
    spice::check_readback [file join $cases ngspice_clean.log] 27 1.2
} -returnCodes error -match glob -result {*no read-back*}
test readback-garbled {a read-back without its temperature fails} -body {
    spice::check_readback [file join $cases ngspice_readback_garbled.log] 27 1.2
} -returnCodes error -match glob -result {garbled read-back line*}
test readback-missing {a missing log fails} -body {
    spice::check_readback [file join $cases no_such.log] 27 1.2
} -returnCodes error -match glob -result {no ngspice log*}
test readback-expected-garbled {an expected condition that is no number fails} -body {
    spice::check_readback [file join $cases ngspice_readback.log] 27 high
} -returnCodes error -match glob -result {*'high' is not a number}

# ngspice reads back what the header set, and the override of a copied header takes
proc readback_deck {name header} {
    global scratch
    set lines [list "readback at $name" ".include \"$header\"" "vvdd vdd 0 {vdd}" "rload vdd 0 1k" \
        [spice::readback_source] ".control" "op" {*}[spice::readback_lines] ".endc" ".end"]
    return [spice::write_deck [file join $scratch $name.sp] $lines]
}
test readback-ngspice {a deck on the copied header reads back 27 C and 1.2 V, on the corner's 85 C and 1.08 V} -setup {
    set channel [open [file join $scratch corner_header.spice] w]
    puts $channel "* corner\n.temp 85\n.param vdd=1.08"
    close $channel
} -body {
    set corner [spice::run [readback_deck corner [file join $scratch corner_header.spice]]]
    set test_header [spice::write_test_header [file join $scratch corner_header.spice] [file join $scratch test_header.spice]]
    set test [spice::run [readback_deck test $test_header]]
    list [spice::check_readback $corner 85 1.08] [spice::check_readback $test 27 1.2] \
        [catch {spice::check_readback $corner 27 1.2}]
} -result {{85 1.08} {27 1.2} 1}

# an ac run keeps its operating point as op1 with keepopinfo, and the read-back takes it from there
test readback-ngspice-ac {the read-back from an ac run's kept operating point gives the corner's 85 C and 1.08 V} -setup {
    set channel [open [file join $scratch ac_header.spice] w]
    puts $channel "* corner\n.temp 85\n.param vdd=1.08"
    close $channel
} -body {
    set lines [list "readback after ac" ".include \"[file join $scratch ac_header.spice]\"" "vvdd vdd 0 {vdd} ac 1" \
        "rload vdd 0 1k" [spice::readback_source] ".options keepopinfo" ".control" "ac lin 1 1k 1k" \
        {*}[spice::readback_lines op1] ".endc" ".end"]
    spice::check_readback [spice::run [spice::write_deck [file join $scratch ac.sp] $lines]] 85 1.08
} -result {85 1.08}
test readback-plot-garbled {a plot name that is no plot fails} -body {
    spice::readback_lines {op1; quit}
} -returnCodes error -match glob -result {*is not a plot name}
test readback-plot-prefix {the plot name prefixes both vectors} -body {
    lrange [spice::readback_lines op1] 0 1
} -result {{let readback_temp = mean(op1.v(readback_temp))} {let readback_vdd = mean(op1.v(vdd))}}

cleanupTests
