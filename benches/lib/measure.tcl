namespace eval measure {
    variable full_scale_codes 1024
    # Codes at whose lower edge the search's thresholds lie, (code - 512) LSB from mid-scale: the quarter,
    # upper and extra decisions, and next to each end. The transition bench and the model bench share them.
    variable search_thresholds {640 384 896 128 768 256 1022 2}
}

# values of "name = number" lines in an ngspice log; every wanted name must be there and numeric
proc measure::read_values {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {[string is double -strict $value]} {
                dict set found $name $value
            } else {
                dict set found $name garbled:$value
            }
        }
        if {[regexp -nocase {^\s*(?:meas\w*\s+\w+\s+(\w+).*failed|error:\s*measure\s+(\w+))} $line -> first second]} {
            dict set found [string tolower "$first$second"] failed
        }
    }
    set values {}
    set missing {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key] || ![string is double -strict [dict get $found $key]]} {
            lappend missing $name
        } else {
            dict set values $name [dict get $found $key]
        }
    }
    if {[llength $missing]} {
        error "measure: no number for [join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? " and [expr {[llength $missing] - 5}] more" : ""}]"
    }
    return $values
}

# a code from its bit levels (most significant first) on a probe of 0 to 1 V
proc measure::code_from_bits {levels} {
    set code 0
    foreach level $levels {
        if {$level > 0.2 && $level < 0.8} {
            error "measure: bit level $level is neither 0 nor 1"
        }
        set code [expr {2 * $code + ($level >= 0.5)}]
    }
    return $code
}

# input at the centre of a code: (code - 511.5) LSB, with 1 LSB = 2 VREF / 1024
proc measure::code_centre {code vref} {
    return [expr {($code - 511.5) * 2.0 * $vref / $measure::full_scale_codes}]
}

# worst |code - expected| over pairs
proc measure::worst_code_error {codes expected} {
    if {[llength $codes] != [llength $expected] || [llength $codes] == 0} {
        error "measure: [llength $codes] codes against [llength $expected] expected"
    }
    set worst 0
    foreach code $codes want $expected {
        set worst [expr {max($worst, abs($code - $want))}]
    }
    return $worst
}

# mean power in mW of supplies, each {charge_C volts}, over a window in seconds
proc measure::average_power_mw {supplies window} {
    if {$window <= 0} {
        error "measure: empty power window"
    }
    set energy 0.0
    foreach supply $supplies {
        lassign $supply charge volts
        set energy [expr {$energy + $charge * $volts}]
    }
    return [expr {1e3 * $energy / $window}]
}

# least-squares line through codes against the ideal codes, with the offset at zero input,
# the gain error at full scale (512 LSB from mid-scale) and the worst code off the line, all in LSB
proc measure::line_fit {codes expected} {
    set count [llength $codes]
    if {$count != [llength $expected] || $count < 2} {
        error "measure: $count codes against [llength $expected] expected, a line needs two or more"
    }
    foreach value [concat $codes $expected] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    set mean_x [expr {[tcl::mathop::+ {*}$expected] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach y $codes x $expected {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "measure: every expected code is the same, no line"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set worst 0.0
    foreach y $codes x $expected {
        set worst [expr {max($worst, abs($y - $intercept - $slope * $x))}]
    }
    return [dict create \
        offset_lsb [expr {$intercept + $slope * 511.5 - 511.5}] \
        gain_error_lsb [expr {($slope - 1.0) * 512}] \
        fit_error_lsb $worst]
}

# VCM at every strobe, from a log with cmp<conversion>_<cycle> (the comparator clock's level in each decision cycle)
# and strobe<conversion>_<cycle> (VCM where that clock rose); a cycle whose clock stays low has no strobe.
# Returns the strobes as {conversion cycle deviation} in order, and the worst deviation's magnitude.
proc measure::strobe_errors {text conversions cycles threshold idle} {
    if {![string is double -strict $idle] || ![string is double -strict $threshold]} {
        error "measure: idle '$idle' or threshold '$threshold' is not a number"
    }
    set levels {}
    for {set i 0} {$i < $conversions} {incr i} {
        foreach cycle $cycles {lappend levels cmp${i}_$cycle}
    }
    set levels [measure::read_values $text $levels]

    set names {}
    for {set i 0} {$i < $conversions} {incr i} {
        set count 0
        foreach cycle $cycles {
            if {[dict get $levels cmp${i}_$cycle] > $threshold} {
                lappend names strobe${i}_$cycle
                incr count
            }
        }
        if {$count == 0} {
            error "measure: conversion $i has no strobe"
        }
    }
    set values [measure::read_values $text $names]

    set strobes {}
    set worst 0.0
    foreach name $names {
        regexp {^strobe(\d+)_(\d+)$} $name -> conversion cycle
        set deviation [expr {[dict get $values $name] - $idle}]
        lappend strobes [list $conversion $cycle $deviation]
        set worst [expr {max($worst, abs($deviation))}]
    }
    return [dict create strobes $strobes worst $worst]
}

# Bracket of a transition from points {volts above}, with above 1 where the converter coded at or
# over the transition's code. Points above the lowest point above and below the highest point below
# form a zone where the decision can fall either way, which is taken as the bracket when it is at
# most tolerance wide; a wider one means the converter is not monotonic there.
proc measure::bracket {points {tolerance 0}} {
    if {![llength $points]} {
        error "measure: no points to bracket"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || [lindex $point 1] ni {0 1}} {
            error "measure: '$point' is not a voltage and a decision"
        }
    }
    set below -Inf
    set above Inf
    foreach point $points {
        lassign $point volts decision
        if {$decision} {
            set above [expr {min($above, $volts)}]
        } else {
            set below [expr {max($below, $volts)}]
        }
    }
    set sorted [lsort -real -index 0 $points]
    if {$below == -Inf || $above == Inf} {
        error "measure: the points do not bracket the transition (lowest [lindex $sorted 0], highest [lindex $sorted end])"
    }
    if {$below < $above} {
        return [list $below $above]
    }
    if {$below - $above > $tolerance} {
        error "measure: not monotonic, below at $below V over a point above at $above V"
    }
    return [list $above $below]
}

# count points evenly inside a bracket, its ends left out
proc measure::inside {low high count} {
    if {!($high > $low) || $count < 1} {
        error "measure: no points inside $low to $high"
    }
    set points {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend points [expr {$low + $i * ($high - $low) / ($count + 1)}]
    }
    return $points
}

# least-squares line through transitions against their ideal places, both in LSB from mid-scale,
# as the code line of line_fit: offset at zero input and gain error at full scale, in LSB
proc measure::transition_fit {transitions ideals} {
    set count [llength $transitions]
    if {$count != [llength $ideals] || $count < 2} {
        error "measure: $count transitions against [llength $ideals] ideal places, a line needs two or more"
    }
    foreach value [concat $transitions $ideals] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    set mean_x [expr {[tcl::mathop::+ {*}$ideals] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$transitions] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach y $transitions x $ideals {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0 || $sxy <= 0} {
        error "measure: the transitions give no rising line"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set worst 0.0
    foreach y $transitions x $ideals {
        set worst [expr {max($worst, abs($y - $intercept - $slope * $x))}]
    }
    return [dict create \
        offset_lsb [expr {-$intercept / $slope}] \
        gain_error_lsb [expr {(1.0 / $slope - 1.0) * 512}] \
        fit_error_lsb $worst]
}
