set root [pwd]
source [file join $root lib rf.tcl]
source [file join $root lib stability.tcl]

if {![info exists env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }

# columns: frequency, then ant re im and out re im
set forward [rf::read_columns [file join $env(SIGNOFF_DIR) forward.txt] 5]
set reverse [rf::read_columns [file join $env(SIGNOFF_DIR) reverse.txt] 5]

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

set rows {}
foreach ahead $forward back $reverse {
    set frequency [lindex $ahead 0]
    if {abs([lindex $back 0] / $frequency - 1.0) > 1e-9} {
        error "forward and reverse runs differ in frequency at $frequency Hz"
    }
    set s [stability::sparameters [list [lrange $ahead 1 2] [lrange $ahead 3 4]] [list [lrange $back 1 2] [lrange $back 3 4]]]
    lappend rows [list $frequency [stability::mu {*}$s]]
}
lassign [stability::worst $rows] frequency mu
puts [format "least mu at %.3g GHz" [expr {$frequency / 1e9}]]
puts [format "mu_min = %.4f" $mu]
