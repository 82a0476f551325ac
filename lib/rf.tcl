namespace eval rf {}

# string is double takes NaN, which compares false with everything
proc rf::number {x {what value}} {
    if {![string is double -strict $x] || $x != $x} {
        error "$what is not a number: '$x'"
    }
    if {abs($x) == Inf} {
        error "$what is not finite: '$x'"
    }
    return $x
}

proc rf::db20 {x} {
    rf::number $x
    if {$x <= 0} { error "db20 of a non-positive value $x" }
    return [expr {20.0 * log10($x)}]
}

proc rf::db10 {x} {
    rf::number $x
    if {$x <= 0} { error "db10 of a non-positive value $x" }
    return [expr {10.0 * log10($x)}]
}

# loss of a voltage transmission, as a positive dB figure
proc rf::loss_db {mag} {
    return [expr {-[rf::db20 $mag]}]
}

# available power of a source of emf e into z0 over the power that v and i deliver at a port, in dB
proc rf::isolation_db {vre vim ire iim emf z0} {
    foreach x [list $vre $vim $ire $iim $emf $z0] { rf::number $x }
    if {$z0 <= 0} { error "source impedance $z0 is not positive" }
    set delivered [expr {0.5 * ($vre * $ire + $vim * $iim)}]
    if {$delivered <= 0} { error "no power reaches the port" }
    return [rf::db10 [expr {$emf * $emf / (8.0 * $z0) / $delivered}]]
}

proc rf::power_mw {volts amps} {
    rf::number $volts supply
    rf::number $amps current
    if {$volts <= 0 || $amps < 0} {
        error "supply $volts V and current $amps A give no positive power"
    }
    return [expr {$volts * $amps * 1e3}]
}

# emf amplitude whose available power into r is dbm
proc rf::emf_peak {dbm {r 50.0}} {
    rf::number $dbm power
    return [expr {sqrt(8.0 * $r * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

proc rf::read_text {file} {
    if {![file readable $file]} { error "no file $file" }
    set fd [open $file]
    set text [read $fd]
    close $fd
    return $text
}

# rows of a csv file whose first line that is no comment is the given header; the first words fields
# of a row may be words, every other field must be a number
proc rf::read_table {file columns {words 0}} {
    set lines {}
    foreach line [split [rf::read_text $file] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend lines $line }
    }
    if {[lindex $lines 0] ne [join $columns ,]} { error "$file has no header [join $columns ,]" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} { error "$file has a garbled row: $line" }
        foreach field [lrange $fields 0 [expr {$words - 1}]] {
            if {![regexp {^[\w.-]+$} $field]} { error "$file has a garbled row: $line" }
        }
        foreach field [lrange $fields $words end] { rf::number $field "field in $file" }
        lappend rows $fields
    }
    if {![llength $rows]} { error "$file holds no rows" }
    return $rows
}

proc rf::read_columns {file {ncols 0}} {
    if {![file readable $file]} { error "no file $file" }
    set fd [open $file]
    set text [read $fd]
    close $fd
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set row {}
        foreach field $line {
            lappend row [rf::number $field "field in $file"]
        }
        if {$ncols > 0 && [llength $row] != $ncols} {
            error "$file: expected $ncols columns, got [llength $row] in '$line'"
        }
        lappend rows $row
    }
    if {![llength $rows]} { error "$file holds no data" }
    return $rows
}

proc rf::figure {file name} {
    if {![file readable $file]} { error "no file $file" }
    set fd [open $file]
    set text [read $fd]
    close $fd
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            return [rf::number $value $name]
        }
    }
    error "$file has no line '$name = number'"
}

proc rf::worst_max {values} {
    if {![llength $values]} { error "no values" }
    set worst [rf::number [lindex $values 0]]
    foreach x $values {
        if {[rf::number $x] > $worst} { set worst $x }
    }
    return $worst
}

proc rf::worst_min {values} {
    if {![llength $values]} { error "no values" }
    set worst [rf::number [lindex $values 0]]
    foreach x $values {
        if {[rf::number $x] < $worst} { set worst $x }
    }
    return $worst
}
