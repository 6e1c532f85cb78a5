dac settling after the first transition

.include ../cells/bootstrap_switch.sp
.include ../cells/dac_array.sp
.include ../cells/dac.sp
.include ../cells/comparator.sp
.include ../cells/vcm_ladder.sp
.include ../cells/vcm_buffer.sp
.include ../cells/sar_adc.sp

* supplies and reference through the bond wires
vsupply_a vdda_board 0 {vdd}
rbond_a vdda_board vdda_bond 0.2
lbond_a vdda_bond vdda 1.5n
vsupply_d vddd_board 0 {vddd}
rbond_d vddd_board vddd_bond 0.2
lbond_d vddd_bond vddd 1.5n
vref_source vref_board 0 {vref}
cboard_ref vref_board 0 1u
rbond_ref vref_board vref_bond 0.3
lbond_ref vref_bond vref 1.5n

* differential input about 0.6 v, set for each case by the control section
.param input=0.3
.param high_p={input > 0 ? 1 : 0}
vinp_source inp_source 0 {0.6 + input / 2}
rinp inp_source inp 100
vinn_source inn_source 0 {0.6 - input / 2}
rinn inn_source inn 100

* logic edges: track from 5 ns, hold at 83 ns, sign strobe, first transition of the higher side at 114.25 ns
vphase_d phase_d 0 pwl(0 0 5n 0 5.5n {vddd} 83n {vddd} 83.5n 0)
vclk_d clk_d 0 pwl(0 0 98.6n 0 99.1n {vddd} 114.25n {vddd} 114.75n 0)
vmove_p_d move_p_d 0 pwl(0 {vddd} 114.25n {vddd} 114.75n {vddd * (1 - high_p)})
vmove_n_d move_n_d 0 pwl(0 {vddd} 114.25n {vddd} 114.75n {vddd * high_p})
vcancel_d cancel_d 0 pwl(0 0 114.25n 0 114.75n {vddd})
vhigh_d high_d 0 {vddd}
vlow_d low_d 0 0

* time points every 0.2 ns over the first 20 ns of settling, so the slow tail can take long steps
vgrid grid 0 pwl(114.0n 0 114.2n 1 114.4n 0 114.6n 1 114.8n 0 115.0n 1 115.2n 0 115.4n 1 115.6n 0
+115.8n 1 116.0n 0 116.2n 1 116.4n 0 116.6n 1 116.8n 0 117.0n 1 117.2n 0 117.4n 1 117.6n 0 117.8n 1
+118.0n 0 118.2n 1 118.4n 0 118.6n 1 118.8n 0 119.0n 1 119.2n 0 119.4n 1 119.6n 0 119.8n 1 120.0n 0
+120.2n 1 120.4n 0 120.6n 1 120.8n 0 121.0n 1 121.2n 0 121.4n 1 121.6n 0 121.8n 1 122.0n 0 122.2n 1
+122.4n 0 122.6n 1 122.8n 0 123.0n 1 123.2n 0 123.4n 1 123.6n 0 123.8n 1 124.0n 0 124.2n 1 124.4n 0
+124.6n 1 124.8n 0 125.0n 1 125.2n 0 125.4n 1 125.6n 0 125.8n 1 126.0n 0 126.2n 1 126.4n 0 126.6n 1
+126.8n 0 127.0n 1 127.2n 0 127.4n 1 127.6n 0 127.8n 1 128.0n 0 128.2n 1 128.4n 0 128.6n 1 128.8n 0
+129.0n 1 129.2n 0 129.4n 1 129.6n 0 129.8n 1 130.0n 0 130.2n 1 130.4n 0 130.6n 1 130.8n 0 131.0n 1
+131.2n 0 131.4n 1 131.6n 0 131.8n 1 132.0n 0 132.2n 1 132.4n 0 132.6n 1 132.8n 0 133.0n 1 133.2n 0
+133.4n 1 133.6n 0 133.8n 1 134.0n 0)
rgrid grid 0 1meg

* output cells of the logic
xdrv_sample phase_d 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xdrv_preset phase_d 0 0 vddd vddd preset sky130_fd_sc_hd__buf_2
xdrv_compare phase_d 0 0 vddd vddd compare sky130_fd_sc_hd__inv_2
xdrv_clk clk_d 0 0 vddd vddd clk_cmp sky130_fd_sc_hd__buf_2
xdrv_high high_d 0 0 vddd vddd ctl_high sky130_fd_sc_hd__buf_2
xdrv_low low_d 0 0 vddd vddd ctl_low sky130_fd_sc_hd__buf_2
xdrv_ctl_p15 move_p_d 0 0 vddd vddd ctl_p15 sky130_fd_sc_hd__buf_2
xdrv_ctl_p13 move_p_d 0 0 vddd vddd ctl_p13 sky130_fd_sc_hd__buf_2
xdrv_ctl_p11 move_p_d 0 0 vddd vddd ctl_p11 sky130_fd_sc_hd__buf_2
xdrv_ctl_p9 move_p_d 0 0 vddd vddd ctl_p9 sky130_fd_sc_hd__buf_2
xdrv_ctl_p7 move_p_d 0 0 vddd vddd ctl_p7 sky130_fd_sc_hd__buf_2
xdrv_ctl_p5 move_p_d 0 0 vddd vddd ctl_p5 sky130_fd_sc_hd__buf_2
xdrv_ctl_p3 move_p_d 0 0 vddd vddd ctl_p3 sky130_fd_sc_hd__buf_2
xdrv_ctl_p1 move_p_d 0 0 vddd vddd ctl_p1 sky130_fd_sc_hd__buf_2
xdrv_ctl_n15 move_n_d 0 0 vddd vddd ctl_n15 sky130_fd_sc_hd__buf_2
xdrv_ctl_n13 move_n_d 0 0 vddd vddd ctl_n13 sky130_fd_sc_hd__buf_2
xdrv_ctl_n11 move_n_d 0 0 vddd vddd ctl_n11 sky130_fd_sc_hd__buf_2
xdrv_ctl_n9 move_n_d 0 0 vddd vddd ctl_n9 sky130_fd_sc_hd__buf_2
xdrv_ctl_n7 move_n_d 0 0 vddd vddd ctl_n7 sky130_fd_sc_hd__buf_2
xdrv_ctl_n5 move_n_d 0 0 vddd vddd ctl_n5 sky130_fd_sc_hd__buf_2
xdrv_ctl_n3 move_n_d 0 0 vddd vddd ctl_n3 sky130_fd_sc_hd__buf_2
xdrv_ctl_n1 move_n_d 0 0 vddd vddd ctl_n1 sky130_fd_sc_hd__buf_2
xdrv_cancel_first cancel_d 0 0 vddd vddd cancel_first sky130_fd_sc_hd__buf_2

* sampling switches, dac and comparator
xsample_p inp top_p sample vdda 0 bootstrap_switch
xsample_n inn top_n sample vdda 0 bootstrap_switch
xdac top_p top_n ctl_low ctl_high ctl_p15 ctl_low ctl_p13 ctl_low ctl_p11 ctl_low ctl_p9 ctl_low ctl_p7 ctl_low ctl_p5 ctl_low ctl_p3 ctl_low ctl_p1 ctl_low ctl_low ctl_high ctl_n15 ctl_low ctl_n13 ctl_low ctl_n11 ctl_low ctl_n9 ctl_low ctl_n7 ctl_low ctl_n5 ctl_low ctl_n3 ctl_low ctl_n1 ctl_low preset vref vcm vdda 0 dac
xcmp top_p top_n clk_cmp compare vcm vbias outp outn parted vdda 0 comparator
cw_route_p top_p 0 2f
cw_route_n top_n 0 2f

* kick cancellation, the first switched with the first transition
xcancel_first cancel_first vcm vdda 0 vcm_cancel
xcancel_extra ctl_low vcm vdda 0 vcm_cancel

* common mode at the mid trim code
xladder vref ctl_high ctl_low ctl_low ctl_low ctl_low vcm_tap vdda 0 vcm_ladder
xbuffer vcm_tap vcm vbias vdda 0 vcm_buffer

* copy of one side for its top-plate capacitance, swept by 0.1 v at 600 ns
vcap_source cap_source 0 pwl(0 0.55 600n 0.55 610n 0.65)
rcap cap_source cap_top 10
vcap_in cap_in_source 0 0.6
rcap_in cap_in_source cap_in 100
vcap_ref cap_ref_source 0 0.6
rcap_ref cap_ref_source cap_ref 100
xcap_sample cap_in cap_top ctl_low vdda 0 bootstrap_switch
xcap_array cap_top cap_top_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_mid_p1 cap_mid_p0 cap_mid_n1 cap_mid_n0 0 dac_array
* DC paths for the copy's other top plate and middle nodes. At 1 Gohm their time constants are tens of us, so the 10 ns sweep sees capacitors alone.
rcap_top_n cap_top_n 0 1g
rcap_mid_p1 cap_mid_p1 0 1g
rcap_mid_p0 cap_mid_p0 0 1g
rcap_mid_n1 cap_mid_n1 0 1g
rcap_mid_n0 cap_mid_n0 0 1g
xcap_cmp cap_top cap_ref ctl_low ctl_high vcm vbias cap_outp cap_outn cap_parted vdda 0 comparator
cw_route_cap cap_top 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set inputs = ( 0.05 0.15 0.3 0.6 1.1 1.2 -0.05 -0.6 -1.1 -1.2 )
echo $inputs > dac_settling_cases.txt
foreach input $inputs
  alterparam input = $input
  reset
  save v(inp_source) v(inn_source) v(top_p) v(top_n) v(ctl_p15) v(ctl_n15) v(vcm) v(vref) v(xdac.mid_p1) v(xdac.mid_p0) v(xdac.mid_n1) v(xdac.mid_n0) v(cap_top) i(vcap_source)
  tran 1n 1.65u
  wrdata dac_settling_{$input}.txt v(inp_source) v(inn_source) v(top_p) v(top_n) v(ctl_p15) v(ctl_n15) v(vcm) v(vref) v(xdac.mid_p1) v(xdac.mid_p0) v(xdac.mid_n1) v(xdac.mid_n0) v(cap_top) i(vcap_source)
end
.endc

.end
