namespace eval measure {
    variable full_scale_codes 1024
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
