package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib codes.tcl]
set cases [file join $root tests cases]

proc case {name} { return [rf::read_text [file join $::cases $name]] }

# the corner of a header
test corner-fast {the fast corner with bcs passives} -body {
    codes::corner_of [case header_corner.spice]
} -result {ff bcs}
test corner-mismatch {a mismatch sample belongs to its corner} -body {
    codes::corner_of [case header_mismatch.spice]
} -result {tt typ}
test corner-mixed {resistors and capacitors from different corners fail} -body {
    codes::corner_of [case header_mixed.spice]
} -returnCodes error -match glob -result {*mixes passives bcs, wcs}
test corner-no-mos {a header without the MOS section fails} -body {
    codes::corner_of [case header_no_mos.spice]
} -returnCodes error -match glob -result {*no MOS corner section}
test corner-garbled {a MOS section that is no corner fails} -body {
    codes::corner_of ".lib /x/cornerMOSlv.lib typical\n.lib /x/cornerRES.lib res_typ"
} -returnCodes error -match glob -result {*garbled MOS section 'typical'}

# the table
test table-read {each process and passives gives its gain and power code} -body {
    set table [codes::read_table [file join $cases codes_table.csv]]
    list [dict get $table {tt typ}] [dict get $table {ss wcs}] [dict get $table {ff bcs}]
} -result {{14 2} {16 3} {13 2}}
test table-unmarked {a table that does not name its generator fails} -body {
    codes::read_table [file join $cases codes_unmarked.csv]
} -returnCodes error -match glob -result {*does not say that make codes generated it}
test table-garbled {a row with a field missing fails} -body {
    codes::read_table [file join $cases codes_garbled.csv]
} -returnCodes error -match glob -result {*garbled row*}
test table-repeated {a process and passives given twice fail} -body {
    codes::read_table [file join $cases codes_repeated.csv]
} -returnCodes error -match glob -result {*repeats tt typ}
test table-range {power code 8 fails} -body {
    codes::read_table [file join $cases codes_range.csv]
} -returnCodes error -match glob -result {*power code '8', not 0 to 7}
test table-fraction {a gain code that is no whole number fails} -body {
    codes::read_table [file join $cases codes_fraction.csv]
} -returnCodes error -match glob -result {*gain code '14.5'*}
test table-missing {a missing table fails} -body {
    codes::read_table [file join $cases no_such.csv]
} -returnCodes error -match glob -result {no file*}

# lookup by header
test header-codes {the fast corner's header gives the fast part's codes} -body {
    set table [codes::read_table [file join $cases codes_table.csv]]
    codes::for_header $table [case header_corner.spice]
} -result {13 2}
test header-codes-missing {a corner with no row fails} -body {
    set table [codes::read_table [file join $cases codes_table.csv]]
    codes::for_header $table ".lib /x/cornerMOSlv.lib mos_sf\n.lib /x/cornerRES.lib res_typ"
} -returnCodes error -match glob -result {no codes set at test for process sf with typ passives*}

# the pick against the table, in both orders
test drift-agrees {a pick equal to the table gives 0} -body { codes::drift 14 14 } -result 0
test drift-above {a pick above the table is positive} -body { codes::drift 16 14 } -result 2
test drift-below {a pick below the table is negative} -body { codes::drift 1 2 } -result -1
test drift-garbled {a code that is no whole number fails} -body { codes::drift 14 {} } \
    -returnCodes error -match glob -result {*is not a whole number}

# the deck as the bench runs it
set includes [dict create ../cells/pemrx.spice /p/pemrx.spice ../cells/pemrx_core.spice /n/core.spice \
    code_pins.spice /b/code_pins.spice]
test deck-head {the title, the header and the codes lead the deck} -body {
    lrange [codes::deck [case coded_deck.sp] /h/header.spice $includes 13 2 1] 0 2
} -result {{pemrx test deck at the codes set at test} {.include "/h/header.spice"} {.param gain_code=13 power_code=2}}
test deck-includes {each include takes the bench's file} -body {
    lsearch -all -inline [codes::deck [case coded_deck.sp] /h/header.spice $includes 13 2 1] .include*
} -result {{.include "/h/header.spice"} {.include "/p/pemrx.spice"} {.include "/n/core.spice"} {.include "/b/code_pins.spice"}}
test deck-extracted {on the extracted core a block's inner net is flattened, a core net is not} -body {
    lsearch -inline [codes::deck [case coded_deck.sp] /h/header.spice $includes 13 2 1] save*
} -result {save v(xcore1.x1_ats) v(xdut.xcore.tx_on) v(xdut.x5_nres)}
test deck-schematic {on the schematic every name stays} -body {
    lsearch -inline [codes::deck [case coded_deck.sp] /h/header.spice $includes 13 2 0] save*
} -result {save v(xcore1.x1.ats) v(xdut.xcore.tx_on) v(xdut.x5.nres)}
test deck-own-codes {a deck that sets its own code fails} -body {
    codes::deck [case coded_deck_own_codes.sp] /h/header.spice $includes 13 2 1
} -returnCodes error -match glob -result {*sets its own codes*}
test deck-other-include {a deck that includes another file fails} -body {
    codes::deck [case coded_deck_other_include.sp] /h/header.spice $includes 13 2 1
} -returnCodes error -match glob -result {*includes ../cells/lna.spice, which the bench does not provide}

# the code pins in ngspice: each bit at the high level or 0 V, msb first
test code-pins-ngspice {gain code 22 and power code 5 set the pins 10110 and 101} -setup {
    set scratch [file join [pwd] build unit codes]
    file mkdir $scratch
    set lines [list "code pins" ".include \"[file join $root benches code_pins.spice]\"" "vhigh high 0 1.2" \
        "xgain high 0 t4 t3 t2 t1 t0 gain_pins code=22" "xpower high 0 p2 p1 p0 power_pins code=5"]
    foreach node {t4 t3 t2 t1 t0 p2 p1 p0} { lappend lines "r$node $node 0 1g" }
    lappend lines ".control" "op" "print v(t4) v(t3) v(t2) v(t1) v(t0) v(p2) v(p1) v(p0) > pins.txt" ".endc" ".end"
    source [file join $root lib spice.tcl]
    spice::run [spice::write_deck [file join $scratch pins.sp] $lines]
} -body {
    set levels {}
    foreach node {t4 t3 t2 t1 t0 p2 p1 p0} {
        lappend levels [expr {round([rf::figure [file join $scratch pins.txt] v($node)] / 1.2)}]
    }
    set levels
} -result {1 0 1 1 0 1 0 1}

cleanupTests
