package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib model.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc sweep_text {{skip -1} {gain_at_5 ""}} {
    set lines {}
    for {set code 0} {$code < 32} {incr code} {
        if {$code == $skip} continue
        set gain [expr {$code == 5 && $gain_at_5 ne "" ? $gain_at_5 : 4.0 + 0.3 * $code}]
        lappend lines "rx $code $gain 3.0"
    }
    lappend lines "tx 1.2 26.0"
    join $lines \n
}
set values [dict create base_units 19 switch_loss_db 0.8 lna_gain_db 14.0 k 0.0015 \
    noise_factor_full 1.8 partition 0.3 tx_loss_db 1.2 isolation_db 26.0]

# F31 = 1.8 and p = 0.3 with B = 19 give F0 = 2.289474 and F15 = 1.941176
test fit-noise-known {noise figures made with F31 = 1.8 and p = 0.3 fit them back} -body {
    lassign [model::fit_noise [expr {10 * log10(2.289474)}] [expr {10 * log10(1.941176)}] 19] full partition
    list [near $full 1.8 1e-4] [near $partition 0.3 1e-4]
} -result {1 1}
test fit-noise-sign {a lower noise figure at code 0 than at 15 gives a negative partition} -body {
    lassign [model::fit_noise 2.8 3.0 19] full partition
    expr {$partition < 0}
} -result 1
test fit-noise-garbled {a missing noise figure fails} -body { model::fit_noise "" 3.0 19 } \
    -returnCodes error -match glob -result *not\ a\ number*
test fit-noise-base {no base units fails} -body { model::fit_noise 3.5 3.0 0 } \
    -returnCodes error -match glob -result *positive*

test error-known {the largest difference is 0.3} -body {
    near [model::largest_error {1.0 2.0 3.0} {1.1 2.3 2.9}] 0.3 1e-12
} -result 1
test error-sign {a model below the transistors counts by size} -body {
    near [model::largest_error {1.0 1.7 3.0} {1.1 2.0 2.9}] 0.3 1e-12
} -result 1
test error-order {swapping the lists gives the same figure} -body {
    near [model::largest_error {1.1 2.0 2.9} {1.0 1.7 3.0}] 0.3 1e-12
} -result 1
test error-length {lists of unequal length fail} -body { model::largest_error {1 2} {1} } \
    -returnCodes error -match glob -result *equal*
test error-nan {a nan from the model fails} -body { model::largest_error {1 nan} {1 2} } \
    -returnCodes error -match glob -result *not\ a\ number*

test options-known {every parameter becomes a -P option} -body {
    lrange [model::icarus_options top $values] 0 1
} -result {-Ptop.base_units=19 -Ptop.switch_loss_db=0.8}
test options-missing {a missing parameter fails} -body {
    model::icarus_options top [dict remove $values k]
} -returnCodes error -match glob -result *k\ is\ missing*
test options-unknown {an unknown parameter fails} -body {
    model::icarus_options top [dict merge $values {gain 3}]
} -returnCodes error -match glob -result *unknown*
test options-garbled {a parameter that is no number fails} -body {
    model::icarus_options top [dict replace $values k 0.0015x]
} -returnCodes error -match glob -result *not\ a\ number*

test read-known {32 codes and the transmit line} -body {
    set sweep [model::read_sweep [sweep_text]]
    list [llength [dict get $sweep gain_db]] [near [lindex [dict get $sweep gain_db] 31] 13.3 1e-9] [dict get $sweep iso_db]
} -result {32 1 26.0}
test read-missing-code {a missing code fails} -body { model::read_sweep [sweep_text 7] } \
    -returnCodes error -match glob -result *code\ 8\ where\ 7*
test read-nan {a nan gain fails} -body { model::read_sweep [sweep_text -1 nan] } \
    -returnCodes error -match glob -result *not\ a\ number*
test read-error {an error line of the model fails} -body {
    model::read_sweep "ERROR: pemrx: unknown bit\n[sweep_text]"
} -returnCodes error -match glob -result *unknown\ bit*
test read-no-transmit {no transmit line fails} -body {
    model::read_sweep [join [lrange [split [sweep_text] \n] 0 end-1] \n]
} -returnCodes error -match glob -result *no\ transmit*

set folder [file join [pwd] build unit model]
file mkdir $folder
test sweep-known {the model at code 0 and 31 in icarus, hand arithmetic} -body {
    set sweep [model::read_sweep [model::run_sweep $root $folder $values]]
    list [near [lindex [dict get $sweep gain_db] 31] 13.2 1e-5] \
        [near [lindex [dict get $sweep gain_db] 0] [expr {13.2 - 8.5566}] 1e-3] \
        [near [lindex [dict get $sweep nf_db] 0] 3.5974 1e-3] [dict get $sweep il_db]
} -result {1 1 1 1.200000}
test sweep-unset {a model run without its parameters fails} -body {
    set binary [file join $folder unset.vvp]
    exec iverilog -g2012 -o $binary -Ppemrx_sweep.base_units=19 \
        [file join $root model pemrx.sv] [file join $root model pemrx_sweep.sv]
    exec vvp -n $binary
} -returnCodes error -match glob -result *not\ set*

# the self-checking testbench, and one message for each unknown input it plants
test testbench {model/pemrx_tb.sv passes, with one error message for each unknown input} -body {
    set binary [file join $folder pemrx_tb.vvp]
    exec iverilog -g2012 -o $binary [file join $root model pemrx.sv] [file join $root model pemrx_tb.sv]
    set log [exec vvp -n $binary 2>@1]
    if {![regexp {pemrx_tb: (\d+) checks, (\d+) failed} $log -> checks failed]} { error "no summary in:\n$log" }
    if {![regexp {pemrx_tb: expect (\d+) unknown-input messages} $log -> expected]} { error "no count in:\n$log" }
    set messages [regexp -all {pemrx: unknown bit} $log]
    list [expr {$checks > 100}] $failed $expected $messages
} -result {1 0 3 3}

cleanupTests
