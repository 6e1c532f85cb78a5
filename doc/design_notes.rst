Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic simulations unless noted.

Conversion control
------------------

- The converter deck hung in its first nanoseconds with the control logic in d_cosim. The Icarus shim of d_cosim reads only the first 32 bits of a port's value, and the logic had a single 50-bit output port. The outputs were split into ports of at most 32 bits (sar_control_cosim).
- The first top-level netlist named the logic's driver inputs ctl_p_d9 in its port list and ctl_p9_d at the drivers, which left every driver input floating and the operating point singular. The generator now derives both names from one list.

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
