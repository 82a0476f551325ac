set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib tables.tcl]
cd $root

proc fail {message} {
    puts stderr "record_run: $message"
    exit 1
}

if {$argc < 3} { fail "usage: tclsh doc/record_run.tcl RUN FROM CONFIG..." }
set run [lindex $argv 0]
set from [lindex $argv 1]
if {![regexp {^[\w.-]+$} $run]} { fail "give the run's name as RUN=name, not '$run'" }
if {$from eq ""} { fail "give the signoff output folder as FROM=folder" }

# check every file before any is copied
set copies {}
foreach config [lrange $argv 2 end] {
    set name [file rootname [file tail $config]]
    set values [file join $from $name spec values.csv]
    if {[catch {tables::read_values $values} message]} { fail $message }
    lappend copies $values [file join doc records runs $run $name values.csv]
}
foreach {values target} $copies {
    file mkdir [file dirname $target]
    file copy -force $values $target
    puts "copied $values to $target"
}
