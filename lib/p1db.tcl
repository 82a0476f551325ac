source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval p1db {}

# amplitude of the tone at frequency in samples {time value} over t0..t1, trapezoid rule
proc p1db::fundamental {rows frequency t0 t1} {
    set frequency [rf::number $frequency frequency]
    set t0 [rf::number $t0 "window start"]
    set t1 [rf::number $t1 "window end"]
    if {$frequency <= 0 || $t1 <= $t0} { error "bad window $t0..$t1 at $frequency Hz" }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    set previous ""
    set first ""
    set last ""
    foreach row $rows {
        if {[llength $row] < 2} { error "sample '$row' has no value" }
        set t [rf::number [lindex $row 0] time]
        set v [rf::number [lindex $row 1] sample]
        if {$t < $t0 || $t > $t1} { set previous ""; continue }
        if {$first eq ""} { set first $t }
        set last $t
        if {$previous ne ""} {
            lassign $previous tp vp
            set h [expr {$t - $tp}]
            set re [expr {$re + 0.5 * $h * ($vp * cos($omega * $tp) + $v * cos($omega * $t))}]
            set im [expr {$im + 0.5 * $h * ($vp * sin($omega * $tp) + $v * sin($omega * $t))}]
        }
        set previous [list $t $v]
    }
    if {$first eq "" || ($last - $first) < 0.99 * ($t1 - $t0)} {
        error "samples do not cover the window $t0..$t1"
    }
    set span [expr {$last - $first}]
    return [expr {2.0 / $span * hypot($re, $im)}]
}

# input power where the gain has fallen 1 dB below the gain at the lowest power, by linear interpolation
proc p1db::compression_point {powers gains} {
    if {[llength $powers] != [llength $gains] || [llength $powers] < 3} {
        error "need matching lists of three or more powers and gains"
    }
    set points {}
    foreach p $powers g $gains {
        lappend points [list [rf::number $p power] [rf::number $g gain]]
    }
    set points [lsort -real -index 0 $points]
    set reference [lindex $points 0 1]
    set previous ""
    foreach point $points {
        lassign $point p g
        set drop [expr {$reference - $g}]
        if {$previous ne "" && $drop >= 1.0} {
            lassign $previous pp dp
            return [expr {$pp + (1.0 - $dp) * ($p - $pp) / ($drop - $dp)}]
        }
        set previous [list $p $drop]
    }
    error "gain falls [format %.3f [lindex $previous 1]] dB at most, no 1 dB compression up to [lindex $previous 0] dBm"
}

# largest magnitude in a list
proc p1db::peak {values} {
    if {![llength $values]} { error "no values" }
    set peak 0.0
    foreach x $values {
        set x [rf::number $x voltage]
        if {abs($x) > $peak} { set peak [expr {abs($x)}] }
    }
    return $peak
}

# peak magnitude of each terminal pair over samples {vd vg vs vb}, as a dict keyed vgs vgd vgb vds vdb vsb
proc p1db::terminal_peaks {rows} {
    if {![llength $rows]} { error "no samples" }
    set peaks [dict create vgs 0.0 vgd 0.0 vgb 0.0 vds 0.0 vdb 0.0 vsb 0.0]
    foreach row $rows {
        if {[llength $row] != 4} { error "sample '$row' is not {vd vg vs vb}" }
        foreach x $row { rf::number $x voltage }
        lassign $row vd vg vs vb
        set pairs [list [expr {$vg - $vs}] [expr {$vg - $vd}] [expr {$vg - $vb}] \
                       [expr {$vd - $vs}] [expr {$vd - $vb}] [expr {$vs - $vb}]]
        foreach kind {vgs vgd vgb vds vdb vsb} x $pairs {
            if {abs($x) > [dict get $peaks $kind]} { dict set peaks $kind [expr {abs($x)}] }
        }
    }
    return $peaks
}

# largest magnitude over samples {time value}, each local maximum raised to the vertex of the parabola through
# it and its neighbours: a sine sampled 20 times a period then reads its crest within 0.03% of its amplitude,
# where the largest sample can fall 1.2% short
proc p1db::refined_peak {samples} {
    if {![llength $samples]} { error "no samples" }
    set times {}
    set magnitudes {}
    foreach sample $samples {
        if {[llength $sample] != 2} { error "sample '$sample' is not {time value}" }
        set t [rf::number [lindex $sample 0] time]
        if {[llength $times] && $t <= [lindex $times end]} { error "time $t does not follow [lindex $times end]" }
        lappend times $t
        lappend magnitudes [expr {abs([rf::number [lindex $sample 1] voltage])}]
    }

    set peak [tcl::mathfunc::max {*}$magnitudes]
    for {set i 1} {$i < [llength $magnitudes] - 1} {incr i} {
        lassign [lrange $magnitudes $i-1 $i+1] before y after
        if {$y < $before || $y < $after} continue
        lassign [lrange $times $i-1 $i+1] t0 t1 t2
        set rise [expr {($y - $before) / ($t1 - $t0)}]
        set fall [expr {($after - $y) / ($t2 - $t1)}]
        set curvature [expr {($fall - $rise) / ($t2 - $t0)}]
        if {$curvature >= 0} continue
        set slope [expr {$rise + $curvature * ($t1 - $t0)}]
        set vertex [expr {$y - $slope * $slope / (4.0 * $curvature)}]
        if {$vertex > $peak} { set peak $vertex }
    }
    return $peak
}

# refined_peak of each terminal pair over samples {time vd vg vs vb}, as a dict keyed vgs vgd vgb vds vdb vsb
proc p1db::refined_terminal_peaks {rows} {
    if {![llength $rows]} { error "no samples" }
    set kinds {vgs vgd vgb vds vdb vsb}
    foreach kind $kinds { set pairs($kind) {} }
    foreach row $rows {
        if {[llength $row] != 5} { error "sample '$row' is not {time vd vg vs vb}" }
        foreach x [lrange $row 1 end] { rf::number $x voltage }
        lassign $row t vd vg vs vb
        foreach kind $kinds x [list [expr {$vg - $vs}] [expr {$vg - $vd}] [expr {$vg - $vb}] \
                                    [expr {$vd - $vs}] [expr {$vd - $vb}] [expr {$vs - $vb}]] {
            lappend pairs($kind) [list $t $x]
        }
    }
    set peaks [dict create]
    foreach kind $kinds { dict set peaks $kind [p1db::refined_peak $pairs($kind)] }
    return $peaks
}

# lowest power at which values first rise above limit, interpolated linearly from the point below it;
# empty when no point is above the limit
proc p1db::first_above {powers values limit} {
    if {[llength $powers] != [llength $values] || [llength $powers] < 2} {
        error "need matching lists of two or more powers and values"
    }
    set limit [rf::number $limit limit]
    set points {}
    foreach p $powers v $values {
        lappend points [list [rf::number $p power] [rf::number $v value]]
    }
    set points [lsort -real -index 0 $points]
    set previous ""
    foreach point $points {
        lassign $point p v
        if {$v > $limit} {
            if {$previous eq ""} { error "already above $limit at the lowest power, $p" }
            lassign $previous pp vp
            return [expr {$pp + ($limit - $vp) * ($p - $pp) / ($v - $vp)}]
        }
        set previous $point
    }
    return ""
}

# name and value of the largest entry of a dict of name and value
proc p1db::largest {values} {
    if {![dict size $values]} { error "no values" }
    set best ""
    dict for {name x} $values {
        rf::number $x $name
        if {$best eq "" || $x > [lindex $best 1]} { set best [list $name $x] }
    }
    return $best
}

# largest of vgs, vgd, vgb, vds, vdb and vsb over samples {vd vg vs vb}
proc p1db::stress {rows} {
    return [lindex [p1db::largest [p1db::terminal_peaks $rows]] 1]
}

# part of a node's swing that the substrate follows: fundamental of sub over that of node, same window;
# under 1 uV on the node counts as no swing, as the ratio would be noise
proc p1db::follow {substrate node frequency t0 t1} {
    set swing [p1db::fundamental $node $frequency $t0 $t1]
    if {$swing < 1e-6} { error "the node has no swing at $frequency Hz" }
    return [expr {[p1db::fundamental $substrate $frequency $t0 $t1] / $swing}]
}

# value of a .param line that sets name alone, in deck text
proc p1db::deck_param {text name} {
    set values [regexp -all -inline -line -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] == 0} { error "no .param $name line" }
    if {[llength $values] > 2} { error "more than one .param $name line" }
    return [rf::number [lindex $values 1] $name]
}

# highest whole dBm in a p1db-full record at which it and every lower swept power keep largest_v within
# limit at every corner; a point missing at a corner does not hold
proc p1db::rated_power {file corners limit} {
    set limit [rf::number $limit limit]
    if {![llength $corners]} { error "no corners" }
    set header {}
    foreach line [split [rf::read_text $file] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { set header [split $line ,]; break }
    }
    foreach name {corner input_dbm largest_v} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} { error "$file has no column $name" }
    }
    if {$column(corner) != 0} { error "$file does not begin its rows with the corner" }

    set largest [dict create]
    foreach fields [rf::read_table $file $header 1] {
        set corner [lindex $fields $column(corner)]
        set power [expr {double([lindex $fields $column(input_dbm)])}]
        if {[dict exists $largest $corner $power]} { error "$file holds $corner at $power dBm twice" }
        dict set largest $corner $power [lindex $fields $column(largest_v)]
    }

    set powers {}
    foreach corner $corners {
        if {![dict exists $largest $corner]} { error "$file has no rows at $corner" }
        lappend powers {*}[dict keys [dict get $largest $corner]]
    }
    set rated ""
    foreach power [lsort -real -unique $powers] {
        set holds 1
        foreach corner $corners {
            if {![dict exists $largest $corner $power] || [dict get $largest $corner $power] > $limit} { set holds 0 }
        }
        if {!$holds} break
        if {$power == floor($power)} { set rated [expr {int($power)}] }
    }
    if {$rated eq ""} { error "no whole dBm in $file holds within $limit V at every corner from the lowest power up" }
    return $rated
}
