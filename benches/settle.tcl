namespace eval settle {
    variable settle_band_lsb 0.5
    variable settled_from 1.1e-6
    variable settled_to 1.5e-6
}

proc settle::fail {message} {
    return -code error -errorcode SETTLE "settle: $message"
}

# wrdata table with one time column and a header (wr_singlescale, wr_vecnames)
proc settle::read_table {path} {
    if {![file exists $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        fail "$path has no data rows"
    }
    set names [string trim [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        fail "$path has no header line of vector names"
    }
    set width [llength $names]
    for {set i 0} {$i < $width} {incr i} {
        set columns($i) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [string trim $line]
        if {$fields eq ""} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$path line $row has [llength $fields] fields, the header has $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set value [lindex $fields $i]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "$path line $row: '$value' is not a number"
            }
            lappend columns($i) $value
        }
    }

    set time $columns(0)
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] < [lindex $time $i-1]} {
            fail "$path: time runs backwards at row [expr {$i + 2}]"
        }
    }

    set table [dict create]
    for {set i 0} {$i < $width} {incr i} {
        dict set table [lindex $names $i] $columns($i)
    }
    return $table
}

proc settle::column {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name (found [dict keys $table])"
    }
    return [dict get $table $name]
}

proc settle::value_at {time values at} {
    set count [llength $time]
    if {$at < [lindex $time 0] || $at > [lindex $time end]} {
        fail "time $at is outside the record"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 >= $at} {
            set t0 [lindex $time $i-1]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# first crossing of level after a time, in the given direction (rise or fall)
proc settle::crossing {time values level direction {after -1e99}} {
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 <= $after} {
            continue
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
                || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $time $i-1]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    fail "no $direction crossing of $level"
}

# time-weighted mean between two times
proc settle::mean {time values from to} {
    if {$from < [lindex $time 0] || $to > [lindex $time end] || $to <= $from} {
        fail "window $from to $to is outside the record"
    }
    set area 0.0
    set previous_time $from
    set previous_value [value_at $time $values $from]
    foreach t $time v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set last [value_at $time $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

proc settle::integral {time values from to} {
    return [expr {[mean $time $values $from $to] * ($to - $from)}]
}

# time from start until the signal stays within band of final
proc settle::settle_time {time values start final band} {
    set count [llength $time]
    if {$start < [lindex $time 0] || $start >= [lindex $time end]} {
        fail "start $start is outside the record"
    }
    set last_out $start
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 <= $start} {
            continue
        }
        set error1 [expr {abs([lindex $values $i] - $final)}]
        if {$error1 > $band} {
            set last_out $t1
            set last_index $i
        }
    }
    if {$last_out == [lindex $time end]} {
        fail "the signal never settles within $band"
    }
    if {[info exists last_index] && $last_index + 1 < $count} {
        # interpolate the last exit from the band
        set t0 [lindex $time $last_index]
        set t1 [lindex $time $last_index+1]
        set v0 [expr {[lindex $values $last_index] - $final}]
        set v1 [expr {[lindex $values $last_index+1] - $final}]
        set edge [expr {$v0 > 0 ? $band : -$band}]
        if {$v1 != $v0} {
            set last_out [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
        }
    }
    return [expr {$last_out - $start}]
}

# deviation from reference with the largest magnitude, sign kept
proc settle::largest_deviation {time values from to reference} {
    set worst 0.0
    set found 0
    foreach t $time v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        set found 1
        set deviation [expr {$v - $reference}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    if {!$found} {
        fail "no samples between $from and $to"
    }
    return $worst
}

proc settle::minimum {values} {
    set lowest [lindex $values 0]
    foreach v $values {
        if {$v < $lowest} {
            set lowest $v
        }
    }
    return $lowest
}

proc settle::difference {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# the plate-7 control line of the side that moves, the only one of the two that switches
proc settle::moving_control {table} {
    set moving {}
    foreach name {v(ctl_p15) v(ctl_n15)} {
        if {![dict exists $table $name]} {
            continue
        }
        set control [dict get $table $name]
        if {abs([lindex $control end] - [lindex $control 0]) >= 0.5} {
            lappend moving $name
        }
    }
    if {[llength $moving] != 1} {
        fail "expected one switching control line of v(ctl_p15) and v(ctl_n15), found [llength $moving]"
    }
    return [lindex $moving 0]
}

proc settle::figures {table vref} {
    variable settle_band_lsb
    variable settled_from
    variable settled_to

    set lsb [expr {2.0 * $vref / 1024}]
    set time [column $table time]
    set differential [difference [column $table v(top_p)] [column $table v(top_n)]]

    # control edge: the buf_2 output through half its swing
    set control [column $table [moving_control $table]]
    set high [lindex $control 0]
    set low [lindex $control end]
    set direction [expr {$low < $high ? "fall" : "rise"}]
    set edge [crossing $time $control [expr {0.5 * ($high + $low)}] $direction]

    set final [mean $time $differential [expr {$edge + $settled_from}] [expr {$edge + $settled_to}]]
    set settle [settle_time $time $differential $edge $final [expr {$settle_band_lsb * $lsb}]]
    set error_12 [expr {abs([value_at $time $differential [expr {$edge + 12e-9}]] - $final) / $lsb}]

    set vcm [column $table v(vcm)]
    set vcm_before [mean $time $vcm [expr {$edge - 10e-9}] [expr {$edge - 1e-9}]]
    set kick [largest_deviation $time $vcm $edge [expr {$edge + 200e-9}] $vcm_before]

    set mid_min 1e99
    foreach name {v(xdac.mid_p1) v(xdac.mid_p0) v(xdac.mid_n1) v(xdac.mid_n0)} {
        set lowest [minimum [column $table $name]]
        if {$lowest < $mid_min} {
            set mid_min $lowest
        }
    }

    # copy of one side: charge over swing while its source steps by 0.1 V
    set cap_top [column $table v(cap_top)]
    set cap_current [column $table i(vcap_source)]
    set cap_start [lindex $cap_top 0]
    set cap_end [lindex $cap_top end]
    if {abs($cap_end - $cap_start) < 0.05} {
        fail "the capacitance copy was not swept"
    }
    set ramp [crossing $time $cap_top [expr {$cap_start + 0.05 * ($cap_end - $cap_start)}] \
        [expr {$cap_end > $cap_start ? "rise" : "fall"}]]
    set from [expr {$ramp - 10e-9}]
    set to [expr {$ramp + 90e-9}]
    set baseline [mean $time $cap_current [expr {$from - 20e-9}] $from]
    set charge [expr {-([integral $time $cap_current $from $to] - $baseline * ($to - $from))}]
    set swing [expr {[value_at $time $cap_top $to] - [value_at $time $cap_top $from]}]

    return [dict create \
        settle_ns [expr {$settle * 1e9}] \
        error_12ns_lsb $error_12 \
        vcm_kick_mv [expr {abs($kick) * 1e3}] \
        mid_min_v $mid_min \
        top_cap_ff [expr {$charge / $swing * 1e15}]]
}

# differential inputs of the cases, as the deck listed them before its runs
proc settle::read_cases {path} {
    if {![file exists $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set inputs [string trim [read $channel]]
    close $channel
    if {[llength $inputs] == 0} {
        fail "$path lists no inputs"
    }
    foreach input $inputs {
        if {![string is double -strict $input]} {
            fail "$path: '$input' is not an input voltage"
        }
    }
    return $inputs
}

# differential input at the source, before any edge
proc settle::applied_input {table} {
    return [expr {[lindex [column $table v(inp_source)] 0] - [lindex [column $table v(inn_source)] 0]}]
}

# figure name suffix of an input, in mV with its sign as p or n
proc settle::tag {input} {
    set millivolts [expr {round(abs($input) * 1e3)}]
    return [expr {$input < 0 ? "n" : "p"}]${millivolts}mv
}

# the case figures with the largest value of key (or the smallest, with lowest)
proc settle::worst {cases key {sense highest}} {
    set worst {}
    foreach case $cases {
        set value [dict get $case $key]
        if {$worst eq "" || ($sense eq "highest" && $value > $worst) || ($sense eq "lowest" && $value < $worst)} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        fail "no cases for $key"
    }
    return $worst
}

proc settle::report {directory vref} {
    set inputs [read_cases [file join $directory dac_settling_cases.txt]]
    set lines {}
    set cases {}
    foreach input $inputs {
        set table [read_table [file join $directory dac_settling_$input.txt]]
        set applied [applied_input $table]
        if {abs($applied - $input) > 1e-3} {
            fail "the table of input $input was run at [format %.4f $applied] V"
        }
        set case [figures $table $vref]
        lappend cases $case
        lappend lines [format "settle_ns_%s = %.4g" [tag $input] [dict get $case settle_ns]]
        lappend lines [format "error_12ns_lsb_%s = %.4g" [tag $input] [dict get $case error_12ns_lsb]]
    }
    lappend lines [format "settle_ns = %.4g" [worst $cases settle_ns]]
    lappend lines [format "error_12ns_lsb = %.4g" [worst $cases error_12ns_lsb]]
    lappend lines [format "vcm_kick_mv = %.4g" [worst $cases vcm_kick_mv]]
    lappend lines [format "mid_min_v = %.4g" [worst $cases mid_min_v lowest]]
    lappend lines [format "top_cap_ff = %.4g" [dict get [lindex $cases 0] top_cap_ff]]
    return [join $lines "\n"]
}

proc settle::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_VREF} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VREF)]} {
        fail "SIGNOFF_VREF is '$env(SIGNOFF_VREF)'"
    }
    puts [report $env(SIGNOFF_DIR) $env(SIGNOFF_VREF)]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main} message]} {
        puts stderr $message
        exit 1
    }
}
