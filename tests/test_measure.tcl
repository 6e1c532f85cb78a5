set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. benches lib measure.tcl]

proc case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# log reading
testing::check log_values {measure::read_values [case converter_log_good.txt] {c0_b9 q_vdda}} {c0_b9 1.000000e+00 q_vdda -1.234500e-10}
testing::fails log_failed_measure {measure::read_values [case converter_log_failed.txt] {c0_b9 vref_strobe}} "*no number for vref_strobe*"
testing::fails log_garbled {measure::read_values [case converter_log_garbled.txt] {c0_b9}} "*no number for c0_b9*"
testing::fails log_empty {measure::read_values "" {c0_b9}} "*no number for c0_b9*"

# codes from bit levels, most significant first
testing::check code_msb {measure::code_from_bits {1 0 0 0 0 0 0 0 0 0}} 512
testing::check code_lsb {measure::code_from_bits {0 0 0 0 0 0 0 0 0 1}} 1
testing::check code_119 {measure::code_from_bits {0 0 0 1 1 1 0 1 1 1}} 119
testing::check code_levels {measure::code_from_bits {0.98 0.01 0 0 0 0 0 0.02 0.97 0.99}} 515
testing::fails code_undecided {measure::code_from_bits {1 0 0.5 0 0 0 0 0 0 0}} "*neither 0 nor 1*"

# code centres: 1 LSB is 2.34375 mV at VREF 1.2 V
testing::near centre_119 {measure::code_centre 119 1.2} -0.919921875 1e-9
testing::near centre_904 {measure::code_centre 904 1.2} 0.919921875 1e-9
testing::near centre_512 {measure::code_centre 512 1.2} 0.001171875 1e-9

# worst error, picked whichever order the misses come in
testing::check worst_first {measure::worst_code_error {121 320 513} {119 320 514}} 2
testing::check worst_last {measure::worst_code_error {119 321 517} {119 320 514}} 3
testing::check worst_negative {measure::worst_code_error {116 320} {119 321}} 3
testing::check worst_none {measure::worst_code_error {119 320} {119 320}} 0
testing::fails worst_short {measure::worst_code_error {119} {119 320}} "*1 codes against 2*"

# power: charge times volts over the window; a supply delivers negative charge in ngspice's sense only at sources
testing::near power_one {measure::average_power_mw {{1e-9 1.8}} 3e-6} 0.6 1e-9
testing::near power_two {measure::average_power_mw {{1e-9 1.8} {0.5e-9 1.2}} 3e-6} 0.8 1e-9
testing::fails power_window {measure::average_power_mw {{1e-9 1.8}} 0} "*empty power window*"

# straight line through the codes
set ideal {119 320 514 639 896 904}
proc shifted {codes offset gain} {
    lmap code $codes {expr {511.5 + $offset + ($code - 511.5) * (1 + $gain / 512.0)}}
}
testing::near fit_offset {dict get [measure::line_fit [shifted $ideal 3 0] $ideal] offset_lsb} 3 1e-9
testing::near fit_offset_negative {dict get [measure::line_fit [shifted $ideal -3 0] $ideal] offset_lsb} -3 1e-9
testing::near fit_gain {dict get [measure::line_fit [shifted $ideal 0 2] $ideal] gain_error_lsb} 2 1e-9
testing::near fit_gain_negative {dict get [measure::line_fit [shifted $ideal 1 -1.5] $ideal] gain_error_lsb} -1.5 1e-9
testing::near fit_gain_offset {dict get [measure::line_fit [shifted $ideal 1 -1.5] $ideal] offset_lsb} 1 1e-9
testing::near fit_straight {dict get [measure::line_fit [shifted $ideal 2 4] $ideal] fit_error_lsb} 0 1e-9
testing::near fit_exact {dict get [measure::line_fit $ideal $ideal] gain_error_lsb} 0 1e-9
# misses of +2 at 300 and -1 at 700 leave 1.5 off the line at 300, in either order and either sign
set spread {100 300 500 700 900}
testing::near fit_worst_first {dict get [measure::line_fit {100 302 500 699 900} $spread] fit_error_lsb} 1.5 1e-9
testing::near fit_worst_last {dict get [measure::line_fit {100 299 500 702 900} $spread] fit_error_lsb} 1.5 1e-9
testing::near fit_worst_negative {dict get [measure::line_fit {100 298 500 701 900} $spread] fit_error_lsb} 1.5 1e-9
testing::near fit_centre {dict get [measure::line_fit {100 300 502 700 900} $spread] fit_error_lsb} 1.6 1e-9
testing::near fit_two_points {dict get [measure::line_fit {100 902} {100 900}] gain_error_lsb} [expr {512 * 2.0 / 800}] 1e-9
testing::fails fit_short {measure::line_fit {119} {119}} "*a line needs two or more*"
testing::fails fit_unequal {measure::line_fit {119 320} {119 320 514}} "*2 codes against 3*"
testing::fails fit_garbled {measure::line_fit {119 3x0 514} {119 320 514}} "*'3x0' is not a number*"
testing::fails fit_flat {measure::line_fit {119 120} {320 320}} "*no line*"

# VCM at every strobe: cycles whose clock stays low are skipped, the worst is picked in either order and sign
proc strobes {name} {measure::strobe_errors [case $name] 2 {3 4 5} 0.9 0.6}
testing::near strobe_worst_last {dict get [strobes strobe_log_good.txt] worst} 0.0025 1e-9
testing::near strobe_worst_first {dict get [strobes strobe_log_first.txt] worst} 0.0025 1e-9
testing::check strobe_cycles {lmap strobe [dict get [strobes strobe_log_good.txt] strobes] {lrange $strobe 0 1}} {{0 3} {0 4} {1 3} {1 4} {1 5}}
testing::near strobe_sign {lindex [dict get [strobes strobe_log_first.txt] strobes] 0 2} -0.0025 1e-9
testing::near strobe_idle {dict get [measure::strobe_errors [case strobe_log_good.txt] 2 {3 4 5} 0.9 0.601] worst} 0.0015 1e-9
testing::fails strobe_missing {strobes strobe_log_missing.txt} "*no number for strobe1_4*"
testing::fails strobe_garbled {strobes strobe_log_garbled.txt} "*no number for strobe1_5*"
testing::fails strobe_none {strobes strobe_log_idle.txt} "*conversion 1 has no strobe*"
testing::fails strobe_short {measure::strobe_errors [case strobe_log_good.txt] 3 {3 4 5} 0.9 0.6} "*no number for cmp2_3*"
testing::fails strobe_bad_idle {measure::strobe_errors [case strobe_log_good.txt] 2 {3 4 5} 0.9 0.6x} "*idle '0.6x'*"

# transitions of a converter whose codes follow shifted(): code k starts at (k - 512 - offset) / (1 + gain / 512) LSB
set places {128 -128 384 -384 510 -510}
proc transitions_of {places offset gain} {
    lmap place $places {expr {($place - $offset) / (1 + $gain / 512.0)}}
}
testing::near transitions_gain {dict get [measure::transition_fit [transitions_of $places 0 0.5] $places] gain_error_lsb} 0.5 1e-9
testing::near transitions_gain_negative {dict get [measure::transition_fit [transitions_of $places 0 -1] $places] gain_error_lsb} -1 1e-9
testing::near transitions_offset {dict get [measure::transition_fit [transitions_of $places 2 0.5] $places] offset_lsb} 2 1e-9
testing::near transitions_offset_negative {dict get [measure::transition_fit [transitions_of $places -0.7 1] $places] offset_lsb} -0.7 1e-9
testing::near transitions_exact {dict get [measure::transition_fit $places $places] gain_error_lsb} 0 1e-9
testing::near transitions_worst_first {dict get [measure::transition_fit {-300 -98 100 299 500} {-300 -100 100 300 500}] fit_error_lsb} 1.5 1e-9
testing::near transitions_worst_last {dict get [measure::transition_fit {-300 -101 100 302 500} {-300 -100 100 300 500}] fit_error_lsb} 1.5 1e-9
testing::fails transitions_short {measure::transition_fit {1} {1}} "*a line needs two or more*"
testing::fails transitions_garbled {measure::transition_fit {1 x2} {1 2}} "*'x2' is not a number*"
testing::fails transitions_falling {measure::transition_fit {2 1} {1 2}} "*no rising line*"

# brackets of a transition from converted points, in any order
testing::check bracket_sorted {measure::bracket {{0.1 0} {0.2 0} {0.3 1} {0.4 1}}} {0.2 0.3}
testing::check bracket_shuffled {measure::bracket {{0.4 1} {0.2 0} {0.3 1} {0.1 0}}} {0.2 0.3}
testing::check bracket_negative {measure::bracket {{-0.4 0} {-0.35 1} {-0.38 0}}} {-0.38 -0.35}
testing::fails bracket_all_below {measure::bracket {{0.1 0} {0.2 0}}} "*do not bracket*"
testing::fails bracket_all_above {measure::bracket {{0.1 1} {0.2 1}}} "*do not bracket*"
testing::fails bracket_not_monotonic {measure::bracket {{0.1 0} {0.2 1} {0.3 0}}} "*not monotonic*"
testing::check bracket_zone {measure::bracket {{0.1 0} {0.2 1} {0.21 0} {0.3 1}} 0.02} {0.2 0.21}
testing::check bracket_zone_shuffled {measure::bracket {{0.3 1} {0.21 0} {0.1 0} {0.2 1}} 0.02} {0.2 0.21}
testing::fails bracket_zone_wide {measure::bracket {{0.1 0} {0.2 1} {0.25 0} {0.3 1}} 0.02} "*not monotonic, below at 0.25 V*"
testing::fails bracket_garbled {measure::bracket {{0.1 0} {0.2 yes}}} "*not a voltage and a decision*"
testing::fails bracket_empty {measure::bracket {}} "*no points*"
testing::check inside_three {measure::inside 0.0 1.0 3} {0.25 0.5 0.75}
testing::check inside_one {measure::inside -1.0 1.0 1} {0.0}
testing::fails inside_reversed {measure::inside 1.0 0.0 1} "*no points inside*"

testing::finish
