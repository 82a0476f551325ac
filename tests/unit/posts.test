package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set scratch [file join [pwd] build unit posts]

# a bench script run from the project's root on one run folder that holds the given case as the named file
proc run_post {script case name} {
    global root cases scratch
    set folder [file join $scratch [file rootname $case]]
    file delete -force $folder
    file mkdir $folder
    if {$case ne ""} { file copy [file join $cases $case] [file join $folder $name] }
    set status [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $root benches $script] 2>@1} text]
    return [list $status [string map {"\nchild process exited abnormally" ""} $text]]
}

test startup-clean {the two ratios of a clean run, in the order written} -body {
    cd $root
    lassign [run_post startup_post.tcl startup_clean.txt startup.txt] status text
    list $status [regexp -all -inline {current_ratio = \S+} $text]
} -result {0 {{current_ratio = 1.00001} {current_ratio = 0.999986}}}
test startup-held {the held ratio is printed, not judged} -body {
    cd $root
    lindex [run_post startup_post.tcl startup_clean.txt startup.txt] 1
} -match glob -result {held at 1.59e-05 of the normal reference current*}
test startup-stalled {a run that stopped before the hold leaves empty ratios, which fail} -body {
    cd $root
    run_post startup_post.tcl startup_stalled.txt startup.txt
} -match glob -result {1 *held_ratio*}
test startup-missing {a run without its file fails} -body {
    cd $root
    run_post startup_post.tcl "" startup.txt
} -match glob -result {1 *no file*}

test core-switch-clean {the loss of a clean run} -body {
    cd $root
    run_post core_switch_post.tcl core_switch_clean.txt core_switch.txt
} -result {0 {il_db = 0.9654}}
test core-switch-garbled {a loss that is no number fails} -body {
    cd $root
    run_post core_switch_post.tcl core_switch_garbled.txt core_switch.txt
} -match glob -result {1 *}
test core-switch-missing {a run without its file fails} -body {
    cd $root
    run_post core_switch_post.tcl "" core_switch.txt
} -match glob -result {1 *no file*}

# the deck command
test coded-usage {a bench without its deck is a usage error} -body {
    cd $root
    catch {exec [info nameofexecutable] [file join $root benches coded.tcl] no_such_bench 2>@1} text
    list [lindex $::errorCode 0] [lindex $::errorCode 2] [lindex [split $text \n] 0]
} -result {CHILDSTATUS 2 {usage: tclsh benches/coded.tcl BENCH, with benches/BENCH.sp}}
test coded-environment {a run without signoff's folders fails} -body {
    cd $root
    catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST [info nameofexecutable] \
        [file join $root benches coded.tcl] switch 2>@1} text
    list [lindex $::errorCode 0] [lindex $::errorCode 2] [lindex [split $text \n] 0]
} -result {CHILDSTATUS 1 {switch: SIGNOFF_DIR is not set}}

cleanupTests
