source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval codes {
    variable columns {process passives gain_code power_code}
    variable gain_codes 32
    variable power_codes 8
}

# the process and passives of a corner's header, from the kit's corner sections; the mismatch sections
# belong to the corner they vary
proc codes::corner_of {header} {
    set sections [regexp -all -inline -line -nocase {^\s*\.lib\s+\S*corner(MOSlv|RES|CAP|HBT)\.lib\s+(\S+)\s*$} $header]
    set process ""
    set passives {}
    foreach {- library section} $sections {
        regsub -nocase {_mismatch$} $section "" section
        set library [string tolower $library]
        if {$library eq "moslv"} {
            if {![regexp {^mos_(\w+)$} $section -> found]} { error "header has a garbled MOS section '$section'" }
            if {$process ne ""} { error "header has two MOS sections" }
            set process $found
        } else {
            set prefix [dict get {res res cap cap hbt hbt} $library]
            if {![regexp "^${prefix}_(\\w+)$" $section -> found]} {
                error "header has a garbled $prefix section '$section'"
            }
            lappend passives $found
        }
    }
    if {$process eq ""} { error "header has no MOS corner section" }
    if {![llength $passives]} { error "header has no resistor corner section" }
    if {[llength [lsort -unique $passives]] != 1} {
        error "header mixes passives [join [lsort -unique $passives] {, }]"
    }
    return [list $process [lindex $passives 0]]
}

# the table of codes set at test, as a dict {process passives} -> {gain power}
proc codes::read_table {path} {
    variable columns
    variable gain_codes
    variable power_codes
    set first [lindex [split [rf::read_text $path] \n] 0]
    if {![string match "#*make codes*" $first]} { error "$path does not say that make codes generated it" }
    set table [dict create]
    foreach row [rf::read_table $path $columns 2] {
        lassign $row process passives gain power
        foreach {code count what} [list $gain $gain_codes "gain code" $power $power_codes "power code"] {
            if {![string is integer -strict $code] || $code < 0 || $code >= $count} {
                error "$path gives $process $passives the $what '$code', not 0 to [expr {$count - 1}]"
            }
        }
        if {[dict exists $table [list $process $passives]]} { error "$path repeats $process $passives" }
        dict set table [list $process $passives] [list [scan $gain %d] [scan $power %d]]
    }
    return $table
}

# {gain power} set at test for the corner of a header
proc codes::for_header {table header} {
    set corner [codes::corner_of $header]
    if {![dict exists $table $corner]} {
        error "no codes set at test for process [lindex $corner 0] with [lindex $corner 1] passives: add its row and run make codes"
    }
    return [dict get $table $corner]
}

# a bench deck's text on the given header at gain_code and power_code, each file that it includes replaced by
# the path that the dict includes gives for it; the extracted core keeps a block's inner net x1.ats as x1_ats
proc codes::deck {text header includes gain power extracted} {
    set lines [split [string trimright $text] \n]
    set out [list [lindex $lines 0] ".include \"$header\"" ".param gain_code=$gain power_code=$power"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> file]} {
            set file [string trim $file {"}]
            if {![dict exists $includes $file]} { error "the deck includes $file, which the bench does not provide" }
            set line ".include \"[dict get $includes $file]\""
        } elseif {[regexp -nocase {^\s*\.param\s+(gain_code|power_code)\s*=} $line]} {
            error "the deck sets its own codes: $line"
        } elseif {$extracted} {
            regsub -all {\.(x[0-9]+)\.(\w)} $line {.\1_\2} line
        }
        lappend out $line
    }
    return $out
}

# {gain power} set at test for the corner of a header file, from the project's table
proc codes::at_test {root header_file} {
    return [codes::for_header [codes::read_table [file join $root trim codes.csv]] [rf::read_text $header_file]]
}

# the code that a bench picked at test less the table's, which the other benches run at; 0 while the table holds
proc codes::drift {picked table_code} {
    foreach value [list $picked $table_code] {
        if {![string is integer -strict $value]} { error "code '$value' is not a whole number" }
    }
    return [expr {$picked - $table_code}]
}
