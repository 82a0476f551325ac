set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib stability.tcl]

if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }

# columns: frequency, then ant re im and out re im for codes 0, 15 and 31
set codes {0 15 31}
set forward [rf::read_columns [file join $env(SIGNOFF_DIR) forward.txt] 13]
set reverse [rf::read_columns [file join $env(SIGNOFF_DIR) reverse.txt] 13]

# 0.1 to 10 GHz at 20 points a decade
set points 41
foreach {name rows} [list forward $forward reverse $reverse] {
    if {[llength $rows] != $points} { error "$name run: expected $points frequencies, got [llength $rows]" }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {abs($first / 1e8 - 1.0) > 1e-6 || abs($last / 1e10 - 1.0) > 1e-6} {
        error "$name run sweeps $first to $last Hz, not 0.1 to 10 GHz"
    }
}

set worst {}
foreach code $codes {
    set column [expr {1 + 4 * [lsearch -exact $codes $code]}]
    set rows {}
    foreach ahead $forward back $reverse {
        set frequency [lindex $ahead 0]
        if {abs([lindex $back 0] / $frequency - 1.0) > 1e-9} {
            error "forward and reverse runs differ in frequency at $frequency Hz"
        }
        set s [stability::sparameters \
            [list [lrange $ahead $column $column+1] [lrange $ahead $column+2 $column+3]] \
            [list [lrange $back $column $column+1] [lrange $back $column+2 $column+3]]]
        lappend rows [list $frequency [stability::mu {*}$s]]
    }
    lassign [stability::worst $rows] frequency mu
    puts [format "code %d: least mu %.4f at %.3g GHz" $code $mu [expr {$frequency / 1e9}]]
    lappend worst [list $frequency $mu]
}

set least [stability::worst $worst]
lassign $least frequency mu
set code [lindex $codes [lsearch -exact $worst $least]]
puts [format "least over codes: code %d at %.3g GHz" $code [expr {$frequency / 1e9}]]
puts [format "mu_min = %.4f" $mu]
