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
