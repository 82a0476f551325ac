source [file join [file dirname [file normalize [info script]]] complex.tcl]

namespace eval width {}

proc width::number {x what} {
    if {![string is double -strict $x]} { error "$what is not a number: '$x'" }
    return $x
}

proc width::positive {x what} {
    width::number $x $what
    if {$x <= 0} { error "$what must be positive: $x" }
    return [expr {double($x)}]
}

# series switch of the reference, equation (1), ra = k1/w, rs = k2/w, cs = c1 w
proc width::eq1_loss_db {w k1 k2 c1 frequency {z0 50.0}} {
    foreach name {w k1 k2 c1 frequency z0} {
        set $name [width::positive [set $name] $name]
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set ra [expr {$k1 / $w}]
    set rs [expr {$k2 / $w}]
    set q [expr {1.0 / ($omega * $c1 * $w * $rs)}]
    set nr [expr {2.0 * $z0 * $rs * $rs * (1.0 - $q * $q)}]
    set ni [expr {-4.0 * $z0 * $rs * $rs * $q}]
    set dr [expr {2.0 * $z0 * $z0 * $ra + 3.0 * $z0 * ($ra + $z0) * $rs
                  + ($ra + 2.0 * $z0) * $rs * $rs * (1.0 - $q * $q)}]
    set di [expr {-$rs * $q * (3.0 * $z0 * ($ra + $z0) + 2.0 * ($ra + 2.0 * $z0) * $rs)}]
    return [expr {-20.0 * log10(hypot($nr, $ni) / hypot($dr, $di))}]
}

# closed form (9) with the square on q in the last term of (5)
proc width::eq9_width {k1 k2 c1 frequency {z0 50.0}} {
    foreach name {k1 k2 c1 frequency z0} {
        set $name [width::positive [set $name] $name]
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set k [expr {$k1 / $k2}]
    set q [expr {1.0 / ($omega * $c1 * $k2)}]
    set c [expr {2.0 * ($z0 * $z0 / $k2) * $z0 * ((2.0 * $k + 3.0) * (2.0 * (1.0 - $q * $q) + 3.0 * $k)
                 + 3.0 * $q * $q * (3.0 * $k + 4.0))}]
    set d [expr {2.0 * $z0 * $k1 * ((1.0 - $q * $q) * (2.0 * (1.0 - $q * $q) + 3.0 * $k)
                 + 2.0 * $q * $q * (3.0 * $k + 4.0))}]
    if {$c <= 0 || $d <= 0} { error "closed form has no real optimum (c $c, d $d)" }
    return [expr {sqrt($d / $c)}]
}

# least loss of a one-argument loss command over a width range, fine scan then golden section
proc width::minimise {command low high {steps 400}} {
    set low [width::positive $low "low width"]
    set high [width::positive $high "high width"]
    if {$high <= $low} { error "empty width range $low..$high" }
    set ratio [expr {pow($high / $low, 1.0 / $steps)}]
    set best ""
    for {set i 0} {$i <= $steps} {incr i} {
        set w [expr {$low * pow($ratio, $i)}]
        set loss [{*}$command $w]
        if {$best eq "" || $loss < [lindex $best 1]} { set best [list $w $loss] }
    }
    set a [expr {max($low, [lindex $best 0] / $ratio)}]
    set b [expr {min($high, [lindex $best 0] * $ratio)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set x1 [expr {$b - $golden * ($b - $a)}]
        set x2 [expr {$a + $golden * ($b - $a)}]
        if {[{*}$command $x1] < [{*}$command $x2]} { set b $x2 } else { set a $x1 }
    }
    set w [expr {0.5 * ($a + $b)}]
    return [list $w [{*}$command $w]]
}

# solve y v = i for complex y (list of rows) and i
proc width::solve {y i} {
    set n [llength $i]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set size -1.0
        for {set r $k} {$r < $n} {incr r} {
            set m [complex::abs [lindex $y $r $k]]
            if {$m > $size} { set size $m; set pivot $r }
        }
        if {$size <= 0} { error "singular circuit matrix" }
        if {$pivot != $k} {
            set row [lindex $y $k]; lset y $k [lindex $y $pivot]; lset y $pivot $row
            set b [lindex $i $k]; lset i $k [lindex $i $pivot]; lset i $pivot $b
        }
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set f [complex::div [lindex $y $r $k] [lindex $y $k $k]]
            for {set c $k} {$c < $n} {incr c} {
                lset y $r $c [complex::sub [lindex $y $r $c] [complex::mul $f [lindex $y $k $c]]]
            }
            lset i $r [complex::sub [lindex $i $r] [complex::mul $f [lindex $i $k]]]
        }
    }
    set v [lrepeat $n {0.0 0.0}]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $i $k]
        for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
            set sum [complex::sub $sum [complex::mul [lindex $y $k $c] [lindex $v $c]]]
        }
        lset v $k [complex::div $sum [lindex $y $k $k]]
    }
    return $v
}

# stamp an admittance {re im} between nodes a and b (0 is ground)
proc width::stamp {yname a b admittance} {
    upvar 1 $yname y
    lassign $admittance gr gi
    foreach {p q sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
        if {$p == 0 || $q == 0} continue
        set old [lindex $y [expr {$p - 1}] [expr {$q - 1}]]
        lset y [expr {$p - 1}] [expr {$q - 1}] \
            [list [expr {[lindex $old 0] + $sign * $gr}] [expr {[lindex $old 1] + $sign * $gi}]]
    }
}

# whole switch in transmit, series width w; params is a dict:
# ron_w (ohm um), coff_w, cj_w and optional cj_on_w (F/um), wsh (um), cmim (F), rbody (ohm at width wref), wref (um),
# frequency (Hz); returns {il_db iso_db}
proc width::switch_db {w params} {
    set w [width::positive $w width]
    foreach key {ron_w coff_w cj_w wsh cmim rbody wref frequency} {
        if {![dict exists $params $key]} { error "switch parameters lack $key" }
        dict set params $key [width::positive [dict get $params $key] $key]
    }
    dict with params {}
    set z0 50.0
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cap [list 0.0 [expr {$omega * $cmim}]]
    set on [list [expr {$w / $ron_w}] 0.0]
    set shunt_on [list [expr {$wsh / $ron_w}] 0.0]
    set off [list 0.0 [expr {$omega * $coff_w * $w}]]
    set shunt_off [list 0.0 [expr {$omega * $coff_w * $wsh}]]
    if {![info exists cj_on_w]} { set cj_on_w $cj_w }
    set junction_on [list 0.0 [expr {$omega * $cj_on_w * $w}]]
    set junction_off [list 0.0 [expr {$omega * $cj_w * $w}]]
    set shunt_junction_on [list 0.0 [expr {$omega * $cj_on_w * $wsh}]]
    set shunt_junction_off [list 0.0 [expr {$omega * $cj_w * $wsh}]]
    set load [list [expr {1.0 / $z0}] 0.0]
    set body [list [expr {$w / ($rbody * $wref)}] 0.0]

    # nodes: 1 tx, 2 ptx, 3 ats, 4 ant, 5 ars, 6 prx, 7 rxsw, 8 dtx, 9 stx, 10 drx, 11 srx, 12 sub
    set n 12
    set y [lrepeat $n [lrepeat $n {0.0 0.0}]]
    width::stamp y 1 0 $load
    foreach {a b} {1 2 3 4 2 8 9 0 4 5 6 7 6 10 11 0} { width::stamp y $a $b $cap }
    width::stamp y 3 2 $on
    width::stamp y 5 6 $off
    width::stamp y 8 9 $shunt_off
    width::stamp y 10 11 $shunt_on
    foreach node {2 3} { width::stamp y $node 12 $junction_on }
    foreach node {5 6} { width::stamp y $node 12 $junction_off }
    foreach node {8 9} { width::stamp y $node 12 $shunt_junction_off }
    foreach node {10 11} { width::stamp y $node 12 $shunt_junction_on }
    width::stamp y 4 0 $load
    width::stamp y 7 0 $load
    width::stamp y 12 0 $body

    set i [lrepeat $n {0.0 0.0}]
    lset i 0 [list [expr {1.0 / $z0}] 0.0]
    set v [width::solve $y $i]
    set ant [complex::abs [lindex $v 3]]
    set rx [complex::abs [lindex $v 6]]
    return [list [expr {-20.0 * log10(2.0 * $ant)}] [expr {-20.0 * log10(2.0 * $rx)}]]
}

# width of least loss with isolation at least iso_min
proc width::optimum {params iso_min {low 10.0} {high 2000.0}} {
    width::number $iso_min "isolation limit"
    set lowest [width::minimise [list width::penalised $params $iso_min] $low $high]
    set w [lindex $lowest 0]
    lassign [width::switch_db $w $params] il iso
    if {$iso < $iso_min - 1e-6} { error "no width in $low..$high um reaches $iso_min dB isolation" }
    return [list $w $il $iso]
}

proc width::penalised {params iso_min w} {
    lassign [width::switch_db $w $params] il iso
    if {$iso < $iso_min} { return [expr {$il + 100.0 + ($iso_min - $iso)}] }
    return $il
}

# least squares slope through the origin
proc width::slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "need matching lists of two or more points"
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        width::number $x abscissa
        width::number $y ordinate
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    if {$sxx <= 0} { error "all abscissae are zero" }
    return [expr {$sxy / $sxx}]
}

# loss at the chosen width above the least loss of the whole swept set
proc width::gap_db {chosen widths losses} {
    set chosen [width::positive $chosen "chosen width"]
    if {[llength $widths] != [llength $losses] || [llength $widths] < 2} {
        error "need matching lists of two or more widths and losses"
    }
    set at ""
    set least ""
    foreach w $widths loss $losses {
        width::positive $w width
        width::number $loss loss
        if {abs($w - $chosen) <= 1e-6 * $chosen} { set at $loss }
        if {$least eq "" || $loss < $least} { set least $loss }
    }
    if {$at eq ""} { error "chosen width $chosen is not among the swept widths" }
    return [expr {$at - $least}]
}

# width of least loss in a swept set
proc width::swept_min {widths losses} {
    if {[llength $widths] != [llength $losses] || [llength $widths] < 1} {
        error "need matching lists of widths and losses"
    }
    set best ""
    foreach w $widths loss $losses {
        width::positive $w width
        width::number $loss loss
        if {$best eq "" || $loss < [lindex $best 1]} { set best [list $w $loss] }
    }
    return [lindex $best 0]
}

# swept widths between the least loss and the nearer end of the sweep, 0 when the least loss lies at an end
proc width::edge_margin {widths losses} {
    if {[llength $widths] != [llength $losses] || [llength $widths] < 3} {
        error "need matching lists of three or more widths and losses"
    }
    set points {}
    foreach w $widths loss $losses {
        lappend points [list [width::positive $w width] [width::number $loss loss]]
    }
    set points [lsort -real -index 0 $points]
    set least 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 1] < [lindex $points $least 1]} { set least $i }
    }
    return [expr {min($least, [llength $points] - 1 - $least)}]
}
