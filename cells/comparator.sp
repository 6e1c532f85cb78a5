.subckt comparator_input_switch pair plate on off vdda vssa
* bootstrap
xcboot boot_top boot_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, twenty times the gate node
xcharge vdda gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ refills the capacitor while sampling, off once the gate is boosted
xbotgnd boot_bot off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bottom plate to ground while sampling
xpass boot_top pass_gate gate boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the gate rises over a few ns and the pair side follows the plate
xpassoff boot_top gate pass_gate boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper that xpasson overrides
xpasson pass_gate on boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts xpass, in deep n-well
xpasskeep pass_gate gate boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps xpass on, in deep n-well
xinput pair gate boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bottom plate to the pair side while joined, in deep n-well

* gate discharge
* gate_low is held at vdda while joined, so that the cascode sees no more than the boost, and at turn-on
* the pull-up lifts the gate through the cascode before xpasson pulls pass_gate down.
xcascode gate vdda gate_low gate_low sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ takes the boost above vdda, wide and low threshold so the gate follows gate_low down at the part, own p-well
xgategnd gate_low off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ discharges the gate at the part
xgatehigh gate_low off vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds gate_low while joined

* switch
xswitch pair gate plate boot_bot sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.65 ns at most into the pair, 1.4 fF on the plate side
.ends comparator_input_switch

.subckt comparator inp inn clk_cmp compare vcm vbias outp outn parted vdda vssa

* join timing
* compare rises on the edge that opens the sampling switches and falls on the
* edge that reads the last decision. The switches join only after the sampling
* switches have opened, and they part before the hold comes back, so vcm never
* reaches the top plates.
xcpn compare_b compare vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic
xcpp compare_b compare vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xsin engaged compare_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic
xsip engaged compare_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xd1n delay_a engaged vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, 1 to 2 ns with xd2n
xd1p delay_a engaged vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long
xd2n delay_b delay_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long
xd2p delay_b delay_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long
* Release is the nand itself and join one inverter later, so at turn-on the pull-downs have let go and
* gate_low is rising when xpasson pulls pass_gate down (0.03 to 0.09 ns apart).
xnda release engaged nand_mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nand
xndb nand_mid delay_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nand
xndc release engaged vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nand
xndd release delay_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nand
xjin join release vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic
xjip join release vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xlin joined release vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, holds the hold off until the gates have fallen
xlip joined release vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long
xnra hold engaged vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
xnrb hold joined vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
xnrc nor_mid engaged vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise of hold
xnrd hold joined nor_mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise of hold

* parted, to the control
xphn hold_b hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic
xphp hold_b hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xpon parted hold_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives a buf_2 input
xpop parted hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice xpon

* input switches
* Bootstrapped nmos switches keep 0.8 kohm over the whole 0 to 1.2 V of a
* plate, where a transmission gate reached 15 kohm near 0.8 V at ss_cold.
xjoin_p gate_p inp join release vdda vssa comparator_input_switch
xjoin_n gate_n inn join release vdda vssa comparator_input_switch
xholdp gate_p hold vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt to reach vcm at 1.62 v, l for leakage while joined
xholdn gate_n hold vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xholdp

* tail bias
xtbref tb_ref vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, 5 ua at tt
xtbdiode tb_ref tb_ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low gm
xtbsink tail_bias tb_ref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xtbdiode
xtbpdiode tail_bias tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ wide, 0.1 v of saturation voltage at 5 ua

* preamplifier tail
xtail0 tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ copy of xtbpdiode, 0.2 v across the tail at 0.78 v and ss_cold
xtail1 tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail unit
xtail2 tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail unit
xtail3 tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail unit
xtail4 tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail unit
xtail5 tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail unit
xtail6 tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail unit
xtail7 tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail unit, 40 ua in all

* input pair
* The n-well sits on vdda. On the tail, the gate-to-well capacitance would slow
* the tail's 0.5 V climb once a full-scale input is balanced, and the gates
* would lag the plates.
xinp pre_n gate_p tail vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=0.67 nf=8 ad=13.9 as=17.4 pd=98.3 ps=123 $ 64 um2 for 1.9 mv of offset sigma, short l for a low vsg at ss_cold
xinn pre_p gate_n tail vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=0.67 nf=8 ad=13.9 as=17.4 pd=98.3 ps=123 $ matched to xinp

* loads and sinks
* The sinks take about 60% of the pair current off the loads, which raises
* the gain without raising the output level.
xloadn pre_n vssa vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ 35 kohm, gain near 7
xloadp pre_p vssa vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ matched to xloadn
xsinkn pre_n sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ long, 0.2 v of saturation voltage at ff and 125 c
xsinkp pre_p sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ matched to xsinkn

* output common-mode loop
* A quarter-scale replica of one side with ten load units is held at vcm, so
* the outputs sit at 0.24 V at every corner. A fixed drop of bias current
* times load resistance rose to 0.42 V at ff and 125 C and left the pair in
* triode at a 0.28 V input.
xreptail0 replica tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ one tail unit, a quarter of one side
xrepload0 replica replica1 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ ten loads in series, the replica at twice the output level
xrepload1 replica1 replica2 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepload2 replica2 replica3 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepload3 replica3 replica4 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepload4 replica4 replica5 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepload5 replica5 replica6 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepload6 replica6 replica7 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepload7 replica7 replica8 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepload8 replica8 replica9 vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepload9 replica9 vssa vssa sky130_fd_pr__res_high_po w=0.7 l=75 $ load unit
xrepsink replica sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ a quarter of xsinkn
xcmtail cm_tail tail_bias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail unit
xcmrep cm_mirror replica cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, inputs at 0.6 v
xcmref sink_gate vcm cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xcmrep
xcmdiode cm_mirror cm_mirror vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xcmout sink_gate cm_mirror vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xcmdiode
xcmcap vssa sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 0.8 pf, dominant pole of the loop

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

* preamplifier equalizer
* The outputs are shorted from 2 to 6 ns after a decision until 5 to 10 ns
* after the latch resets, so a large input leaves nothing behind for the next one.
xdna done set_b done_mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nand
xdnb done_mid clear_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nand
xdnc done set_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nand
xdnd done clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nand
xe1n done_b done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, delays both edges with xe2n
xe1p done_b done vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long
xe2n equalize done_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long
xe2p equalize done_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long
xeq pre_p equalize pre_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 kohm against 35 kohm loads

* output clamps
* Unclamped, a large residue drives the higher output to 0.98 V, the input
* device of a plate near 0 V goes into triode, and its channel kicks that plate
* for about 100 ns. A clamp conducts once its output stands a threshold above
* the other, and holds it near 0.42 V at ss_hot.
xclampp vssa pre_n pre_p pre_p sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 ua at 0.42 v over a grounded gate at ss_hot, below the pair's tail, own n-well
xclampn vssa pre_p pre_n pre_n sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xclampp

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
cw_inp inp vssa 1f
cw_inn inn vssa 1f
cw_gate_p gate_p vssa 2f
cw_gate_n gate_n vssa 2f
cw_pre_p pre_p vssa 1f
cw_pre_n pre_n vssa 1f
cw_outp outp vssa 1f
cw_outn outn vssa 1f
cw_parted parted vssa 1f

.ends comparator

