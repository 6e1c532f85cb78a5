.subckt bootstrap_switch vin vout sample vdda vssa

* sample drivers
xinv1n sample_b sample vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ one gate and the buf_2 edge
xinv1p sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal edges
xinv2n sample_d sample_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one gate
xinv2p sample_d sample_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum, one gate
xinv3n sample_e sample_d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one gate
xinv3p sample_e sample_d vdda vdda sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum, one gate

* bootstrap capacitor
xcboot boot_top boot_bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 210 ff, ten times the gate node
xcharge vdda gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the capacitor in hold, off while gate is boosted
xbotgnd boot_bot sample_e vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to ground in hold, released after xpasson closes

* gate boost
xpass boot_top pass_gate gate boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the gate rises over a few ns and the top plate keeps within vdd of it
xpassoff boot_top gate pass_gate boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper that xpasson overrides at turn-on, so the capacitor is not drained
xpasson pass_gate sample_d boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts xpass, in deep n-well
xpasskeep pass_gate gate boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps xpass at one vdd, in deep n-well
xinput vin gate boot_bot boot_bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate to the input in track, in deep n-well

* gate discharge
xcascode gate vdda gate_low gate_low sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the boost above vdda, own p-well
xgategnd gate_low sample_e vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xpass at the sampling edge

* sampling switch
* The switch, xinput and the gate-boost nMOS sit in a deep n-well with their p-well on boot_bot, so the body follows the input in track and no terminal pair sees more than vdd.
xswitch vin gate vout boot_bot sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 600 ohm at ss, tau 1.7 ns on the side

.ends bootstrap_switch
