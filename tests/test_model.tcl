set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. model run.tcl]
source [file join $here .. benches lib linearity.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set vvp [model::build $scratch]
set ideal [file join $here .. model ideal.params]
set lsb [expr {2.4 / 1024}]
set run 0

# codes of a dc run; an error if vvp fails or writes no codes. The first of two equal
# plusargs wins, so the arguments go ahead of the defaults.
proc convert {params inputs args} {
    set name [file join $::scratch run[incr ::run]]
    model::write_inputs $name.in $inputs
    model::run $::vvp $name.log [concat $args +params=$params +mode=dc +noise=0 +inputs=$name.in +out=$name.codes]
    model::read_codes $name.codes [llength $inputs]
}

proc centres {codes} {
    lmap code $codes {expr {($code - 511.5) * $::lsb}}
}

# a copy of the ideal file with lines replaced by regsub pairs
proc variant {name args} {
    set handle [open $::ideal]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $args {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "variant $name: no line matches $pattern"
        }
    }
    set path [file join $::scratch $name.params]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# ideal array: exact codes either side of the search's range thresholds
set codes {0 1 127 128 383 384 511 512 639 640 895 896 1022 1023}
testing::check ideal_centres {convert $ideal [centres $codes]} $codes
testing::check ideal_edges {convert $ideal [lmap x {0.3 0.6 0.9} {expr {$x - 0.01 * $::lsb}}]} {639 767 895}

# The comparator's input joins after sampling and attenuates input and DAC alike, so it
# changes no code. A top-plate parasitic of 1% of the array raises the code gain by 1%.
set joined [variant joined {^join_ff p 0$} {join_ff p 200} {^join_ff n 0$} {join_ff n 200}]
testing::check join_cancels {convert $joined [centres {119 320 514 639 896 904}]} {119 320 514 639 896 904}
set parasitic [variant parasitic {^top_ground_ff p 0$} {top_ground_ff p 25.6} {^top_ground_ff n 0$} {top_ground_ff n 25.6}]
testing::check parasitic_gain {convert $parasitic [centres {119 896}]} {115 900}

# A switch that leaves 1% of the array's charge per volt off its plate at the hold edge lowers the
# code gain by 1%, and cancels a parasitic of 1%. Its charge at 0 V moves both sides alike, while
# 6 fC on one side of 2560 fF is 1 LSB of differential input.
set hold [variant hold {^hold_charge p 0 0$} {hold_charge p 0 -25.6} {^hold_charge n 0 0$} {hold_charge n 0 -25.6}]
testing::check hold_gain {convert $hold [centres {119 896}]} {123 892}
set cancelled [variant cancelled {^hold_charge p 0 0$} {hold_charge p 0 -25.6} {^hold_charge n 0 0$} {hold_charge n 0 -25.6} \
    {^top_ground_ff p 0$} {top_ground_ff p 25.6} {^top_ground_ff n 0$} {top_ground_ff n 25.6}]
testing::check hold_cancels {convert $cancelled [centres {119 896}]} {119 896}
set common [variant common {^hold_charge p 0 0$} {hold_charge p 5 0} {^hold_charge n 0 0$} {hold_charge n 5 0}]
testing::check hold_common {convert $common [centres {119 512 904}]} {119 512 904}
testing::check hold_one_side {convert [variant one_side_charge {^hold_charge p 0 0$} {hold_charge p 6 0}] [centres {119 512 904}]} {120 513 905}
testing::check hold_other_side {convert [variant other_side_charge {^hold_charge n 0 0$} {hold_charge n 6 0}] [centres {119 512 904}]} {118 511 903}

# Kick cancellation on a 1000 pF VCM that does not recover: a capacitor that draws 1000 fC as it
# joins VCM takes 1 mV off, and gives 0.4 mV back as it returns. Code 562 has the first cancellation
# only, code 712 the extra decision's too. Each conversion gives the lowest VCM and VCM at its end
# in mV, against the same run with no cancellation.
proc cancel_run {name charges} {
    set path [variant $name {^vcm_decap_pf .*$} {vcm_decap_pf 1000} {^vcm_recovery_ns .*$} {vcm_recovery_ns 1e6 1} \
        {^cancel_charge_fc 0 0$} "cancel_charge_fc $charges"]
    set base [file join $::scratch $name]
    model::write_inputs $base.in [centres {562 712 562}]
    model::run $::vvp $base.log [list +params=$path +mode=dc +noise=0 +inputs=$base.in +out=$base.codes +trace=$base.trace +traced=4]
    set handle [open $base.trace]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    return [lmap line $lines {lrange [regexp -all -inline {\S+} $line] 1 end}]
}
proc cancel_shift {charges} {
    set conversion 0
    set previous 0
    set found {}
    foreach with [cancel_run cancel_on $charges] without [cancel_run cancel_off {0 0}] {
        lassign $with sample - - - vcm
        if {$previous == 1 && $sample == 0} {incr conversion}
        set previous $sample
        set shift [expr {1e3 * ($vcm - [lindex $without 4])}]
        if {$conversion >= 1 && $conversion <= 2} {
            if {![dict exists $found low$conversion] || $shift < [dict get $found low$conversion]} {
                dict set found low$conversion $shift
            }
            dict set found end$conversion $shift
        }
    }
    return $found
}
set kicks [cancel_shift {1000 -400}]
set swapped [cancel_shift {-400 1000}]
foreach key {low1 end1 low2 end2} want {-1.0 -0.6 -2.6 -1.8} other {-0.6 -0.6 -1.8 -1.8} {
    testing::near cancel_$key {dict get $kicks $key} $want 0.02
    testing::near cancel_swapped_$key {dict get $swapped $key} $other 0.02
}

# a comparator offset of +1 LSB at every common mode moves each code down by one
set offset [variant offset {^comparator_offset_mv 0.6 0$} "comparator_offset_mv 0.3 [expr {1e3 * $lsb}]\ncomparator_offset_mv 0.9 [expr {1e3 * $lsb}]"]
testing::check offset_shift {convert $offset [centres {119 512 904}]} {118 511 903}

# Tracking with a 31.25 ns time constant over the 93.75 ns window leaves exp(-3) of each
# step: -0.5 to +0.5 V is sampled as 0.45021 V (code 704, not 725), and the next +0.5 V
# as 0.49752 V (code 724).
set slow [variant slow {^switch_ron_ohm 0 0$} {switch_ron_ohm 0 12207.03125}]
testing::check tracking {convert $slow {-0.5 0.5 0.5}} {298 704 724}

# kT/C of a 0.384 fF side at 27 C is 1.98 LSB of differential input, 2.00 LSB of codes
set ktc [file join $here cases model_ktc.params]
set noisy [convert $ktc [lrepeat 400 [expr {3.5 * $lsb}]] +noise=1 +seed=3]
testing::near ktc_sigma {sigma $noisy} 2.00 0.15
testing::near ktc_mean {expr {[tcl::mathop::+ {*}$noisy] / 400.0}} 515.0 0.3
testing::check ktc_quiet {lsort -unique [convert $ktc [lrepeat 20 [expr {3.5 * $lsb}]] +noise=0]} 515

# switching energy: 2.9375 Cu VREF^2 for the ideal sequence; with a 9.5 unit comparator
# input joined to each plate a nodal solution of the whole network gives 4.1185
proc energy {params} {
    set name [file join $::scratch energy[incr ::run]]
    model::write_inputs $name.in [centres [lsearch -all [lrepeat 1024 x] x]]
    dict get [model::run $::vvp $name.log [list +params=$params +mode=dc +noise=0 +inputs=$name.in +out=$name.codes]] \
        average_switching_energy_cu_vref2
}
testing::near energy_ideal {energy $ideal} 2.9375 1e-4
testing::near energy_joined {energy [variant joined_energy {^join_ff p 0$} {join_ff p 190} {^join_ff n 0$} {join_ff n 190}]} 4.1185 5e-4

# A bus with 20 fF to fixed nodes on each MSB plate draws 20 fF x VREF^2 from VREF when the
# lower side's MSB plate rises, in the 768 conversions of 1024 past the quarter-VREF decision.
testing::near energy_bus {energy [variant bus_energy {^bus_ground_ff p 8 0$} {bus_ground_ff p 8 20} {^bus_ground_ff n 8 0$} {bus_ground_ff n 8 20}]} 3.6875 1e-4

# mismatch: the same seed draws the same array, another seed another
set inputs [centres {100 300 640 700 900}]
set first [convert $ideal $inputs +mismatch=1 +unit_sigma_pct=3 +seed=5]
testing::check mismatch_repeats {convert $ideal $inputs +mismatch=1 +unit_sigma_pct=3 +seed=5} $first
testing::check mismatch_differs {expr {[convert $ideal $inputs +mismatch=1 +unit_sigma_pct=3 +seed=6] ne $first}} 1
testing::check mismatch_off {convert $ideal $inputs +mismatch=0 +unit_sigma_pct=3 +seed=5} {100 300 640 700 900}

# The linearity run solves each transition of a drawn array from the recorded plates.
# Converting that array just below and above a solved transition must give its two codes.
set transitions [file join $scratch transitions.txt]
model::run $vvp [file join $scratch linearity.log] [list +params=$ideal +mode=inl +arrays=1 +unit_sigma_pct=2 +seed=9 +out=$transitions]
set levels [lindex [linearity::read_transitions $transitions 1023] 0]
foreach code {128 256 384 512 640 768 896} {
    set level [expr {[lindex $levels [expr {$code - 1}]] * $lsb}]
    testing::check transition_$code {convert $ideal [list [expr {$level - 0.01 * $lsb}] [expr {$level + 0.01 * $lsb}]] \
        +mismatch=1 +unit_sigma_pct=2 +seed=9} [list [expr {$code - 1}] $code]
}
testing::check transitions_ideal {
    model::run $vvp [file join $scratch flat.log] [list +params=$ideal +mode=inl +arrays=2 +unit_sigma_pct=0 +out=$transitions]
    lsort -unique [lmap array [linearity::read_transitions $transitions 1023] {
        set k 0
        tcl::mathfunc::max {*}[lmap level $array {expr {abs($level - ([incr k] - 512))}}]
    }]
} 0.0

# a parameter file that can't be read stops the run before any code is written
proc refused {params} {
    set codes [file join $::scratch refused.codes]
    file delete $codes
    model::write_inputs [file join $::scratch refused.in] {0.1}
    set failed [catch {model::run $::vvp [file join $::scratch refused.log] \
        [list +params=$params +mode=dc +inputs=[file join $::scratch refused.in] +out=$codes]} message]
    if {[file exists $codes]} {
        return "codes written"
    }
    return [expr {$failed ? $message : "no error"}]
}
testing::fails unknown_item {error [refused [file join $here cases model_unknown.params]]} "*unknown item 'vcm_offset_mv'*"
testing::fails missing_item {error [refused [file join $here cases model_missing.params]]} "*comparator_noise_mv is missing*"
testing::fails garbled_number {error [refused [file join $here cases model_garbled.params]]} "*'16O' is not a number*"
testing::fails missing_file {error [refused [file join $here cases model_absent.params]]} "*cannot open*"
testing::fails one_side {error [refused [variant one_side {^join_ff n 0\n} {}]]} "*join_ff n is missing*"
testing::fails twice {error [refused [variant twice {^vref_v 1.2$} "vref_v 1.2\nvref_v 1.2"]]} "*vref_v is given twice*"
testing::fails extra_field {error [refused [variant extra {^units p 7 32$} {units p 7 32 1}]]} "*units takes side, plate and count*"
testing::fails bad_plate {error [refused [variant bad_plate {^plate_ff p 8 1280$} {plate_ff p 9 1280}]]} "*9 is outside 0 to 8*"
testing::fails bad_side {error [refused [variant bad_side {^plate_ff p 8 1280$} {plate_ff q 8 1280}]]} "*side 'q'*"
testing::fails negative {error [refused [variant negative {^plate_ff p 8 1280$} {plate_ff p 8 -1280}]]} "*must be above zero*"
testing::fails out_of_order {error [refused [variant order {^switch_ron_ohm 0 0$} "switch_ron_ohm 0.6 1\nswitch_ron_ohm 0.3 1"]]} "*out of order*"
testing::fails fractions {error [refused [variant fractions {^vcm_recovery_ns 1 1$} "vcm_recovery_ns 1 0.5\nvcm_recovery_ns 2 0.4"]]} "*fractions sum to 0.9*"
testing::fails hold_missing {error [refused [variant hold_missing {^hold_charge n 0 0\n} {}]]} "*hold_charge n is missing*"
testing::fails hold_twice {error [refused [variant hold_twice {^hold_charge p 0 0$} "hold_charge p 0 0\nhold_charge p 0 0"]]} "*hold_charge p is given twice*"
testing::fails join_charge_unknown {error [refused [variant join_charge_unknown {^hold_charge p 0 0$} "hold_charge p 0 0\njoin_charge p 0 0"]]} "*unknown item 'join_charge'*"
testing::fails hold_short {error [refused [variant hold_short {^hold_charge p 0 0$} {hold_charge p 0}]]} "*hold_charge takes side, charge at 0 V and slope*"
testing::fails cancel_missing {error [refused [variant cancel_missing {^cancel_charge_fc 0 0\n} {}]]} "*cancel_charge_fc is missing*"
testing::fails cancel_short {error [refused [variant cancel_short {^cancel_charge_fc 0 0$} {cancel_charge_fc 660}]]} "*cancel_charge_fc takes the charges at rise and fall*"
testing::fails bus_missing {error [refused [variant bus_missing {^bus_ff p 8 7 0\n} {}]]} "*bus_ff p 8 7 is missing*"
testing::fails bus_order {error [refused [variant bus_order {^bus_ff p 8 7 0$} {bus_ff p 7 8 0}]]} "*names the higher plate first*"
testing::fails bus_negative {error [refused [variant bus_negative {^bus_ff p 8 7 0$} {bus_ff p 8 7 -1}]]} "*must not be negative*"
testing::fails bus_ground_missing {error [refused [variant bus_ground_missing {^bus_ground_ff n 0 0\n} {}]]} "*bus_ground_ff n 0 is missing*"
testing::fails bus_garbled {error [refused [variant bus_garbled {^bus_ground_ff p 3 0$} {bus_ground_ff p 3 1,5}]]} "*'1,5' is not a number*"
testing::fails exponent {error [refused [variant exponent {^vcm_v 0.6$} {vcm_v 6e-1e}]]} "*'6e-1e' is not a number*"

# VCM kick of a conversion from a model trace: the larger excursion from the level at the end of sampling
testing::near kick_high {model::vcm_kick [file join $here cases model_trace.txt] 2 375e-9} 0.002 1e-9
testing::near kick_low {model::vcm_kick [file join $here cases model_trace_low.txt] 2 375e-9} 0.004 1e-9
testing::near kick_first {model::vcm_kick [file join $here cases model_trace.txt] 1 375e-9} 0.0001 1e-9
testing::fails kick_uncovered {model::vcm_kick [file join $here cases model_trace.txt] 3 375e-9} "*does not cover conversion 3*"
testing::fails kick_garbled {model::vcm_kick [file join $here cases model_trace_garbled.txt] 2 375e-9} "*garbled trace line*"
testing::fails kick_absent {model::vcm_kick [file join $here cases model_trace_absent.txt] 2 375e-9} "*can't read trace*"
testing::fails kick_not_trace {model::vcm_kick [file join $here cases model_codes_short.txt] 2 375e-9} "*no model trace*"

# sweeps across two transitions, at 5.3 for code 5 and at 1.7 for code 2, in both orders
proc sweep_codes {inputs transitions} {
    set codes {}
    foreach volts $inputs transition [lrepeat [expr {[llength $inputs] / [llength $transitions]}] {*}$transitions] {
        set edge [dict get {5 5.3 2 1.7} $transition]
        lappend codes [expr {$volts >= $edge ? $transition : $transition - 1}]
    }
    return $codes
}
set inputs [model::sweep_inputs {5 2} 1 0.25]
testing::check sweep_inputs {lrange $inputs 0 3} {4.0 1.0 4.25 1.25}
testing::check sweep_length {llength $inputs} 18
testing::check sweep_brackets {model::sweep_brackets {5 2} $inputs [sweep_codes $inputs {5 2}] 0.0} {{5.25 5.5} {1.5 1.75}}
set swapped [model::sweep_inputs {2 5} 1 0.25]
testing::check sweep_swapped {model::sweep_brackets {2 5} $swapped [sweep_codes $swapped {2 5}] 0.0} {{1.5 1.75} {5.25 5.5}}
testing::fails sweep_short {model::sweep_brackets {5 2} $inputs [lrange [sweep_codes $inputs {5 2}] 0 end-1] 0.0} "*17 codes for 18 inputs*"
testing::fails sweep_garbled {model::sweep_brackets {5 2} $inputs [lreplace [sweep_codes $inputs {5 2}] 3 3 l] 0.0} "*'l' is not a code*"
testing::fails sweep_outside {model::sweep_brackets {5 2} $inputs [lrepeat 18 9] 0.0} "*code 5*do not bracket*"
testing::fails sweep_no_step {model::sweep_inputs {5 2} 1 x} "*step and a half-width*"

file delete -force $scratch
testing::finish
