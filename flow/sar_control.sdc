current_design sar_control

# clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# comparator clock
# The comparator strobe leaves through the clk_cmp port. The generated clock is combinational so
# that its latency never runs through the compare register.
create_generated_clock -name clk_cmp -combinational -source [get_ports clk] [get_ports clk_cmp]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
# each output drives a kit buffer (sky130_fd_sc_hd__buf_2) over about 20 um of route
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# comparator decision
# outp and outn come from the comparator's set-reset latch. The decision takes at most 5 ns
# after the strobe (the specification's limit), and the kit buffer on clk_cmp adds 0.5 ns.
set_input_delay -clock clk_cmp -max 5.5 [get_ports {outp outn}]
set_input_delay -clock clk_cmp -min 0.3 [get_ports {outp outn}]

# reset, released by the chip's own synchroniser on the rising edge of clk
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# comparator parted
# parted follows compare, which moves on the falling edge, by 1 to 5 ns. It reaches the search
# registers only through their reset, which it can assert only while rst_n is low, and it is high
# and steady long before the synchroniser releases rst_n, so its paths are not timed.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports parted]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports parted]
set_false_path -from [get_ports parted]

# switch controls and code
# The outputs change on the falling edge, and the DAC must settle before the next strobe. The
# settling limit of 12 ns counts from the output of the kit buffer, which takes 0.3 ns more.
# The strobe is taken at the clk pin, which is earlier than at the comparator.
set data_outputs [get_ports {sample preset compare cancel_first cancel_extra ctl_p[*] ctl_n[*] code[*] valid}]
set_output_delay -clock clk -max 12.3 $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# comparator clock gate
# clk_cmp is clk through a plain and2 with compare, which moves on the falling edge of clk, and no
# dlclkp is used. OpenSTA infers clock-gating checks only where the gated clock reaches a register,
# and this one reaches only the port, so the same two checks are set as data checks: compare must
# settle before clk rises at the gate and must hold until clk has fallen there.
proc comparator_gate_pins {} {
    set driver [get_pins -of_objects [get_nets clk_cmp] -filter "direction == output"]
    set inputs {}
    while {[llength $driver] == 1} {
        set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
        if {[llength $inputs] != 1} {
            break
        }
        set driver [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction == output"]
    }
    if {[llength $driver] != 1 || [llength $inputs] != 2} {
        error "clk_cmp is not driven through buffers by a two-input gate"
    }
    set clock_pins {}
    set enable_pins {}
    foreach pin $inputs {
        if {[llength [get_property $pin clocks]]} {
            lappend clock_pins $pin
        } else {
            lappend enable_pins $pin
        }
    }
    if {[llength $clock_pins] != 1} {
        error "the gate of clk_cmp has [llength $clock_pins] clock inputs"
    }
    return [list [lindex $clock_pins 0] [lindex $enable_pins 0]]
}
lassign [comparator_gate_pins] gate_clock gate_enable
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0.0

# OpenSTA takes data checks as zero-cycle, which would pair the setup check with the rising edge
# before the launch. These move it to the next rising edge and the hold check to the launching
# falling edge, as an inferred clock-gating check would have them.
set_multicycle_path -setup 1 -through $gate_enable
set_multicycle_path -hold -1 -through $gate_enable

# compare reaches clk_cmp only while clk is low, where the gate holds it at 0
set_false_path -through $gate_enable -to [get_ports clk_cmp]
