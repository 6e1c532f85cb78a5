.subckt dac_switch ctl_vref ctl_gnd vref vcm bot vdda vssa units=64
.param wref={max(0.42, 0.58*units)}
.param wcm={max(0.42, 0.27*units)}
.param wgnd={max(0.42, 0.11*units)}
.param wdrn={max(0.42, wref/16)}
.param wdrp={max(0.42, wref/8)}
.param wdcm={max(0.42, wcm/10)}
.param wdgnd={max(0.42, wgnd/8)}

* decode
xrefbn ctl_vref_b ctl_vref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xrefbp ctl_vref_b ctl_vref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xreqn1 vcm_req ctl_vref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xreqn2 vcm_req ctl_gnd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xreqp1 req_mid ctl_vref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-up
xreqp2 vcm_req ctl_gnd req_mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-up

* vref path, on only once the vcm switch is off
xrefon1 ref_on vcm_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xrefon2 ref_on ctl_vref_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xrefon3 ref_mid vcm_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-up
xrefon4 ref_on ctl_vref_b ref_mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-up
xrefdrn gate_ref ref_on vssa vssa sky130_fd_pr__nfet_01v8 w={wdrn} l=0.15 ad={0.29*wdrn} as={0.29*wdrn} pd={2*wdrn+0.58} ps={2*wdrn+0.58} $ turns the vref switch on in about 0.1 ns
xrefdrp gate_ref ref_on vdda vdda sky130_fd_pr__pfet_01v8 w={wdrp} l=0.15 ad={0.29*wdrp} as={0.29*wdrp} pd={2*wdrp+0.58} ps={2*wdrp+0.58} $ turns it off as fast

* gnd path, on only once the vcm switch is off
xcmoffn vcm_off vcm_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xcmoffp vcm_off vcm_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xgndon1 gnd_on_b ctl_gnd gnd_mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down
xgndon2 gnd_mid vcm_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pull-down
xgndon3 gnd_on_b ctl_gnd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xgndon4 gnd_on_b vcm_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xgnddrn gate_gnd gnd_on_b vssa vssa sky130_fd_pr__nfet_01v8 w={wdgnd} l=0.15 ad={0.29*wdgnd} as={0.29*wdgnd} pd={2*wdgnd+0.58} ps={2*wdgnd+0.58} $ turns the gnd switch off in about 0.1 ns
xgnddrp gate_gnd gnd_on_b vdda vdda sky130_fd_pr__pfet_01v8 w={2*wdgnd} l=0.15 ad={0.58*wdgnd} as={0.58*wdgnd} pd={4*wdgnd+0.58} ps={4*wdgnd+0.58} $ turns it on as fast

* vcm path, on only once both other switches are off
xgndoffn gnd_off gate_gnd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xgndoffp gnd_off gate_gnd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xcmonn1 vcm_en_b vcm_req cm_mid1 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack
xcmonn2 cm_mid1 gate_ref cm_mid2 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack
xcmonn3 cm_mid2 gnd_off vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack
xcmonp1 vcm_en_b vcm_req vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xcmonp2 vcm_en_b gate_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xcmonp3 vcm_en_b gnd_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xcmdrn vcm_en vcm_en_b vssa vssa sky130_fd_pr__nfet_01v8 w={wdcm} l=0.15 ad={0.29*wdcm} as={0.29*wdcm} pd={2*wdcm+0.58} ps={2*wdcm+0.58} $ turns the vcm switch off in about 0.1 ns
xcmdrp vcm_en vcm_en_b vdda vdda sky130_fd_pr__pfet_01v8 w={2*wdcm} l=0.15 ad={0.58*wdcm} as={0.58*wdcm} pd={4*wdcm+0.58} ps={4*wdcm+0.58} $ turns it on as fast

* plate switches
xref bot gate_ref vref vref sky130_fd_pr__pfet_01v8 w={wref} l=0.15 ad={0.29*wref} as={0.29*wref} pd={2*wref+0.58} ps={2*wref+0.58} $ 200 ohm at ss_hot for 64 units, own n-well on vref
xcm bot vcm_en vcm vssa sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.15 ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58} $ 200 ohm at ss_hot for 64 units, low threshold for the 0.6 v source
xgnd bot gate_gnd vssa vssa sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15 ad={0.29*wgnd} as={0.29*wgnd} pd={2*wgnd+0.58} ps={2*wgnd+0.58} $ 200 ohm at ss_hot for 64 units
.ends dac_switch

.subckt dac top_p top_n ctl_p17 ctl_p16 ctl_p15 ctl_p14 ctl_p13 ctl_p12 ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 ctl_n17 ctl_n16 ctl_n15 ctl_n14 ctl_n13 ctl_n12 ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0 preset vref vcm vdda vssa

* unit array
xarray top_p top_n bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 mid_p1 mid_p0 mid_n1 mid_n0 vssa dac_array

* side p plate switches
xsw_p8 ctl_p17 ctl_p16 vref vcm bot_p8 vdda vssa dac_switch units=64
xsw_p7 ctl_p15 ctl_p14 vref vcm bot_p7 vdda vssa dac_switch units=32
xsw_p6 ctl_p13 ctl_p12 vref vcm bot_p6 vdda vssa dac_switch units=16
xsw_p5 ctl_p11 ctl_p10 vref vcm bot_p5 vdda vssa dac_switch units=8
xsw_p4 ctl_p9 ctl_p8 vref vcm bot_p4 vdda vssa dac_switch units=4
xsw_p3 ctl_p7 ctl_p6 vref vcm bot_p3 vdda vssa dac_switch units=2
xsw_p2 ctl_p5 ctl_p4 vref vcm bot_p2 vdda vssa dac_switch units=1
xsw_p1 ctl_p3 ctl_p2 vref vcm bot_p1 vdda vssa dac_switch units=0.5
xsw_p0 ctl_p1 ctl_p0 vref vcm bot_p0 vdda vssa dac_switch units=0.5

* side n plate switches
xsw_n8 ctl_n17 ctl_n16 vref vcm bot_n8 vdda vssa dac_switch units=64
xsw_n7 ctl_n15 ctl_n14 vref vcm bot_n7 vdda vssa dac_switch units=32
xsw_n6 ctl_n13 ctl_n12 vref vcm bot_n6 vdda vssa dac_switch units=16
xsw_n5 ctl_n11 ctl_n10 vref vcm bot_n5 vdda vssa dac_switch units=8
xsw_n4 ctl_n9 ctl_n8 vref vcm bot_n4 vdda vssa dac_switch units=4
xsw_n3 ctl_n7 ctl_n6 vref vcm bot_n3 vdda vssa dac_switch units=2
xsw_n2 ctl_n5 ctl_n4 vref vcm bot_n2 vdda vssa dac_switch units=1
xsw_n1 ctl_n3 ctl_n2 vref vcm bot_n1 vdda vssa dac_switch units=0.5
xsw_n0 ctl_n1 ctl_n0 vref vcm bot_n0 vdda vssa dac_switch units=0.5

* middle-node preset
* The preset pMOS sits in its own n-well on vcm, and its gate is pumped to about -0.77 vdd while preset is high, so that a middle node
* still at +0.3 V when preset rises stays within vdd of the gate. Between presets the gate rests near ground, so the pMOS stays off and
* its drain junction stays reverse biased over the -0.9 to +0.3 V swing of the middle nodes.
xload_preset preset vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 19 ff, halves the miller kick of the buf_2 edge
xpsbn preset_b preset vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 100 ff pump capacitor
xpsbp preset_b preset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 100 ff pump capacitor
xpump preset_gate preset_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff, divided with xpumpload and the gate node
xpumpload preset_gate vssa sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 ff, with the gate node sets the pump to 0.77 of its swing
xclamp preset_gate preset_gate vssa preset_gate sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate near ground between presets, own p-well on the pumped node so no junction forward-biases
xpre_p1 mid_p1 preset_gate vssa vcm sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ middle node within 1 mv 17 ns into preset at ss_cold
xpre_p0 mid_p0 preset_gate vssa vcm sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xpre_p1
xpre_n1 mid_n1 preset_gate vssa vcm sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xpre_p1
xpre_n0 mid_n0 preset_gate vssa vcm sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xpre_p1

* vref decoupling
xdecap vref damp vssa vref_decap
xdampres0 damp vssa vssa sky130_fd_pr__res_high_po w=25 l=0.5 $ four in parallel, 6 ohm, near 2 sqrt(l/c) for the bond wire
xdampres1 damp vssa vssa sky130_fd_pr__res_high_po w=25 l=0.5
xdampres2 damp vssa vssa sky130_fd_pr__res_high_po w=25 l=0.5
xdampres3 damp vssa vssa sky130_fd_pr__res_high_po w=25 l=0.5
.ends dac

.subckt decap_pair plate damp vssa
xdirect plate vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, the largest size the kit draws
xdamped damp plate sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ stacked, met4 shared as the plate
.ends decap_pair

.subckt vref_decap_row vref damp vssa
x1 vref damp vssa decap_pair
x2 vref damp vssa decap_pair
x3 vref damp vssa decap_pair
x4 vref damp vssa decap_pair
x5 vref damp vssa decap_pair
x6 vref damp vssa decap_pair
x7 vref damp vssa decap_pair
x8 vref damp vssa decap_pair
x9 vref damp vssa decap_pair
x10 vref damp vssa decap_pair
.ends vref_decap_row

.subckt vref_decap vref damp vssa
* 6 rows of 10 stacked pairs, 110 pF direct and 110 pF damped
x1 vref damp vssa vref_decap_row
x2 vref damp vssa vref_decap_row
x3 vref damp vssa vref_decap_row
x4 vref damp vssa vref_decap_row
x5 vref damp vssa vref_decap_row
x6 vref damp vssa vref_decap_row
.ends vref_decap
