sampling switch on-resistance against input voltage

.include "@header@"
.include "@netlist@"

.param period=@period@ hold=15n current=@current@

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

* input steps, each early in a hold
vinput input 0 pwl(@input_steps@)
rinput_plus input in_plus 100
rinput_minus input in_minus 100

* two switches into the two top plates of an array, the middle nodes preset
xplus in_plus out_plus sample vdda 0 bootstrap_switch
xminus in_minus out_minus sample vdda 0 bootstrap_switch
xload out_plus out_minus 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_array

* equal and opposite currents through the two switches late in each track
* The difference of the two drops leaves out what both share, such as the
* charge that the switch still gives up after its gate has settled.
iplus out_plus 0 pulse(0 {current} {hold+25n} 2n 2n 12n {period})
iminus 0 out_minus pulse(0 {current} {hold+25n} 2n 2n 12n {period})

.control
set num_threads=1
save in_plus out_plus in_minus out_minus sample xplus.gate xminus.gate
tran 1n @stop@
wrdata switch.txt v(in_plus) v(out_plus) v(in_minus) v(out_minus) v(xplus.gate) v(sample)
@measures@
.endc

.end
