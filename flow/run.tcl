#!/usr/bin/env tclsh

namespace eval flow {
    variable flow_dir [file dirname [file normalize [info script]]]
    variable cores 2
    variable figure_names {setup_slack_ns hold_slack_ns antenna_violations electrical_violations
        cells cell_area_um2 die_area_um2}
}

proc flow::fail {message} {
    return -code error -errorcode FLOW "flow: $message"
}

proc flow::read_text {path what} {
    if {![file exists $path]} {
        fail "no $what ($path)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# router violations, counted in its report and checked against its log's last count
proc flow::router_violations {report_text log_text} {
    set count [regexp -all -line {^\s*violation type:} $report_text]
    if {$count == 0 && [string trim $report_text] ne ""} {
        fail "router violation report not understood"
    }
    set logged [regexp -all -inline -line {Number of violations = (\d+)\.$} $log_text]
    if {![llength $logged]} {
        fail "no violation count in the router log"
    }
    if {[lindex $logged end] != $count} {
        fail "the router log gives [lindex $logged end] violations and its report $count"
    }
    return $count
}

# a variable of config.mk as the stock flow sees it
proc flow::config_variable {name} {
    global env
    variable flow_dir
    if {[catch {exec make -s -C $env(FLOW_HOME) DESIGN_CONFIG=$flow_dir/config.mk print-$name} output]
        || ![regexp -line "^$name: (.+)\$" $output -> value]} {
        fail "config.mk gives no $name"
    }
    return [string trim $value]
}

proc flow::parse_figures {output names} {
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (-?\[0-9\]+(?:\\.\[0-9\]+)?)\$" $output]
        if {[llength $values] != 2} {
            fail "[expr {[llength $values] / 2}] values of $name"
        }
        dict set figures $name [lindex $values 1]
    }
    return $figures
}

# worst of the corners, with the router's violations added to the antenna ones
proc flow::combine {drc corner_figures} {
    set setup {}
    set hold {}
    set antenna 0
    dict for {corner values} $corner_figures {
        lappend setup [dict get $values setup_slack_ns]
        lappend hold [dict get $values hold_slack_ns]
        set antenna [expr {max($antenna, [dict get $values antenna_violations])}]
    }
    if {![llength $setup]} {
        fail "no corner was timed"
    }
    return [dict create \
        violations [expr {$drc + $antenna}] \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        router_violations $drc \
        antenna_violations $antenna]
}

# inside openroad: the routed block at one library corner
proc flow::timing {} {
    global env
    foreach name {FLOW_RESULTS FLOW_LIB FLOW_SDC FLOW_RCX FLOW_SPEF FLOW_REPORT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    read_db $env(FLOW_RESULTS)/6_final.odb
    foreach lib $env(FLOW_LIB) {
        read_liberty $lib
    }
    read_sdc $env(FLOW_SDC)
    set_propagated_clock [all_clocks]
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $env(FLOW_RCX)
    write_spef $env(FLOW_SPEF)
    read_spef $env(FLOW_SPEF)

    # a driver with nothing on its net (an unused sum, a clock tree's dummy load) has no parasitics
    with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
    if {![regexp {Found \d+ unannotated drivers\.\n(.*)Found (\d+) partially unannotated} $annotation -> drivers partial]} {
        fail "parasitic annotation report not understood"
    }
    set unannotated $partial
    set block [ord::get_db_block]
    foreach name [split [string trim $drivers] "\n"] {
        set name [string trim $name]
        set terminal [$block findITerm $name]
        if {$terminal eq "NULL"} {
            set terminal [$block findBTerm $name]
        }
        if {$terminal eq "NULL"} {
            fail "unknown driver $name in the annotation report"
        }
        set net [$terminal getNet]
        if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
            incr unannotated
        }
    }
    if {$unannotated > 0} {
        fail "$unannotated loaded drivers lack extracted parasitics"
    }

    # clk_cmp carries only the comparator's clock, so check_setup's note that it has no output
    # delay and no constrained path is expected; anything else fails
    with_output_to_variable notes {check_setup -verbose}
    foreach line [split $notes "\n"] {
        if {![regexp {^Warning: There is 1 (output port missing set_output_delay|unconstrained endpoint)\.$} $line]
            && [string trim $line] ni {clk_cmp {}}} {
            fail "check_setup: $line"
        }
    }

    with_output_to_variable setup_paths {report_checks -path_delay max -group_path_count 5 -format full_clock_expanded}
    with_output_to_variable hold_paths {report_checks -path_delay min -group_path_count 5 -format full_clock_expanded}
    with_output_to_variable electrical {report_check_types -max_slew -max_capacitance -max_fanout -violators}
    if {![string match *slack* $setup_paths] || ![string match *slack* $hold_paths]} {
        fail "no path in the timing reports"
    }
    set report [open $env(FLOW_REPORT) w]
    puts $report "$setup_paths\n$hold_paths\n$electrical"
    close $report

    set setup [worst_slack -max]
    set hold [worst_slack -min]
    foreach slack [list $setup $hold] {
        if {![string is double -strict $slack] || abs($slack) > 1e3} {
            fail "no constrained path (worst slack $slack)"
        }
    }

    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] eq "CORE"} {
            incr cells
            set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
        }
    }
    set die [$block getDieArea]

    puts "setup_slack_ns = [format %.3f $setup]"
    puts "hold_slack_ns = [format %.3f $hold]"
    puts "antenna_violations = [check_antennas]"
    puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
        + [sta::max_fanout_violation_count]}]"
    puts "cells = $cells"
    puts "cell_area_um2 = [format %.1f $area]"
    puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
}

proc flow::main {} {
    global env
    variable flow_dir
    variable cores
    variable figure_names
    set start [clock seconds]
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set build [file join [file dirname $flow_dir] build flow]
    set corners [dict create]
    foreach corner [config_variable CORNERS] {
        dict set corners $corner [config_variable [string toupper $corner]_LIB_FILES]
    }

    # stock flow, from scratch
    file delete -force $build
    file mkdir $build
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$build \
            NUM_CORES=$cores >& $build/flow.log}]} {
        set lines [split [read_text $build/flow.log "flow log"] "\n"]
        puts stderr [join [lrange $lines end-30 end] "\n"]
        fail "the stock flow failed, see $build/flow.log"
    }

    set drc [router_violations \
        [read_text $build/reports/sky130hd/sar_control/base/5_route_drc.rpt "router violation report"] \
        [read_text $build/logs/sky130hd/sar_control/base/5_2_route.log "router log"]]

    # one corner a session, so that no latency mixes the two
    set env(FLOW_RESULTS) $build/results/sky130hd/sar_control/base
    set env(FLOW_SDC) $flow_dir/sar_control.sdc
    set env(FLOW_RCX) $env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
    dict for {corner lib} $corners {
        set env(FLOW_LIB) $lib
        set env(FLOW_SPEF) $build/sar_control_$corner.spef
        set env(FLOW_REPORT) $build/timing_$corner.rpt
        if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $flow_dir/run.tcl 2>@1} output]} {
            puts stderr $output
            fail "timing at the $corner corner failed"
        }
        set handle [open $build/timing_$corner.log w]
        puts $handle $output
        close $handle
        dict set figures $corner [parse_figures $output $figure_names]
    }

    dict for {name value} [combine $drc $figures] {
        puts "$name = $value"
    }
    dict for {corner values} $figures {
        puts "setup_slack_${corner}_ns = [dict get $values setup_slack_ns]"
        puts "hold_slack_${corner}_ns = [dict get $values hold_slack_ns]"
        puts "electrical_violations_$corner = [dict get $values electrical_violations]"
    }
    foreach name {cells cell_area_um2 die_area_um2} {
        puts "$name = [dict get $figures slow $name]"
    }
    puts "flow took [expr {[clock seconds] - $start}] s on $cores cores"
}

if {[namespace exists ::ord]} {
    if {[catch {flow::timing} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
