set root [pwd]
source [file join $root lib codes.tcl]
source [file join $root lib spice.tcl]

set bench [lindex $argv 0]
if {[llength $argv] != 1 || ![file readable [file join $root benches $bench.sp]]} {
    puts stderr "usage: tclsh benches/coded.tcl BENCH, with benches/BENCH.sp"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "$bench: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set post [file join $root benches ${bench}_post.tcl]

# the deck on the corner's header and core, at the codes set at test for its process and passives
if {[catch {
    set netlist [rf::read_text $env(SIGNOFF_NETLIST)]
    set extracted [regexp {(?n)^\* pemrx_core, extracted by Magic$} $netlist]
    lassign [codes::at_test $root $env(SIGNOFF_HEADER)] gain power
    set includes [dict create ../cells/pemrx_core.spice $env(SIGNOFF_NETLIST) \
        ../cells/pemrx.spice [file join $root cells pemrx.spice] ../cells/coil.spice [file join $root cells coil.spice] \
        code_pins.spice [file join $root benches code_pins.spice]]
    set lines [codes::deck [rf::read_text [file join $root benches $bench.sp]] $env(SIGNOFF_HEADER) $includes \
        $gain $power $extracted]
    spice::run [spice::write_deck [file join $run $bench.sp] $lines]
    set printed [exec [info nameofexecutable] $post 2>@ stderr]
} message]} {
    puts stderr "$bench: $message"
    exit 1
}
puts "gain_code = $gain"
puts "power_code = $power"
puts $printed
