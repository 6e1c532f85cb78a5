sampling switch charge left on the top plate at the hold edge, against input voltage

.include "@header@"
.include "@netlist@"

.param period=@period@ hold=15n

* supplies through their bond wires
vsupply_a vdda_board 0 {vdd}
rbond_a vdda_board vdda_bond 0.2
lbond_a vdda_bond vdda 1.5n
vsupply_d vddd_board 0 {vddd}
rbond_d vddd_board vddd_bond 0.2
lbond_d vddd_bond vddd 1.5n

* sample through a kit buffer, held for the first 15 ns of each period
vphase phase 0 pulse(0 {vddd} {hold} 0.5n 0.5n {period-hold-1n} {period})
xdrive phase 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

* input steps, each early in a hold, with no load current so that the plates settle fully
vinput input 0 pwl(@input_steps@)
rinput_plus input in_plus 100
rinput_minus input in_minus 100

* two switches into the two top plates of an array, bottom plates and middle nodes on ground
xplus in_plus out_plus sample vdda 0 bootstrap_switch
xminus in_minus out_minus sample vdda 0 bootstrap_switch
xload out_plus out_minus 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_array

* a copy held open, its output driven, for the capacitance that the switch puts on the plate in hold
vinput_held input_held 0 0.6
xheld input_held out_held 0 vdda 0 bootstrap_switch
vheld out_held 0 dc 0 ac 1

.control
set num_threads=1
save in_plus out_plus in_minus out_minus sample vheld#branch
tran 0.1n @stop@ 0 0.1n
@measures@
@capacitance@
.endc

.end
