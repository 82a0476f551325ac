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
    if {![file exists $path]} {
        error "gain curve $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set first [lindex $lines 0]
    if {![string match "#*make trim-curve*" $first]} {
        error "gain curve $path does not say that make trim-curve generated it"
    }
    if {[string trim [lindex $lines 1]] ne "code,gain_db"} {
        error "gain curve $path has no code,gain_db header"
    }

    set curve [dict create]
    foreach line [lrange $lines 2 end] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 2} {
            error "gain curve $path has a garbled row: $line"
        }
        lassign $fields code gain
        set code [string trim $code]
        set gain [string trim $gain]
        if {![string is integer -strict $code] || [catch {rf::number $gain}]} {
            error "gain curve $path has a garbled row: $line"
        }
        set code [scan $code %d]
        if {$code < 0 || $code >= $codes} {
            error "gain curve $path has code $code outside 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $curve $code]} {
            error "gain curve $path repeats code $code"
        }
        dict set curve $code [expr {double($gain)}]
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $curve $code]} {
            error "gain curve $path has no row for code $code"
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
    if {[dict size $curve] != $codes} {
        error "gain curve has [dict size $curve] codes, not $codes"
    }
    set offset [expr {$gain_mid - [dict get $curve $mid]}]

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
    set curve [dict create]
    foreach {- code gain} [regexp -all -inline {gain_code_(\d+)\s*=\s*([^,\s]+)} $log] {
        if {[catch {rf::number $gain}]} {
            error "garbled gain for code $code: $gain"
        }
        dict set curve [scan $code %d] $gain
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $curve $code]} {
            error "the dac bench printed no gain for code $code"
        }
    }
    return $curve
}

# a curve as code,gain_db rows below the given header lines, replacing the file only once written
proc trim::write_curve {path header curve} {
    variable codes
    set channel [open $path.new w]
    foreach line $header { puts $channel $line }
    puts $channel "code,gain_db"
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
