buffered vcm at one trim code, its decoupling capacitance and its recovery after a charge kick

.include "@header@"
.include "@netlist@"

.param kick_at=@kick_at@

* supplies and reference through their bond wires
vsupply_a vdda_board 0 {vdd}
rbond_a vdda_board vdda_bond 0.2
lbond_a vdda_bond vdda 1.5n
vref_source vref_board 0 {vref}
cboard_ref vref_board 0 1u
rbond_ref vref_board vref_bond 0.3
lbond_ref vref_bond vref 1.5n

* trim pins
vtrim4 trim4 0 @trim4@
vtrim3 trim3 0 @trim3@
vtrim2 trim2 0 @trim2@
vtrim1 trim1 0 @trim1@
vtrim0 trim0 0 @trim0@

xladder vref trim4 trim3 trim2 trim1 trim0 vcm_tap vdda 0 vcm_ladder
xbuffer vcm_tap vcm vbias vdda 0 vcm_buffer

* charge kick
* A 0.35 pF MIM whose far plate falls by vref in 1 ns draws about 0.4 pC
* from vcm, as the first dac transition moves about as much. Its charge is
* its measured capacitance times the step across it, since the current
* pulse is too short for the integral over the time points to hold 1%.
vkick kick_source 0 pwl(0 {vref} {kick_at} {vref} {kick_at+1n} 0)
rkick kick_source kick 100
xkick vcm kick sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* current injected into vcm for its admittance
iprobe 0 vcm dc 0 ac 1

.control
set num_threads=1
op
let vbias_drop = v(vdda) - v(vbias)
print vbias_drop

* decoupling capacitance from the admittance far above the loop's unity-gain
* frequency, less the kick capacitor
ac lin 3 10meg 40meg
let kick_pf = real(imag(vkick#branch / v(vcm)) / (2 * pi * frequency) * 1e12)
let decap_pf = real(imag(1 / v(vcm)) / (2 * pi * frequency) * 1e12) - kick_pf
let kick_cap_pf = kick_pf[0]
let vcm_decap_pf = decap_pf[0]
let vcm_decap_40meg_pf = decap_pf[2]
print kick_cap_pf vcm_decap_pf vcm_decap_40meg_pf
set kick_cap = "$&kick_cap_pf"

save vcm kick
tran 1n @stop@ 0 5n
meas tran vcm_v avg v(vcm) from=@settled_from@ to=@kick_at@
let across = v(vcm) - v(kick)
meas tran across_before find across at=@charge_from@
meas tran across_after find across at=@charge_to@
meas tran vcm_low min v(vcm) from=@kick_at@ to=@stop@
meas tran vcm_high max v(vcm) from=@kick_at@ to=@stop@
meas tran vcm_end avg v(vcm) from=@end_from@ to=@stop@
let kick_charge = $kick_cap * 1e-12 * (across_after - across_before)
print vcm_v kick_charge vcm_low vcm_high vcm_end
wrdata vcm_recovery.txt v(vcm)
.endc

.end
