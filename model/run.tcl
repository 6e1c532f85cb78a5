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
