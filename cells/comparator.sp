.subckt comparator inp inn clk_cmp sample vcm vbias outp outn vdda vssa

* input switches
* The pair is cut from the top plates and held at vcm while sampling, then joined to
* them after the sampling switches have opened, so its capacitance scales the sampled
* input and every dac step alike.
xsmpn sample_b sample vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xsmpp sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xsmdn sample_d sample_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xsmdp sample_d sample_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xjoinnp inp sample_b gate_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 kohm at mid range, 25 ps into the pair
xjoinpp inp sample_d gate_p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the top of the 0 to 1.2 v range
xjoinnn inn sample_b gate_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xjoinnp
xjoinpn inn sample_d gate_n vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xjoinpp
xholdp gate_p sample vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a full cycle to settle
xholdn gate_n sample vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xholdp

* preamplifier tail
xtail0 tail vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, 5 ua at tt
xtail1 tail vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xtail2 tail vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xtail3 tail vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, 20 ua in all

* input pair
* The pair sits in its own n-well on the tail, so that no body effect eats the
* headroom at a 0.78 V common mode.
xinp pre_n gate_p tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion, l for flat gain over common mode
xinn pre_p gate_n tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xinp

* load current sinks
* The sinks take part of the pair current off the loads, which holds the output
* common mode near 0.3 V and keeps the pair saturated at a 0.28 V input.
xsinkref sink_gate vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xsinkdiode sink_gate sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low gm and noise
xsinkn pre_n sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xsinkdiode
xsinkp pre_p sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xsinkdiode

* preamplifier loads
xloadn pre_n vssa vssa sky130_fd_pr__res_high_po w=0.35 l=59.5 $ 60 kohm, gain above 4
xloadp pre_p vssa vssa sky130_fd_pr__res_high_po w=0.35 l=59.5 $ matched to xloadn

* latch clock
xclkn clk_b clk_cmp vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives the latch tail and resets
xclkp clk_b clk_cmp vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice xclkn

* strongarm latch
* A pmos latch takes the low output common mode of the preamplifier, and lvt
* devices keep it working at ss and -40 C, where pfet_01v8 reaches 1 V.
xltail ltail clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full gate drive, fast start
xlinp side_p pre_n ltail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for offset, divided by the preamplifier gain
xlinn side_n pre_p ltail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xlinp
xlcpp lat_p lat_n side_p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the input pair, area for offset
xlcpn lat_n lat_p side_n vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xlcpp
xlcnp lat_p lat_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, area for offset
xlcnn lat_n lat_p vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlcnp

* latch reset
xrsp side_p clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, half a cycle to reset
xrsn side_n clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrlp lat_p clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrln lat_n clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* latch output inverters
xsetn set_b lat_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ light load on lat_p
xsetp set_b lat_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on lat_p
xclrn clear_b lat_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ same as xsetn
xclrp clear_b lat_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsetp

* nand set-reset latch
xnpa outp set_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a buf_2 input
xnpb outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a buf_2 input
xnna outp set_b mid_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, twice minimum
xnnb mid_p outn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, twice minimum
xnqa outn clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnpa
xnqb outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnpb
xnma outn clear_b mid_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnna
xnmb mid_n outp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnnb

* wire loads
cw_inp gate_p vssa 1f
cw_inn gate_n vssa 1f
cw_pre_p pre_p vssa 1f
cw_pre_n pre_n vssa 1f
cw_outp outp vssa 1f
cw_outn outn vssa 1f

.ends comparator
