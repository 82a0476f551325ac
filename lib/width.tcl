source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval width {}

proc width::positive {x what} {
    rf::number $x $what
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
        rf::number $loss loss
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
        rf::number $loss loss
        if {$best eq "" || $loss < [lindex $best 1]} { set best [list $w $loss] }
    }
    return [lindex $best 0]
}

# smaller of the ratios from the least loss to the two ends of the sweep, 1 when the least loss lies at an end
proc width::edge_ratio {widths losses} {
    if {[llength $widths] != [llength $losses] || [llength $widths] < 3} {
        error "need matching lists of three or more widths and losses"
    }
    set points {}
    foreach w $widths loss $losses {
        lappend points [list [width::positive $w width] [rf::number $loss loss]]
    }
    set points [lsort -real -index 0 $points]
    set least [lindex $points 0]
    foreach point $points {
        if {[lindex $point 1] < [lindex $least 1]} { set least $point }
    }
    set w [lindex $least 0]
    return [expr {min($w / [lindex $points 0 0], [lindex $points end 0] / $w)}]
}

# largest ratio between neighbouring widths within a factor span of the least loss
proc width::step_near_least {widths losses span} {
    set span [width::positive $span span]
    if {[llength $widths] != [llength $losses] || [llength $widths] < 2} {
        error "need matching lists of two or more widths and losses"
    }
    set points {}
    foreach w $widths loss $losses {
        lappend points [list [width::positive $w width] [rf::number $loss loss]]
    }
    set points [lsort -real -index 0 $points]
    set least [lindex $points 0]
    foreach point $points {
        if {[lindex $point 1] < [lindex $least 1]} { set least $point }
    }
    set low [expr {[lindex $least 0] / $span}]
    set high [expr {[lindex $least 0] * $span}]
    set step 1.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        set a [lindex $points [expr {$i - 1}] 0]
        set b [lindex $points $i 0]
        if {$b > $low && $a < $high} { set step [expr {max($step, $b / $a)}] }
    }
    return $step
}

# widths in geometric steps of at most ratio from low to high, centre exactly among them, on a 0.2 um grid
proc width::grid {centre low high ratio} {
    foreach name {centre low high ratio} { set $name [width::positive [set $name] $name] }
    if {$ratio <= 1.0 || $low > $centre || $high < $centre} {
        error "no grid from $low to $high um through $centre um in steps of $ratio"
    }
    set below [expr {int(ceil(log($centre / $low) / log($ratio) - 1e-9))}]
    set above [expr {int(ceil(log($high / $centre) / log($ratio) - 1e-9))}]
    set widths {}
    for {set i -$below} {$i <= $above} {incr i} {
        if {$i == 0} {
            lappend widths $centre
            continue
        }
        set w [expr {$centre * pow($low / $centre, -double($i) / $below)}]
        if {$i > 0} { set w [expr {$centre * pow($high / $centre, double($i) / $above)}] }
        lappend widths [expr {round($w * 5.0) / 5.0}]
    }
    return $widths
}

# least loss among widths whose isolation reaches iso_min, as {width loss isolation}
proc width::constrained_min {widths losses isolations iso_min} {
    rf::number $iso_min "isolation limit"
    if {[llength $widths] != [llength $losses] || [llength $widths] != [llength $isolations]
        || ![llength $widths]} {
        error "need matching lists of widths, losses and isolations"
    }
    set best ""
    foreach w $widths loss $losses iso $isolations {
        width::positive $w width
        rf::number $loss loss
        rf::number $iso isolation
        if {$iso < $iso_min} continue
        if {$best eq "" || $loss < [lindex $best 1]} { set best [list $w $loss $iso] }
    }
    if {$best eq ""} { error "no width reaches $iso_min dB isolation" }
    return $best
}

# magnitude of the difference between two losses
proc width::difference_db {a b} {
    return [expr {abs([rf::number $a loss] - [rf::number $b loss])}]
}

# least squares line, as {slope intercept}
proc width::line {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "need matching lists of two or more points"
    }
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + [rf::number $x abscissa]}]
        set sy [expr {$sy + [rf::number $y ordinate]}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} { error "all abscissae are equal" }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# value of a spice number with its scale suffix
proc width::spice_value {text} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "not a spice number: '$text'"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set value [rf::number $mantissa "spice number"]
    if {$suffix ne ""} { set value [expr {$value * [dict get $scale [string tolower $suffix]]}] }
    return $value
}

# netlist text with continuation lines joined and comments dropped
proc width::netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# ports, parameter defaults and element lines of one subcircuit
proc width::subcircuit {text cell} {
    set lines [width::netlist_lines $text]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
    if {$start < 0} { error "no $cell subcircuit" }
    set ports {}
    set defaults {}
    foreach field [lrange [lindex $lines $start] 2 end] {
        if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
            dict set defaults $key [width::spice_value $value]
        } else {
            lappend ports $field
        }
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp -nocase {^\.ends} $line]} { return [list $ports $defaults $body] }
        lappend body $line
    }
    error "the $cell subcircuit has no .ends"
}

# kind and nodes of one element line of the switch
proc width::element {line} {
    set name [string tolower [lindex $line 0]]
    if {[string index $name 0] eq "c"} {
        if {[llength $line] < 4} { error "capacitor without a value: '$line'" }
        return [list capacitor [lrange $line 1 2]]
    }
    if {[string index $name 0] eq "r"} {
        if {[llength $line] < 4} { error "resistor without a value: '$line'" }
        return [list resistor [lrange $line 1 2]]
    }
    if {[string index $name 0] ne "x"} { error "not a capacitor, a resistor or a kit device: '$line'" }
    set kinds {sg13_lv_nmos mos cap_rfcmim mim cap_cmim mim rhigh resistor rppd resistor rsil resistor}
    for {set i 2} {$i < [llength $line]} {incr i} {
        set model [string tolower [lindex $line $i]]
        if {[dict exists $kinds $model]} { return [list [dict get $kinds $model] [lrange $line 1 [expr {$i - 1}]]] }
        if {[string match *=* $model]} break
    }
    error "a device that the width study does not model: '$line'"
}

# key of a mos finger: its sorted channel ends, its gate and its body, so that a finger drawn the other
# way round belongs to the same device
proc width::mos_key {nodes} {
    if {[llength $nodes] != 4} { error "a mos finger needs four nodes, not '$nodes'" }
    lassign $nodes drain gate source body
    return [list [lsort [list $drain $source]] $gate $body]
}

# total width in um of mos fingers, each a netlist line with w= and perhaps m=
proc width::finger_width {fingers} {
    if {![llength $fingers]} { error "no fingers" }
    set total 0.0
    foreach line $fingers {
        set w ""
        set multiple 1.0
        foreach field [lrange $line 5 end] {
            if {[regexp -nocase {^w=(\S+)$} $field -> value]} { set w [width::spice_value $value] }
            if {[regexp -nocase {^m=(\S+)$} $field -> value]} { set multiple [width::spice_value $value] }
        }
        if {$w eq ""} { error "finger without w: '$line'" }
        set total [expr {$total + [width::positive $w "finger width"] * $multiple}]
    }
    return [expr {$total * 1e6}]
}

# capacitor lines summed by the sorted pair of nodes that they join, as {pairs dropped}: the pairs of
# named nodes with their farads, and the farads of the capacitors that touch any other node
proc width::node_capacitances {lines named} {
    set pairs {}
    set dropped 0.0
    foreach line $lines {
        lassign [width::element $line] kind nodes
        if {$kind ne "capacitor"} continue
        set value [width::spice_value [lindex $line 3]]
        set pair [lsort $nodes]
        if {[lindex $pair 0] eq [lindex $pair 1]} continue
        if {[lindex $pair 0] ni $named || [lindex $pair 1] ni $named} {
            set dropped [expr {$dropped + $value}]
            continue
        }
        set sum [expr {[dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0}]
        dict set pairs $pair [expr {$sum + $value}]
    }
    return [list $pairs $dropped]
}

# netlist text with the trsw default series width set to w um
proc width::with_series_width {text w} {
    set w [width::positive $w "series width"]
    if {![regsub -line -nocase {^(\.subckt\s+trsw\s.*\mseries_width\s*=\s*)\S+} $text "\\1${w}u" text]} {
        error "no trsw subcircuit with a series_width default"
    }
    return $text
}

# netlist text with one subcircuit renamed, its .ends line too
proc width::rename_cell {text old new} {
    set count [regsub -all -line -nocase "^(\\.subckt\\s+)${old}(?=\\s|\$)" $text "\\1$new" text]
    if {$count != 1} { error "$count $old subcircuits, not one" }
    regsub -all -line -nocase "^(\\.ends\\s+)${old}(?=\\s|\$)" $text "\\1$new" text
    return $text
}

# widths from span below the narrower to span above the wider of two widths
proc width::bracket {a b span} {
    foreach name {a b span} { set $name [width::positive [set $name] $name] }
    if {$span <= 1.0} { error "span $span is not above 1" }
    return [list [expr {min($a, $b) / $span}] [expr {max($a, $b) * $span}]]
}

# series width of the switch in um: the default of the trsw subcircuit, or in a flat extracted core the sum
# of the MOS fingers between x1_ats and x1_ptx
proc width::series_width {text} {
    set lines [width::netlist_lines $text]
    foreach line $lines {
        if {![regexp -nocase {^\.subckt\s+trsw\s} $line]} continue
        if {![regexp -nocase {\mseries_width\s*=\s*(\S+)} $line -> value]} {
            error "the trsw subcircuit has no series_width default"
        }
        return [expr {[width::positive [width::spice_value $value] series_width] * 1e6}]
    }
    set fingers {}
    foreach line $lines {
        if {[llength $line] < 6 || ![string match -nocase {[xm]*} [lindex $line 0]]} continue
        lassign $line - drain - source -
        set channel [lsort [string tolower [list $drain $source]]]
        if {$channel ne {x1_ats x1_ptx} || ![string match -nocase *nmos* [lindex $line 5]]} continue
        lappend fingers $line
    }
    if {![llength $fingers]} { error "netlist holds neither a trsw subcircuit nor series fingers between x1_ats and x1_ptx" }
    return [width::finger_width $fingers]
}
