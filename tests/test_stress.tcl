set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
set root [file dirname $here]
source [file join $root benches stress.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] [format stress_test_%d [pid]]]
file mkdir $scratch

set header {time v(in) v(out) v(supply) v(xtop.xblock.g) v(xtop.xblock.body)}

# a table of rows {time in out supply gate body}
proc table {name rows {names ""}} {
    if {$names eq ""} {
        set names $::header
    }
    set path [file join $::scratch $name.txt]
    set handle [open $path w]
    puts $handle " [join $names { }]"
    foreach row $rows {
        puts $handle " [join [lmap value $row {format %.10e $value}] { }]"
    }
    close $handle
    return $path
}

proc worst_of {name rows} {
    set devices [stress::devices [stress::parse_netlist [stress::netlist_lines [file join $::here cases stress_top.sp]]] xtop.xblock]
    return [stress::worst $devices [stress::read_table [table $name $rows]]]
}

# netlist: the include, the continuation, the ports and the block's own rails
set blocks [stress::parse_netlist [stress::netlist_lines [file join $here cases stress_top.sp]]]
testing::check devices_found {stress::devices $blocks xtop.xblock} [list \
    {xtop.xblock.xn n in xtop.xblock.g 0 0 supply 0} \
    {xtop.xblock.xp p out xtop.xblock.g supply supply supply 0} \
    {xtop.xblock.xw n in xtop.xblock.g out xtop.xblock.body supply 0}]
testing::fails no_instance {stress::devices $blocks xtop.xnone} "*no instance xnone in outer*"
testing::fails no_devices {stress::devices $blocks xtop} "*no MOS device in xtop*"
testing::fails control_block_skipped {stress::devices $blocks xignored} "*no instance xignored in the top level*"
testing::fails missing_netlist {stress::netlist_lines [file join $scratch none.sp]} "*missing netlist*"

# known answer: the gate 2.0 V above ground while the supply is at 1.7 V
set idle {0.9 0.9 1.8 0.9 0}
set known [worst_of known [list [list 0 {*}$idle] {1e-9 0.05 0.1 1.7 2.0 0} [list 2e-9 {*}$idle]]]
testing::near known_excess {lindex $known 0} 0.3 1e-9
testing::check known_where {lrange $known 1 2} {xtop.xblock.xn gate-source}
testing::near known_voltage {lindex $known 3} 2.0 1e-9
testing::near known_time {lindex $known 5} 1e-9 1e-15

# a gate pushed below ground counts by its size
set below [worst_of below [list [list 0 {*}$idle] {1e-9 0.9 0.9 1.8 -0.4 0}]]
testing::near below_excess {lindex $below 0} 0.4 1e-9
testing::check below_where {lrange $below 1 3} {xtop.xblock.xp gate-source -2.2}

# nothing above the supply gives a negative excess
testing::near none_above {lindex [worst_of none [list [list 0 {*}$idle] [list 1e-9 {*}$idle]]] 0} -0.9 1e-9

# the worst is picked whichever comes first
set small {0.05 0.1 1.7 2.0 0}
set large {0.9 0.9 1.8 -0.5 0}
set larger {0.05 0.1 1.8 2.4 0}
testing::check order_small_first {lrange [worst_of small_first [list [list 1e-9 {*}$small] [list 2e-9 {*}$large]]] 1 2} {xtop.xblock.xp gate-source}
testing::check order_large_first {lrange [worst_of large_first [list [list 1e-9 {*}$large] [list 2e-9 {*}$small]]] 1 2} {xtop.xblock.xp gate-source}
testing::check order_other_device {lrange [worst_of other_device [list [list 1e-9 {*}$large] [list 2e-9 {*}$larger]]] 1 2} {xtop.xblock.xn gate-source}
testing::near order_other_excess {lindex [worst_of other_excess [list [list 1e-9 {*}$larger] [list 2e-9 {*}$large]]] 0} 0.6 1e-9

# every device once in the breakdown, worst first, whichever row comes first
proc breakdown_of {name rows} {
    set devices [stress::devices [stress::parse_netlist [stress::netlist_lines [file join $::here cases stress_top.sp]]] xtop.xblock]
    return [stress::breakdown $devices [stress::read_table [table $name $rows]]]
}
set forward [breakdown_of forward [list [list 1e-9 {*}$small] [list 2e-9 {*}$large]]]
set backward [breakdown_of backward [list [list 1e-9 {*}$large] [list 2e-9 {*}$small]]]
testing::check breakdown_devices {lsort [lmap entry $forward {lindex $entry 1}]} {xtop.xblock.xn xtop.xblock.xp xtop.xblock.xw}
testing::check breakdown_order_forward {lmap entry [lrange $forward 0 1] {lrange $entry 1 2}} {{xtop.xblock.xp gate-source} {xtop.xblock.xn gate-source}}
testing::check breakdown_order_backward {lmap entry [lrange $backward 0 1] {lrange $entry 1 2}} {{xtop.xblock.xp gate-source} {xtop.xblock.xn gate-source}}
testing::near breakdown_second_excess {lindex $forward 1 0} 0.3 1e-9
testing::near breakdown_second_time {lindex $backward 1 5} 2e-9 1e-15

# gate to bulk counts only while the channel is off
set on [worst_of channel_on [list {0 0.1 0.1 1.8 1.8 -0.6} {1e-9 0.1 0.1 1.8 1.8 -0.6}]]
testing::near channel_on_excess {lindex $on 0} 0.0 1e-9
set off [worst_of channel_off [list {0 1.6 1.6 1.8 1.8 -0.6} {1e-9 1.6 1.6 1.8 1.8 -0.6}]]
testing::near channel_off_excess {lindex $off 0} 0.6 1e-9
testing::check channel_off_where {lrange $off 1 2} {xtop.xblock.xw gate-bulk}

# the supply is taken at the same instant
set instant [worst_of instant [list {1e-9 0.05 0.2 1.6 1.7 0} {2e-9 0.05 0.2 1.8 1.75 0}]]
testing::near instant_excess {lindex $instant 0} 0.1 1e-9
testing::near instant_time {lindex $instant 5} 1e-9 1e-15

# missing or garbled input
testing::fails table_missing {stress::read_table [file join $scratch absent.txt]} "*missing waveform table*"
testing::fails table_no_rows {stress::read_table [table empty {}]} "*no data rows*"
testing::fails table_no_header {stress::read_table [table headless [list [list 0 {*}$idle] [list 1e-9 {*}$idle]] {0 1 2 3 4 5}]} "*no header line*"
set short [table short [list [list 0 {*}$idle] [list 1e-9 {*}$idle]] {time v(in) v(out) v(supply) v(xtop.xblock.g) v(other)}]
testing::fails column_missing {stress::worst [stress::devices $blocks xtop.xblock] [stress::read_table $short]} "*no column v(xtop.xblock.body)*"
set path [table garbled [list [list 0 {*}$idle] [list 1e-9 {*}$idle]]]
set handle [open $path a]
puts $handle " 2.0e-9 0.9 0.9 1.8 0.9x 0"
close $handle
testing::fails value_garbled {stress::read_table $path} "*'0.9x' is not a number*"
set path [table cut [list [list 0 {*}$idle] [list 1e-9 {*}$idle]]]
set handle [open $path a]
puts $handle " 3.0e-9 0.9 0.9 1.8"
close $handle
testing::fails row_short {stress::read_table $path} "*has 4 fields*"

# the command: its figure and its worst device, and a failure without the table
set folder [file join $scratch run]
file mkdir $folder
file copy -force [file join $here cases stress_top.sp] [file join $folder run.sp]
file copy -force [file join $here cases stress_inner.sp] [file join $folder stress_inner.sp]
file copy -force [table command [list [list 0 {*}$idle] {1e-9 0.05 0.1 1.7 2.0 0}]] [file join $folder device_stress.txt]
set env(SIGNOFF_DIR) $folder
testing::check command_figure {lindex [split [exec tclsh [file join $root benches stress.tcl] xtop.xblock] "\n"] 0} "excess_mv = 300.00"
testing::check command_where {string match "*xtop.xblock.xn gate-source*" [exec tclsh [file join $root benches stress.tcl] xtop.xblock]} 1
set handle [open [file join $folder device_stress_devices.txt]]
set written [split [string trim [read $handle]] "\n"]
close $handle
testing::check command_breakdown_rows {llength $written} 4
testing::check command_breakdown_worst {lrange [lindex $written 1] 0 2} {300.00 xtop.xblock.xn gate-source}
file delete [file join $folder device_stress.txt]
testing::check command_no_table {catch {exec tclsh [file join $root benches stress.tcl] xtop.xblock}} 1

file delete -force $scratch
testing::finish
