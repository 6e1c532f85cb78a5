source [file join [file dirname [file normalize [info script]]] .. benches lib measure.tcl]

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable decks [file join $root model decks]
    variable sides {p n}
    variable array_ports {top_p top_n bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
        bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 mid_p1 mid_p0 mid_n1 mid_n0 vssa}
    variable switch_inputs {0.0 0.3 0.6 0.9 1.2}
    variable switch_period 60e-9
    variable switch_current 50e-6
    variable hold_inputs {0.0 0.2 0.4 0.6 0.8 1.0 1.2}
    variable offset_commons {0.30 0.45 0.60 0.75}
    variable noise_common 0.30
    variable join_common 0.45
    variable join_step 5e-3
    variable kick_at 200e-9
    variable recovery_window 4e-6
    # Two time constants closer than this fit a ringing recovery a few percent
    # better, but with fractions near +-14 that a rounding error upsets.
    variable spread 1.5
    # sw_mm_cmim of the kit's MIM models, relative sigma times um
    variable mim_matching_pct_um 0.47
    # seconds each simulation took in the last extraction
    variable took {}
}

proc params::fail {message} {
    return -code error -errorcode PARAMS "params: $message"
}

proc params::read_file {path} {
    if {![file readable $path]} {
        fail "can't read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# temperature and vref of the corner, from the header's .temp and .param lines
proc params::corner {header} {
    set text [read_file $header]
    if {![regexp -line -nocase {^\s*\.temp\s+(\S+)} $text -> temperature] || ![string is double -strict $temperature]} {
        fail "no .temp in $header"
    }
    if {![regexp -line -nocase {^\s*\.param\s+vref\s*=\s*(\S+)} $text -> vref] || ![string is double -strict $vref]} {
        fail "no .param vref in $header"
    }
    return [dict create temperature_c $temperature vref_v $vref]
}

# unit counts of each plate and the drawn unit, from the instances of dac_array
proc params::units {netlist} {
    variable array_ports
    set text [string map {"\n+" " "} [read_file $netlist]]
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+dac_array\s+(.*)$} $line -> ports]} {
            if {[join [regexp -all -inline {\S+} [string tolower $ports]]] ne [join $array_ports]} {
                fail "dac_array in $netlist has ports {$ports}, expected {[join $array_ports]}"
            }
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {![llength $body]} {
        fail "no dac_array in $netlist"
    }

    set counts {}
    set sizes {}
    foreach line $body {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match x* [lindex $words 0]] || ![regexp {cap_mim_m3_[12]$} [lindex $words 3]]} {
            continue
        }
        set nets [lsort [lrange $words 1 2]]
        set settings [dict create w {} l {} m 1]
        foreach word [lrange $words 4 end] {
            if {[regexp {^(w|l|m|mult)=(\S+)$} $word -> key value]} {
                dict set settings [string map {mult m} $key] $value
            }
        }
        if {$nets eq {vssa vssa}} {
            continue
        }
        if {[regexp {^bot_([pn])(\d) top_\1$} [join $nets] -> side plate] && $plate >= 2} {
            set key "$side $plate"
        } elseif {[regexp {^mid_([pn])([01]) top_\1$} [join $nets] -> side plate]
                || [regexp {^bot_([pn])([01]) mid_\1\2$} [join $nets] -> side plate]} {
            set key "$side $plate"
        } else {
            fail "dac_array unit [lindex $words 0] joins [join $nets { and }], which is no plate"
        }
        dict incr counts $key [dict get $settings m]
        lappend sizes "[dict get $settings w] [dict get $settings l]"
    }

    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        fail "dac_array units differ in size: [join $sizes {, }]"
    }
    lassign [lindex $sizes 0] width length
    if {![string is double -strict $width] || ![string is double -strict $length]} {
        fail "dac_array unit size '$width x $length' is not a number"
    }
    set units {}
    foreach side {p n} {
        foreach plate {8 7 6 5 4 3 2 1 0} {
            if {![dict exists $counts "$side $plate"]} {
                fail "dac_array has no unit on plate $plate of side $side"
            }
            dict set units "$side $plate" [dict get $counts "$side $plate"]
        }
    }
    return [dict create units $units width_um $width length_um $length]
}

# capacitors of the top level from each top plate to vssa (route estimates), in fF a side
proc params::route {path} {
    variable sides
    set text [string map {"\n+" " "} [read_file $path]]
    set route [dict create p 0.0 n 0.0]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match c* [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        set nets [lsort [lrange $words 1 2]]
        if {![regexp {^top_([pn]) vssa$} [join $nets] -> side]} {
            continue
        }
        set value [lindex $words 3]
        if {![regexp {^([0-9.]+(?:e[-+]?\d+)?)(f|p)?$} $value -> number unit] || ![string is double -strict $number]} {
            fail "capacitor [lindex $words 0] in $path has the value '$value'"
        }
        set femto [expr {$number * ($unit eq "f" ? 1.0 : $unit eq "p" ? 1e3 : 1e15)}]
        dict set route $side [expr {[dict get $route $side] + $femto}]
    }
    return $route
}

# log lines that void a run, among them an operating point found only by the
# transient fallback, which leaves a node floating
proc params::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {meas\w*\s+\w+\s+\w+.*failed|Transient op finished} $line]} {
            lappend found [string trim $line]
        } elseif {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# a deck from its template, run in the folder
proc params::simulate {folder name header netlist substitutions} {
    variable decks
    variable took
    set template [read_file [file join $decks $name.sp]]
    set text [string map [concat [list @header@ $header @netlist@ $netlist] $substitutions] $template]
    if {[regexp {@\w+@} $text placeholder]} {
        fail "deck $name keeps $placeholder"
    }
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle

    set here [pwd]
    set began [clock milliseconds]
    cd $folder
    try {
        set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    } finally {
        cd $here
    }
    dict set took $name [expr {([clock milliseconds] - $began) / 1000.0}]
    if {$status} {
        fail "ngspice failed on $name: [string range $message 0 200]; see $log"
    }
    set text [read_file $log]
    set errors [log_errors $text]
    if {[llength $errors]} {
        fail "ngspice on $name: [lindex $errors 0]; see $log"
    }
    return $text
}

# figures of a log, each present, numeric and finite
proc params::figures {folder name text names} {
    if {[catch {measure::read_values $text $names} values]} {
        fail "$name: [string range $values [string length "measure: "] end]; see [file join $folder $name.log]"
    }
    dict for {figure value} $values {
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$name: $figure is $value; see [file join $folder $name.log]"
        }
    }
    return $values
}

# a condition on the caller's variables
proc params::check {condition folder name message} {
    if {![uplevel 1 [list expr $condition]]} {
        fail "$name: $message; see [file join $folder $name.log]"
    }
}

proc params::array_control {} {
    variable array_ports
    variable sides
    set scale "/ (2 * pi * 1meg) * 1e15"
    set lines {}
    foreach side $sides {
        lappend lines "alter vtop_$side acmag=1" "ac lin 1 1meg 1meg" "alter vtop_$side acmag=0"
        set moving {}
        foreach port $array_ports {
            if {$port ni [list top_$side vssa]} {
                lappend moving "imag(v$port#branch)"
            }
        }
        lappend lines "let top_ground_${side}_ff = (-imag(vtop_$side#branch) - [join $moving { - }]) $scale"
        set names top_ground_${side}_ff
        foreach plate {8 7 6 5 4 3 2} {
            lappend lines "let plate_$side${plate}_ff = imag(vbot_$side$plate#branch) $scale"
            lappend names plate_$side${plate}_ff
        }
        foreach plate {1 0} {
            lappend lines "let plate_$side${plate}_ff = imag(vmid_$side$plate#branch) $scale"
            lappend names plate_$side${plate}_ff
        }
        lappend lines "print [join $names { }]"
        foreach plate {1 0} {
            set middle middle_$side$plate
            lappend lines "alter vmid_$side$plate acmag=1" "ac lin 1 1meg 1meg" "alter vmid_$side$plate acmag=0" \
                "let ${middle}_bottom_ff = imag(vbot_$side$plate#branch) $scale" \
                "let ${middle}_top_ff = imag(vtop_$side#branch) $scale" \
                "let ${middle}_ground_ff = -imag(vmid_$side$plate#branch) $scale - ${middle}_bottom_ff - ${middle}_top_ff" \
                "print ${middle}_bottom_ff ${middle}_top_ff ${middle}_ground_ff"
        }
        foreach plate {8 7 6 5 4 3 2 1 0} {
            set bus bus_$side$plate
            lappend lines "alter vbot_$side$plate acmag=1" "ac lin 1 1meg 1meg" "alter vbot_$side$plate acmag=0"
            set names {}
            set others {}
            foreach other {8 7 6 5 4 3 2 1 0} {
                if {$other != $plate} {
                    lappend lines "let ${bus}_$other = imag(vbot_$side$other#branch) $scale"
                    lappend names ${bus}_$other
                    lappend others "imag(vbot_$side$other#branch)"
                }
            }
            lappend others "imag(vtop_$side#branch)"
            if {$plate < 2} {
                lappend others "imag(vmid_$side$plate#branch)"
            }
            lappend lines "let ${bus}_ground = (-imag(vbot_$side$plate#branch) - [join $others { - }]) $scale"
            lappend names ${bus}_ground
            lappend lines "print [join $names { }]"
        }
    }
    return [join $lines \n]
}

proc params::plates {folder header netlist} {
    variable sides
    set name array
    set text [simulate $folder $name $header $netlist [list @control@ [array_control]]]
    set names {}
    foreach side $sides {
        lappend names top_ground_${side}_ff
        foreach plate {8 7 6 5 4 3 2 1 0} {
            lappend names plate_$side${plate}_ff
        }
        foreach plate {1 0} {
            lappend names middle_$side${plate}_bottom_ff middle_$side${plate}_top_ff middle_$side${plate}_ground_ff
        }
        foreach plate {8 7 6 5 4 3 2 1 0} {
            foreach other {8 7 6 5 4 3 2 1 0} {
                if {$other != $plate} {
                    lappend names bus_$side${plate}_$other
                }
            }
            lappend names bus_$side${plate}_ground
        }
    }
    set values [figures $folder $name $text $names]
    foreach side $sides {
        foreach plate {1 0} {
            set seen [dict get $values middle_$side${plate}_top_ff]
            set driven [dict get $values plate_$side${plate}_ff]
            check {abs($seen - $driven) <= 1e-3 * abs($driven)} $folder $name \
                "top plate to middle node $side$plate reads $driven fF one way and $seen fF the other"
        }
    }
    # coupling measured from either end must agree
    foreach side $sides {
        foreach plate {8 7 6 5 4 3 2 1 0} {
            foreach other {8 7 6 5 4 3 2 1 0} {
                if {$other < $plate} {
                    set one [dict get $values bus_$side${plate}_$other]
                    set two [dict get $values bus_$side${other}_$plate]
                    check {abs($one - $two) <= 1e-3 * max(abs($one), 1e-3)} $folder $name \
                        "bus $side$plate to $side$other reads $one fF one way and $two fF the other"
                }
            }
        }
    }
    dict for {key value} $values {
        if {[string match bus_* $key]} {
            check {$value >= -1e-6} $folder $name "$key is $value"
        } elseif {![string match middle_*_ground_ff $key] && ![string match top_ground_* $key]} {
            check {$value > 0} $folder $name "$key is $value"
        }
    }
    return $values
}

proc params::sampling_switch {folder header netlist} {
    variable switch_inputs
    variable switch_period
    variable switch_current
    set name switch
    set lines [list "let drop_plus = v(in_plus) - v(out_plus)" "let drop_minus = v(in_minus) - v(out_minus)" \
        "let boost = v(xplus.gate) - v(in_plus)"]
    set names {}
    set k 0
    foreach input $switch_inputs {
        set start [expr {$k * $switch_period}]
        set from [expr {$start + 50e-9}]
        set to [expr {$start + 54e-9}]
        lappend lines "meas tran drop_plus$k avg drop_plus from=$from to=$to" \
            "meas tran drop_minus$k avg drop_minus from=$from to=$to" \
            "meas tran idle$k avg drop_plus from=[expr {$start + 36e-9}] to=[expr {$start + 38e-9}]" \
            "meas tran boost$k avg boost from=$from to=$to" \
            "meas tran input$k avg v(in_plus) from=$from to=$to" \
            "let switch_ron$k = (drop_plus$k - drop_minus$k) / (2 * $switch_current)" \
            "print switch_ron$k idle$k boost$k input$k"
        lappend names switch_ron$k idle$k boost$k input$k
        incr k
    }
    set stop [expr {[llength $switch_inputs] * $switch_period}]
    set text [simulate $folder $name $header $netlist [list @period@ $switch_period @current@ $switch_current \
        @input_steps@ [input_steps] @stop@ $stop @measures@ [join $lines \n]]]
    set values [figures $folder $name $text $names]

    set table {}
    set k 0
    foreach input $switch_inputs {
        set ron [dict get $values switch_ron$k]
        check {abs([dict get $values input$k] - $input) < 0.02} $folder $name "input $k sat at [dict get $values input$k] V, not $input V"
        check {[dict get $values boost$k] > 0.5} $folder $name "the switch gate stood [dict get $values boost$k] V over the input at $input V"
        check {abs([dict get $values idle$k]) < 1e-3} $folder $name "the plate was [dict get $values idle$k] V off the input at $input V"
        check {$ron > 0} $folder $name "on-resistance of $ron ohm at $input V"
        lappend table $input $ron
        incr k
    }
    return $table
}

# The charge that the sampling switch leaves on its plate at the hold edge beyond what its own
# capacitance in hold takes, as a line against the input: the pedestal on the array's plate
# capacitance, plus the charge of the switch's hold capacitance, integrated from 0 V, at the held level.
proc params::hold_charge {folder header netlist array} {
    variable hold_inputs
    variable switch_period
    variable sides
    set name hold
    set lines {}
    set names {}
    set k 0
    foreach input $hold_inputs {
        set edge [expr {($k + 1) * $switch_period}]
        foreach side $sides node {out_plus out_minus} {
            lappend lines "meas tran before_$side$k find v($node) at=[expr {$edge - 1e-9}]" \
                "meas tran after_$side$k find v($node) at=[expr {$edge + 4e-9}]"
            lappend names before_$side$k after_$side$k
        }
        lappend lines "meas tran input$k find v(in_plus) at=[expr {$edge - 1e-9}]"
        lappend names input$k
        incr k
    }
    set capacitance {}
    set k 0
    foreach input $hold_inputs {
        lappend capacitance "alter vheld dc=$input" "ac lin 1 1meg 1meg" \
            "let held_ff$k = -imag(vheld#branch) / (2 * pi * 1meg) * 1e15" "print held_ff$k"
        lappend names held_ff$k
        incr k
    }
    set stop [expr {([llength $hold_inputs] + 1) * $switch_period + 10e-9}]
    set text [simulate $folder $name $header $netlist [list @period@ $switch_period \
        @input_steps@ [steps $hold_inputs $switch_period] @stop@ $stop \
        @measures@ [join $lines \n] @capacitance@ [join $capacitance \n]]]
    set values [figures $folder $name $text $names]

    set result {}
    foreach side $sides {
        set load [dict get $array top_ground_${side}_ff]
        foreach plate {8 7 6 5 4 3 2 1 0} {
            set load [expr {$load + [dict get $array plate_$side${plate}_ff]}]
        }
        set levels {}
        set charges {}
        set k 0
        foreach input $hold_inputs {
            set before [dict get $values before_$side$k]
            set after [dict get $values after_$side$k]
            check {abs([dict get $values input$k] - $input) < 0.01} $folder $name "input $k sat at [dict get $values input$k] V, not $input V"
            check {abs($before - $input) < 0.01} $folder $name "plate $side tracked [expr {$before - $input}] V off the input at $input V"
            check {abs($after - $before) < 0.02} $folder $name "plate $side moved [expr {$after - $before}] V at the hold edge at $input V"
            set held [hold_table_charge $hold_inputs [lmap j [lsearch -all $hold_inputs *] {dict get $values held_ff$j}] $after]
            lappend levels $before
            lappend charges [expr {$load * ($after - $before) + $held}]
            incr k
        }
        set line [line $levels $charges]
        dict set result hold_charge_${side}_fc [lindex $line 0]
        dict set result hold_charge_${side}_ff [lindex $line 1]
        dict set result hold_ff_$side [dict get $values held_ff[expr {[llength $hold_inputs] / 2}]]
    }
    return $result
}

# The charge that the comparator's input switch keeps when it joins a plate held at each level,
# beyond what it passes to the pair side, as a line against the level. The plate of the converter
# loses it, so it enters the model with the other sign.
# charge of a capacitance tabled against voltage, integrated from 0 V to a level, in fC for fF and V
proc params::hold_table_charge {levels capacitances level} {
    if {[llength $levels] != [llength $capacitances] || [llength $levels] < 2} {
        fail "a charge integral needs two or more levels and as many capacitances"
    }
    if {[lindex $levels 0] != 0} {
        fail "a charge integral starts at 0 V, not [lindex $levels 0] V"
    }
    set charge 0.0
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set low [lindex $levels $i-1]
        set high [lindex $levels $i]
        if {$high <= $low} {
            fail "levels out of order at $high V"
        }
        set top [expr {min($high, $level)}]
        if {$top <= $low} break
        set c_low [lindex $capacitances $i-1]
        set c_high [lindex $capacitances $i]
        set c_top [expr {$c_low + ($c_high - $c_low) * ($top - $low) / ($high - $low)}]
        set charge [expr {$charge + ($c_low + $c_top) / 2 * ($top - $low)}]
    }
    if {$level > [lindex $levels end]} {
        set charge [expr {$charge + [lindex $capacitances end] * ($level - [lindex $levels end])}]
    }
    return $charge
}

# least-squares intercept and slope
proc params::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        fail "a line needs two or more points, got [llength $xs] and [llength $ys]"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        fail "every point of the line is at $mean_x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

# input steps, each early in a hold
proc params::steps {inputs period} {
    set points [list 0 [lindex $inputs 0]]
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        set change [expr {$k * $period + 5e-9}]
        lappend points $change [lindex $inputs $k-1] [expr {$change + 2e-9}] [lindex $inputs $k]
    }
    return [join $points { }]
}

# input steps of the switch deck, each early in a hold
proc params::input_steps {} {
    variable switch_inputs
    variable switch_period
    return [steps $switch_inputs $switch_period]
}

proc params::comparator {folder header netlist} {
    variable noise_common
    variable join_common
    variable join_step
    set name comparator
    set names {joined_p joined_n gain noise_mv join_on_p join_on_n join_ff low_p high_p low_n high_n}
    set text [simulate $folder $name $header $netlist [list @step@ $join_step @noise_common@ $noise_common @join_common@ $join_common]]
    set values [figures $folder $name $text $names]

    foreach side {p n} sign {1 -1} {
        check {[dict get $values joined_$side] > 0.5} $folder $name "input switch $side off at the operating point of the noise run"
        set moved [expr {[dict get $values high_$side] - [dict get $values low_$side]}]
        check {abs($moved - $sign * $join_step) < 0.1 * $join_step} $folder $name "pin $side moved by $moved V, not [expr {$sign * $join_step}] V"
        check {[dict get $values join_on_$side] > 0.5} $folder $name "input switch $side not on after the join"
    }
    check {[dict get $values join_ff] > 0} $folder $name "joined input of [dict get $values join_ff] fF"
    check {[dict get $values gain] > 2} $folder $name "preamplifier gain of [dict get $values gain]"
    return [dict create noise_mv [dict get $values noise_mv] join_ff [dict get $values join_ff]]
}

proc params::offset {folder header netlist} {
    variable offset_commons
    set name offset
    set names [lmap common $offset_commons {string cat offset_ [string map {. {}} $common] _mv}]
    set lines [lmap figure $names {string cat "let $figure = offsets\[" [lsearch $names $figure] "\]"}]
    lappend lines "print [join $names { }]"
    set text [simulate $folder $name $header $netlist [list @commons@ [join $offset_commons { }] \
        @count@ [llength $offset_commons] @print@ [join $lines \n]]]
    set values [figures $folder $name $text $names]
    return [lmap common $offset_commons figure $names {list $common [dict get $values $figure]}]
}

proc params::vcm {folder header netlist trim_code} {
    variable kick_at
    variable recovery_window
    set name vcm
    set stop [expr {$kick_at + $recovery_window}]
    if {![string is integer -strict $trim_code] || $trim_code < 0 || $trim_code > 31} {
        fail "trim code '$trim_code' is not a whole number from 0 to 31"
    }
    set pins {}
    foreach bit {4 3 2 1 0} {
        lappend pins @trim$bit@ [expr {$trim_code >> $bit & 1 ? "{vddd}" : 0}]
    }
    set text [simulate $folder $name $header $netlist [list {*}$pins @kick_at@ $kick_at @stop@ $stop \
        @settled_from@ [expr {$kick_at / 2}] @charge_from@ [expr {$kick_at - 5e-9}] @charge_to@ [expr {$kick_at + 3e-9}] \
        @end_from@ [expr {$stop - 0.2e-6}]]]
    set values [figures $folder $name $text {vbias_drop kick_cap_pf vcm_decap_pf vcm_decap_40meg_pf vcm_v kick_charge vcm_low vcm_end}]
    set corner [corner $header]

    dict with values {
        check {$vbias_drop > 0.3} $folder $name "the buffer bias stands $vbias_drop V under vdda, so it never started"
        check {abs($vcm_v - [dict get $corner vref_v] / 2) < 0.05} $folder $name "vcm at $vcm_v V, far from vref/2"
        check {$vcm_decap_pf > 0 && abs($vcm_decap_40meg_pf / $vcm_decap_pf - 1) < 0.01} $folder $name \
            "decoupling capacitance of $vcm_decap_pf pF at 10 MHz and $vcm_decap_40meg_pf pF at 40 MHz"
        set kick [expr {$kick_charge / ($vcm_decap_pf * 1e-12)}]
        set dip [expr {$vcm_v - $vcm_low}]
        check {$kick > 0 && abs($dip / $kick - 1) < 0.1} $folder $name \
            "a kick of $kick_charge C moved vcm by $dip V, where the decoupling gives $kick V"
        check {abs($vcm_end - $vcm_v) < 0.02 * $dip} $folder $name "vcm still [expr {$vcm_end - $vcm_v}] V off at the end of the run"
    }

    set table [read_table [file join $folder vcm_recovery.txt]]
    set times {}
    set deviations {}
    set from [expr {$kick_at + 2e-9}]
    foreach {time level} $table {
        if {$time >= $from} {
            lappend times [expr {$time - $from}]
            lappend deviations [expr {$level - [dict get $values vcm_v]}]
        }
    }
    lassign [resample $times $deviations 400] times deviations
    if {[catch {fit_recovery $times $deviations} fit]} {
        fail "$name: [regsub {^params: } $fit {}]; see [file join $folder vcm_recovery.txt]"
    }
    return [dict merge $values [dict create recovery [dict get $fit terms] recovery_error [dict get $fit error] kick_v $kick]]
}

# a subcircuit's text from a netlist file
proc params::subcircuit {path name} {
    set found {}
    set keep 0
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            set keep [string equal -nocase $cell $name]
        }
        if {$keep} {lappend found $line}
        if {$keep && [regexp -nocase {^\.ends} $line]} {
            return [join $found \n]
        }
    }
    fail "$path has no subcircuit $name"
}

# Charge that one kick cancellation capacitor draws from VCM as it joins VCM and as it
# returns to ground, in fC, with VCM held at its buffered level.
proc params::cancel_charge {folder header netlist vcm_v} {
    variable root
    set name cancel
    set cell [subcircuit [file join $root cells sar_adc.sp] vcm_cancel]
    set text [simulate $folder $name $header $netlist [list @cell@ $cell @vcm@ [format %.6f $vcm_v]]]
    set values [figures $folder $name $text {rise_fc fall_fc joined returned}]
    dict with values {
        check {abs($joined - $vcm_v) < 1e-3} $folder $name "the capacitor reached $joined V of a vcm at $vcm_v V"
        check {abs($returned) < 1e-3} $folder $name "the capacitor returned to $returned V, not ground"
        check {$rise_fc > 0} $folder $name "the capacitor drew $rise_fc fC as it joined vcm"
    }
    return $values
}

# time and value pairs of a wrdata file of one vector
proc params::read_table {path} {
    set pairs {}
    foreach line [split [string trim [read_file $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            fail "garbled line '$line' in $path"
        }
        lappend pairs {*}$words
    }
    if {[llength $pairs] < 20} {
        fail "$path holds [expr {[llength $pairs] / 2}] points"
    }
    return $pairs
}

# values at evenly spaced times by linear interpolation
proc params::resample {times values count} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$last <= $first} {
        fail "no time span to resample"
    }
    set spacing [expr {double($last - $first) / ($count - 1)}]
    set new_times {}
    set new_values {}
    set j 0
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {min($first + $i * $spacing, $last)}]
        while {$j < [llength $times] - 2 && [lindex $times $j+1] < $time} {
            incr j
        }
        set t0 [lindex $times $j]
        set t1 [lindex $times $j+1]
        set v0 [lindex $values $j]
        set v1 [lindex $values $j+1]
        set weight [expr {$t1 > $t0 ? double($time - $t0) / ($t1 - $t0) : 0.0}]
        lappend new_times $time
        lappend new_values [expr {$v0 + $weight * ($v1 - $v0)}]
    }
    return [list $new_times $new_values]
}

# amplitudes of decaying exponentials that start at the first value, and their rms misfit
proc params::amplitudes {times values taus} {
    set start [lindex $values 0]
    set first [lmap time $times {expr {exp(-$time / [lindex $taus 0])}}]
    if {[llength $taus] == 1} {
        set amplitudes [list $start]
        set columns [list $first]
    } else {
        set second [lmap time $times {expr {exp(-$time / [lindex $taus 1])}}]
        set numerator 0.0
        set denominator 0.0
        foreach x $first y $second value $values {
            set numerator [expr {$numerator + ($value - $start * $y) * ($x - $y)}]
            set denominator [expr {$denominator + ($x - $y) ** 2}]
        }
        if {$denominator <= 1e-12 * [llength $times]} {
            return {}
        }
        set amplitude [expr {$numerator / $denominator}]
        set amplitudes [list $amplitude [expr {$start - $amplitude}]]
        set columns [list $first $second]
    }
    set sum 0.0
    set i 0
    foreach value $values {
        set model 0.0
        foreach amplitude $amplitudes column $columns {
            set model [expr {$model + $amplitude * [lindex $column $i]}]
        }
        set sum [expr {$sum + ($value - $model) ** 2}]
        incr i
    }
    return [list $amplitudes [expr {sqrt($sum / [llength $values])}]]
}

# best time constants on a log grid, then refined one at a time by golden section
proc params::fit_exponentials {times values count} {
    variable spread
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set spacing [expr {$span / ([llength $times] - 1)}]
    set low [expr {log(2 * $spacing)}]
    set high [expr {log(2 * $span)}]
    set steps 24
    set grid {}
    for {set i 0} {$i <= $steps} {incr i} {
        lappend grid [expr {$low + $i * ($high - $low) / $steps}]
    }

    set best {}
    set best_error Inf
    if {$count == 1} {
        set candidates [lmap u $grid {list $u}]
    } else {
        set candidates {}
        foreach u1 $grid {
            foreach u2 $grid {
                if {$u2 - $u1 >= log($spread)} {lappend candidates [list $u1 $u2]}
            }
        }
    }
    foreach logs $candidates {
        set result [amplitudes $times $values [lmap u $logs {expr {exp($u)}}]]
        if {[llength $result] && [lindex $result 1] < $best_error} {
            set best $logs
            set best_error [lindex $result 1]
        }
    }
    if {![llength $best]} {
        fail "no fit of $count exponentials"
    }

    set width [expr {($high - $low) / $steps}]
    set golden [expr {(sqrt(5) - 1) / 2}]
    for {set round 0} {$round < 3} {incr round} {
        for {set which 0} {$which < $count} {incr which} {
            set a [expr {[lindex $best $which] - $width}]
            set b [expr {[lindex $best $which] + $width}]
            for {set i 0} {$i < 30} {incr i} {
                set c [expr {$b - $golden * ($b - $a)}]
                set d [expr {$a + $golden * ($b - $a)}]
                set error_c [misfit $times $values [lreplace $best $which $which $c]]
                set error_d [misfit $times $values [lreplace $best $which $which $d]]
                if {$error_c < $error_d} {
                    set b $d
                } else {
                    set a $c
                }
            }
            set trial [lreplace $best $which $which [expr {($a + $b) / 2}]]
            set trial_error [misfit $times $values $trial]
            if {$trial_error < $best_error} {
                set best $trial
                set best_error $trial_error
            }
        }
        set width [expr {$width / 2}]
    }
    set taus [lmap u $best {expr {exp($u)}}]
    lassign [amplitudes $times $values $taus] amplitudes best_error
    set terms [lsort -real -index 0 [lmap tau $taus amplitude $amplitudes {list $tau $amplitude}]]
    return [dict create terms $terms error $best_error]
}

proc params::misfit {times values logs} {
    variable spread
    if {[llength $logs] == 2 && [lindex $logs 1] - [lindex $logs 0] < log($spread)} {
        return Inf
    }
    set result [amplitudes $times $values [lmap u $logs {expr {exp($u)}}]]
    if {![llength $result]} {
        return Inf
    }
    return [lindex $result 1]
}

# one exponential, or two where one misses by over 1% of the peak and two halve the miss
proc params::fit_recovery {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 10} {
        fail "a recovery fit needs ten or more points, got [llength $times] times and [llength $values] values"
    }
    foreach value [concat $times $values] {
        if {![string is double -strict $value]} {
            fail "'$value' is not a number"
        }
    }
    set peak [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    if {$peak == 0} {
        fail "nothing to fit, the recovery is flat"
    }
    set one [fit_exponentials $times $values 1]
    set two [fit_exponentials $times $values 2]
    set fit $one
    if {[dict get $one error] > 0.01 * $peak && [dict get $two error] < 0.5 * [dict get $one error]} {
        set fit $two
    }
    if {[dict get $fit error] > 0.05 * $peak} {
        fail "no fit within 5% of the peak, the best misses by [format %.3g [expr {[dict get $fit error] / $peak}]] of it"
    }
    set total [tcl::mathop::+ {*}[lmap term [dict get $fit terms] {lindex $term 1}]]
    set terms [lmap term [dict get $fit terms] {
        lassign $term tau amplitude
        list $tau [expr {$amplitude / $total}] $amplitude
    }]
    return [dict create terms $terms error [dict get $fit error]]
}

proc params::extract {folder header netlist {trim_code 16}} {
    variable root
    variable took
    variable sides
    variable mim_matching_pct_um
    variable noise_common
    variable join_common
    variable join_step
    set took {}
    file mkdir $folder
    set folder [file normalize $folder]
    set header [file normalize $header]
    set netlist [file normalize $netlist]

    set corner [corner $header]
    set layout [units $netlist]
    set array [plates $folder $header $netlist]
    set switch [sampling_switch $folder $header $netlist]
    set hold [hold_charge $folder $header $netlist $array]
    set comparator [comparator $folder $header $netlist]
    set offsets [offset $folder $header $netlist]
    set vcm [vcm $folder $header $netlist $trim_code]
    set cancel [cancel_charge $folder $header $netlist [dict get $vcm vcm_v]]

    set lines {}
    lappend lines "# corner: .temp and vref of the header" \
        "temperature_c [dict get $corner temperature_c]" \
        "vref_v [dict get $corner vref_v]"
    lappend lines "# vcm: buffered vcm at trim code $trim_code, vcm.sp" \
        "vcm_v [format %.6f [dict get $vcm vcm_v]]"
    set area [expr {[dict get $layout width_um] * [dict get $layout length_um]}]
    lappend lines "# unit mismatch: the kit's MIM matching (sw_mm_cmim) of $mim_matching_pct_um % um over the square root of the drawn unit" \
        "unit_sigma_pct [format %.3f [expr {$mim_matching_pct_um / sqrt($area)}]]"

    lappend lines "# array_charge: ac current of every port with one top plate or middle node driven, nominal units, array.sp"
    foreach side $sides {
        foreach plate {8 7 6 5 4 3 2 1 0} {
            lappend lines "plate_ff $side $plate [format %.3f [dict get $array plate_$side${plate}_ff]]"
        }
        foreach plate {1 0} {
            lappend lines "middle_ff $side $plate [format %.3f [dict get $array middle_$side${plate}_bottom_ff]] [format %.3f [dict get $array middle_$side${plate}_ground_ff]]"
        }
    }
    lappend lines "# units: instances of dac_array in the netlist"
    dict for {key count} [dict get $layout units] {
        lappend lines "units $key $count"
    }
    set route [route [file join $root cells sar_adc.sp]]
    lappend lines "# array_charge: top plate to vssa and the substrate, plus the top-plate route of sar_adc\
 ([format %.2f [dict get $route p]] and [format %.2f [dict get $route n]] fF)"
    foreach side $sides {
        lappend lines "top_ground_ff $side [format %.3f [expr {[dict get $array top_ground_${side}_ff] + [dict get $route $side]}]]"
    }

    lappend lines "# comparator: differential charge of a [format %g [expr {2e3 * $join_step}]] mV step at a $join_common V common mode, joined, latch in reset, comparator.sp" \
        "# the two pins share one figure, since the common-mode charge that would tell them apart is unsettled after the join"
    foreach side $sides {
        lappend lines "join_ff $side [format %.2f [dict get $comparator join_ff]]"
    }
    lappend lines "# switch: drops of two bootstrapped switches carrying equal and opposite currents while tracking, switch.sp"
    foreach {input ron} $switch {
        lappend lines "switch_ron_ohm $input [format %.2f $ron]"
    }
    lappend lines "# hold: charge that the switch leaves on its plate at the hold edge beyond its own capacitance in hold\
 ([format %.2f [dict get $hold hold_ff_p]] fF at 0.6 V), in fC at 0 V and fF against the input, hold.sp"
    foreach side $sides {
        lappend lines "hold_charge $side [format %.4f [dict get $hold hold_charge_${side}_fc]] [format %.4f [dict get $hold hold_charge_${side}_ff]]"
    }
    lappend lines "# cancel: charge that a kick cancellation capacitor draws from vcm as it joins vcm and as it returns to ground, cancel.sp" \
        "cancel_charge_fc [format %.2f [dict get $cancel rise_fc]] [format %.2f [dict get $cancel fall_fc]]"
    lappend lines "# array_charge: bottom-plate buses to each other and to fixed nodes, one ac run for each bus, array.sp"
    foreach side $sides {
        foreach plate {8 7 6 5 4 3 2 1 0} {
            foreach other {8 7 6 5 4 3 2 1 0} {
                if {$other < $plate} {
                    lappend lines "bus_ff $side $plate $other [format %.3f [dict get $array bus_$side${plate}_$other]]"
                }
            }
            lappend lines "bus_ground_ff $side $plate [format %.3f [dict get $array bus_$side${plate}_ground]]"
        }
    }
    lappend lines "# comparator offset: binary search of the threshold to 31 uV with this run's mismatch, offset.sp"
    foreach pair $offsets {
        lassign $pair common offset
        lappend lines "comparator_offset_mv $common [format %.4f [expr {abs($offset) < 5e-5 ? 0.0 : $offset}]]"
    }
    lappend lines "# comparator noise: .noise of the preamplifier referred to its input at a $noise_common V common mode, latch left out, comparator.sp" \
        "comparator_noise_mv [format %.4f [dict get $comparator noise_mv]]"
    lappend lines "# vcm: imaginary part of the admittance at 10 MHz, vcm.sp" \
        "vcm_decap_pf [format %.2f [dict get $vcm vcm_decap_pf]]"
    lappend lines "# vcm: exponentials fitted to the recovery after a [format %.3f [expr {1e12 * [dict get $vcm kick_charge]}]] pC kick, rms misfit [format %.1f [expr {1e6 * [dict get $vcm recovery_error]}]] uV, vcm.sp"
    set terms [dict get $vcm recovery]
    set rest 1.0
    set index 0
    foreach term $terms {
        lassign $term tau fraction
        set fraction [format %.6f $fraction]
        if {[incr index] == [llength $terms]} {
            set fraction [format %.6f $rest]
        }
        set rest [expr {$rest - $fraction}]
        lappend lines "vcm_recovery_ns [format %.2f [expr {1e9 * $tau}]] $fraction"
    }

    set path [file join $folder model.params]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
