set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. benches lib linearity.tcl]

proc ideal {count {gain 1.0} {offset 0.0}} {
    set levels {}
    for {set j 1} {$j <= $count} {incr j} {
        lappend levels [expr {$offset + $gain * ($j - 0.5 * ($count + 1))}]
    }
    return $levels
}

proc worst {values} {
    tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]
}

# straight transfers: no INL or DNL whatever the gain and offset
testing::near straight_inl {worst [dict get [linearity::end_point [ideal 1023 1.013 -0.4]] inl]} 0.0 1e-9
testing::near straight_dnl {worst [dict get [linearity::end_point [ideal 1023 0.98 2.0]] dnl]} 0.0 1e-9

# 3-bit transfer with transition 4 half an LSB late: code 3 is wide, code 4 narrow
set bent [lreplace [ideal 7] 3 3 [expr {[lindex [ideal 7] 3] + 0.5}]]
set result [linearity::end_point $bent]
testing::check bent_inl {lmap value [dict get $result inl] {format %.3f $value}} {0.000 0.000 0.000 0.500 0.000 0.000 0.000}
testing::check bent_dnl {lmap value [dict get $result dnl] {format %.3f $value}} {0.000 0.000 0.500 -0.500 0.000 0.000}
set early [lreplace [ideal 7] 3 3 [expr {[lindex [ideal 7] 3] - 0.25}]]
testing::near early_inl {lindex [dict get [linearity::end_point $early] inl] 3} -0.25 1e-9

# a bend at the last transition moves the end-point line
set last [lreplace [ideal 7] end end 3.6]
testing::near last_bend {lindex [dict get [linearity::end_point $last] inl] 3} [expr {3.0 / 1.1 - 3.0}] 1e-9

# sigma over arrays: +-0.3 at transition 2 and +-0.1 at transition 5 of a 7-level transfer
proc spread {first second} {
    set arrays {}
    foreach sign {1 -1 1 -1} {
        set levels [ideal 7]
        lset levels 1 [expr {[lindex $levels 1] + $sign * $first}]
        lset levels 4 [expr {[lindex $levels 4] + $sign * $second}]
        lappend arrays $levels
    }
    return $arrays
}
set sigma [expr {0.3 * sqrt(4.0 / 3.0)}]
testing::near sigma_first {dict get [linearity::sigma_over_arrays [spread 0.3 0.1]] inl_sigma_lsb} $sigma 1e-9
testing::check sigma_first_at {dict get [linearity::sigma_over_arrays [spread 0.3 0.1]] inl_transition} 2
testing::near sigma_second {dict get [linearity::sigma_over_arrays [spread 0.1 0.3]] inl_sigma_lsb} $sigma 1e-9
testing::check sigma_second_at {dict get [linearity::sigma_over_arrays [spread 0.1 0.3]] inl_transition} 5
testing::check sigma_dnl_at {dict get [linearity::sigma_over_arrays [spread 0.1 0.3]] dnl_code} 4
testing::near sigma_dnl {dict get [linearity::sigma_over_arrays [spread 0.1 0.3]] dnl_sigma_lsb} $sigma 1e-9
testing::near sigma_none {dict get [linearity::sigma_over_arrays [list [ideal 7] [ideal 7 1.1]]] inl_sigma_lsb} 0.0 1e-9

# reading
testing::check read_arrays {linearity::read_transitions [file join $here cases model_transitions_three.txt] 3} {{0.5 1.5 2.5} {0.4 1.6 2.5} {0.5 1.4 2.6}}
testing::fails read_short {linearity::read_transitions [file join $here cases model_transitions_short.txt] 3} "*line 2 * holds 2 levels, not 3*"
testing::fails read_garbled {linearity::read_transitions [file join $here cases model_transitions_garbled.txt] 3} "*'l.6' on line 2*"
testing::fails read_missing {linearity::read_transitions [file join $here cases model_transitions_absent.txt] 3} "*cannot read*"

# failures
testing::fails one_array {linearity::sigma_over_arrays [list [ideal 7]]} "*1 arrays, a sigma needs two or more*"
testing::fails unequal_arrays {linearity::sigma_over_arrays [list [ideal 7] [ideal 6]]} "*arrays of 6 and 7 values*"
testing::fails falling {linearity::end_point {3 2 1}} "*not above the first*"
testing::fails too_few {linearity::end_point {1 2}} "*three or more*"
testing::fails garbled_level {linearity::end_point {1 2 x 4}} "*'x' is not a number*"

testing::finish
