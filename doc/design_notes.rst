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

- At ff_cold the switch gate dipped to -0.16 V at turn-on, because the charge released by the pull-down reached the gate through the cascode. xgatehigh holds gate_low at vdda while tracking.
- During a full-scale input step the gate stood the boost plus the switch drop above the lagging plate, 2.10 V at ff_cold and 2.0 V at ss_hot against a 1.62 V supply. xoutput holds boot_bot, and with it the gate, midway between input and plate, and the bootstrap capacitor went from 210 to 75 fF (boost near 0.9 vdd).
- At the hold edge the cascode's drain-source reached 2.06 to 2.08 V because the pull-down outran it. The cascode is a wide low-threshold device.
- A long xinv3n, meant to slow the release, pushed sample_e below ground at the hold edge and gave up to 0.58 V of excess. It was reverted.
- A gate_low pre-charge driven from sample_b let the hold edge kick gate_low to 2.18 V. It is driven from sample_e.
- The wide cascode alone let gate_low float to 1.89 V at ss_hot while tracking, through its leakage at 125 C. xgatehigh holds it.
- The Miller kicks of the buf_2 output and the inner inverters put sample, sample_b and sample_d 0.10 to 0.14 V outside the rails. Each has a 9 fF MIM load.

Supply
------

- VDDA rang to 2.078 V at ff_cold and overshot 55 mV at tt through the bond wire when the plates returned to the sampling state. The top level has 55 pF of direct MIM and 55 pF stacked over it behind 7.5 ohm of res_high_po (2 sqrt(L/C) is 7.4 ohm). The overshoot is 2.6 to 3.8 mV at the four corners.
- The first device-stress runs reported 302 mV at the first preset, because the operating point left a middle node at +0.46 V. The bench starts the middle nodes at 0 V, as after a conversion.
- ngspice's control language read $side.gate as a variable named side.gate, so the stress bench's checks are written out in full.

DAC
---

- With its n-well at ground, the middle-node preset pMOS had its drain junction forward biased when a middle node rose to +0.3 V, which leaked 4.35 nA at 125 C. The n-well is on VCM, and the leak is about 8 pA.
- The pMOS half of a VCM transmission gate stays off at ss (0.6 V of source-gate voltage). The VCM path is a single nfet_01v8_lvt.
- The settling bench took 10 minutes, because `tran 10p` caps every step at 10 ps. A 1 ns step with a grid of breakpoints over the 20 ns after the transition brought it to 45 s.
- The VREF decoupling was drawn as 74 x 74 um MIMs, past the 30 x 30 um that the kit draws. It is 60 stacked pairs of 30 x 30 um, with the same 6 ohm damping. The VREF error at the strobe after the half-VREF step stays under 0.001 LSB at tt.
- The preset gate was pumped to -0.96 vdd while a middle node could still be at +0.32 V, which put 2.12 to 2.28 V across the preset device. A 27 fF MIM divides the pump, and the gate goes to -0.77 vdd. The middle nodes still settle within 1 mV in 17 ns of preset at ss_cold.
- The buf_2 edge drove preset 0.13 V below ground at ss_cold. A 19 fF MIM loads it.
- ngspice-45 ignored the pulse count of a PULSE source and pulsed for the whole run, so the breakpoint grid is a PWL source.

DAC layout
----------

- Magic broke the MIM contact when met4 was painted over it afterwards. The script paints every contact last.
- The bottom-plate buses ended 0.04 um past a via2 cut (via2.4a, via2.5). They now reach 0.1 um past it.
- Narrow met3 joints between the large dummy plates broke met3.3c. Neighbouring dummies are joined along their whole side.
- The first drawing put 3.65 fF from each top plate to the substrate and 2.08 fF to vssa, and its half units came out at 0.345 units, because trunks and buses ran beside the middle nodes (22 fF) and top-plate stubs pointed at the dummies. Removing only the stubs raised the worst weight error from 0.06% to 0.41%, since the edge cells then differed from the rest. One strap path with exactly two bridges a cell and closed guards elsewhere, and half units at the top edge with no trunk, gave 3.34 fF of array-side parasitic a side and half units of 0.474 units.
- A middle node's exit crossed a column bus and shorted it to bot_p8. The bus slots were reordered.
- With the half-unit pairs on columns 2 and 6 no single strap path existed, because the checkerboard colours of the top-plate cells were unequal (66 against 63). The pairs sit on columns 2 and 7.
- Buses under the upper cell of a half unit added 0.47 fF to its middle node. The pairs moved to the top row, since buses run only downwards from their units.
- Plate-to-plate coupling of the bottom plates was 381 fF a side. Guard bars are pulled back except beside the bridges and the bus pitch is wider, which gives 299 fF.
- The plan put the bottom-plate buses on met3 under a grounded shield where they pass top-plate straps. In Magic's extraction each met4 strap edge costs about 5 aF/um to the substrate and a shield under a strap 84 aF/um^2, which would have taken the array-side parasitic past its 6 fF budget. The buses run on met2 under their own units' plates instead, where no top-plate strap crosses them, and reach met3 trunks below the dummy ring.

Comparator
----------

- A StrongARM latch of pfet_01v8 inputs never resolved at ss_cold, where their threshold reaches 0.92 to 1.1 V. The latch uses low-threshold devices.
- With plain resistor loads the preamplifier output sat at 0.55 to 0.70 V, which put the input pair in triode at a 0.28 V input (gain 1.9 at tt, 0.37 at ss_hot). A 5 uA nfet sink on each output takes part of the current off the load and holds the output near 0.3 V.
- The offset moved by 0.7 to 1.3 mV over common mode, because the latch offset was divided by a preamplifier gain that rose 16% over that range. A larger latch and a pair length of 0.45 um cut the change to 0.34 mV or less.
- Sinks of w=2 l=2 gave 0.44 to 0.53 mV of input noise. At w=1 l=4 it is 0.29 to 0.44 mV.
- The decision bench stopped with a timestep too small on the clock edge at ss_cold with a 10 ps maximum step. It runs with 20 ps.
- The input steps of the decision bench first landed on the clock edge. They now come 12 ns before it.
- The input check of the offset bench tripped on about 13 uV of kickback. It allows 20 uV plus 2% of the applied input.
- At the crossing of ff, 125 C and 1.62 V the bias current and the load resistance both rose, the preamplifier output went to 0.42 V, and the input pair left saturation at 0.28 to 0.30 V of input. The gain fell to 1.5 to 2 and the offset changed by 2 to 4 mV over common mode. Wider sinks cost bandwidth, and a fifth tail unit with smaller loads dropped the gain under 4. A quarter-scale replica of one side, held at VCM by a small loop on the sink gates, now sets the outputs at 0.23 to 0.25 V at every corner, and the change is at most 0.28 mV there.
- The first replica loop compared a 0.3 V tap with its replica and could not regulate at ff and 125 C, because its input pair had 0.06 V above the nMOS mirror. The replica runs at twice the output level and is compared with VCM itself.
- The sinks (w=8 l=4) sat in triode at ff and 125 C with 0.30 V of saturation voltage. They are w=24 l=4 in four fingers.
- The tail units of w=2 l=1 had 0.13 V across them at a 0.78 V input at ss_cold against 0.19 V needed, which halved the bandwidth. The tail is eight w=16 l=1 units on a local bias, and the pair length is 0.67 um, which leaves 0.20 V across the tail there.
- The input transmission gates joined one inverter after sample fell, before the sampling switches had opened, left no gap before the hold returned, and reached 15 kohm near 0.8 V at ss_cold. Each side has a bootstrapped nMOS switch (0.8 kohm over 0 to 1.2 V) that joins 1.8 to 4.9 ns after sample falls, and the hold is released 2 ns before the join.
- With the larger pair, -1 mV right after +300 mV was left undecided at tt and ss_cold, because the preamplifier outputs recover with about 2.7 ns. An nMOS equalizer shorts them from 2 to 4 ns after each decision until the latch resets.
- The offset moved by up to 0.25 mV between searches, following the order of the search and not the common mode, because the latch decision near its threshold depends on the solver tolerance. The offset bench runs at reltol=1e-4, which leaves about 0.03 mV.
- Bootstrapped switches have no defined boost at the operating point, and one probe found the switch off at 0.78 V at ff and 125 C. Every comparator bench samples before its first decision.
- The join error read 100 to 200 uV too high while the bench compared with the nominal input through separate sample buffers. The copy shares one buffer and measures the sampled and balanced differentials.
- ngspice read `compose values 1.2 -1.2` as a subtraction. The vector is set element by element.
- The offset bench's plate check tripped at 0.75 V at ff and 125 C on kickback at its read time, 17 ns after the edge. It reads the plates before the edge.

- Once the device-stress bench judged the comparator's own input switches, they exceeded the local rails by 124 mV at tt, 165 mV at ss_hot, 250 mV at ss_cold and 188 mV at ff_cold. The plates returned to the sampling state with preset while the comparator was still joined, so the low plate dipped to -0.32 V and pulled boot_bot below ground under xpasson, and the part came at a plate of up to 1.15 V. Four changes to the switch alone left 124 to 196 mV or broke the join-error row. The comparator now parts on its compare pin, which falls at the last decision, a cycle or more before preset, and reports parted 1.4 ns (ff_cold) to 3.3 ns (ss_hot) later. After a reset the plates return only once parted is high.
- With the part moved, the worst pair was the join gate at turn-on, 87 mV over the rails at ss_cold on xcharge, xpass and xpassoff. Release followed join by one inverter, so pass_gate fell while the gate pull-down let go, and the gate dipped to -0.09 V. Release is now the nand output and join follows one inverter later (34 ps at ff_cold, 91 ps at ss_cold), gate_low is pulled to vdda while joined, which lifts the gate through the cascode before xpasson starts, and the cascode is a w=1.26 lvt device. The worst pair is now 61 mV over the rails at tt, 71 mV at ss_hot, 76 mV at ss_cold and 70 mV at ff_cold, every one in a sampling switch at a hold edge. The comparator's own devices stay within 36 to 58 mV, and the join error is 118 to 182 uV.
- A first version delayed join behind release with a long pull-up in its inverter. Join rose 0.4 ns after release, the gate lifted by the pull-up started the boost through xinput before xpasson was on, and xpasson stood 1.98 V from gate to drain at ss_cold. Join comes one minimum inverter after release.
- The join time constant read 0.211 ns on the known-answer stand-in, whose loop is 2.12 kohm into 96 fF (0.204 ns), because the bench took the first time point past each crossing and points lie up to 20 ps apart. The crossings are interpolated.
- The device-stress bench drives the control's edges by PWL, so its plates cannot wait for parted. A first run up to the reset measures the parted edge, and the second run returns the plates 0.4 ns later, the clear-to-output delay of the control in the co-simulation, and checks that parted rose before them. The reset comes at the 3/4-VREF decision with both plates at 0.77 V, for which the input sits at a 0.625 V common mode.
- The second run of the stress bench did not see the vectors of the first, because ngspice keeps vectors with the plot of their run. The part time goes over in a variable.
- The settling bench ran the first transition at +0.3 V alone, where the residue after the move is zero. At other inputs (the settling deck with eight inputs, run by hand at ss_hot on the circuits of commit 25ad556) the plates took 14.9 ns at ±0.05 V, 19.2 ns at ±0.6 V and 84.7 ns at ±1.1 V to settle. Once the equalizer let go, 9.9 ns after the move, a large residue drove one preamplifier output to 0.98 V, the input device of the plate near 0 V went into triode, and its channel kicked the plates by up to 14 LSB over about 100 ns. The bench now runs ten inputs from -1.2 to +1.2 V, the n side moving for a negative one, and reports the worst.
- Cross-gated lvt clamps hold the higher output near 0.42 V at ss_hot, under the tail of an input device with its plate at 0 V. With the clamps alone the plates settled in 3.0 to 3.7 ns at ±1.1 V but 11.1 ns at +1.2 V, and clamps twice as wide gave 3.1 to 3.2 ns at ±1.2 V (hand runs of the settling deck with the comparator changed in the run folder).
- With the clamps the tail sat 0.25 V lower under a full-scale input. After the join bench's balancing step it climbed 0.5 V at 56 mV/ns at ss_cold, held back by the pair's gate-to-well capacitance on the tail, and the gates were still 5.4 mV off the plates 8 ns later against 1 mV (6.0 mV with the wider clamps, 1.3 mV with ten tail units). The pair's n-well is on vdda, which gives 236 uV of join error and a 0.97 ns decision at ss_cold, and 1.41 to 1.95 ns of settling over the ten inputs at ss_hot (CI run at commit fd56c10).
- Ending the equalizer's short at the latch reset itself, through a nand, left the -1 mV decision after +300 mV undecided at tt and ss_cold with the clamps in. The outputs amplified the previous input until the bench moved it 3.6 ns after the reset, and then had to come back from the clamp. The long inverters stay, and the short ends 4.6 ns (ff_cold) to 9.9 ns (ss_cold, ss_hot) after the reset.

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

VCM kick
--------

The kick was taken apart at tt on a copy of the converter deck (extracted array, the rest schematic) with an ammeter in every branch of vcm, with the array's bus voltages read against the extracted capacitances, and with a bench of one side's plate switches alone between ideal VREF and VCM sources. Over the six conversions, the higher side's eight plate switches draw the following from vcm at the first transition. The lower side's draw 0.658 to 0.667 pC at the extra decision.

=================================================================  =================
share                                                              charge
=================================================================  =================
plates, units and their sidewalls (top plate 275 to 287 mV down)   0.431 to 0.448 pC
bus coupling to bot8                                               0.098 pC
buses to the substrate and vssa                                    0.052 pC
half units' middle nodes                                           0.008 pC
drain junctions of the plate switches                              0.048 pC
gate charge of the VCM switches                                    0.014 pC
overlap of the VREF and VCM switches                               under 0.0001 pC
total                                                              0.654 to 0.672 pC
=================================================================  =================

The VCM switch's gate passes 0.6 V 74 ps after the VREF switch's gate has passed 1.2 V, so the two do not conduct together. Without cancellation VCM rose by 1.63 mV within 1 ns, which is the charge on 400 pF. The kit's MIM model is a plain capacitor and no resistance is drawn on vcm, so the schematic has no series resistance in the decoupling path and no spike over the charge step. The 2.71 mV peak of the code-639 conversion is two kicks stacked, the first transition's and the extra decision's 63 ns later. By the next strobe, 15.5 ns after the first transition, the buffer had returned 0.04 to 0.07 pC.

Each cancellation is 56 units, which draw 0.667 pC at tt, and VCM then moves by less than 0.05 mV over each cancelled transition. The cancellation's bottom plate settles about 0.25 ns before the array's, which gives a dip of 0.34 mV that lasts under 1 ns. With 509 pF of decoupling the converter gave these figures (array extracted, the rest schematic; CI run at commit e4102b7, 0.2 ns steps):

======================  =====  ======  =======  =======
figure                  tt     ss_hot  ss_cold  ff_cold
======================  =====  ======  =======  =======
vcm_strobe_error_mv     1.048  0.990   0.917    1.113
vcm_kick_mv             0.851  0.741   0.818    0.991
model_vcm_kick_mv       0.712  0.619   0.607    0.838
code_error_lsb          0      0       0        0
======================  =====  ======  =======  =======

- The first cancellation of 43 units was sized from 0.57 pC and the extracted unit of 22 fF. It drew 0.513 pC, because the schematic unit is 19.85 fF and the plate switches add 0.065 pC. It left +0.38 mV at each first transition and extra decision, and VCM at the strobes reached 1.37 mV at tt.
- With 56 units VCM still reached 1.305 mV at tt and 1.280 mV at ss_hot against the 1.2 mV row, both at the code-514 input. For every input under VREF/4 the quarter decision moves the lower side's plate 7 (32 units) from VREF to VCM, which draws 0.465 pC, and near mid-scale the binary steps that follow move that side's plates 6 to 2 the same way (0.38 pC more). No output of the control marks the quarter decision's move, so it is not cancelled.
- 66 units on the first transition, with 56 on the extra decision, gave 1.235 mV at tt, because the buffer undoes most of a lower VCM before the quarter decision.
- 56 units with 13 rows of decoupling (473 pF) gave 1.125 mV at tt, 1.073 mV at ss_hot and 0.997 mV at ss_cold, but 1.204 mV at ff_cold, where the first transition is cancelled 0.15 mV short. The decoupling is 14 rows (509 pF), about 0.03 mm2 more than 400 pF. With both cancellations switched to VCM the buffer's phase margin is 68.9 degrees at tt with 400 pF, and 63.0 to 65.1 degrees at the four corners with 509 pF. Start-up takes 2.0 to 8.3 us.

Gain at the search's thresholds
-------------------------------

The transition bench finds the transitions at the search's thresholds by bisection, 12 decks of eight conversions, on the extracted array with the rest schematic, at the trim search's code (15 at every corner). Its copies make one part ideal in every deck and leave the cells as they are. The model bench finds the same transitions in the model, from a sweep: 0.02 LSB steps over 3 LSB for the model rows below (commit c90f070), 0.04 LSB steps over 16 LSB since commit e4102b7 (0.404 LSB of gain at tt in the CI run at that commit). Errors are in LSB, the transition less its ideal place, so a negative error above mid-scale and a positive one below it are a gain above 1. The decks ran with three settings: A, 1 ns steps with the A devices' truncation tolerance at 7 (xtrtol=7, the converter deck up to commit 9b44173, runs at commit 0bda14c unless named); B, 0.5 ns with xtrtol=7 (commit c90f070). The converter deck now steps at most 0.2 ns with the default tolerance (commit 6bcc942), and the transition bench has not been run with it.

===========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====
case                         640     384     896     128     768     256     1022    2       offset  gain    fit
===========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====
tt, A (d7ec71a)              -0.246  +0.270  -0.246  +0.199  -0.106  +0.129  -0.106  -0.035  0.018   0.174   0.244
tt, A, ideal comparator      -0.223  +0.223  -0.223  +0.152  -0.035  +0.082  -0.082  -0.012  0.015   0.140   0.202
tt, A, ideal preset          -0.223  +0.223  -0.223  +0.152  -0.106  +0.129  -0.035  -0.035  0.015   0.137   0.203
tt, A, ideal VCM             -0.270  +0.270  -0.270  +0.176  -0.082  +0.129  -0.059  +0.012  0.012   0.173   0.238
tt, B                        -0.246  +0.246  -0.270  +0.223  -0.082  +0.152  -0.035  -0.059  0.009   0.157   0.216
ss_cold, A                   -0.293  +0.270  -0.434  +0.363  -0.223  +0.246  -0.270  +0.328  0.002   0.420   0.187
ss_cold, B                   -0.246  +0.293  -0.481  +0.422  -0.199  +0.270  -0.387  +0.387  -0.007  0.487   0.164
ss_hot, A                    -0.246  +0.141  -0.387  +0.316  -0.152  +0.234  -0.387  +0.176  0.038   0.369   0.154
model tt (c90f070)           -0.21   +0.21   -0.33   +0.31   -0.15   +0.11   -0.43   +0.39   0.013   0.411   0.120
model ss_cold                -0.19   +0.19   -0.23   +0.25   -0.09   +0.07   -0.31   +0.27   0.005   0.298   0.121
model ss_hot                 -0.25   +0.23   -0.39   +0.41   -0.19   +0.17   -0.51   +0.49   0.005   0.508   0.118
model ff_cold                -0.23   +0.23   -0.33   +0.31   -0.13   +0.11   -0.43   +0.39   0.010   0.411   0.138
===========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====

Brackets are 0.023 LSB wide, 0.047 LSB at ss_cold and ss_hot. Under setting A the comparator's input switch and the preset each account for about 0.035 LSB of the transistors' gain at tt, and VCM for none of it; the rest lies in the array, the sampling switches and the plate switches, which no copy makes ideal. The deck's settings move single transitions by up to 0.12 LSB at ss_cold, more than the brackets. Against the model's 0.41 LSB at tt, 0.51 LSB at ss_hot and 0.30 LSB at ss_cold, the transistors' gains differ by 0.24 (A) and 0.25 LSB (B) at tt, 0.14 LSB at ss_hot (A), and 0.12 (A) and 0.19 LSB (B) at ss_cold. The model is high at tt and ss_hot and low at ss_cold, so no one term of it moves all three toward the transistors.

Real-number model
-----------------

- One of five mismatch seeds at ss_hot gave 9.04 bits, because the model took VCM at the mid trim code, 5.4 mV off VREF/2 for that seed. Every threshold of the search leans on VCM. The model bench now trims VCM as the test floor does, at 27 C through the trim package, and takes VCM at the chosen code at the corner (9.79 to 9.82 bits on the five seeds).
- The parameter extraction stopped on the planted MSB-2 fault, since it required equal unit counts on both sides. The unit count is now given per side and plate.
- The first five-seed runs counted unit mismatch twice, once from the kit's MIM draw in the measured plates and once from the model's own draw. The array deck of the parameter extraction sets nominal capacitors, and the model draws the unit mismatch from the run's seed.
- Unequal comparator input capacitances from the two pins (up to 9% apart at ss_cold) cost 0.03 bit. The pins take common-mode charge while the preamplifier output settles after the join, so the extraction now takes the differential charge and gives one figure for both sides.
- The kick charge read 2% low when the current pulse was integrated over the time points of a 1 ns edge. It is the kick capacitor's measured capacitance times its step.
- A free fit of two exponentials to the VCM recovery started 8% above the kick and merged its time constants into pairs with fractions of about 14. The fit now starts at the measured kick and keeps its time constants at least 1.5 times apart, and leaves 12 to 22 uV of misfit.
- The offset search of the extraction took 41 s with a 20 ps step. A wide first search and then windows of 2 mV, with a 100 ps step, give the same offsets within 0.08 mV in 12 to 17 s.
- With its bootstrapped input switches unboosted at the operating point, the comparator's noise read 0.257 mV at a 0.75 V common mode at ff_cold. The noise run stays at 0.30 V, as in the comparator bench, and checks that the switch gate stands more than 0.5 V over its pin.
- The model's gain was 0.53 LSB high at the code-904 input at every corner, because it counted the array-side parasitic (3.3 fF a side) and the half units' middle nodes but nothing that takes charge off the plates. The sampling switch leaves charge on its plate at the hold edge that falls with the input (hold_charge, -4.3 fF against the input at tt, from a block deck of two switches on the drawn array), and the model now adds it, with the top-plate route of sar_adc (2 fF a side).
- A second term, the charge that the comparator's input switch takes at the join (-5.5 fF against the plate at tt, from a deck of the switch alone), was first added in the same way. It gave the model -0.59 LSB of gain at tt against +0.17 LSB from the transistors' transitions, and at ff_cold the model coded 120, 895 and 903 where the transistors coded 119, 896 and 904. That charge stays in the switch while it is on and follows the plate's present level, so it returns as the two plates meet at the decision, where the sampling switch's charge at the hold edge is fixed by the input. The term was removed, and the model gives +0.40 LSB at tt. The deck also drove release and join 2 ns apart, where the comparator now parts them by 34 to 91 ps, and with that timing the slope read -3.2 fF.
- model_gain_agreement missed at ss_cold (0.353 LSB against 0.25), with the transistors coding 905 for the code-904 input and the model 904. Three attempts. First, the join term's removal above, which brought ff_cold from 1.16 LSB to 0. Second, the hold charge as a table through the block deck's seven levels instead of a line: its pedestal changes by 1.8 mV from 0 to 0.2 V and by 0.2 to 0.8 mV a step above, so the line overstates it near mid-scale and understates it at the ends. The model's gain at the thresholds stayed within 0.02 LSB (0.416 at tt, 0.320 at ss_cold), but its fit error rose to 0.24, 0.36 and 0.38 LSB at tt, ss_cold and ff_cold against 0.16 to 0.24 LSB on transistors, and its ENOB fell by up to 0.13 bit, so the line stands (model bench runs on a work tree of commit 9b44173, not committed). Third, the converter's deck run by hand under the sign-off command's start-up file. At ss_cold, with xtrtol=7 it coded 119 and 905 with 1 ns steps, 118 and 905 with 0.5 ns and 118 and 904 with 0.2 ns; with the default tolerance it coded 119 and 904 with 1 ns (542 s) and with 0.2 ns (756 s). With the default tolerance and 1 ns the bench coded all six inputs at tt, ss_cold and ff_cold but 905 at ss_hot (commit 6530a6a), and 0.2 ns coded 904 there (605 s). The code-904 input lies within the simulator's error of a transition at ss, so the converter deck now steps at most 0.2 ns with the default tolerance.
- Runs of the deck by hand without the sign-off command's start-up file (no HSPICE compatibility mode) coded all six inputs at ss_cold under every step and tolerance tried, and were set aside.
- The model bench stopped at its parameter extraction, because the cancellation deck instantiates dac_switch and the bench's cell list in signoff/adc.toml left it out (the converter bench, which has it, ran). dac_switch is now among the model bench's cells.
- The model bench's first sweep across the transitions covered 3 LSB about each threshold. With the planted array fault (an MSB2 unit missing) the code-128 transition lay outside it, the bench stopped without its ENOB, and the fault was not seen to fail model_enob. The sweep covers 16 LSB in 0.04 LSB steps (3208 conversions, 24 s), and the fault reads 7.79 bit at ss_hot.
- In Tcl regular expressions \b is a backspace, so the converter bench's scan for ngspice error lines never matched. It uses \y.

Conversion control flow
-----------------------

- OpenSTA infers no clock-gating check on the and2 of clk_cmp, because the gated clock reaches only a port. The SDC sets the same two checks as data checks on the gate's pins, and moves them to the edges of a clock-gating check with multicycle paths.
- The output delay was first 13.5 ns and gave -0.52 ns of setup slack. The 12 ns settling limit already counts from the output of the kit buffer that drives the switch, so the budget is 12.3 ns.
- At 1.60 V the ss cells are slower at -40 C than at 100 C (0.22 against 0.59 ns of setup slack), so the slow corner is the cold view.
- The flow's port buffering chose a delay cell (clkdlybuf4s15_1, 0.47 ns) for every port until BUFFER_PORTS_ARGS named buf_2, and synthesis read the SDC's period as picoseconds until ABC_CLOCK_PERIOD_IN_PS was set.
- Timing after extract_parasitics alone left 558 drivers without parasitics. The script writes and reads the SPEF, and fails if a loaded driver has none.
- Icarus gives wrong and sticky answers for $isunknown on a concatenation. The reset test checks each output on its own.
- In the CI run at commit 6bcc942 the flow had not finished in its 10 minutes, since the nine converter runs (695 to 924 s each with 0.2 ns steps) and the other benches held all eight cores. It has 30 minutes.
- In the CI run at commit fd56c10 (3786 s in all) the converter runs took 1192 to 1457 s and the flow 1413 s, against 30 minutes each. A converter run at tt with the earlier comparator and one with the clamps took 1270 and 1268 s side by side on the same machine, so the clamps did not slow it. Both benches have 40 minutes.

Open cases
----------

- After an ideal 0.4 pC kick the VCM buffer is back within 0.1 mV in 0.18 to 0.31 us, then overshoots by 0.17 to 0.20 mV, which peaks 0.6 to 0.8 us after the kick and lasts about 1.5 us.
- While the supply ramps, VCM overshoots to 0.88 V at ss_cold (0.75 V at tt), because the first stage winds up while slewing. ready_us still meets its limit.
- The average switching energy of the sequence (2.94 Cu VREF^2 on an ideal array) is 0.38 of the 7.8 CVREF^2 of the asymmetric binary search switching paper, section 4, whose accounting is not given in the text. With the measured capacitances it was 3.9 Cu VREF^2 while the joined comparator input added 8 to 9 units to each top plate. Since the model counts the bottom-plate buses' coupling in the charge of every move it reads 6.03 (tt) and 5.69 Cu VREF^2 (ss_hot) in the CI run at commit fd56c10, with the joined input at about 7 units. The rise has not been taken apart term by term.
- The model's VCM kick during the code-639 conversion peaks at 0.71 mV against 0.85 mV in the transistors at tt, and 0.61 against 0.79 mV at ss_cold, with both cancellations in place (converter at commit 1b12b39). It counts the charge through the plates, the bottom-plate buses' coupling and the cancellation capacitors, but not the drain junctions and gate charge of the plate switches (0.06 pC a 64-unit move, VCM kick above).
- The model's gain at the search's thresholds differs from the transistors' by 0.12 to 0.25 LSB (gain at the search's thresholds, above), high at tt and ss_hot and low at ss_cold. The six codes of the converter do not show it, and model_gain_agreement on them holds only while no input lies within that difference of a transition.
- The joined comparator input is 151 fF a side at tt and 169 fF at ss_hot (the model's parameters in the CI run at commit fd56c10). It attenuates the sampled input and every DAC step alike by about 5%, which raises the input-referred offset and noise of the comparator by as much.
- The capacitance copy of dac_settling holds its comparator joined, so top_cap_ff (3430 fF at ss_hot in the CI run at commit fd56c10) includes the pair and is no longer the array side alone. The gain error is read from the converter instead.
- The join time constant reaches 0.65 ns at ss, 125 C with low passives, under its 1 ns row but with little margin.
- At ff and 125 C (crossings ff_hot_high and ff_hot_low) the plates drift after a ±1.1 or ±1.2 V input has been sampled. At ff_hot_high and +1.2 V the higher plate falls by 1.9 mV/us and the lower one rises by 0.9 mV/us, so the settling bench's value at 1.1 to 1.5 us lies 1.1 to 2.5 LSB from the one at 12 ns, and settle_ns reads 758 to 909 ns there. The comparator's hold switches were ruled out (eight times as long, they left the higher plate's drift unchanged and the lower one's larger), and the devices around the input switches' bootstrap capacitors are suspected but not yet broken down. Over the 375 ns from the hold edge to the last decision the drift would come to 1 to 1.5 mV, an estimate from the rate that no converter run at that corner has checked.
