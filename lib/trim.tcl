source [file join [file dirname [file normalize [info script]]] rf.tcl]
namespace eval trim {
    variable codes 32
    variable mid 15
    variable target 12.0
    variable window 1.0
}

# gain-versus-code curve as a dict code -> gain_db
proc trim::read_curve {path} {
    variable codes
    return [trim::read_code_curve $path $codes "make trim-curve" gain_db "gain curve"]
}

# curve of codes 0 to codes - 1 under a first line naming its make target and a code,column header
proc trim::read_code_curve {path codes target column what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set first [lindex $lines 0]
    if {![string match "#*$target*" $first]} {
        error "$what $path does not say that $target generated it"
    }
    if {[string trim [lindex $lines 1]] ne "code,$column"} {
        error "$what $path has no code,$column header"
    }

    set curve [dict create]
    foreach line [lrange $lines 2 end] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 2} {
            error "$what $path has a garbled row: $line"
        }
        lassign $fields code value
        set code [string trim $code]
        set value [string trim $value]
        if {![string is integer -strict $code] || [catch {rf::number $value}]} {
            error "$what $path has a garbled row: $line"
        }
        set code [scan $code %d]
        if {$code < 0 || $code >= $codes} {
            error "$what $path has code $code outside 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $curve $code]} {
            error "$what $path repeats code $code"
        }
        dict set curve $code [expr {double($value)}]
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $curve $code]} {
            error "$what $path has no row for code $code"
        }
    }
    return $curve
}

# code whose predicted gain is nearest the target, from one gain at mid code;
# returns {code predicted_db clamp}, clamp is none, low or high
proc trim::pick {curve gain_mid {target ""}} {
    variable codes
    variable mid
    if {$target eq ""} {
        set target $trim::target
    }
    rf::number $gain_mid "gain at mid code"
    return [trim::nearest $curve $codes $mid $gain_mid $target "gain curve"]
}

# the curve moved by the measurement at mid code; the code nearest the target, or an end code when the
# target lies beyond the moved curve
proc trim::nearest {curve codes mid measured target what} {
    if {[dict size $curve] != $codes} {
        error "$what has [dict size $curve] codes, not $codes"
    }
    set offset [expr {$measured - [dict get $curve $mid]}]

    set lowest Inf
    set highest -Inf
    set best -1
    set best_error Inf
    for {set code 0} {$code < $codes} {incr code} {
        set predicted [expr {[dict get $curve $code] + $offset}]
        set lowest [expr {min($lowest, $predicted)}]
        set highest [expr {max($highest, $predicted)}]
        set distance [expr {abs($predicted - $target)}]
        if {$distance < $best_error} {
            set best $code
            set best_error $distance
        }
    }

    set clamp none
    if {$target > $highest} {
        set best [expr {$codes - 1}]
        set clamp high
    } elseif {$target < $lowest} {
        set best 0
        set clamp low
    }
    set predicted [expr {[dict get $curve $best] + $offset}]
    return [list $best $predicted $clamp]
}

# a part whose predicted gain after trim lies outside target +/- window is rejected
proc trim::accepted {predicted {target ""} {window ""}} {
    if {$target eq ""} { set target $trim::target }
    if {$window eq ""} { set window $trim::window }
    rf::number $predicted "predicted gain"
    return [expr {abs($predicted - $target) <= $window}]
}

# the 32-code curve that the dac bench's post printed as gain_code_NN = value
proc trim::curve_from_log {log} {
    variable codes
    return [trim::code_values $log gain_code $codes "the dac bench" gain]
}

# values printed as NAME_NN = value for codes 0 to codes - 1
proc trim::code_values {log name codes bench what} {
    set curve [dict create]
    foreach {- code value} [regexp -all -inline "${name}_(\\d+)\\s*=\\s*(\[^,\\s\]+)" $log] {
        if {[catch {rf::number $value}]} {
            error "garbled $what for code $code: $value"
        }
        dict set curve [scan $code %d] $value
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $curve $code]} {
            error "$bench printed no $what for code $code"
        }
    }
    return $curve
}

# a curve as code,gain_db rows below the given header lines, replacing the file only once written
proc trim::write_curve {path header curve} {
    variable codes
    return [trim::write_code_curve $path $header $curve $codes gain_db]
}

proc trim::write_code_curve {path header curve codes column} {
    set channel [open $path.new w]
    foreach line $header { puts $channel $line }
    puts $channel "code,$column"
    for {set code 0} {$code < $codes} {incr code} {
        puts $channel [format "%d,%.4f" $code [dict get $curve $code]]
    }
    close $channel
    file rename -force $path.new $path
    return $path
}

# count draws of a normal spread with the given sigma, from a fixed seed (Box-Muller on tcl's rand)
proc trim::normal_draws {count sigma seed} {
    rf::number $sigma sigma
    if {![string is integer -strict $count] || $count <= 0} { error "draw count '$count' is not a positive count" }
    if {![string is integer -strict $seed] || $seed <= 0} { error "seed '$seed' is not a positive integer" }
    if {$sigma < 0} { error "sigma $sigma is negative" }
    expr {srand($seed)}
    set draws {}
    while {[llength $draws] < $count} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($u1))}]
        lappend draws [expr {$sigma * $radius * cos(2.0 * acos(-1) * $u2)}]
        lappend draws [expr {$sigma * $radius * sin(2.0 * acos(-1) * $u2)}]
    }
    return [lrange $draws 0 [expr {$count - 1}]]
}

# mean, sigma (over n - 1), least and greatest of a list
proc trim::summary {values} {
    if {[llength $values] < 2} { error "need two or more values, got [llength $values]" }
    set sum 0.0
    foreach x $values { set sum [expr {$sum + [rf::number $x]}] }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach x $values { set squares [expr {$squares + ($x - $mean) ** 2}] }
    set sorted [lsort -real $values]
    return [dict create mean $mean sigma [expr {sqrt($squares / ([llength $values] - 1))}] \
        least [lindex $sorted 0] greatest [lindex $sorted end]]
}

# share of values within centre +/- half, ends included
proc trim::share_within {values centre half} {
    if {![llength $values]} { error "no values" }
    rf::number $centre centre
    rf::number $half "half width"
    set inside 0
    foreach x $values {
        if {abs([rf::number $x] - $centre) <= $half} { incr inside }
    }
    return [expr {double($inside) / [llength $values]}]
}

# a production trim command from its arguments: one measurement at mid code and an optional curve file; spec
# holds ns (the namespace with read_curve, pick, accepted, target and window), usage, curve (the default curve),
# figure (the printed name of the prediction), unit, last (the highest code), digits (of the window) and what
# (the prediction in the reject message); returns the exit status: 0 picked, 1 no pick (bad measurement or
# curve), 2 usage, 3 part rejected
proc trim::command {argv spec} {
    dict with spec {}
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: $usage"
        return 2
    }
    set file [expr {[llength $argv] == 2 ? [lindex $argv 1] : $curve}]
    if {[catch {
        lassign [${ns}::pick [${ns}::read_curve $file] [lindex $argv 0]] code predicted clamp
    } message]} {
        puts stderr "$ns: $message"
        return 1
    }
    set target [set ${ns}::target]
    puts "code = $code"
    puts [format "%s = %.3f" $figure $predicted]
    switch $clamp {
        high {puts "note: target $target $unit lies above the curve, code clamped to $last"}
        low {puts "note: target $target $unit lies below the curve, code clamped to 0"}
    }
    if {![${ns}::accepted $predicted]} {
        puts stderr [format "reject: %s, %.3f %s, lies outside %.*f +/- %.*f %s" $what $predicted $unit \
            $digits $target $digits [set ${ns}::window] $unit]
        return 3
    }
    return 0
}
