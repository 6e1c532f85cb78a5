#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib converter_deck.tcl]
namespace import converter_deck::*

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "converter: $name is not set"
        exit 2
    }
    return $::env($name)
}

set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vref [need SIGNOFF_VREF]
set vddd [need SIGNOFF_VDDD]
set corner [need SIGNOFF_CORNER]
set vdd [need SIGNOFF_VDD]

set period $converter_deck::period
set codes {119 320 514 639 896 904}
set conversion_time $converter_deck::conversion_time
set stop [expr {$converter_deck::first_edge + [llength $codes] * $conversion_time + 0.5 * $period}]

if {[catch {converter_deck::link_logic $folder} message]} {
    puts stderr "converter: $message"
    exit 2
}

# VCM at the code that the production trim search picks at this corner
set began [clock seconds]
if {[catch {converter_deck::trim_code $folder $header $netlist $vddd} trim_code]} {
    puts stderr "converter: $trim_code"
    exit 1
}
puts "converter: trim search took [expr {[clock seconds] - $began}] s at $corner"

set saves [concat {v(vdda) v(vref) i(lsupa) i(lref) v(xadc.vcm) v(xadc.clk_cmp)} [converter_deck::code_saves] \
    {v(xadc.xdac.mid_p1) v(xadc.xdac.mid_p0) v(xadc.xdac.mid_n1) v(xadc.xdac.mid_n0)}]
set deck [concat [converter_deck::circuit "converter at $corner" $header $netlist $vref \
    [lmap code $codes {measure::code_centre $code $vref}] $trim_code] "" [converter_deck::control $saves $stop]]

# codes and completion at the middle of each output cycle
lassign [converter_deck::code_measures [llength $codes]] lines names
lappend deck {*}$lines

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
puts "trim_code = $trim_code"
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
    set params_path [params::extract $model_folder $header $netlist $trim_code]
    set model_vvp [model::build $model_folder]
    model::write_inputs [file join $model_folder inputs.txt] [lmap code $codes {measure::code_centre $code $vref}]
    model::run $model_vvp [file join $model_folder model.log] [list +params=$params_path +mode=dc +noise=0 +mismatch=0 \
        +source_ohm=100 +inputs=[file join $model_folder inputs.txt] +out=[file join $model_folder codes.txt] \
        +trace=[file join $model_folder trace.txt] +traced=5]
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

# the model's VCM kick in the code-639 conversion, from the end of sampling to the end of the conversion
if {[catch {model::vcm_kick [file join $model_folder trace.txt] 4 [expr {11.5 * $period}]} model_kick]} {
    puts stderr "converter: model: $model_kick"
    exit 1
}
puts "model_vcm_kick_mv = [format %.4f [expr {1e3 * $model_kick}]]"

# gain of the model's straight line beside that of the transistors
set model_line [measure::line_fit $model_codes $codes]
puts "model_gain_error_lsb = [format %.3f [dict get $model_line gain_error_lsb]]"
puts "gain_agreement_lsb = [format %.3f [expr {abs([dict get $model_line gain_error_lsb] - [dict get $line gain_error_lsb])}]]"
