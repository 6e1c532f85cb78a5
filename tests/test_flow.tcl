#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testing.tcl]
source [file join $root flow run.tcl]

# two entries as the detailed router writes them
set two_shorts "violation type: Short
\tsrcs: net:_177_ net:net67
\tbbox = (31.9000, 83.4000) - (32.0400, 83.5400) on Layer met1
violation type: Short
\tsrcs: net:_190_ net:_204_
\tbbox = (16.2600, 76.9400) - (16.4000, 77.0800) on Layer met1
"
set log_clean "\[INFO DRT-0199\]   Number of violations = 73.
\[INFO DRT-0199\]   Number of violations = 0.
"
set log_two "\[INFO DRT-0199\]   Number of violations = 140.
\[INFO DRT-0199\]   Number of violations = 2.
"

# router violations
testing::check "clean router" {flow::router_violations "" $log_clean} 0
testing::check "two violations" {flow::router_violations $two_shorts $log_two} 2
testing::fails "garbled report" {flow::router_violations "Short at met1\n" $log_clean} "*not understood*"
testing::fails "log and report disagree" {flow::router_violations "" $log_two} "*gives 2 violations and its report 0*"
testing::fails "log without a count" {flow::router_violations "" "detailed_route done\n"} "*no violation count*"

# figures of one corner
set output "\[INFO RCX-0045\] Extract 608 nets
setup_slack_ns = 0.587
hold_slack_ns = -0.020
"
testing::check "figures" {flow::parse_figures $output {setup_slack_ns hold_slack_ns}} \
    {setup_slack_ns 0.587 hold_slack_ns -0.020}
testing::fails "missing figure" {flow::parse_figures $output {setup_slack_ns cells}} "*0 values of cells*"
testing::fails "garbled figure" {flow::parse_figures "setup_slack_ns = 0.5x\n" {setup_slack_ns}} "*0 values*"
testing::fails "repeated figure" {flow::parse_figures "cells = 5\ncells = 6\n" {cells}} "*2 values of cells*"

# worst of the corners, unequal values in both orders
set slow_worse {slow {setup_slack_ns 0.5 hold_slack_ns 0.7 antenna_violations 0}
    fast {setup_slack_ns 2.3 hold_slack_ns 0.1 antenna_violations 0}}
set fast_worse {slow {setup_slack_ns 2.3 hold_slack_ns 0.1 antenna_violations 1}
    fast {setup_slack_ns 0.5 hold_slack_ns 0.7 antenna_violations 1}}
testing::check "slow setup, fast hold" {dict get [flow::combine 0 $slow_worse] setup_slack_ns} 0.5
testing::check "slow setup, fast hold (hold)" {dict get [flow::combine 0 $slow_worse] hold_slack_ns} 0.1
testing::check "fast setup, slow hold" {dict get [flow::combine 0 $fast_worse] setup_slack_ns} 0.5
testing::check "fast setup, slow hold (hold)" {dict get [flow::combine 0 $fast_worse] hold_slack_ns} 0.1
testing::check "violations add" {dict get [flow::combine 3 $fast_worse] violations} 4
testing::fails "no corner" {flow::combine 0 {}} "*no corner*"

testing::finish
