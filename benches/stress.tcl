namespace eval stress {
    # gate overdrive past the nearer of source and drain above which the channel counts as inverted
    variable inversion 0.5
}

proc stress::fail {message} {
    return -code error -errorcode STRESS "stress: $message"
}

# lines of a netlist with its relative includes read in, continuations joined, comments and control blocks dropped
proc stress::netlist_lines {path {top 1}} {
    if {![file exists $path]} {
        fail "missing netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # the first line of a deck is its title
    set raw [split $text "\n"]
    if {$top} {
        set raw [lrange $raw 1 end]
    }
    set joined {}
    foreach line $raw {
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                fail "$path begins with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    # kit includes are absolute and hold no block of the project
    set lines {}
    set control 0
    foreach line $joined {
        set lower [string tolower $line]
        if {[regexp {^\.control\M} $lower]} {
            set control 1
        } elseif {[regexp {^\.endc\M} $lower]} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> target]} {
            if {[file pathtype $target] eq "relative"} {
                lappend lines {*}[netlist_lines [file join [file dirname $path] $target] 0]
            }
        } else {
            lappend lines $lower
        }
    }
    return $lines
}

# subcircuits as name -> {ports body}, and the lines outside them under the empty name
proc stress::parse_netlist {lines} {
    set blocks [dict create "" [list {} {}]]
    set current ""
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$current ne ""} {
                fail "subcircuit $name is opened inside $current"
            }
            set ports [lsearch -all -inline -not [split [regsub -all {\s+} [string trim $rest] " "] " "] *=*]
            dict set blocks $name [list $ports {}]
            set current $name
        } elseif {[regexp {^\.ends\M} $line]} {
            set current ""
        } elseif {[string index $line 0] ne "."} {
            set block [dict get $blocks $current]
            lset block 1 end+1 $line
            dict set blocks $current $block
        }
    }
    return $blocks
}

# nets and subcircuit name of an x instance line
proc stress::instance_of {line} {
    set words [lsearch -all -inline -not [regexp -all -inline {\S+} [regsub -all {\{[^\}]*\}} $line "{}"]] *=*]
    return [list [lrange $words 1 end-1] [lindex $words end]]
}

# every MOS device directly inside each named instance (a dotted path from the top): name, type,
# drain, gate, source and bulk, then the block's own vdda and vssa, all as nets of the top level
proc stress::devices {blocks paths} {
    set found {}
    foreach path $paths {
        set prefix ""
        set nets [dict create]
        set block ""
        foreach name [split [string tolower $path] .] {
            set line [lsearch -inline -regexp [lindex [dict get $blocks $block] 1] "^[regsub -all {\W} $name {\\&}]\\s"]
            if {$line eq "" || [string index $name 0] ne "x"} {
                fail "no instance $name in [expr {$block eq "" ? "the top level" : $block}]"
            }
            lassign [instance_of $line] connections cell
            if {![dict exists $blocks $cell]} {
                fail "instance $path: no subcircuit $cell"
            }
            set ports [lindex [dict get $blocks $cell] 0]
            if {[llength $ports] != [llength $connections]} {
                fail "instance $name has [llength $connections] nets, $cell has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $connections {
                dict set inner $port [net_name $nets $prefix $net]
            }
            set nets $inner
            set prefix "$prefix$name."
            set block $cell
        }
        foreach rail {vdda vssa} {
            if {![dict exists $nets $rail]} {
                fail "$path has no $rail port"
            }
        }
        set rails [list [dict get $nets vdda] [dict get $nets vssa]]

        set count 0
        foreach line [lindex [dict get $blocks $block] 1] {
            if {[string index $line 0] ne "x"} {
                continue
            }
            lassign [instance_of $line] connections cell
            if {![regexp {^sky130_fd_pr__([np])fet_} $cell -> type]} {
                continue
            }
            if {[llength $connections] != 4} {
                fail "device [lindex $line 0] in $block has [llength $connections] terminals"
            }
            set terminals [lmap net $connections {net_name $nets $prefix $net}]
            lappend found [list $prefix[lindex $line 0] $type {*}$terminals {*}$rails]
            incr count
        }
        if {!$count} {
            fail "no MOS device in $path"
        }
    }
    return $found
}

# a net seen from inside an instance: a port takes the outer net, ground stays ground
proc stress::net_name {nets prefix net} {
    if {[dict exists $nets $net]} {
        return [dict get $nets $net]
    }
    if {$net in {0 gnd}} {
        return 0
    }
    return $prefix$net
}

# wrdata table with one time column and vector names in its first line
proc stress::read_table {path} {
    if {![file exists $path]} {
        fail "missing waveform table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    set names [string tolower [string trim [lindex $lines 0]]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        fail "$path has no header line of vector names"
    }
    if {[llength $lines] < 3} {
        fail "$path has no data rows"
    }
    set width [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [string trim $line]
        if {[llength $fields] != $width} {
            fail "$path line $number has [llength $fields] fields, the header has $width"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

# ground reads the zero appended to each row
proc stress::column_of {names net} {
    if {$net eq "0"} {
        return end
    }
    set index [lsearch -exact $names "v($net)"]
    if {$index < 0} {
        fail "no column v($net) in the table"
    }
    return $index
}

# worst voltage of each device's terminal pairs above its block's vdda to vssa at the same instant,
# worst device first: excess, device, pair, pair voltage, supply and time
proc stress::breakdown {devices table} {
    variable inversion
    lassign $table names rows

    set columns {}
    foreach device $devices {
        lappend columns [lmap net [lrange $device 2 7] {column_of $names $net}]
    }

    set worst [lrepeat [llength $devices] {}]
    set worst_excess [lrepeat [llength $devices] -1e99]
    foreach row $rows {
        lappend row 0.0
        set index 0
        foreach device $devices indices $columns {
            lassign [lmap column $indices {lindex $row $column}] drain gate source bulk vdda vssa
            set supply [expr {$vdda - $vssa}]
            set pairs [list gate-source [expr {$gate - $source}] gate-drain [expr {$gate - $drain}] drain-source [expr {$drain - $source}]]
            if {[lindex $device 1] eq "n"} {
                set overdrive [expr {$gate - min($drain, $source)}]
            } else {
                set overdrive [expr {max($drain, $source) - $gate}]
            }
            if {$overdrive <= $inversion} {
                lappend pairs gate-bulk [expr {$gate - $bulk}]
            }
            foreach {pair voltage} $pairs {
                set excess [expr {abs($voltage) - $supply}]
                if {$excess > [lindex $worst_excess $index]} {
                    lset worst_excess $index $excess
                    lset worst $index [list $excess [lindex $device 0] $pair $voltage $supply [lindex $row 0]]
                }
            }
            incr index
        }
    }
    return [lsort -real -decreasing -index 0 $worst]
}

# the worst entry of the breakdown
proc stress::worst {devices table} {
    return [lindex [breakdown $devices $table] 0]
}

# one line a device, worst first, as the breakdown gives them
proc stress::write_breakdown {path entries} {
    set handle [open $path w]
    puts $handle "excess_mv device pair voltage_v supply_v time_ns"
    foreach entry $entries {
        lassign $entry excess device pair voltage supply time
        puts $handle [format "%.2f %s %s %.4f %.4f %.3f" [expr {$excess * 1e3}] $device $pair $voltage $supply [expr {$time * 1e9}]]
    }
    close $handle
}

proc stress::main {arguments} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    if {![llength $arguments]} {
        fail "no instance named"
    }
    set blocks [parse_netlist [netlist_lines [file join $env(SIGNOFF_DIR) run.sp]]]
    set devices [devices $blocks $arguments]
    set table [read_table [file join $env(SIGNOFF_DIR) device_stress.txt]]
    set entries [breakdown $devices $table]
    write_breakdown [file join $env(SIGNOFF_DIR) device_stress_devices.txt] $entries
    lassign [lindex $entries 0] excess device pair voltage supply time
    puts [format "excess_mv = %.2f" [expr {$excess * 1e3}]]
    puts [format "worst of %d devices: %s %s, %.4f V against %.4f V at %.3f ns" \
        [llength $devices] $device $pair $voltage $supply [expr {$time * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
