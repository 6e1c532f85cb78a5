namespace eval converter_deck {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable period 31.25e-9
    variable first_edge 50e-9
    variable cycles 16
    variable conversion_time [expr {16 * 31.25e-9}]
    namespace export bus subcircuits_except nano start_of
}

proc converter_deck::bus {prefix from to} {
    set names {}
    for {set i $from} {$i >= $to} {incr i -1} {lappend names $prefix$i}
    return $names
}

# subcircuits of a file, less the named ones
proc converter_deck::subcircuits_except {path names} {
    set keep 1
    set lines {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[lsearch -nocase $names $name] < 0}]
        }
        if {$keep} {lappend lines $line}
        if {[regexp -nocase {^\.ends} $line]} {set keep 1}
    }
    close $handle
    return [join $lines \n]
}

# times in ns with few digits, since breakpoints a rounding error apart stop ngspice with a timestep too small
proc converter_deck::nano {seconds} {
    return [format %.10gn [expr {$seconds * 1e9}]]
}

proc converter_deck::start_of {index} {
    variable first_edge
    variable conversion_time
    return [expr {$first_edge + 0.5e-9 + $index * $conversion_time}]
}

# levels of the five trim pins, most significant first
proc converter_deck::trim_pins {code high} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "converter_deck: trim code '$code' is not a whole number from 0 to 31"
    }
    set levels {}
    foreach bit {4 3 2 1 0} {
        lappend levels [expr {$code >> $bit & 1 ? $high : 0}]
    }
    return $levels
}

# the code that the production trim search picks at the header's corner, from its own ngspice readings
proc converter_deck::trim_code {folder header netlist high} {
    variable root
    set log [file join $folder trim.log]
    file mkdir [file join $folder trim]
    set handle [open $header]
    set text [read $handle]
    close $handle
    # A mismatch sample is trimmed at the code of the nominal die, so its kit draw is switched off in a copy of the header.
    set nominal [file join $folder trim header_nominal.spice]
    set handle [open $nominal w]
    puts -nonewline $handle [regsub -all -line -nocase {^(\s*\.param\s+mc_mm_switch\s*=\s*)\S+} $text {\10}]
    close $handle
    set ::env(PYTHONPATH) $root
    if {[catch {exec python3 -m trim.simulator [file join $folder trim] $nominal $netlist $high > $log 2>@1}]} {
        error "converter_deck: the trim search failed; see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^trim_code = (\d+)$} $text -> code]} {
        error "converter_deck: the trim search printed no code; see $log"
    }
    return $code
}

# the logic's bytecode, linked into the run folder under a lower-case name since ngspice lowers the case of sim_args
proc converter_deck::link_logic {folder} {
    variable root
    set vvp [file join $root build sar_control_cosim.vvp]
    if {![file exists $vvp]} {
        error "converter_deck: $vvp is missing, run make first"
    }
    file delete [file join $folder sar_control_cosim.vvp]
    file link -symbolic [file join $folder sar_control_cosim.vvp] $vvp
}

# Board, converter and conversion control around differential inputs in volts, one a conversion,
# each changed two cycles before its conversion samples.
proc converter_deck::circuit {title header netlist vref inputs trim_code} {
    variable root
    variable period
    variable first_edge
    set positive [list 0 [expr {$vref / 2 + [lindex $inputs 0] / 2}]]
    set negative [list 0 [expr {$vref / 2 - [lindex $inputs 0] / 2}]]
    for {set i 1} {$i < [llength $inputs]} {incr i} {
        set change [expr {[start_of $i] - 2 * $period}]
        set input [lindex $inputs $i]
        lappend positive [nano $change] [lindex $positive end] [nano [expr {$change + 2e-9}]] [expr {$vref / 2 + $input / 2}]
        lappend negative [nano $change] [lindex $negative end] [nano [expr {$change + 2e-9}]] [expr {$vref / 2 - $input / 2}]
    }

    set logic_in {clk_q rst_q outp_q outn_q parted_q}
    set logic_out [concat {sample_q preset_q compare_q clk_cmp_q cancel_first_q cancel_extra_q} [bus ctl_p_q 17 0] [bus ctl_n_q 17 0] [bus code_q 9 0] valid_q]
    set driven [lmap net [concat {sample preset compare clk_cmp cancel_first cancel_extra} [bus ctl_p 17 0] [bus ctl_n 17 0]] {string cat $net _d}]
    set trim {}
    foreach bit {4 3 2 1 0} level [trim_pins $trim_code "{vddd}"] {
        lappend trim "vtrim$bit trim$bit 0 $level"
    }

    return [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [subcircuits_except [file join $root cells dac.sp] {dac_switch}] \
        [subcircuits_except [file join $root cells sar_adc.sp] {}] \
        "" \
        "* supplies and reference through their bond wires" \
        "vsupa vdda_b 0 {vdd}" \
        "rsupa vdda_b vdda_r 0.2" \
        "lsupa vdda_r vdda 1.5n" \
        "vsupd vddd_b 0 {vddd}" \
        "rsupd vddd_b vddd_r 0.2" \
        "lsupd vddd_r vddd 1.5n" \
        "vref_src vref_b 0 {vref}" \
        "cboard vref_b 0 1u" \
        "rref vref_b vref_r 0.3" \
        "lref vref_r vref 1.5n" \
        "" \
        "* inputs from 100 ohm" \
        "vinp inp_s 0 pwl([join $positive { }])" \
        "rinp inp_s inp 100" \
        "vinn inn_s 0 pwl([join $negative { }])" \
        "rinn inn_s inn 100" \
        "" \
        "* clock from 50 ohm into a kit buffer, reset and trim pins at code $trim_code" \
        "vclk clk_s 0 pulse(0 {vddd} [nano $first_edge] 1n 1n [nano [expr {$period / 2 - 1e-9}]] [nano $period])" \
        "rclk clk_s clk_in 50" \
        "xclk clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2" \
        "vrst rst 0 pwl(0 0 30n 0 31n {vddd})" \
        {*}$trim \
        "" \
        "* converter" \
        "xadc inp inn vref trim4 trim3 trim2 trim1 trim0 [join $driven { }] outp_d outn_d parted_d vdda vddd 0 sar_adc" \
        "" \
        "* conversion control" \
        "ato_logic \[clk rst outp_d outn_d parted_d\] \[[join $logic_in { }]\] to_logic" \
        ".model to_logic adc_bridge in_low=\{vddd/2\} in_high=\{vddd/2\} rise_delay=50p fall_delay=50p" \
        "alogic \[[join $logic_in { }]\] \[[join $logic_out { }]\] control" \
        ".model control d_cosim simulation=\"ivlng\" sim_args=\[\"./sar_control_cosim.vvp\"\] delay=400p" \
        "ato_cells \[[join [lrange $logic_out 0 [expr {[llength $driven] - 1}]] { }]\] \[[join $driven { }]\] to_cells" \
        ".model to_cells dac_bridge out_low=0 out_high=\{vddd\} out_undef=0 t_rise=150p t_fall=150p" \
        "aprobe \[[join [lrange $logic_out [llength $driven] end] { }]\] \[[join [concat [bus code 9 0] valid] { }]\] to_probe" \
        ".model to_probe dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p" \
        ]
}

proc converter_deck::control {saves stop} {
    return [list ".control" \
        "set num_threads=1" \
        "save [join $saves { }]" \
        "* KLU, the default truncation tolerance and at most 0.2 ns a step. The code-904 input lies near a" \
        "* transition at ss: xtrtol=7 or 1 ns steps coded it 905 at ss_cold or ss_hot." \
        "option klu" \
        "tran 0.2n $stop" \
        ]
}

# measures of the code bits and valid of each conversion at the middle of its output cycle, and their names
proc converter_deck::code_measures {count} {
    variable period
    set lines {}
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        set read [expr {[start_of $i] + 15.0 * $period}]
        foreach bit [concat [bus code 9 0] valid] {
            lappend lines "meas tran c${i}_$bit find v($bit) at=$read"
            lappend names c${i}_$bit
        }
    }
    return [list $lines $names]
}

proc converter_deck::code_saves {} {
    return [lmap bit [concat [bus code 9 0] valid] {string cat v($bit)}]
}

# Codes of the conversions from a log's values. A conversion whose valid is low at its output
# cycle did not complete, and the error says which.
proc converter_deck::codes {values count} {
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        if {[dict get $values c${i}_valid] < 0.5} {
            error "conversion $i did not complete"
        }
        set levels [lmap bit [bus code 9 0] {dict get $values c${i}_$bit}]
        if {[catch {measure::code_from_bits $levels} code]} {
            error "conversion $i: $code"
        }
        lappend found $code
    }
    return $found
}

# lines of an ngspice log that void its run
proc converter_deck::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\y|Timestep too small|simulation\(s\) aborted} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
