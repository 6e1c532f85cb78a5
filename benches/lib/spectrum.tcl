namespace eval spectrum {}

# numbers of a file, one a line; blank lines are skipped, anything else must be a number
proc spectrum::read_samples {path} {
    if {![file readable $path]} {
        error "spectrum: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set samples {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is double -strict $line]} {
            error "spectrum: '$line' on line $line_number of $path is not a number"
        }
        lappend samples $line
    }
    return $samples
}

# one-sided power of bins 0 to N/2, radix-2 FFT
proc spectrum::power_bins {samples} {
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "spectrum: $count samples, a power of two of 64 or more is needed"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: '$value' is not a number"
        }
    }

    # bit-reversed order
    set bits [expr {int(round(log($count) / log(2)))}]
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lset real $reversed [expr {double([lindex $samples $i])}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $real $start]
                set ai [lindex $imaginary $start]
                set br [lindex $real $other]
                set bi [lindex $imaginary $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset real $start [expr {$ar + $tr}]
                lset imaginary $start [expr {$ai + $ti}]
                lset real $other [expr {$ar - $tr}]
                lset imaginary $other [expr {$ai - $ti}]
            }
        }
    }

    set power {}
    set scale [expr {double($count) * $count}]
    for {set k 0} {$k <= $count / 2} {incr k} {
        set magnitude [expr {([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2) / $scale}]
        lappend power [expr {($k == 0 || $k == $count / 2) ? $magnitude : 2.0 * $magnitude}]
    }
    return $power
}

# SINAD and ENOB of a coherently sampled sine: the fundamental is one bin, and every
# other bin but DC is noise and distortion
proc spectrum::sinad {samples {cycles ""}} {
    set power [spectrum::power_bins $samples]
    set last [expr {[llength $power] - 1}]

    set fundamental 1
    for {set k 2} {$k < $last} {incr k} {
        if {[lindex $power $k] > [lindex $power $fundamental]} {
            set fundamental $k
        }
    }
    if {$cycles ne "" && $fundamental != $cycles} {
        error "spectrum: the largest tone is in bin $fundamental, not in bin $cycles"
    }
    set signal [lindex $power $fundamental]
    if {$signal <= 0.0} {
        error "spectrum: no signal"
    }

    # a tone between bins spreads into its neighbours
    foreach neighbour [list [expr {$fundamental - 1}] [expr {$fundamental + 1}]] {
        if {$neighbour > 0 && $neighbour <= $last && [lindex $power $neighbour] > 1e-4 * $signal} {
            error "spectrum: bin $neighbour holds [format %.1f [expr {10 * log10([lindex $power $neighbour] / $signal)}]] dBc, the sine is not coherent"
        }
    }

    set rest [expr {[tcl::mathop::+ {*}[lrange $power 1 end]] - $signal}]
    # rounding alone leaves about 1e-30 of the signal
    if {$rest <= 1e-20 * $signal} {
        error "spectrum: no noise or distortion beside the fundamental"
    }
    set sinad [expr {10.0 * log10($signal / $rest)}]
    return [dict create fundamental_bin $fundamental sinad_db $sinad enob_bits [expr {($sinad - 1.76) / 6.02}]]
}
