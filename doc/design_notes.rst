Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic simulations unless noted.

Conversion control
------------------

- The converter deck hung in its first nanoseconds with the control logic in d_cosim. The Icarus shim of d_cosim reads only the first 32 bits of a port's value, and the logic had a single 50-bit output port. The outputs were split into ports of at most 32 bits (sar_control_cosim).
- The first top-level netlist named the logic's driver inputs ctl_p_d9 in its port list and ctl_p9_d at the drivers, which left every driver input floating and the operating point singular. The generator now derives both names from one list.

Sampling switch
---------------

- At turn-on the bottom-plate and gate pull-downs let go before the gate of the boosting pMOS had discharged, which kicked the bootstrap capacitor's bottom plate and the switch gate to -0.1 to -0.35 V. A third inverter now releases them only after that pMOS has closed.
- At ff_cold a full-scale rising step put 2.1 V across the switch gate and the top plate for 0.7 ns, because the gate rose in about 1 ns while the 2.5 pF plate lagged. The switch length went to 1 um so that its gate rises over a few ns.
- With the slower gate, the turn-off and charging devices pushed charge into the floating bottom plate, and the boost fell to 1.19 V at ss_hot. The turn-off device is now a weak keeper (L = 1 um), and the boost is 1.49 V.

DAC
---

- With its n-well at ground, the middle-node preset pMOS had its drain junction forward biased when a middle node rose to +0.3 V, which leaked 4.35 nA at 125 C. The n-well is on VCM, and the leak is about 8 pA.
- The pMOS half of a VCM transmission gate stays off at ss (0.6 V of source-gate voltage). The VCM path is a single nfet_01v8_lvt.
- The settling bench took 10 minutes, because `tran 10p` caps every step at 10 ps. A 1 ns step with a grid of breakpoints over the 20 ns after the transition brought it to 45 s.
- ngspice-45 ignored the pulse count of a PULSE source and pulsed for the whole run, so the breakpoint grid is a PWL source.

Comparator
----------

- A StrongARM latch of pfet_01v8 inputs never resolved at ss_cold, where their threshold reaches 0.92 to 1.1 V. The latch uses low-threshold devices.
- With plain resistor loads the preamplifier output sat at 0.55 to 0.70 V, which put the input pair in triode at a 0.28 V input (gain 1.9 at tt, 0.37 at ss_hot). A 5 uA nfet sink on each output takes part of the current off the load and holds the output near 0.3 V.
- The offset moved by 0.7 to 1.3 mV over common mode, because the latch offset was divided by a preamplifier gain that rose 16% over that range. A larger latch and a pair length of 0.45 um cut the change to 0.34 mV or less.
- Sinks of w=2 l=2 gave 0.44 to 0.53 mV of input noise. At w=1 l=4 it is 0.29 to 0.44 mV.
- The decision bench stopped with a timestep too small on the clock edge at ss_cold with a 10 ps maximum step. It runs with 20 ps.
- The input steps of the decision bench first landed on the clock edge. They now come 12 ns before it.
- The input check of the offset bench tripped on about 13 uV of kickback. It allows 20 uV plus 2% of the applied input.
- At the crossing of ff, 125 C and 1.62 V the bias current and the load resistance both rise, the preamplifier output goes to 0.42 V, and the input pair leaves saturation at 0.28 to 0.30 V of input. The gain falls to 1.5 to 2 and the offset changes by 2 to 4 mV over common mode. Wider sinks cost bandwidth, and a fifth tail unit with smaller loads dropped the gain under 4, so both were reverted. This case is open and listed.

VCM ladder
----------

- The first ladder gave a 0.973 mV step, because the estimate of the res_high_po heads was off. The coarse device length was set to 25.25 um for a 1.000 mV step at 12.0 uA.

VCM buffer
----------

- A start-up pull-up of pfet_01v8 w=0.42 l=20 stopped the ss models ("Pclm is not positive"). It is l=15 now.
- At ff_cold the start-up node stayed at 0.67 V, so start-up current kept flowing in normal operation. The pull-down (nfet_01v8 w=1 l=1) was too weak against the pull-up at 1.98 V. At w=4 l=0.5 the node sits at 12 mV.
- At ff, 125 C and 1.62 V (a crossing run) the buffer offset was -7.3 mV. The mirror diode sat at 0.73 V and left the input pair 0.154 V of drain-source voltage against a saturation voltage of 0.142 V. The mirror went from w=4 l=8 to w=8 l=4, which set the diode at 0.59 V and the offset at +0.6 mV.
- The untrimmed VCM sigma was 2.2 mV. Doubling the input pair area to 120 um^2 brought it to 1.6 mV.
- The second-stage gm was 1.96 mS at ss_hot, under the 2 mS that the phase margin needs into 400 pF. The output current mirror went from 26 to 28 reference units (2.09 mS).
- The loop and start-up benches took 35 s and 57 s. One loop copy switched between the 1x and 2x decoupling, and a 50 ns step over 40 us, brought them to 13 s each.
- Vectors of the operating point were lost after the .ac runs of the loop bench. The bench now names its plots.

Open cases
----------

- At ff_cold the sampling switch's gate dips to -0.17 V for at most 0.14 ns at turn-on (2.15 V from vdda), and a node of the bootstrap overshoots VDD for at most 0.04 ns at turn-off. Track, hold and the full-scale step stay within VDD.
- While preset is high the preset pMOS gate stands 2.2 V (ss) to 2.5 V (ff_cold) from its n-well. The channel is inverted then, so the oxide sees at most 1.9 V.
- vdda has no on-chip decoupling, and through the bond wire it rings to about 2.06 V at ff. Decoupling at the top level is to be added.
- After an ideal 0.4 pC kick the VCM buffer is back within 0.1 mV in 0.18 to 0.31 us, then overshoots by 0.17 to 0.20 mV, which peaks 0.6 to 0.8 us after the kick and lasts about 1.5 us.
- While the supply ramps, VCM overshoots to 0.88 V at ss_cold (0.75 V at tt), because the first stage winds up while slewing. ready_us still meets its limit.
- The comparator input is 16 to 17 fF at tt against the 13.5 fF of the top-plate budget, and its preamplifier bandwidth is 190 to 290 MHz against about 300 MHz. The measured top-plate parasitic of a side is still 14.4 to 17.4 fF over the corners (dac_settling, top_cap_ff).
- At ss_hot the operating point of the dac_settling bench converged only through ngspice's transient fallback, so a node may start unsettled. The cause has not been examined yet.
- The converter bench steps at most 1 ns with the usual truncation tolerance (xtrtol=7). Its 1-LSB code errors at ss_cold and ss_hot have not been compared with a run at a finer step.
- The average switching energy from the logic bench (2.94 Cu VREF^2) does not match the 7.8 CVREF^2 of the asymmetric binary search switching paper, section 4, whose accounting is not given in the text.
