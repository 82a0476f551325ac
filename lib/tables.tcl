source [file join [file dirname [file normalize [info script]]] rf.tcl]
package require csv
namespace eval tables {}

# one toml value on one line: string, number, boolean, inline array or inline table
proc tables::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [list string [subst -nocommands -novariables $inner]]
    }
    if {$text in {true false}} {
        return [list boolean $text]
    }
    if {[regexp {^[+-]?[0-9][0-9_]*(\.[0-9_]+)?([eE][+-]?[0-9]+)?$} $text]} {
        return [list number [string map {_ ""} $text]]
    }
    if {[regexp {^\[.*\]$|^\{.*\}$} $text]} {
        set depth 0
        set quoted 0
        foreach char [split $text ""] {
            if {$char eq "\""} { set quoted [expr {!$quoted}] }
            if {$quoted} continue
            if {$char in {[ \{}} { incr depth }
            if {$char in {] \}}} { incr depth -1 }
            if {$depth < 0} break
        }
        if {$depth == 0 && !$quoted} {
            return [list inline $text]
        }
    }
    error "$where: cannot read the value '$text'"
}

# the line without a comment that starts outside a string
proc tables::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\"" && ($index == 0 || [string index $line $index-1] ne "\\")} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 $index-1]
        }
        incr index
    }
    return $line
}

# the tables of a toml file as a list of {name entries}, where entries maps a key to {type value};
# the top-level keys come first under the name "", and any line that is none of these fails
proc tables::read_toml {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set tables {}
    set name ""
    set entries [dict create]
    set number 0
    set open ""
    foreach line $lines {
        incr number
        set line [string trim [tables::strip_comment $line]]
        if {$line eq ""} continue
        # an array over several lines is read once its last line is in
        if {$open ne ""} {
            set line "$open $line"
            set open ""
        }
        if {[regexp {^[\w-]+\s*=\s*\[} $line] && [catch {tables::toml_value [regsub {^[\w-]+\s*=\s*} $line ""] ""}]
                && ![regexp {\]\s*$} $line]} {
            set open $line
            continue
        }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]$} $line -> table] || [regexp {^\[\s*([\w.-]+)\s*\]$} $line -> table]} {
            lappend tables [list $name $entries]
            set name $table
            set entries [dict create]
        } elseif {[regexp {^([\w-]+)\s*=\s*(.+)$} $line -> key value]} {
            if {[dict exists $entries $key]} { error "$path line $number: $key is given twice" }
            dict set entries $key [tables::toml_value $value "$path line $number"]
        } else {
            error "$path line $number: cannot read '$line'"
        }
    }
    if {$open ne ""} { error "$path: an array is not closed by the end of the file" }
    lappend tables [list $name $entries]
    return $tables
}

# [[spec]] rows of a configuration and the files it includes, as a list of dicts with name,
# min and max (empty when absent), stretch (0 or 1), unit and about
proc tables::spec_rows {root path} {
    set rows {}
    foreach table [tables::read_toml [file join $root $path]] {
        lassign $table name entries
        if {$name eq "" && [dict exists $entries include]} {
            lassign [dict get $entries include] type value
            if {$type ne "string"} { error "$path: include is not a string" }
            lappend rows {*}[tables::spec_rows $root $value]
        }
        if {$name ne "spec"} continue
        set row [dict create name "" min "" max "" stretch 0 unit "" about ""]
        foreach key {name unit about} {
            if {[dict exists $entries $key]} {
                lassign [dict get $entries $key] type value
                if {$type ne "string"} { error "$path: $key of a spec row is not a string" }
                dict set row $key $value
            }
        }
        if {[dict get $row name] eq ""} { error "$path: a spec row has no name" }
        foreach key {min max} {
            if {[dict exists $entries $key]} {
                lassign [dict get $entries $key] type value
                if {$type ne "number"} { error "$path: $key of [dict get $row name] is not a number: $value" }
                dict set row $key $value
            }
        }
        if {[dict exists $entries stretch]} {
            dict set row stretch [expr {[lindex [dict get $entries stretch] 1] eq "true"}]
        }
        lappend rows $row
    }
    return $rows
}

# entries of a signoff spec/values.csv as a list of {row where value unit netlist}
proc tables::read_values {path} {
    if {![file readable $path]} { error "no values file $path" }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with row,where,value,unit,netlist"
    }
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} { error "$path line $number: expected 5 fields in '$line'" }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} { error "$path line $number: no row or place in '$line'" }
        if {[catch {rf::number $value}]} { error "$path line $number: the value '$value' is not a number" }
        if {$netlist ni {configured layout schematic}} { error "$path line $number: unknown netlist '$netlist'" }
        lappend entries [list $row $where $value $unit $netlist]
    }
    if {![llength $entries]} { error "$path holds no values" }
    return $entries
}

# index of the worst value by the limits: the largest against a max, the smallest against a min,
# the one nearest or furthest beyond either end against both
proc tables::worst {values min max} {
    if {![llength $values]} { error "no values" }
    if {$min eq "" && $max eq ""} { error "no limit to judge a worst by" }
    foreach bound [list $min $max] {
        if {$bound ne ""} { rf::number $bound limit }
    }
    set worst -1
    set worst_margin Inf
    set index 0
    foreach value $values {
        rf::number $value
        set margin Inf
        if {$min ne ""} { set margin [expr {min($margin, $value - $min)}] }
        if {$max ne ""} { set margin [expr {min($margin, $max - $value)}] }
        if {$margin < $worst_margin} {
            set worst $index
            set worst_margin $margin
        }
        incr index
    }
    return $worst
}

proc tables::within {value min max} {
    rf::number $value
    return [expr {($min eq "" || $value >= $min) && ($max eq "" || $value <= $max)}]
}

# the words of the result column
proc tables::result {values min max stretch pending} {
    if {![llength $values]} {
        return [expr {$pending ? "not measured, pending" : "not measured"}]
    }
    if {$min eq "" && $max eq ""} {
        return reported
    }
    set met 1
    foreach value $values {
        if {![tables::within $value $min $max]} { set met 0 }
    }
    if {$stretch} {
        return [expr {$met ? "stretch, met" : "stretch, missed"}]
    }
    if {$met} { return met }
    return [expr {$pending ? "missed, pending" : "missed"}]
}

proc tables::limit_text {min max unit} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$min ne "" && $max ne ""} { return "$min to $max$unit" }
    if {$max ne ""} { return "at most $max$unit" }
    if {$min ne ""} { return "at least $min$unit" }
    return none
}

# five significant figures, as signoff's own table prints them
proc tables::number {value} {
    rf::number $value
    return [format %.5g $value]
}

# the corner of a place such as "tt", "tt sample 5" or "tt, sigma of 20 samples"
proc tables::corner_of {where} {
    return [lindex [split [string trim $where] " ,"] 0]
}

# tt and worst-corner cells of one row from its entries {where value}
proc tables::cells {entries min max unit} {
    if {![llength $entries]} { return [list "not measured" "not measured"] }
    set typical [lsearch -all -inline -index 0 -regexp $entries {^tt([ ,]|$)}]
    if {[llength $typical] == [llength $entries]} {
        return [list [tables::cell $typical $min $max $unit 1] "tt only"]
    }
    set tt_cell "not run"
    if {[llength $typical]} { set tt_cell [tables::cell $typical $min $max $unit 1] }
    return [list $tt_cell [tables::cell $entries $min $max $unit 0]]
}

# least and greatest value over all entries, corners, channels and samples alike
proc tables::extremes {entries unit} {
    if {![llength $entries]} { return [list "not measured" "not measured"] }
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    set values [lmap entry $entries { lindex $entry 1 }]
    return [list "[tables::number [rf::worst_min $values]]$unit" "[tables::number [rf::worst_max $values]]$unit"]
}

# the worst entry by the limits with its place, or the range of a row without limits
proc tables::cell {entries min max unit typical} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    set values [lmap entry $entries { lindex $entry 1 }]
    if {$min eq "" && $max eq ""} {
        set low [tables::number [rf::worst_min $values]]
        set high [tables::number [rf::worst_max $values]]
        return [expr {$low eq $high ? "$low$unit" : "$low to $high$unit"}]
    }
    lassign [lindex $entries [tables::worst $values $min $max]] where value
    set text "[tables::number $value]$unit"
    if {!$typical || $where ne "tt"} { append text " ($where)" }
    return $text
}

# text with the lines strictly between the start and end markers replaced
proc tables::replace_between {text start end block} {
    set lines [split $text \n]
    set first [lsearch -all -exact $lines $start]
    set last [lsearch -all -exact $lines $end]
    if {[llength $first] != 1 || [llength $last] != 1} {
        error "expected one '$start' and one '$end' line, found [llength $first] and [llength $last]"
    }
    if {$last < $first} { error "'$end' comes before '$start'" }
    return [join [concat [lrange $lines 0 $first] [split $block \n] [lrange $lines $last end]] \n]
}

proc tables::markers {path} {
    switch -- [file extension $path] {
        .md { return {{<!-- results table start -->} {<!-- results table end -->}} }
        .rst { return {{.. results table start} {.. results table end}} }
    }
    error "$path is neither markdown nor reStructuredText"
}

# a table of rows of cells, with a header, as markdown or as an rst csv-table
proc tables::render {format header rows} {
    set lines {}
    if {$format eq ".md"} {
        lappend lines "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"
        foreach row $rows {
            lappend lines "| [join [lmap cell $row { string map {| \\|} $cell }] { | }] |"
        }
    } elseif {$format eq ".rst"} {
        set quote {cell { return "\"[string map {\" \"\"} $cell]\"" }}
        lappend lines ".. csv-table::" "   :header: [join [lmap cell $header { apply $quote $cell }] {, }]" ""
        foreach row $rows {
            lappend lines "   [join [lmap cell $row { apply $quote $cell }] {, }]"
        }
    } else {
        error "no table format $format"
    }
    return [join $lines \n]
}
