#!/usr/bin/env tclsh
# runs every test of the project's own code and prints one closing count
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0

proc tally {name output} {
    puts $output
    set last [lindex [regexp -all -inline {[^\n]*\d+ passed[^\n]*} $output] end]
    if {![regexp {(\d+) passed} $last -> good]} {
        puts "FAIL $name: no count in its output"
        incr ::failed
        return
    }
    incr ::passed $good
    foreach word {failed {errors?}} {
        if {[regexp "(\\d+) $word" $last -> bad]} {incr ::failed $bad}
    }
}

proc run {name args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        tally $name $output
        if {![regexp {[1-9]\d* failed} $output]} {
            puts "FAIL $name: exit $code with no failed test counted"
            incr ::failed
        }
    } else {
        tally $name $output
    }
}

cd $root
foreach test [lsort [glob -directory $here test_*.tcl]] {
    run [file tail $test] tclsh $test
}
if {[llength [glob -nocomplain -directory $here test_*.py]]} {
    run pytest python3 -m pytest -q -p no:cacheprovider [file join $here]
}

# logic bench: every conversion of its ideal array checked
if {[catch {exec make -s logic-bench 2>@1} output]} {
    puts $output
    puts "FAIL logic bench: $output"
    incr failed
} elseif {[regexp -line {^failures = 0$} $output] && [regexp -line {^reset_unknown_outputs = 0$} $output]} {
    incr passed
} else {
    puts $output
    puts "FAIL logic bench"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
