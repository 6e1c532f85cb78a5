.subckt bootstrap_switch vin vout sample vdda vssa

* sample drivers
xinv1n sample_b sample vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ one gate and the buf_2 edge
xinv1p sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal edges
xinv2n sample_d sample_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one gate
xinv2p sample_d sample_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum, one gate
xinv3n sample_e sample_d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one gate
xinv3p sample_e sample_d vdda vdda sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum, one gate
xload_s sample vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 ff, halves the miller kick of the buf_2 edge
xload_b sample_b vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 ff, keeps the miller kick of each edge within 0.1 v of the rails
xload_d sample_d vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 ff, as xload_b

* bootstrap capacitor
xcboot boot_top boot_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 ff, boost near 0.9 vdd, so a full-scale step keeps the gate within vdd of the plate
xcharge vdda gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the capacitor in hold, off while gate is boosted
xbotgnd boot_bot sample_e vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to ground in hold, released after xpasson closes

* gate boost
xpass boot_top pass_gate gate boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the gate rises over a few ns and the top plate keeps within vdd of it
xpassoff boot_top gate pass_gate boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper that xpasson overrides at turn-on, so the capacitor is not drained
xpasson pass_gate sample_d boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts xpass, in deep n-well
xpasskeep pass_gate gate boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps xpass at one vdd, in deep n-well
xinput vin gate boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate to the input in track, in deep n-well
xoutput vout gate boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinput, in deep n-well

* gate discharge
* gate_low is held at vdda in track, so that it cannot float above vdda through the cascode's leakage at 125 C.
xcascode gate vdda gate_low gate_low sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ takes the boost above vdda, wide and low threshold so gate_low stays high while the gate falls, own p-well
xgategnd gate_low sample_e vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xpass at the sampling edge
xgatehigh gate_low sample_e vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds gate_low

* sampling switch
* The switch, xinput, xoutput and the gate-boost nMOS sit in a deep n-well with their p-well on boot_bot. While the
* plate lags a fast input step, xinput and xoutput hold boot_bot, and with it the gate, midway between input and plate.
xswitch vin gate vout boot_bot sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with xinput and xoutput 350 ohm at ss_hot, tau 1.2 ns on the side

.ends bootstrap_switch
