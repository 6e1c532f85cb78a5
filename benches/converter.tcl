#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "converter: $name is not set"
        exit 2
    }
    return $::env($name)
}

proc bus {prefix from to} {
    set names {}
    for {set i $from} {$i >= $to} {incr i -1} {lappend names $prefix$i}
    return $names
}

# subcircuits of a file, less the named ones
proc subcircuits_except {path names} {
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

set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vref [need SIGNOFF_VREF]
set vddd [need SIGNOFF_VDDD]
set corner [need SIGNOFF_CORNER]
set vdd [need SIGNOFF_VDD]

set period 31.25e-9
set first_edge 50e-9
set cycles 16
set codes {119 320 514 639 896 904}
set conversion_time [expr {$cycles * $period}]
set stop [expr {$first_edge + [llength $codes] * $conversion_time + 0.5 * $period}]

# times in ns with few digits, since breakpoints a rounding error apart stop ngspice with a timestep too small
proc nano {seconds} {
    return [format %.10gn [expr {$seconds * 1e9}]]
}

proc start_of {index} {
    return [expr {$::first_edge + 0.5e-9 + $index * $::conversion_time}]
}

set vvp [file join $root build sar_control_cosim.vvp]
if {![file exists $vvp]} {
    puts stderr "converter: $vvp is missing, run make first"
    exit 2
}
# ngspice lowers the case of sim_args, so the logic is linked in under a lower-case name
file delete [file join $folder sar_control_cosim.vvp]
file link -symbolic [file join $folder sar_control_cosim.vvp] $vvp

# differential inputs, changed two cycles before each conversion samples
set positive [list 0 [expr {$vref / 2 + [measure::code_centre [lindex $codes 0] $vref] / 2}]]
set negative [list 0 [expr {$vref / 2 - [measure::code_centre [lindex $codes 0] $vref] / 2}]]
for {set i 1} {$i < [llength $codes]} {incr i} {
    set change [expr {[start_of $i] - 2 * $period}]
    set input [measure::code_centre [lindex $codes $i] $vref]
    lappend positive [nano $change] [lindex $positive end] [nano [expr {$change + 2e-9}]] [expr {$vref / 2 + $input / 2}]
    lappend negative [nano $change] [lindex $negative end] [nano [expr {$change + 2e-9}]] [expr {$vref / 2 - $input / 2}]
}

set logic_in {clk_q rst_q outp_q outn_q parted_q}
set logic_out [concat {sample_q preset_q compare_q clk_cmp_q cancel_first_q cancel_extra_q} [bus ctl_p_q 17 0] [bus ctl_n_q 17 0] [bus code_q 9 0] valid_q]
set driven [lmap net [concat {sample preset compare clk_cmp cancel_first cancel_extra} [bus ctl_p 17 0] [bus ctl_n 17 0]] {string cat $net _d}]

set deck [list "* converter at $corner" \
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
    "* clock from 50 ohm into a kit buffer, reset and trim pins" \
    "vclk clk_s 0 pulse(0 {vddd} [nano $first_edge] 1n 1n [nano [expr {$period / 2 - 1e-9}]] [nano $period])" \
    "rclk clk_s clk_in 50" \
    "xclk clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2" \
    "vrst rst 0 pwl(0 0 30n 0 31n {vddd})" \
    "vtrim4 trim4 0 {vddd}" \
    "vtrim3 trim3 0 0" \
    "vtrim2 trim2 0 0" \
    "vtrim1 trim1 0 0" \
    "vtrim0 trim0 0 0" \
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
    "" \
    ".control" \
    "set num_threads=1" \
    "save v(vdda) v(vref) i(lsupa) i(lref) v(xadc.vcm) v(xadc.clk_cmp) [join [lmap bit [concat [bus code 9 0] valid] {string cat v($bit)}] { }] v(xadc.xdac.mid_p1) v(xadc.xdac.mid_p0) v(xadc.xdac.mid_n1) v(xadc.xdac.mid_n0)" \
    "* KLU and the usual truncation tolerance for the A devices, with at most 1 ns a step, bring a corner to minutes" \
    "option klu xtrtol=7" \
    "tran 1n $stop" \
    ]

# codes and completion at the middle of each output cycle
set names {}
for {set i 0} {$i < [llength $codes]} {incr i} {
    set read [expr {[start_of $i] + 15.0 * $period}]
    foreach bit [concat [bus code 9 0] valid] {
        lappend deck "meas tran c${i}_$bit find v($bit) at=$read"
        lappend names c${i}_$bit
    }
}

# analog power over the six conversions
set from [start_of 0]
set to [start_of [llength $codes]]
lappend deck "meas tran q_vdda integ i(lsupa) from=$from to=$to" \
    "meas tran q_vref integ i(lref) from=$from to=$to" \
    "meas tran v_vdda avg v(vdda) from=$from to=$to" \
    "meas tran v_vref avg v(vref) from=$from to=$to"
lappend names q_vdda q_vref v_vdda v_vref

# VREF at the strobe after the half-VREF step of code 320, and the VCM kick of code 639
set second [start_of 1]
lappend deck "meas tran vref_before find v(vref) at=[expr {$second + 4.4 * $period}]" \
    "meas tran vref_strobe find v(vref) at=[expr {$second + 5 * $period + 0.3e-9}]"
set fourth [start_of 3]
lappend deck "meas tran vcm_before find v(xadc.vcm) at=[expr {$fourth + 3.4 * $period}]" \
    "meas tran vcm_high max v(xadc.vcm) from=[expr {$fourth + 3.5 * $period}] to=[expr {$fourth + 14 * $period}]" \
    "meas tran vcm_low min v(xadc.vcm) from=[expr {$fourth + 3.5 * $period}] to=[expr {$fourth + 14 * $period}]"
lappend names vref_before vref_strobe vcm_before vcm_high vcm_low

# VCM at the operating point and at the start of each conversion
lappend deck "meas tran vcm_idle find v(xadc.vcm) at=0"
lappend names vcm_idle
for {set i 0} {$i < [llength $codes]} {incr i} {
    lappend deck "meas tran vcm_start$i find v(xadc.vcm) at=[start_of $i]"
    lappend names vcm_start$i
}

# VCM at every strobe: the comparator clock's level in each decision cycle, and VCM where it rises
# A cycle without a strobe is skipped in the deck, since any error line stops the bench.
set decision_cycles {3 4 5 6 7 8 9 10 11 12 13}
for {set i 0} {$i < [llength $codes]} {incr i} {
    foreach cycle $decision_cycles {
        set edge [expr {[start_of $i] + $cycle * $period}]
        lappend deck "meas tran cmp${i}_$cycle find v(xadc.clk_cmp) at=[expr {$edge + 0.25 * $period}]" \
            "if cmp${i}_$cycle > [expr {$vddd / 2}]" \
            "meas tran strobe${i}_$cycle find v(xadc.vcm) when v(xadc.clk_cmp)=[expr {$vddd / 2}] rise=1 from=[expr {$edge - 0.25 * $period}] to=[expr {$edge + 0.25 * $period}]" \
            "end"
    }
}

# supply extremes at the pin side of the decoupling
lappend deck "meas tran vdda_high max v(vdda) from=$from to=$to" \
    "meas tran vdda_low min v(vdda) from=$from to=$to"
lappend names vdda_high vdda_low

# lowest middle node over all conversions
foreach node {mid_p1 mid_p0 mid_n1 mid_n0} {
    lappend deck "meas tran low_$node min v(xadc.xdac.$node) from=$from to=$to"
    lappend names low_$node
}
lappend deck ".endc" ".end"

set path [file join $folder converter.sp]
set handle [open $path w]
puts $handle [join $deck \n]
close $handle

set log [file join $folder converter.log]
cd $folder
set began [clock seconds]
if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
    puts stderr "converter: ngspice failed: [string range $message 0 300]; see $log"
    exit 1
}
set handle [open $log]
set text [read $handle]
close $handle
foreach line [split $text \n] {
    if {[regexp {^\s*(Error|ERROR)\y|Timestep too small|simulation\(s\) aborted} $line]} {
        puts stderr "converter: ngspice: $line; see $log"
        exit 1
    }
}

if {[catch {measure::read_values $text $names} values]} {
    puts stderr "converter: $values; see $log"
    exit 1
}

# a conversion whose valid is low at its output cycle did not complete, and then no figure is printed
set found {}
for {set i 0} {$i < [llength $codes]} {incr i} {
    if {[dict get $values c${i}_valid] < 0.5} {
        puts "converter: conversion $i (code [lindex $codes $i]) did not complete"
        exit 0
    }
    set levels [lmap bit [bus code 9 0] {dict get $values c${i}_$bit}]
    if {[catch {measure::code_from_bits $levels} code]} {
        puts "converter: conversion $i (code [lindex $codes $i]): $code"
        exit 0
    }
    lappend found $code
}

puts "converter: ngspice took [expr {[clock seconds] - $began}] s at $corner"
foreach code $found want $codes {
    puts "code_for_$want = $code"
}
puts "code_error_lsb = [measure::worst_code_error $found $codes]"
set line [measure::line_fit $found $codes]
foreach name {offset_lsb gain_error_lsb fit_error_lsb} {
    puts "$name = [format %.3f [dict get $line $name]]"
}
set power [measure::average_power_mw [list \
    [list [dict get $values q_vdda] [dict get $values v_vdda]] \
    [list [dict get $values q_vref] [dict get $values v_vref]]] [expr {$to - $from}]]
puts "analog_power_mw = [format %.4f $power]"
set lsb [expr {2.0 * $vref / 1024}]
puts "vref_strobe_error_lsb = [format %.4f [expr {([dict get $values vref_strobe] - [dict get $values vref_before]) / $lsb}]]"
set kick [expr {max([dict get $values vcm_high] - [dict get $values vcm_before], [dict get $values vcm_before] - [dict get $values vcm_low])}]
puts "vcm_kick_mv = [format %.4f [expr {1e3 * $kick}]]"
set carry 0.0
for {set i 0} {$i < [llength $codes]} {incr i} {
    set carry [expr {max($carry, abs([dict get $values vcm_start$i] - [dict get $values vcm_idle]))}]
}
puts "vcm_carry_mv = [format %.4f [expr {1e3 * $carry}]]"

# VCM at every strobe against idle, the worst as the figure and each strobe in the log
if {[catch {measure::strobe_errors $text [llength $codes] $decision_cycles [expr {$vddd / 2}] [dict get $values vcm_idle]} strobes]} {
    puts stderr "converter: $strobes; see $log"
    exit 1
}
set handle [open $log a]
puts $handle "\nVCM at each strobe against idle (conversion, cycle, mV)"
foreach strobe [dict get $strobes strobes] {
    lassign $strobe conversion cycle deviation
    puts $handle [format "strobe %d %2d %+.4f" $conversion $cycle [expr {1e3 * $deviation}]]
}
close $handle
puts "vcm_strobe_error_mv = [format %.4f [expr {1e3 * [dict get $strobes worst]}]]"

# a peak under the setting is no overshoot
puts "vdda_peak_v = [format %.5f [dict get $values vdda_high]]"
puts "vdda_overshoot_mv = [format %.2f [expr {max(0.0, 1e3 * ([dict get $values vdda_high] - $vdd))}]]"
puts "vdda_dip_mv = [format %.2f [expr {1e3 * ($vdd - [dict get $values vdda_low])}]]"
puts "middle_node_min_v = [format %.4f [tcl::mathfunc::min {*}[lmap node {mid_p1 mid_p0 mid_n1 mid_n0} {dict get $values low_$node}]]]"

# the real-number model on the same six inputs, with its parameters from this corner's blocks and its noise off
source [file join $root model params.tcl]
source [file join $root model run.tcl]
set model_folder [file join $folder model]
set began [clock seconds]
if {[catch {
    set params_path [params::extract $model_folder $header $netlist]
    set model_vvp [model::build $model_folder]
    model::write_inputs [file join $model_folder inputs.txt] [lmap code $codes {measure::code_centre $code $vref}]
    model::run $model_vvp [file join $model_folder model.log] [list +params=$params_path +mode=dc +noise=0 +mismatch=0 \
        +source_ohm=100 +inputs=[file join $model_folder inputs.txt] +out=[file join $model_folder codes.txt]]
    model::read_codes [file join $model_folder codes.txt] [llength $codes]
} model_codes]} {
    puts stderr "converter: model: $model_codes"
    exit 1
}
puts "converter: model took [expr {[clock seconds] - $began}] s at $corner"
foreach code $model_codes want $codes {
    puts "model_code_for_$want = $code"
}
puts "model_error_lsb = [measure::worst_code_error $model_codes $found]"
