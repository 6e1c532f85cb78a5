.subckt vcm_bias vbias vdda vssa
* beta multiplier
xp1 nb vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the 5 uA reference unit that consumers copy
xp2 vbias vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit, diode on vbias
xn1 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit density close to the output stage
xn2a vbias nb ns vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, k = 4
xn2b vbias nb ns vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c vbias nb ns vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d vbias nb ns vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns vssa vssa sky130_fd_pr__res_high_po w=1.41 l=48 $ 11 kohm sets gm, 5 uA at tt

* start-up
xs1 st vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 0.5 uA, smallest length that models at ss
xs2 st nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds st low once nb is up
xs3 vbias st vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbias down from the zero-current state
.ends vcm_bias

.subckt vcm_amp inp inn out vbias vdda vssa
* input stage
xtail tail vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail, one reference unit
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=4 ad=8.7 as=13.05 pd=64.4 ps=96.6 $ lvt for headroom at 1.62 v, 120 um2 keeps the untrimmed vcm sigma near 1.6 mV
xm2 out1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=4 ad=8.7 as=13.05 pd=64.4 ps=96.6 $ matched to xm1
xm3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vgs near the output stage's, so the pair stays saturated at ff and 125 c
xm4 out1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm3

* output stage
xm6 out out1 vssa vssa sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=123 ps=148 $ gm2 of 2.5 mS at 140 uA (2.1 mS at ss_hot), near the bias density
xm7 out vbias vdda vdda sky130_fd_pr__pfet_01v8 w=56 l=1 nf=28 ad=8.1 as=8.7 pd=72 ps=77 $ 28 reference units, 140 uA

* miller capacitor
xcc1 out1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 18 pF in five stacked pairs for fu of 0.3 mhz, met4 on out1, met3 and met5 on out
xcc2 out out1 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc3 out1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 out out1 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc5 out1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 out out1 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc7 out1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 out out1 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc9 out1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc10 out out1 sky130_fd_pr__cap_mim_m3_2 w=30 l=30
cw_out1 out1 vssa 10f
.ends vcm_amp

.subckt vcm_decap_pair vcm vssa
xc1 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, the largest size the kit draws
xc2 vssa vcm sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ stacked, met4 shared as vcm
.ends vcm_decap_pair

.subckt vcm_decap_row vcm vssa
x1 vcm vssa vcm_decap_pair
x2 vcm vssa vcm_decap_pair
x3 vcm vssa vcm_decap_pair
x4 vcm vssa vcm_decap_pair
x5 vcm vssa vcm_decap_pair
x6 vcm vssa vcm_decap_pair
x7 vcm vssa vcm_decap_pair
x8 vcm vssa vcm_decap_pair
x9 vcm vssa vcm_decap_pair
x10 vcm vssa vcm_decap_pair
.ends vcm_decap_row

.subckt vcm_decap vcm vssa
* 14 rows of 10 stacked pairs, 509 pF
* The quarter decision's uncancelled 32-unit move and the binary moves after it (0.65 pC over two strobes near
* mid-scale) set the size, so that VCM stays within 1.2 mV of idle at every strobe.
x1 vcm vssa vcm_decap_row
x2 vcm vssa vcm_decap_row
x3 vcm vssa vcm_decap_row
x4 vcm vssa vcm_decap_row
x5 vcm vssa vcm_decap_row
x6 vcm vssa vcm_decap_row
x7 vcm vssa vcm_decap_row
x8 vcm vssa vcm_decap_row
x9 vcm vssa vcm_decap_row
x10 vcm vssa vcm_decap_row
x11 vcm vssa vcm_decap_row
x12 vcm vssa vcm_decap_row
x13 vcm vssa vcm_decap_row
x14 vcm vssa vcm_decap_row
.ends vcm_decap

.subckt vcm_buffer vcm_tap vcm vbias vdda vssa
xbias vbias vdda vssa vcm_bias
xamp vcm_tap vcm vcm vbias vdda vssa vcm_amp
xdecap vcm vssa vcm_decap
cw_vbias vbias vssa 20f
cw_vcm vcm vssa 50f
.ends vcm_buffer
