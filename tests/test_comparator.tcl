set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
set root [file dirname $here]
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/sky130A

# a comparator bench at tt around the known-answer stand-in, figures as a dict
proc bench {name {overrides ""}} {
    set handle [open [file join $::root benches $name.sp]]
    set lines [split [read $handle] "\n"]
    close $handle
    set deck [list [lindex $lines 0] \
        ".lib $::kit/libs.tech/combined/sky130.lib.spice tt" \
        ".include $::kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" ".temp 27"]
    foreach line [lrange $lines 1 end] {
        if {$line eq ".end"} continue
        if {$line eq ".include ../cells/comparator.sp"} {
            set line ".include [file join $::here cases comparator_ideal.sp]"
        } elseif {[regexp {^\.include \.\./(.*)$} $line -> path]} {
            set line ".include [file join $::root $path]"
        }
        lappend deck $line
    }
    lappend deck ".param vdd=1.8 vddd=1.8 vref=1.2" {*}$overrides .end
    set folder [file join $::root build tests comparator]
    file mkdir $folder
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle [join $deck "\n"]
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    set values {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $key $value
    }
    return $values
}

proc figure {values name} {
    if {![dict exists $values $name]} {
        error "no $name printed"
    }
    return [dict get $values $name]
}

# when the sampling switches opened, from the join delay and its margin
proc opening {values} {
    return [expr {[figure $values join_delay_ns] - [figure $values join_margin_ns]}]
}

# decision time: 1.5 ns flop and 0.1 ns to half swing; noise: kt/c of 1 pF on each node over a gain of 2.5
set values [bench comparator {".param low_offset=0 high_offset=0"}]
testing::near decision_known {figure $values decision_ns} 1.6 0.03
testing::near noise_known {figure $values noise_mv} 0.0364 0.001

# join: 3 ns after compare rises, through 2 kohm and the 120 ohm dac resistance into 100 fF
# in series with the 2.5 pF plate (0.204 ns); hold back 1 ns after compare falls, 0.2 ns
# after the switches part; the 2 fF left on the array side misses 2 fF / 2.5 pF of the
# 1.2 V input at the balance
testing::near join_delay_known {figure $values join_delay_ns} 3.0 0.05
testing::near hold_gap_known {figure $values hold_gap_ns} 0.8 0.05
testing::near join_tau_known {figure $values join_tau_ns} 0.204 0.01
testing::near array_cap_known {figure $values array_cap_ff} 2.0 0.05
testing::near join_error_known {figure $values join_error_uv} 955 40
# the sampling switches are real cells, so only their opening time is bounded
testing::check sampling_opening {expr {[opening $values] > 0.05 && [opening $values] < 1.0}} 1
# a join before the sampling switches open charges the pair from the input
set values [bench comparator {".param low_offset=0 high_offset=0 join_delay=0.1n"}]
testing::check join_margin_early {expr {[figure $values join_margin_ns] < 0}} 1
testing::check join_error_early {expr {[figure $values join_error_uv] > 3000}} 1
set values [bench comparator {".param low_offset=0 high_offset=0 join_delay=1u"}]
testing::fails join_missing {figure $values join_delay_ns} "no join_delay_ns printed"

set values [bench comparator]
testing::fails decision_offset_wrong {figure $values decision_ns} "no decision_ns printed"
set values [bench comparator {".param low_offset=0 high_offset=0 swapped=1"}]
testing::fails decision_swapped {figure $values decision_ns} "no decision_ns printed"

# offset search, with the larger offset first and last; the offset is the mean of the four
set values [bench comparator_offset]
testing::near offset_low {figure $values offset_030_mv} 2.1 0.02
testing::near offset_high {figure $values offset_075_mv} -1.3 0.02
testing::near shift_known {figure $values offset_shift_mv} 3.4 0.03
testing::near offset_mean {figure $values offset_mv} 0.4 0.02
set values [bench comparator_offset {".param low_offset=-1.3m high_offset=2.1m"}]
testing::near offset_low_reversed {figure $values offset_045_mv} -1.3 0.02
testing::near shift_reversed {figure $values offset_shift_mv} 3.4 0.03
set values [bench comparator_offset {".param low_offset=1.5m high_offset=1.5m"}]
testing::near offset_mean_single {figure $values offset_mv} 1.5 0.02
set values [bench comparator_offset {".param low_offset=70m"}]
testing::fails offset_out_of_range {figure $values offset_shift_mv} "no offset_shift_mv printed"
testing::fails offset_mean_out_of_range {figure $values offset_mv} "no offset_mv printed"
set values [bench comparator_offset {".param swapped=1"}]
testing::fails offset_swapped {figure $values offset_shift_mv} "no offset_shift_mv printed"

testing::finish
