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

# decision time: 1.5 ns flop and 0.1 ns to half swing; noise: kt/c of 1 pF on each node over a gain of 2.5
set values [bench comparator {".param low_offset=0 high_offset=0"}]
testing::near decision_known {figure $values decision_ns} 1.6 0.03
testing::near noise_known {figure $values noise_mv} 0.0364 0.001
set values [bench comparator]
testing::fails decision_offset_wrong {figure $values decision_ns} "no decision_ns printed"
set values [bench comparator {".param low_offset=0 high_offset=0 swapped=1"}]
testing::fails decision_swapped {figure $values decision_ns} "no decision_ns printed"

# offset search, with the larger offset first and last
set values [bench comparator_offset]
testing::near offset_low {figure $values offset_030_mv} 2.1 0.02
testing::near offset_high {figure $values offset_075_mv} -1.3 0.02
testing::near shift_known {figure $values offset_shift_mv} 3.4 0.03
set values [bench comparator_offset {".param low_offset=-1.3m high_offset=2.1m"}]
testing::near offset_low_reversed {figure $values offset_045_mv} -1.3 0.02
testing::near shift_reversed {figure $values offset_shift_mv} 3.4 0.03
set values [bench comparator_offset {".param low_offset=70m"}]
testing::fails offset_out_of_range {figure $values offset_shift_mv} "no offset_shift_mv printed"
set values [bench comparator_offset {".param swapped=1"}]
testing::fails offset_swapped {figure $values offset_shift_mv} "no offset_shift_mv printed"

testing::finish
