namespace eval linearity {}

# transition levels of many arrays, one array a line, each with the same count of numbers
proc linearity::read_transitions {path count} {
    if {![file readable $path]} {
        error "linearity: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set arrays {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        set levels [regexp -all -inline {\S+} $line]
        if {[llength $levels] != $count} {
            error "linearity: line $line_number of $path holds [llength $levels] levels, not $count"
        }
        foreach level $levels {
            if {![string is double -strict $level]} {
                error "linearity: '$level' on line $line_number of $path is not a number"
            }
        }
        lappend arrays $levels
    }
    if {[llength $arrays] == 0} {
        error "linearity: no transition levels in $path"
    }
    return $arrays
}

# End-point INL of every transition and DNL of every inner code, in LSB of the line
# through the first and last transitions. Transition j lies between codes j - 1 and j,
# so DNL element k - 1 belongs to code k.
proc linearity::end_point {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "linearity: $count transition levels, three or more are needed"
    }
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "linearity: '$level' is not a number"
        }
    }
    set first [lindex $levels 0]
    set lsb [expr {([lindex $levels end] - $first) / double($count - 1)}]
    if {$lsb <= 0.0} {
        error "linearity: the last transition is not above the first"
    }
    set inl {}
    set dnl {}
    for {set j 0} {$j < $count} {incr j} {
        lappend inl [expr {([lindex $levels $j] - $first) / $lsb - $j}]
        if {$j > 0} {
            lappend dnl [expr {([lindex $levels $j] - [lindex $levels [expr {$j - 1}]]) / $lsb - 1.0}]
        }
    }
    return [dict create inl $inl dnl $dnl]
}

# sample sigma at each position over the arrays, and the worst position
proc linearity::worst_sigma {rows} {
    set count [llength $rows]
    if {$count < 2} {
        error "linearity: $count arrays, a sigma needs two or more"
    }
    set width [llength [lindex $rows 0]]
    set sum [lrepeat $width 0.0]
    set squares [lrepeat $width 0.0]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "linearity: arrays of [llength $row] and $width values"
        }
        set k 0
        foreach value $row {
            lset sum $k [expr {[lindex $sum $k] + $value}]
            lset squares $k [expr {[lindex $squares $k] + $value * $value}]
            incr k
        }
    }
    set worst -1.0
    set at 0
    for {set k 0} {$k < $width} {incr k} {
        set mean [expr {[lindex $sum $k] / $count}]
        set sigma [expr {sqrt(max(0.0, ([lindex $squares $k] - $count * $mean * $mean) / ($count - 1)))}]
        if {$sigma > $worst} {
            set worst $sigma
            set at $k
        }
    }
    return [list $worst $at]
}

# worst INL and DNL sigma over arrays of transition levels; positions are transition and code numbers
proc linearity::sigma_over_arrays {arrays} {
    set inl {}
    set dnl {}
    foreach levels $arrays {
        set result [linearity::end_point $levels]
        lappend inl [dict get $result inl]
        lappend dnl [dict get $result dnl]
    }
    lassign [linearity::worst_sigma $inl] inl_sigma inl_at
    lassign [linearity::worst_sigma $dnl] dnl_sigma dnl_at
    return [dict create inl_sigma_lsb $inl_sigma inl_transition [expr {$inl_at + 1}] \
        dnl_sigma_lsb $dnl_sigma dnl_code [expr {$dnl_at + 1}]]
}
