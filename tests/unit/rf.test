package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib rf.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

test loss-pad-3db {a 3 dB pad reads +3 dB} -body {
    near [rf::loss_db [expr {pow(10, -3.0 / 20)}]] 3.0 1e-9
} -result 1
test loss-sign {gain reads as negative loss} -body {
    near [rf::loss_db 2.0] -6.0206 1e-4
} -result 1
test loss-zero {no transmission fails} -body { rf::loss_db 0 } -returnCodes error -match glob -result *non-positive*
test loss-garbled {garbled value fails} -body { rf::loss_db abc } -returnCodes error -match glob -result *not\ a\ number*
test db10-known {10 log of 100} -body { near [rf::db10 100] 20.0 1e-12 } -result 1

test power-known {1.2 V at 5 mA is 6 mW} -body { near [rf::power_mw 1.2 5e-3] 6.0 1e-12 } -result 1
test power-negative {negative current fails} -body { rf::power_mw 1.2 -5e-3 } -returnCodes error -match glob -result *no\ positive*
test power-missing {missing current fails} -body { rf::power_mw 1.2 "" } -returnCodes error -match glob -result *not\ a\ number*

test emf-0dbm {0 dBm into 50 ohm needs 0.6325 V of emf} -body { near [rf::emf_peak 0] 0.632456 1e-6 } -result 1
test emf-minus40 {-40 dBm needs 6.325 mV} -body { near [rf::emf_peak -40] 6.32456e-3 1e-8 } -result 1

test worst-orders {worst picks in both orders} -body {
    list [rf::worst_max {1.5 2.5}] [rf::worst_max {2.5 1.5}] [rf::worst_min {1.5 2.5}] [rf::worst_min {2.5 1.5}]
} -result {2.5 2.5 1.5 1.5}
test worst-empty {no values fails} -body { rf::worst_max {} } -returnCodes error -result {no values}

test columns-known {a table reads back} -setup {
    set file [makeFile "1 2\n3 4\n" columns.txt]
} -body { rf::read_columns $file 2 } -result {{1 2} {3 4}} -cleanup { removeFile columns.txt }
test columns-garbled {a garbled field fails} -setup {
    set file [makeFile "1 2\n3 x\n" garbled.txt]
} -body { rf::read_columns $file 2 } -returnCodes error -match glob -result *not\ a\ number* -cleanup { removeFile garbled.txt }
test columns-short {a short row fails} -setup {
    set file [makeFile "1 2\n3\n" short.txt]
} -body { rf::read_columns $file 2 } -returnCodes error -match glob -result *columns* -cleanup { removeFile short.txt }
test columns-missing {a missing file fails} -body { rf::read_columns /nonexistent/table.txt } -returnCodes error -match glob -result {no file*}
test columns-empty {an empty file fails} -setup {
    set file [makeFile "" empty.txt]
} -body { rf::read_columns $file } -returnCodes error -match glob -result *no\ data* -cleanup { removeFile empty.txt }

test figure-known {a figure reads back} -setup {
    set file [makeFile "note\nil_db = 1.25\n" figures.txt]
} -body { rf::figure $file il_db } -result 1.25 -cleanup { removeFile figures.txt }
test figure-absent {an absent figure fails} -setup {
    set file [makeFile "il_db = 1.25\n" figures.txt]
} -body { rf::figure $file iso_db } -returnCodes error -match glob -result *no\ line* -cleanup { removeFile figures.txt }

# 1 V emf into 50 ohm is 2.5 mW available; 0.1 V in phase with 2 mA delivers 0.1 mW, 25 times less
test isolation-known {2.5 mW available over 0.1 mW delivered is 13.98 dB} -body {
    expr {abs([rf::isolation_db 0.1 0 0.002 0 1.0 50.0] - 13.9794) < 1e-4}
} -result 1
test isolation-quadrature {current in quadrature with the voltage delivers nothing} -body {
    rf::isolation_db 0.1 0 0 0.002 1.0 50.0
} -returnCodes error -match glob -result *no\ power*
test isolation-sign {power flowing out of the port fails} -body {
    rf::isolation_db 0.1 0 -0.002 0 1.0 50.0
} -returnCodes error -match glob -result *no\ power*
test isolation-garbled {a garbled current fails} -body {
    rf::isolation_db 0.1 0 x 0 1.0 50.0
} -returnCodes error -match glob -result *not\ a\ number*

test read-text-known {a file reads back whole} -setup {
    set file [makeFile "a b\nc" text.txt]
} -body { rf::read_text $file } -cleanup { removeFile text.txt } -result "a b\nc\n"
test read-text-missing {a missing file fails} -body { rf::read_text /nonexistent/none.txt } \
    -returnCodes error -match glob -result *no\ file*

test isolation-real-part {25 uW into the port is 20 dB} -body {
    near [rf::isolation_db 0.05 0 0.001 0 1.0 50.0] 20.0 1e-9
} -result 1
test isolation-both-parts {the imaginary parts add to the delivered power} -body {
    near [rf::isolation_db 0.03 0.04 0.0006 0.0008 1.0 50.0] 20.0 1e-9
} -result 1
test isolation-emf {a 2 V emf makes four times the available power} -body {
    near [rf::isolation_db 0.05 0 0.001 0 2.0 50.0] 26.0206 1e-4
} -result 1

test read-table-known {a header, comments and a word column} -setup {
    set file [makeFile "# made by hand\ncorner,x,y\ntt,1.5,-2\nss_hot,2,3e-3\n" table.csv]
} -body { rf::read_table $file {corner x y} 1 } -cleanup { removeFile table.csv } -result {{tt 1.5 -2} {ss_hot 2 3e-3}}
test read-table-header {another header fails} -setup {
    set file [makeFile "corner,y,x\ntt,1,2\n" table.csv]
} -body { rf::read_table $file {corner x y} 1 } -cleanup { removeFile table.csv } \
    -returnCodes error -match glob -result *no\ header*
test read-table-garbled {a word where a number belongs fails} -setup {
    set file [makeFile "corner,x,y\ntt,1,two\n" table.csv]
} -body { rf::read_table $file {corner x y} 1 } -cleanup { removeFile table.csv } \
    -returnCodes error -match glob -result *not\ a\ number*
test read-table-short {a row short of a field fails} -setup {
    set file [makeFile "corner,x,y\ntt,1\n" table.csv]
} -body { rf::read_table $file {corner x y} 1 } -cleanup { removeFile table.csv } \
    -returnCodes error -match glob -result *garbled*
test read-table-empty {a header alone fails} -setup {
    set file [makeFile "corner,x,y\n" table.csv]
} -body { rf::read_table $file {corner x y} 1 } -cleanup { removeFile table.csv } \
    -returnCodes error -match glob -result *no\ rows*

test number-finite {a finite value passes unchanged} -body { rf::number -12.5 } -result -12.5
test number-overflow {a value that overflows to infinity fails} -body { rf::number 1e400 } \
    -returnCodes error -match glob -result *not\ finite*
test number-infinity {minus infinity fails} -body { rf::number -Inf gain } -returnCodes error -result {gain is not finite: '-Inf'}
test number-nan {nan fails} -body { rf::number NaN } -returnCodes error -match glob -result *not\ a\ number*

cleanupTests
