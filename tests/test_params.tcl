set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. model params.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc text_of {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    return $text
}

# corner settings from the header
testing::check header_corner {params::corner [case params_header.spice]} {temperature_c 125 vref_v 1.2}
testing::fails header_no_temp {params::corner [case params_header_no_temp.spice]} "*no .temp in*"
testing::fails header_missing {params::corner [case params_missing.spice]} "*can't read*"

# unit counts from the array's instances, either net first and with continued lines
testing::check units_counted {dict get [params::units [case params_array.spice]] units} {{p 8} 8 {p 7} 4 {p 6} 4 {p 5} 2 {p 4} 2 {p 3} 1 {p 2} 1 {p 1} 2 {p 0} 2 {n 8} 8 {n 7} 4 {n 6} 4 {n 5} 2 {n 4} 2 {n 3} 1 {n 2} 1 {n 1} 2 {n 0} 2}
testing::check units_size {lrange [params::units [case params_array.spice]] 2 end} {width_um 3 length_um 3}
testing::check units_uneven {dict get [dict get [params::units [case params_array_uneven.spice]] units] {n 6}} 3
testing::check units_uneven_other_side {dict get [dict get [params::units [case params_array_uneven.spice]] units] {p 6}} 4
testing::fails units_stray {params::units [case params_array_stray.spice]} "*joins top_p and vssa, which is no plate*"
testing::fails units_sizes {params::units [case params_array_sizes.spice]} "*units differ in size*"
testing::fails units_ports {params::units [case params_array_ports.spice]} "*has ports*"
testing::fails units_none {params::units [case params_header.spice]} "*no dac_array*"

# route capacitors from each top plate to vssa, either net first and with continued lines
testing::check route_sides {params::route [case params_route.spice]} {p 2.5 n 2.5}
testing::check route_plain_units {params::route [case params_array.spice]} {p 3.3 n 0.0}
testing::check route_none {params::route [case params_header.spice]} {p 0.0 n 0.0}
testing::fails route_garbled {params::route [case params_route_garbled.spice]} "*cw_top_p*'2ff'*"
testing::fails route_missing {params::route [case params_missing.spice]} "*can't read*"

# log reading: every figure present and numeric, and no error line
set good [text_of params_log_good.txt]
testing::check log_values {params::figures /runs switch $good {switch_ron0 idle0}} {switch_ron0 3.406152e+02 idle0 -1.60865e-06}
testing::fails log_missing {params::figures /runs switch $good {switch_ron0 boost0}} "*no number for boost0; see /runs/switch.log"
testing::fails log_failed {params::figures /runs switch [text_of params_log_failed.txt] {drop_plus0}} "*no number for drop_plus0*"
testing::fails log_garbled {params::figures /runs switch [text_of params_log_garbled.txt] {switch_ron0}} "*no number for switch_ron0*"
testing::fails log_nan {params::figures /runs switch "switch_ron0 = nan" {switch_ron0}} "*switch_ron0 is nan*"
testing::check log_clean {params::log_errors $good} {}
testing::check log_error {params::log_errors [text_of params_log_error.txt]} {{Error: no such vector xplus.gate}}
testing::check log_failed_measure {llength [params::log_errors [text_of params_log_failed.txt]]} 1
testing::check log_fallback {params::log_errors "Note: Transient op finished successfully\nvcm_v = 0.6"} {{Note: Transient op finished successfully}}

# checks run in the caller's variables
set level 0.3
testing::check check_holds {params::check {$level > 0.2} /runs vcm "never"} {}
testing::fails check_fails {params::check {$level > 0.4} /runs vcm "level $level"} "params: vcm: level 0.3; see /runs/vcm.log"

# tables and resampling
testing::fails table_garbled {params::read_table [case params_table_garbled.txt]} "*garbled line*"
testing::fails table_missing {params::read_table [case params_missing.txt]} "*can't read*"
testing::check resample_line {params::resample {0 1 3} {0 2 6} 4} {{0.0 1.0 2.0 3.0} {0.0 2.0 4.0 6.0}}

# charge of a tabled hold capacitance from 0 V, and a straight line through the hold charges
testing::near hold_flat {params::hold_table_charge {0 0.6 1.2} {4 4 4} 0.9} 3.6 1e-9
testing::near hold_rising {params::hold_table_charge {0 0.6 1.2} {2 4 6} 0.9} 3.15 1e-9
testing::near hold_falling {params::hold_table_charge {0 0.6 1.2} {6 4 2} 0.9} 4.05 1e-9
testing::near hold_beyond {params::hold_table_charge {0 0.6 1.2} {4 4 4} 1.5} 6.0 1e-9
testing::near hold_zero {params::hold_table_charge {0 0.6 1.2} {4 4 4} 0.0} 0.0 1e-9
testing::fails hold_uneven {params::hold_table_charge {0 0.6 1.2} {4 4} 0.3} "*as many capacitances*"
testing::fails hold_offset {params::hold_table_charge {0.2 0.6} {4 4} 0.3} "*starts at 0 V*"
testing::fails hold_order {params::hold_table_charge {0 0.6 0.3} {4 4 4} 0.9} "*out of order*"
testing::check line_rising {params::line {0 1 2} {1 3 5}} {1.0 2.0}
testing::check line_falling {params::line {2 0 1} {-3 1 -1}} {1.0 -2.0}
testing::fails line_short {params::line {1} {2}} "*two or more points*"
testing::fails line_vertical {params::line {1 1} {2 3}} "*every point of the line is at 1*"

# recovery fits on 200 points over 4 us, starting at -1 mV
proc recovery {terms} {
    set times {}
    set values {}
    for {set i 0} {$i < 200} {incr i} {
        set time [expr {$i * 4e-6 / 199}]
        set value 0.0
        foreach {tau fraction} $terms {
            set value [expr {$value - 1e-3 * $fraction * exp(-$time / $tau)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}
proc term {fit index part} {
    return [lindex [dict get $fit terms] $index $part]
}

lassign [recovery {300e-9 1.0}] times values
set fit [params::fit_recovery $times $values]
testing::check fit_one_count {llength [dict get $fit terms]} 1
testing::near fit_one_tau {term $fit 0 0} 300e-9 3e-9
testing::near fit_one_fraction {term $fit 0 1} 1.0 1e-9

# overshoot: a fast fall and a slow return of the other sign
lassign [recovery {150e-9 1.3 600e-9 -0.3}] times values
set fit [params::fit_recovery $times $values]
testing::check fit_two_count {llength [dict get $fit terms]} 2
testing::near fit_two_fast {term $fit 0 0} 150e-9 3e-9
testing::near fit_two_slow {term $fit 1 0} 600e-9 12e-9
testing::near fit_two_fast_fraction {term $fit 0 1} 1.3 0.02
testing::near fit_two_slow_fraction {term $fit 1 1} -0.3 0.02
testing::near fit_two_start {expr {[term $fit 0 2] + [term $fit 1 2]}} -1e-3 1e-9

# the same terms listed the other way round give the same fit, fastest first
lassign [recovery {600e-9 -0.3 150e-9 1.3}] times values
set fit [params::fit_recovery $times $values]
testing::near fit_order_fast {term $fit 0 0} 150e-9 3e-9
testing::near fit_order_slow_fraction {term $fit 1 1} -0.3 0.02

# a critically damped recovery takes two time constants held 1.5 apart
set damped [lmap time $times {expr {-1e-3 * (1 + $time / 300e-9) * exp(-$time / 300e-9)}}]
set fit [params::fit_recovery $times $damped]
testing::check fit_damped_count {llength [dict get $fit terms]} 2
testing::check fit_damped_spread {expr {[term $fit 1 0] / [term $fit 0 0] >= 1.5 - 1e-9}} 1
testing::near fit_damped_sum {expr {[term $fit 0 1] + [term $fit 1 1]}} 1.0 1e-9

# a ringing recovery fits no sum of two exponentials
set ringing [lmap time $times {expr {-1e-3 * exp(-$time / 1e-6) * cos(2 * 3.14159265 * $time / 0.5e-6)}}]
testing::fails fit_ringing {params::fit_recovery $times $ringing} "*no fit within 5% of the peak*"
testing::fails fit_flat {params::fit_recovery $times [lrepeat 200 0.0]} "*flat*"
testing::fails fit_short {params::fit_recovery {0 1 2} {1 0.5 0.25}} "*ten or more points*"
testing::fails fit_garbled {params::fit_recovery $times [lreplace $values 3 3 x]} "*'x' is not a number*"
testing::fails fit_unequal {params::fit_recovery $times [lrange $values 1 end]} "*200 times and 199 values*"

testing::finish
