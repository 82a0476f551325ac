# runs every tests/unit/*.test in its own interpreter and sums the counts
set root [file dirname [file dirname [file normalize [info script]]]]
set misses {}
if {[file readable [file join $root tests misses]]} {
    set fd [open [file join $root tests misses]]
    foreach line [split [read $fd] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend misses [lindex $line 0] }
    }
    close $fd
}

set passed 0
set failed 0
set listed 0
set broken 0
foreach file [lsort [glob -directory [file join $root tests unit] *.test]] {
    set out [file join [pwd] build unit [file rootname [file tail $file]].log]
    file mkdir [file dirname $out]
    catch {exec [info nameofexecutable] $file -verbose bpe >& $out}
    set fd [open $out]
    set log [read $fd]
    close $fd
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> total p s f]} {
        puts "[file tail $file]: no tcltest summary, see $out"
        incr broken
        continue
    }
    if {$s > 0} {
        puts "[file tail $file]: $s skipped, which is not allowed"
        incr broken
    }
    set names [regexp -all -inline {==== (\S+) FAILED} $log]
    foreach {- name} $names {
        if {$name in $misses} {
            puts "listed miss: $name"
            incr listed
        } else {
            puts "FAILED: [file tail $file] $name"
        }
    }
    incr passed $p
    incr failed [expr {$f - $listed}]
    set listed 0
    puts "[file tail $file]: $p passed, $f failed"
}
if {$broken} { incr failed $broken }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
