#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib converter_deck.tcl]
source [file join $root benches lib ideal_parts.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "transitions: $name is not set"
        exit 2
    }
    return $::env($name)
}

proc stop {message} {
    puts stderr "transitions: $message"
    exit 1
}

set folder [file normalize [need SIGNOFF_DIR]]
set header [file normalize [need SIGNOFF_HEADER]]
set netlist [file normalize [need SIGNOFF_NETLIST]]
set vref [need SIGNOFF_VREF]
set vddd [need SIGNOFF_VDDD]
set corner [need SIGNOFF_CORNER]

set transitions $measure::search_thresholds

# Each round runs one deck for each way at once, and each deck converts one input a transition.
# Three ways and four rounds take a 3 LSB bracket to 0.023 LSB.
set ways 3
set rounds 4
set half_width_lsb 1.5
set ideal_part {}
foreach {option value} $argv {
    switch -- $option {
        --ways {set ways $value}
        --rounds {set rounds $value}
        --half-width {set half_width_lsb $value}
        --ideal {set ideal_part $value}
        default {stop "unknown option $option"}
    }
}
foreach name {ways rounds} {
    if {![string is integer -strict [set $name]] || [set $name] < 1} {
        stop "$name must be a whole number of at least 1"
    }
}
if {![string is double -strict $half_width_lsb] || $half_width_lsb <= 0} {
    stop "half-width must be a number of LSB above zero"
}
if {$ideal_part ne "" && $ideal_part ni $ideal_parts::parts} {
    stop "--ideal takes one of [join $ideal_parts::parts {, }], not '$ideal_part'"
}
if {$ways > 3} {
    stop "at most three ngspice runs at a time"
}

set lsb [expr {2.0 * $vref / 1024}]

# A conversion carries VCM into the next, so an input's decision shifts with the codes that came
# before it in the same deck, by a few hundredths of an LSB. Decisions that disagree within this
# zone narrow the bracket no further.
set zone [expr {0.1 * $lsb}]

set period $converter_deck::period
set stop_time [expr {$converter_deck::first_edge + [llength $transitions] * $converter_deck::conversion_time + 0.5 * $period}]

if {[catch {converter_deck::link_logic $folder} message]} {
    puts stderr "transitions: $message"
    exit 2
}
if {[catch {converter_deck::trim_code $folder $header $netlist $vddd} trim_code]} {
    stop $trim_code
}
set vcm_level {}
if {$ideal_part eq "vcm"} {
    set handle [open [file join $folder trim.log]]
    set trim_text [read $handle]
    close $handle
    if {[catch {ideal_parts::trimmed_vcm $trim_text $vref} vcm_level]} {
        stop $vcm_level
    }
}

# a deck of one input a transition, started in the background
proc start {name inputs} {
    global folder header netlist vref corner trim_code stop_time transitions ideal_part vcm_level
    set saves [concat [converter_deck::code_saves] {v(xadc.top_p) v(xadc.top_n) v(xadc.vcm) v(xadc.clk_cmp)}]
    set deck [concat [converter_deck::circuit "transitions at $corner, $name" $header $netlist $vref $inputs $trim_code] \
        "" [converter_deck::control $saves $stop_time]]
    lassign [converter_deck::code_measures [llength $transitions]] lines names
    lappend deck {*}$lines ".endc" ".end"
    set text [join $deck \n]
    if {$ideal_part ne ""} {
        set text [ideal_parts::apply $text $ideal_part $vcm_level]
    }
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $path >& [file join $folder $name.log]] w]
    cd $here
    return [list $channel $name $names]
}

# codes of a started deck, once it has finished
proc finish {run} {
    global folder transitions
    lassign $run channel name names
    set log [file join $folder $name.log]
    if {[catch {close $channel} message]} {
        error "ngspice failed on $name: [string range $message 0 200]; see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set errors [converter_deck::log_errors $text]
    if {[llength $errors]} {
        error "ngspice on $name: [lindex $errors 0]; see $log"
    }
    if {[catch {measure::read_values $text $names} values]} {
        error "$name: $values; see $log"
    }
    if {[catch {converter_deck::codes $values [llength $transitions]} codes]} {
        error "$name: $codes; see $log"
    }
    return $codes
}

# every bracket starts centred on the ideal transition, and its ends are converted first
foreach code $transitions {
    set ideal [expr {($code - 512) * $lsb}]
    set points($code) {}
    set ends($code) [list [expr {$ideal - $half_width_lsb * $lsb}] [expr {$ideal + $half_width_lsb * $lsb}]]
    set bracket($code) $ends($code)
}

set began [clock seconds]
set deck_count 0
for {set round 0} {$round < $rounds} {incr round} {
    # the inputs of each way this round, one for every transition
    set plan {}
    foreach code $transitions {
        lassign $bracket($code) low high
        set unchecked [lrange $ends($code) 0 [expr {$ways - 1}]]
        set ends($code) [lrange $ends($code) $ways end]
        set free [expr {$ways - [llength $unchecked]}]
        set chosen $unchecked
        if {$free > 0} {
            lappend chosen {*}[measure::inside $low $high $free]
        }
        dict set plan $code $chosen
    }
    set runs {}
    for {set way 0} {$way < $ways} {incr way} {
        set inputs [lmap code $transitions {lindex [dict get $plan $code] $way}]
        lappend runs [start round${round}_way$way $inputs]
        incr deck_count
    }
    set failures {}
    set way 0
    foreach run $runs {
        if {[catch {finish $run} codes]} {
            lappend failures $codes
        } else {
            foreach code $transitions found $codes {
                lappend points($code) [list [lindex [dict get $plan $code] $way] [expr {$found >= $code}]]
            }
        }
        incr way
    }
    if {[llength $failures]} {
        stop [lindex $failures 0]
    }
    foreach code $transitions {
        if {[llength $ends($code)]} continue
        if {[catch {measure::bracket $points($code) $zone} result]} {
            stop "transition at code $code after round $round: $result"
        }
        set bracket($code) $result
    }
}
foreach code $transitions {
    if {[llength $ends($code)]} {
        stop "$rounds rounds of $ways ways leave the bracket of code $code unchecked"
    }
}

puts "transitions: $deck_count decks in $rounds rounds took [expr {[clock seconds] - $began}] s at $corner"
puts "trim_code = $trim_code"
if {$ideal_part ne ""} {
    puts "transitions: ideal $ideal_part in every deck"
}
set places {}
set ideals {}
set widest 0.0
foreach code $transitions {
    lassign $bracket($code) low high
    set place [expr {($low + $high) / 2 / $lsb}]
    set ideal [expr {$code - 512}]
    lappend places $place
    lappend ideals $ideal
    set widest [expr {max($widest, ($high - $low) / $lsb)}]
    puts "transition_${code}_mv = [format %.4f [expr {1e3 * ($low + $high) / 2}]]"
    puts "transition_error_${code}_lsb = [format %.4f [expr {$place - $ideal}]]"
}
puts "bracket_lsb = [format %.4f $widest]"
set line [measure::transition_fit $places $ideals]
foreach name {offset_lsb gain_error_lsb fit_error_lsb} {
    puts "$name = [format %.4f [dict get $line $name]]"
}
