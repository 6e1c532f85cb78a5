#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches settle.tcl]

set passed 0
set failed 0
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary [format "settle_test_%d" [pid]]]
file mkdir $scratch

proc check {name condition} {
    global passed failed
    if {$condition} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc fails_with {script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        return [string match $pattern $message]
    }
    return 0
}

# A synthetic record in the deck's layout. The control line of side p or n
# falls at 100 ns, the differential top plate then settles exponentially by
# step volts with time constant tau. VCM kicks by kick volts and decays in
# 50 ns. The copy is a capacitor of capacitance farads swept by 0.1 V from
# 600 ns. The input sources stand at 0.6 V plus and minus half the input.
proc synthetic {path args} {
    set options [dict merge {
        step -0.3 tau 1e-9 kick 1e-3 capacitance 2.5e-12 control fall
        mid_low -0.45 stop 1.7e-6 ramp_start 600e-9 input 0.3 side p
    } $args]
    dict with options {}
    set edge 100e-9
    set lines [list "time v(inp_source) v(inn_source) v(top_p) v(top_n) v(ctl_p15) v(ctl_n15) v(vcm) v(vref) v(xdac.mid_p1) v(xdac.mid_p0) v(xdac.mid_n1) v(xdac.mid_n0) v(cap_top) i(vcap_source)"]
    set times {}
    for {set t 0.0} {$t < $edge - 1e-9} {set t [expr {$t + 1e-9}]} {
        lappend times $t
    }
    for {set t [expr {$edge - 1e-9}]} {$t < $edge + 60e-9} {set t [expr {$t + 0.02e-9}]} {
        lappend times $t
    }
    for {set t [expr {$edge + 60e-9}]} {$t <= $stop} {set t [expr {$t + 2e-9}]} {
        lappend times $t
    }
    set ramp_time 10e-9
    foreach t $times {
        # control: a 0.2 ns edge centred on the edge time
        set share [expr {min(1.0, max(0.0, ($t - ($edge - 0.1e-9)) / 0.2e-9))}]
        if {$control eq "fall"} {
            set ctl [expr {1.8 * (1.0 - $share)}]
        } else {
            set ctl [expr {1.8 * $share}]
        }
        if {$t < $edge} {
            set differential 0.3
            set vcm 0.6
            set mid 0.0
        } else {
            set age [expr {$t - $edge}]
            set differential [expr {0.3 + $step + (-$step) * exp(-$age / $tau)}]
            set vcm [expr {0.6 + $kick * exp(-$age / 50e-9)}]
            set mid $mid_low
        }
        set top_n 0.45
        set top_p [expr {$top_n + $differential}]
        if {$t < $ramp_start} {
            set cap 0.55
            set current 0.0
        } elseif {$t < $ramp_start + $ramp_time} {
            set cap [expr {0.55 + 0.1 * ($t - $ramp_start) / $ramp_time}]
            set current [expr {-$capacitance * 0.1 / $ramp_time}]
        } else {
            set cap 0.65
            set current 0.0
        }
        set still [expr {$control eq "fall" ? 1.8 : 0.0}]
        if {$side eq "p"} {
            set ctl_p $ctl
            set ctl_n $still
        } else {
            set ctl_p $still
            set ctl_n $ctl
        }
        lappend lines [format "%.6e %.6f %.6f %.9f %.9f %.6f %.6f %.9f 1.2 %.6f %.6f 0.0 0.0 %.6f %.6e" \
            $t [expr {0.6 + $input / 2}] [expr {0.6 - $input / 2}] $top_p $top_n $ctl_p $ctl_n \
            $vcm $mid $mid $cap $current]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

set record [file join $scratch record.txt]
set lsb [expr {2.4 / 1024}]

# known settling: 0.3 V step with tau 1 ns reaches 0.5 LSB after tau ln(0.3 / 0.5 LSB)
synthetic $record
set figures [settle::figures [settle::read_table $record] 1.2]
set expected [expr {1.0 * log(0.3 / (0.5 * $lsb))}]
check "settling of a 1 ns exponential" [near [dict get $figures settle_ns] $expected 0.05]
check "error at 12 ns is below 0.5 lsb" [expr {[dict get $figures error_12ns_lsb] < 0.5}]
check "vcm kick in mV" [near [dict get $figures vcm_kick_mv] 1.0 0.02]
check "lowest middle node" [near [dict get $figures mid_min_v] -0.45 1e-6]
check "top-plate capacitance by charge over swing" [near [dict get $figures top_cap_ff] 2500 5]

# twice the time constant doubles the settling time
synthetic $record tau 2e-9
set slow [settle::figures [settle::read_table $record] 1.2]
check "settling scales with tau" [near [dict get $slow settle_ns] [expr {2 * $expected}] 0.1]
check "error at 12 ns of a 2 ns exponential" [near [dict get $slow error_12ns_lsb] \
    [expr {0.3 * exp(-6.0) / $lsb}] 0.02]

# a step in the other direction settles in the same time
synthetic $record step 0.3
set rising [settle::figures [settle::read_table $record] 1.2]
check "settling of a rising step" [near [dict get $rising settle_ns] $expected 0.05]

# a rising control edge is found as well
synthetic $record control rise
set other_edge [settle::figures [settle::read_table $record] 1.2]
check "rising control edge" [near [dict get $other_edge settle_ns] $expected 0.05]

# a negative kick is reported by its magnitude, and the larger of two wins
synthetic $record kick -2e-3
check "negative vcm kick" [near [dict get [settle::figures [settle::read_table $record] 1.2] vcm_kick_mv] 2.0 0.03]
set time {0 1 2 3 4}
check "largest deviation, positive first" \
    [near [settle::largest_deviation $time {0 3 -1 0 0} 0 4 0] 3 0]
check "largest deviation, negative first" \
    [near [settle::largest_deviation $time {0 -3 1 0 0} 0 4 0] -3 0]
check "largest deviation, unequal reversed" \
    [near [settle::largest_deviation $time {0 1 -3 0 0} 0 4 0] -3 0]

# the capacitance copy follows the charge
synthetic $record capacitance 5e-12
check "top-plate capacitance doubles" \
    [near [dict get [settle::figures [settle::read_table $record] 1.2] top_cap_ff] 5000 10]

# crossings and interpolation
check "falling crossing" [near [settle::crossing {0 1 2} {1 0 -1} 0.5 fall] 0.5 1e-12]
check "rising crossing is not a falling one" \
    [fails_with {settle::crossing {0 1 2} {1 0 -1} 0.5 rise} "*no rise crossing*"]
check "value between points" [near [settle::value_at {0 2} {0 4} 0.5] 1.0 1e-12]

# broken inputs
check "missing file" [fails_with {settle::read_table [file join $scratch absent.txt]} "*missing file*"]
set channel [open [file join $scratch garbled.txt] w]
puts $channel "time v(top_p)\n0 0.1\n1e-9 abc\n2e-9 0.3"
close $channel
check "garbled number" [fails_with {settle::read_table [file join $scratch garbled.txt]} "*not a number*"]
set channel [open [file join $scratch ragged.txt] w]
puts $channel "time v(top_p)\n0 0.1\n1e-9\n2e-9 0.3"
close $channel
check "short row" [fails_with {settle::read_table [file join $scratch ragged.txt]} "*fields*"]
set channel [open [file join $scratch headless.txt] w]
puts $channel "0 0.1\n1e-9 0.2\n2e-9 0.3"
close $channel
check "no header" [fails_with {settle::read_table [file join $scratch headless.txt]} "*header*"]
set channel [open [file join $scratch empty.txt] w]
close $channel
check "empty file" [fails_with {settle::read_table [file join $scratch empty.txt]} "*no data rows*"]
synthetic $record stop 1.0e-6
check "record too short for the settled value" \
    [fails_with {settle::figures [settle::read_table $record] 1.2} "*outside the record*"]
synthetic $record tau 1e-6
check "never settles" [fails_with {settle::figures [settle::read_table $record] 1.2} "*never settles*"]
check "missing column" [fails_with {settle::column [dict create time {0 1}] v(vcm)} "*no column*"]

# the n side's control line is found as well, and two switching lines are refused
synthetic $record side n
check "moving n side" [near [dict get [settle::figures [settle::read_table $record] 1.2] settle_ns] $expected 0.05]
set both [settle::read_table $record]
dict set both v(ctl_p15) [dict get $both v(ctl_n15)]
check "both control lines switch" [fails_with {settle::figures $both 1.2} "*found 2*"]
dict set both v(ctl_p15) [lrepeat [llength [dict get $both time]] 1.8]
dict set both v(ctl_n15) [dict get $both v(ctl_p15)]
check "no control line switches" [fails_with {settle::figures $both 1.2} "*found 0*"]

# names and the worst of the cases, unequal values in both orders
check "tag of a positive input" [expr {[settle::tag 0.05] eq "p50mv"}]
check "tag of a negative input" [expr {[settle::tag -1.1] eq "n1100mv"}]
set slow_case [dict create settle_ns 9.0 mid_min_v -0.2]
set fast_case [dict create settle_ns 2.0 mid_min_v -0.4]
check "worst, slow first" [near [settle::worst [list $slow_case $fast_case] settle_ns] 9.0 0]
check "worst, slow last" [near [settle::worst [list $fast_case $slow_case] settle_ns] 9.0 0]
check "lowest, low first" [near [settle::worst [list $fast_case $slow_case] mid_min_v lowest] -0.4 0]
check "lowest, low last" [near [settle::worst [list $slow_case $fast_case] mid_min_v lowest] -0.4 0]

# the report over the deck's cases: each case's figures and the worst, in both orders
proc write_cases {directory inputs} {
    set channel [open [file join $directory dac_settling_cases.txt] w]
    puts $channel $inputs
    close $channel
}
set cases_dir [file join $scratch cases]
file mkdir $cases_dir
synthetic [file join $cases_dir dac_settling_0.05.txt] input 0.05 tau 1e-9
synthetic [file join $cases_dir dac_settling_-0.6.txt] input -0.6 side n tau 3e-9 mid_low -0.3
foreach order {{0.05 -0.6} {-0.6 0.05}} {
    write_cases $cases_dir $order
    set report [settle::report $cases_dir 1.2]
    check "slowest case is the figure, order $order" \
        [expr {[regexp {\nsettle_ns = ([0-9.]+)} $report -> worst] && abs($worst - 3 * $expected) < 0.15}]
    check "each case printed, order $order" \
        [expr {[regexp {settle_ns_p50mv = ([0-9.]+)} $report -> first] && abs($first - $expected) < 0.05
            && [regexp {settle_ns_n600mv = ([0-9.]+)} $report -> second] && abs($second - 3 * $expected) < 0.15}]
    check "lowest middle node over the cases, order $order" [regexp {mid_min_v = -0.45\y} $report]
}
write_cases $cases_dir {0.05 -0.6 1.1}
check "missing case table" [fails_with {settle::report $cases_dir 1.2} "*missing file*dac_settling_1.1.txt*"]
write_cases $cases_dir {0.05 abc}
check "garbled case list" [fails_with {settle::report $cases_dir 1.2} "*not an input voltage*"]
write_cases $cases_dir {}
check "empty case list" [fails_with {settle::report $cases_dir 1.2} "*lists no inputs*"]
file copy -force [file join $cases_dir dac_settling_0.05.txt] [file join $cases_dir dac_settling_0.6.txt]
write_cases $cases_dir {0.6}
check "table run at another input" [fails_with {settle::report $cases_dir 1.2} "*run at 0.0500 V*"]

# the script itself exits non-zero on a missing or garbled record
unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VREF)
set status [catch {exec [info nameofexecutable] [file join $root benches settle.tcl] \
    << "" 2>@1} output]
check "script fails without its environment" [expr {$status != 0}]
set env(SIGNOFF_DIR) $scratch
set env(SIGNOFF_VREF) 1.2
set status [catch {exec [info nameofexecutable] [file join $root benches settle.tcl]} output]
check "script fails on a missing case list" [expr {$status != 0 && [string match "*missing file*" $output]}]
write_cases $scratch {0.3}
file copy -force [file join $scratch garbled.txt] [file join $scratch dac_settling_0.3.txt]
set status [catch {exec [info nameofexecutable] [file join $root benches settle.tcl]} output]
check "script fails on a garbled record" [expr {$status != 0 && [string match "*not a number*" $output]}]
synthetic [file join $scratch dac_settling_0.3.txt]
set status [catch {exec [info nameofexecutable] [file join $root benches settle.tcl]} output]
check "script prints its figures" [expr {$status == 0 && [regexp {settle_ns = [0-9.]+} $output]
    && [regexp {settle_ns_p300mv = [0-9.]+} $output] && [regexp {top_cap_ff = 2[45][0-9][0-9]} $output]}]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
