#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {benches/lib/measure.tcl benches/lib/spectrum.tcl benches/lib/linearity.tcl model/run.tcl model/params.tcl} {
    source [file join $root $library]
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 2
    }
    return $::env($name)
}

proc stop {message} {
    puts stderr "model: $message"
    exit 1
}

proc took {what began} {
    puts "model: $what took [expr {[clock seconds] - $began}] s"
}

# figures are held back until every run has passed
set figures {}
proc figure {name format value} {
    lappend ::figures "$name = [format $format $value]"
}

set folder [file normalize [need SIGNOFF_DIR]]
set header [file normalize [need SIGNOFF_HEADER]]
set netlist [file normalize [need SIGNOFF_NETLIST]]
set corner [need SIGNOFF_CORNER]

# a run without mismatch samples has no seed of its own, and the model then draws from seed 1
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}
if {![string is integer -strict $seed]} {
    stop "SIGNOFF_SEED '$seed' is not a whole number"
}

set samples 4096
set cycles 2039
set arrays 500
set all_codes {}
for {set code 0} {$code < 1024} {incr code} {
    lappend all_codes $code
}

# VCM is trimmed as on the test floor, at 27 C, and the model takes it at that code and this corner
set began [clock seconds]
set trim_log [file join $folder trim.log]
set env(PYTHONPATH) $root
if {[catch {exec python3 -m trim.simulator [file join $folder trim] $header $netlist [need SIGNOFF_VDDD] \
        --temperature 27 > $trim_log 2>@1}]} {
    stop "the trim search failed; see $trim_log"
}
set handle [open $trim_log]
set trim_text [read $handle]
close $handle
if {![regexp -line {^trim_code = (\d+)$} $trim_text -> trim_code]} {
    stop "the trim search printed no code; see $trim_log"
}
took "trim at 27 C" $began

# parameters from the block benches at this corner
set began [clock seconds]
if {[catch {params::extract $folder $header $netlist $trim_code} params_path]} {
    stop "parameter extraction failed: $params_path"
}
took "parameters at $corner" $began

if {[catch {model::build $folder} vvp]} {
    stop $vvp
}
# the input comes from the 100 ohm source that the converter bench uses
set common [list +params=$params_path +seed=$seed +source_ohm=100]

# ENOB near Nyquist at -0.5 dBFS, with kT/C, comparator noise and the model's own unit mismatch
set began [clock seconds]
set codes_path [file join $folder model_sine_codes.txt]
if {[catch {
    model::run $vvp [file join $folder model_sine.log] [concat $common +mode=sine +samples=$samples +cycles=$cycles \
        +amplitude_dbfs=-0.5 +noise=1 +mismatch=1 +out=$codes_path]
    spectrum::sinad [model::read_codes $codes_path $samples] $cycles
} spectrum]} {
    stop "sine: $spectrum"
}
took "sine of $samples samples" $began
figure trim_code %d $trim_code
figure enob_bits %.4f [dict get $spectrum enob_bits]
figure sinad_db %.3f [dict get $spectrum sinad_db]

# INL and DNL sigma over seeded arrays at 1% unit mismatch, noise off
set began [clock seconds]
set transitions_path [file join $folder model_transitions.txt]
if {[catch {
    set centres [model::run $vvp [file join $folder model_linearity.log] [concat $common +mode=inl +arrays=$arrays \
        +unit_sigma_pct=1 +noise=0 +out=$transitions_path]]
    linearity::sigma_over_arrays [linearity::read_transitions $transitions_path 1023]
} linearity]} {
    stop "linearity: $linearity"
}
took "linearity of $arrays arrays" $began
figure inl_sigma_lsb %.4f [dict get $linearity inl_sigma_lsb]
figure dnl_sigma_lsb %.4f [dict get $linearity dnl_sigma_lsb]

# The linearity run converts every code centre once on this corner's array, which gives
# its switching energy. The ideal array must give exact codes and the 2.9375 Cu VREF^2
# of the sequence.
figure switching_energy_cu_vref2 %.4f [dict get $centres average_switching_energy_cu_vref2]
set began [clock seconds]
set inputs_path [file join $folder model_centres.txt]
set codes_path [file join $folder model_ideal_codes.txt]
model::write_inputs $inputs_path [lmap code $all_codes {measure::code_centre $code 1.2}]
if {[catch {
    set ideal [model::run $vvp [file join $folder model_ideal.log] [list +params=[file join $root model ideal.params] \
        +mode=dc +noise=0 +inputs=$inputs_path +out=$codes_path]]
    model::read_codes $codes_path 1024
} codes]} {
    stop "ideal array: $codes"
}
took "ideal array" $began
if {$codes ne $all_codes} {
    stop "the ideal array misses code centres"
}
set energy [dict get $ideal average_switching_energy_cu_vref2]
if {abs($energy - 2.9375) > 1e-3} {
    stop "the ideal array gives $energy Cu VREF^2, not 2.9375"
}
figure switching_energy_ideal_cu_vref2 %.4f $energy

# Transitions at the search's thresholds, where the transition bench finds them on transistors, from
# one sweep of 0.04 LSB steps over 16 LSB about each, so that VCM carries over from conversion to
# conversion and an array with a unit missing still brackets them
set began [clock seconds]
set thresholds $measure::search_thresholds
set lsb [expr {2.4 / 1024}]
set inputs [model::sweep_inputs [lmap code $thresholds {expr {($code - 512) * $lsb}}] [expr {8.0 * $lsb}] [expr {0.04 * $lsb}]]
set inputs_path [file join $folder model_sweep_inputs.txt]
set codes_path [file join $folder model_sweep_codes.txt]
model::write_inputs $inputs_path $inputs
if {[catch {
    model::run $vvp [file join $folder model_sweep.log] [concat $common +mode=dc +noise=0 +mismatch=0 \
        +inputs=$inputs_path +out=$codes_path]
    set brackets [model::sweep_brackets $thresholds $inputs [model::read_codes $codes_path [llength $inputs]] [expr {0.1 * $lsb}]]
    set places [lmap bracket $brackets {expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2 / $lsb}}]
    measure::transition_fit $places [lmap code $thresholds {expr {$code - 512}}]
} line]} {
    stop "transitions: $line"
}
took "sweep of [llength $inputs] conversions across [llength $thresholds] transitions" $began
foreach code $thresholds place $places {
    figure transition_error_${code}_lsb %.4f [expr {$place - ($code - 512)}]
}
figure transition_offset_lsb %.4f [dict get $line offset_lsb]
figure transition_gain_error_lsb %.4f [dict get $line gain_error_lsb]
figure transition_fit_error_lsb %.4f [dict get $line fit_error_lsb]

puts [join $figures \n]
