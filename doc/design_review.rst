Design review
=============

The architecture was reviewed before design by reading and hand analysis, with small charge-balance scripts of the switching sequence and no circuit simulation. The findings below are restated in the project's terms, each with the case that fails, its severity, the fix that was made and what covers it now. A second reading of the architecture found two more cases (C1 and C2), which are kept here too.

=== ===================================== ================================================ ================ ===================================================== ================================================================
id  finding                               failing case                                     severity         fix                                                   covered by
=== ===================================== ================================================ ================ ===================================================== ================================================================
R1  half-unit middle nodes go below       After sampling a middle node sits at 0 V, then   blocker          Preset pMOS in its own n-well (on VCM) with its gate  converter bench (middle_node_min_v at every corner); dac_settling
    ground                                falls to -0.45 V at the first transition and                      pumped to about -VDD while preset is high; the        (mid_min_v). The leak was checked by hand at ss_hot (0.02 fC over
                                          -0.9 V when a half unit goes to GND. An nMOS                      preset stays at GND.                                  a conversion); no committed bench covers the leak itself.
                                          preset then conducts and leaks charge off the
                                          array.
R2  VCM decoupling too small for the      64 Cu x 0.3 V pushed into 150 pF gives 2.5 mV    blocker          400 pF of stacked MIM on VCM, settled value taken     dac_settling (vcm_kick_mv, error_12ns_lsb) at tt and ss_hot;
    first transition                      on VCM, half of it on the higher top plate.                       after VCM has recovered.                              converter bench (vcm_kick_mv on code 639).
R3  top-plate parasitic far above 7.6 fF  The comparator input alone is about 13.5 fF,     blocker          Fixed gain correction of 1 - 2^-7 in sar_control,     converter bench at codes 119 and 904 at every corner;
                                          so the gain error reaches 3.3 LSB at 0.92 V.                      derived in the switching page.                        dac_settling (top_cap_ff, charge over swing).
R4  VREF rings through the bond wire      The half-VREF step leaves 26% of its dip at the  major            220 pF of VREF decoupling in the dac, half of it      converter bench (vref_strobe_error_lsb on code 320).
                                          next strobe, 0.42 LSB with 50 pF.                                 behind about 6 ohm.
R5  comparator common-mode range          After the sign decision the common mode lies     major            Range 0.28 to 0.78 V, pfet_01v8_lvt pair in its own   comparator bench at 0.30, 0.60 and 0.78 V (ss_cold row, all
                                          between 0.30 and 0.75 V, and a pMOS pair cannot                   n-well, nfet sinks that hold the preamplifier output  corners run); comparator_offset over 0.30 to 0.75 V.
                                          reach 0.95 V at ss_cold.                                          near 0.3 V. The nMOS fallback pair was not needed.
R6  1 mV trim step below one res_high_po  12 uA needs 83 ohm segments, under the smallest  minor            Each fine segment is two 5.73 x 1.66 um devices in    vcm_trim (trim_step_mv beside the chosen code, error_pct,
                                          device with its heads.                                            parallel.                                             untrimmed_error_mv) on 40 samples at tt.
R7  phase-margin rule too loose           A unity-gain frequency at the second pole gives  minor now,       Unity-gain frequency at most 0.6 gm2/(2 pi CL), gm2   vcm_buffer_loop at every corner (phase_margin_deg, judged;
                                          about 33 degrees with the zero and the mirror    major for a      of 2.09 mS at ss_hot into 400 pF.                     phase_margin_2x_deg with twice the decoupling, printed).
                                          pole.                                            second channel
C1  comparator offset that changes with   The last decisions fall at common modes from     major            Offset bench with mismatch at 0.30, 0.45, 0.60 and    comparator_offset_shift, the project's own row (0.6 mV, five
    common mode is never simulated with   0.30 to 0.75 V. Without mismatch the offset is                    0.75 V. The model is to take the measured offset      seeds at tt and ss_cold). The model's term waits for the model.
    mismatch                              zero by symmetry, so a change of offset that                      against common mode once it exists.
                                          puts steps in the transfer curve is never seen.
C2  the start-up row passes when the      A bias left in its zero-current state settles    major            vcm_startup prints no ready_us unless the settled     vcm_startup at every corner, and the planted fault
    buffer never starts                   VCM near 0 V and is within 0.6 mV of that at                      VCM lies within 15.5 mV of VREF/2 and the bias        bias_never_starts (start-up device left out), which must fail it.
                                          once, so ready_us meets its limit.                                current lies between 2.5 and 10 uA.
=== ===================================== ================================================ ================ ===================================================== ================================================================

The gain correction of R3 was later removed, and the comparator's input switches cancel its capacitance instead (V5 below). The model takes the offset against common mode of C1 from its own search with each run's mismatch, at every corner that it runs.

The six DC inputs of the converter bench reach these cases: codes 119 and 904 (the largest inputs, gain), 896 (the 0.75 V decision), 639 (the quarter-VREF decision after the VCM kick), 320 (the 11-decision path and VREF) and 514 (middle nodes near mid-scale).

Review of the first converter
-----------------------------

The first converter was read as at a design review: its cells, benches, signoff report and the waveforms of the whole converter at tt and of the settling bench at ss_hot. The findings and what was done about them follow.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 9 33

   * - id
     - finding
     - fix
     - severity
     - covered by
   * - V1
     - The settling bench reached its operating point at ss_hot only through ngspice's transient fallback, because the capacitance copy of the array left its other top plate and its middle nodes on capacitors alone.
     - Each of those nodes has 1 Gohm to ground. Its time constant is tens of microseconds, so the 10 ns sweep still measures the capacitors alone.
     - major
     - dac_settling at every corner that runs it, with no fallback note in the signoff report.
   * - V2
     - VDDA had no on-chip decoupling. It dipped 110 mV and overshot 55 mV at tt when the plates returned to the sampling state, and rang to 2.078 V at ff_cold.
     - 55 pF of direct MIM and 55 pF stacked over it behind 7.5 ohm of res_high_po in the top level. The overshoot is now 2.6 to 3.8 mV.
     - major
     - converter (vdda_overshoot_mv), project row vdda_overshoot at every corner.
   * - V3
     - No bench checked device voltages. The switch gate dipped to -0.17 V at turn-on at ff_cold.
     - The dip and four more stress cases were mended in the sampling switch and the preset (design notes, sampling switch and DAC). A deck drives both sampling switches and the preset through full-scale steps with the decoupling in place.
     - major
     - device_stress (excess_mv), project row device_stress at every corner, at most 100 mV.
   * - V4
     - Four cells put each size's reason on the line below its device.
     - Every reason stands beside its device as a trailing comment, in the generated ladder too.
     - minor
     - reading of the cells.
   * - V5
     - The fixed digital gain correction rounded the code twice, which cost about 0.5 bit of ENOB and left double-width and unused codes.
     - The correction is gone and the output is the raw code. The comparator's inputs are cut from the top plates and held at VCM while sampling, then joined, so its capacitance attenuates input and DAC alike. The remaining gain error comes from the array-side parasitic and is derived in the switching sequence page.
     - blocker
     - converter (gain_error_lsb) at every corner; converter_typical and converter_corners on the raw code.
   * - V6
     - Each conversion starts from a VCM that depends on the codes before it.
     - None in the circuit. The converter prints the carry-over, and the model carries VCM as a state that each DAC move kicks and the buffer's measured recovery pulls back.
     - major for ENOB
     - converter (vcm_carry_mv) at every corner.
   * - V7
     - The comparator's own offset had a sigma near 8 mV over five seeds, and it is the converter's offset.
     - The input pair is 64 um^2 a device, which the input switches allow because its capacitance no longer sets the gain error. Five seeds at tt give a sigma of 1.33 mV (20 seeds 1.88 mV), limited by the lvt pMOS matching against the pair's capacitance, the join time constant and the tail headroom at ss_cold. An offset calibration is later work.
     - major for the datasheet
     - comparator_offset (offset_mv, stretch row comparator_offset_sigma); converter on five seeds (offset_lsb, stretch row converter_offset_sigma).

Review of the plan for the model and the drawn array
----------------------------------------------------

The plan for the model, the drawn array and the remaining logic was read against the specification, the budgets and the locked rows before that work. F1 is the same case as V5.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 9 33

   * - id
     - finding
     - fix
     - severity
     - covered by
   * - F1
     - A rescaled code rounds twice, which leaves the model under 9.3 bits without any fault, so the planted array fault could never be shown to fail the ENOB row.
     - As V5. The ENOB budget is stated for a -0.5 dBFS sine, whose plain 10-bit quantization gives 9.92 bits.
     - blocker
     - model bench at ss_hot (model_enob, locked, and model_enob_seeds on five seeds), and the fault msb2_unit_missing, which must fail model_enob.
   * - F2
     - A device-stress row held to the supply itself fails on any inverter at the supply's peak, since every gate already has the full rail across it.
     - The stress is judged as the excess of a terminal pair over the local vdda to vssa at the same instant.
     - major
     - device_stress (excess_mv), project row device_stress at every corner.
   * - F3
     - Signoff draws mismatch only for rows with samples, and the locked ENOB row has none, so the comparator's offset against common mode at ss_hot would have had no source at ss_hot.
     - A project row on the model's ENOB at ss_hot on five seeds, whose block simulations carry each seed's mismatch; comparator_offset_shift at ss_hot as well; the unit sigma from the kit's MIM matching, drawn by the model from the run's seed.
     - major
     - model bench at ss_hot with five samples (model_enob_seeds); comparator_offset at ss_hot (comparator_offset_shift).

Review of the model, flow and datasheet landing
-----------------------------------------------

The landed converter, model, flow, trim and datasheet were read as at a design review: a clean CI run, the device-stress waveform broken down device by device, the array's extraction reduced to its capacitance matrix, the model on 48 inputs beside the search's thresholds, the transistors on six inputs that no bench uses, and the README, datasheet and trim tried as a new user and a test floor would. Rows marked as later work are covered by the drawn comparator, trim and datasheet work, or by the two-channel macro.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 9 33

   * - id
     - finding
     - fix
     - severity
     - covered by
   * - W1
     - The comparator parted on sample, a cycle after preset had returned the plates. At ss_cold the low plate fell to -0.27 V while joined, and the part came at a plate of 1.15 V, 250 mV over the rails on the input switch's cascode.
     - The control has a compare output that rises with the hold edge and falls on the edge that reads the last decision, and the comparator joins and parts on it. The input switch has a w=1.26 lvt cascode, gate_low held at vdda while joined, and release ahead of join at turn-on. A reset clears compare at once and returns the plates only once the comparator reports parted (G6).
     - blocker for a release
     - device_stress at every corner, with conversions that end at plates of 0.75 to 0.78 V and a reset mid-conversion; the comparator's join rows at every corner.
   * - W2
     - The model's gain was 0.13% high. It coded 1 LSB high on three of six inputs that no bench uses and on 23 of 48 inputs beside the thresholds, and model_agreement sat exactly at its 1 LSB limit at every corner.
     - The model adds the charge that the sampling switch leaves on its plate at the hold edge, from a block deck of two switches on the drawn array, and the top-plate route of sar_adc. A join charge of the comparator's input switch was tried and left out, since it returns as the plates meet (design notes, real-number model). The transition bench finds the transistors' gain to 0.05 LSB (tt, ss_cold and ss_hot run); its copies with an ideal comparator, preset or VCM at tt leave 0.14, 0.14 and 0.17 LSB of its 0.17 LSB, so the rest lies in the array and its switches. The model's gain at the same transitions differs from the transistors' by 0.12 to 0.25 LSB; the six codes agree once the converter deck steps at most 0.2 ns with the default truncation tolerance, since the code-904 input lies near a transition at ss.
     - major
     - converter at every corner (model_error_lsb, gain_error_lsb, model_gain_error_lsb, project row model_gain_agreement); the transition bisection (`make transitions`), recorded in the design notes.
   * - W3
     - The first DAC transition kicked VCM by 2.71 mV at tt, and VCM sat up to 1.49 mV off idle at the quarter-VREF strobe and 2.13 mV after the extra decision's move.
     - A capacitor of 56 MIM units is switched from GND to VCM at the first transition and another at the extra decision's 64-unit move, each drawing 0.667 pC at tt against 0.654 to 0.672 pC of the move, and both return to GND at the output cycle. The quarter decision's 32-unit move is not marked by the control and is not cancelled, so the VCM decoupling grew from 400 to 509 pF. The kick's charge account is in the design notes.
     - major for the second channel
     - converter at every corner (vcm_strobe_error_mv, project row vcm_strobe_error).
   * - W4
     - The model's VCM kick counted only the charge through the plates, 1.83 against 2.71 mV.
     - The model adds the bottom-plate buses' coupling to each other and to ground from the extracted array to the charge of every move, and the cancellation capacitors' charge at their rise and fall from a block deck of the cell.
     - minor
     - converter (the model run on the same six inputs).
   * - W5
     - The trim tool replaced its readings when the output named the input, passed a die it could not trim with exit 0, wrote its file with mode 0600, refused a UTF-8 byte-order mark and named only the first bad row.
     - Later work on the trim.
     - major for a test floor
     - tests of the trim package, with that work.
   * - W6
     - The datasheet's pins matched no view, the control had no start input, the trim pins sit in the vddd domain while the ladder's switches sit on vdda, and the datasheet left out the input sampling capacitance, the VREF charge, the digital power and the clock-to-code timing.
     - Later work: a start input with the two-channel macro, the trim pins shown at unequal supplies, and the missing figures in the datasheet.
     - major for an integrator
     - logic bench, a ladder run at vddd 1.62 V with vdda 1.98 V, datasheet, with that work.
   * - W7
     - The converter tied the trim pins to code 16, which leaves VCM 0.16% high at tt.
     - The converter runs at the code that the production trim search picks at its corner, with mismatch off (code 15 at tt).
     - minor
     - converter at every corner.
   * - W8
     - `make plots` and `make netlists` failed on a clean machine, the README's converter command started six simulations without saying so, and the tool list left out OpenROAD, Yosys, the flow scripts and KLayout's Python module.
     - Later work on the README.
     - minor
     - a clean clone, with that work.
   * - W9
     - The bench library and the model include each other, the board is written out in twelve decks, and the model's text parser sits inside sar_model.sv.
     - Later work: one measurement library, one board include, and the parser moved out of the model.
     - minor
     - reading, and each changed bench run at tt, with that work.
   * - W10
     - The decoupling (400 pF on VCM, 220 pF on VREF, 110 pF on VDDA) is 0.21 to 0.23 mm2 of a 0.25 to 0.27 mm2 macro, and the datasheet left out the VDDA decoupling.
     - Later work: stated in the datasheet, and revisited when the macro is assembled.
     - major for the product, not for a row
     - datasheet, with that work.

Review of the plan for the second channel and the drawn comparator
------------------------------------------------------------------

The plan for the two-channel macro, the start input and the drawn comparator was read against the specification, the locked rows and the measured figures of the landed design, by reading, small charge-balance scripts and one simulation of the sampling switch alone at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 9 33

   * - id
     - finding
     - fix
     - severity
     - covered by
   * - G1
     - The buffer's recovery time constant is 160 ns or more into 400 pF, so at least 1.29 mV of the first kick is left at the quarter-VREF strobe with one channel and 2.58 mV with two in step, against 1.2 mV, and more decoupling costs phase margin.
     - The input-independent first kick and the extra decision's 64-unit move are cancelled at their source by capacitors switched from GND to VCM at those transitions (W3).
     - blocker
     - converter (vcm_strobe_error_mv) at every corner now; the two-channel converter and the model at every start offset with the second channel.
   * - G2
     - A sampling switch left tracking loses its boost through the cascode's leakage, so a start held low for a PWM period would sample with a 100 ns time constant.
     - Later work: the control idles in hold while start is low, and a start begins three tracking cycles.
     - major
     - a run with start held low for 100 us at ss_hot, with the second channel.
   * - G3
     - Staggered starts do not keep the two channels' kicks apart, since every offset puts one channel's first kick within two cycles before some of the other's strobes.
     - Later work: a start per channel, and the VCM budget held at every offset.
     - major
     - the model at every start offset and the worst offset on transistors, with the second channel.
   * - G4
     - The two-channel converter doubles the devices, 480 to 1030 s a run, which pushes CI past 30 minutes.
     - Later work: one dual run timed first, simultaneous mode at four corners in CI, the rest as make targets.
     - major
     - the CI time, reported with the second channel.
   * - G5
     - Codes are integers, so a crosstalk limit judged on codes only tells whether a code changed.
     - Later work: crosstalk as channel a's decision residue at each strobe, from the model.
     - minor
     - the model's crosstalk figure, with the second channel.
   * - G6
     - The asynchronous reset cleared the comparator's enable in the same instant as the plates, so the comparator was still joined for the 1 to 2 ns of its parting while the plates swung.
     - A reset clears compare at once, and the plates, preset and sample return only once the comparator's parted output is high. Until then the search holds its state.
     - minor
     - reset test (the plates have not moved 1 ns after a mid-conversion reset, no unknown output); logic bench (every plate return with compare low and parted high, ten resets mid-search); device_stress with a reset mid-conversion.

Review of the comparator-timing landing
---------------------------------------

These findings came from runs outside the committed benches: the device-stress measurement on the control's own sequence through the macro's edge buffers, and the first transition of the settling bench at other inputs.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 9 33

   * - id
     - finding
     - fix
     - severity
     - covered by
   * - T1
     - The device-stress row read as the worst over full-scale inputs and resets, but covers only the bench's scripted edges. The control's own hold edges stress xpass more.
     - The row says so.
     - minor
     - datasheet.
   * - T2
     - Settling was benched only at +0.3 V, where the residue is zero. At ±1.1 V an input device of the preamplifier went into triode and kicked the plates well past 12 ns.
     - Output clamps, and the pair's n-well on vdda.
     - major
     - dac_settling over ten inputs at ss_hot.
