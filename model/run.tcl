namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $model::root benches lib measure.tcl]
source [file join $model::root benches lib spectrum.tcl]

# the model and the conversion control, compiled into a run folder
proc model::build {folder} {
    variable root
    set vvp [file join $folder tb_model.vvp]
    set sources [lmap path {rtl/sar_control.sv model/sar_model.sv model/tb_model.sv} {file join $root $path}]
    if {[catch {exec iverilog -g2012 -s tb_model -o $vvp {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $vvp
}

# one run of the model, its printed figures and its log
proc model::run {vvp log arguments} {
    if {[catch {exec vvp -n $vvp {*}$arguments > $log 2>@1}]} {
        set handle [open $log]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        error "model: vvp failed: [join [lrange $lines 0 3] {; }]; see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [measure::read_values $text {conversions average_switching_energy_cu_vref2}]
}

# differential inputs in volts, one a line
proc model::write_inputs {path inputs} {
    set handle [open $path w]
    foreach value $inputs {
        puts $handle [format %.9f $value]
    }
    close $handle
}

# codes written by a run, exactly as many as asked for
proc model::read_codes {path count} {
    set codes [spectrum::read_samples $path]
    if {[llength $codes] != $count} {
        error "model: [llength $codes] codes in $path, $count expected"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "model: '$code' in $path is not a code"
        }
    }
    return $codes
}

# Largest excursion of VCM in a conversion of a model trace, from its level when sampling ends
# to the end of the conversion (window in seconds), in V. The trace has the columns time_ns,
# sample, clk_cmp, top_p, top_n and vcm.
proc model::vcm_kick {path conversion window} {
    if {[catch {open $path} handle]} {
        error "model: can't read trace $path"
    }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "time_ns sample clk_cmp top_p top_n vcm"} {
        error "model: $path is no model trace"
    }
    set falls 0
    set previous 0
    set before {}
    set high -Inf
    set low Inf
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} {
            error "model: garbled trace line '$line' in $path"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "model: garbled trace line '$line' in $path"
            }
        }
        lassign $words time sample clk top_p top_n vcm
        if {$previous == 1 && $sample == 0} {
            incr falls
            if {$falls == $conversion} {
                set before $vcm
                set until [expr {$time + 1e9 * $window}]
            }
        }
        set previous $sample
        if {$before ne "" && $time <= $until} {
            set high [expr {max($high, $vcm)}]
            set low [expr {min($low, $vcm)}]
        }
    }
    if {$before eq "" || $time < $until} {
        error "model: $path does not cover conversion $conversion"
    }
    return [expr {max($high - $before, $before - $low)}]
}

# Inputs of a sweep across several transitions, one input a transition in the order given at each step,
# so that every conversion follows the same codes as in the transition bench's decks.
proc model::sweep_inputs {places half_width step} {
    if {![string is double -strict $step] || ![string is double -strict $half_width] || $step <= 0 || $half_width <= 0} {
        error "model: a sweep needs a step and a half-width above zero"
    }
    set count [expr {int(round(2.0 * $half_width / $step))}]
    set inputs {}
    for {set k 0} {$k <= $count} {incr k} {
        foreach place $places {
            lappend inputs [expr {$place - $half_width + $k * $step}]
        }
    }
    return $inputs
}

# brackets of the transitions at the codes given from the inputs and codes of a sweep made by sweep_inputs
proc model::sweep_brackets {transitions inputs codes zone} {
    set width [llength $transitions]
    if {[llength $inputs] != [llength $codes] || [llength $inputs] % $width != 0 || ![llength $inputs]} {
        error "model: [llength $codes] codes for [llength $inputs] inputs of a sweep across $width transitions"
    }
    set brackets {}
    for {set i 0} {$i < $width} {incr i} {
        set transition [lindex $transitions $i]
        set points {}
        for {set j $i} {$j < [llength $inputs]} {incr j $width} {
            set found [lindex $codes $j]
            if {![string is integer -strict $found]} {
                error "model: '$found' is not a code"
            }
            lappend points [list [lindex $inputs $j] [expr {$found >= $transition}]]
        }
        if {[catch {measure::bracket $points $zone} bracket]} {
            error "model: transition at code $transition: $bracket"
        }
        lappend brackets $bracket
    }
    return $brackets
}
