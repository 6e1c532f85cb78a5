lilsar_vcm_trim datasheet
=========================

lilsar_vcm_trim is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on SKY130 (sky130A) for motor-current and position channels. It converts a differential input of ±VREF (±1.2 V, 1 LSB = 2.344 mV) in 16 cycles of a 32 MHz clock and puts out the raw offset-binary code with a valid strobe. The conversion uses the asymmetric binary search with monotonic switching between VREF, VCM and GND, so that the first comparison is made against a quarter of VREF and the switching energy stays low. VCM is made on chip from VREF by a res_high_po ladder with a 5-bit trim on pins and a Miller buffer with 509 pF of MIM decoupling, and it is trimmed once in production.

Every figure below names its run, its corner and its view. Unless noted, the run is the CI run of 2026-12-26 at commit fd56c10, in which .ci/run ran `signoff run` on signoff/adc.toml and signoff/dac_array.toml in a clean clone (3786 s on 8 cores). "Extracted" means that the DAC unit array is its drawn layout, extracted for capacitance by signoff, with every other block as its schematic (hand-written SPICE with junction areas and estimated wire loads). "Schematic" means that the bench holds no drawn block. "Model" is the real-number SystemVerilog model, whose parameters come from block simulations at the same corner in the same run.

Block diagram
-------------

::

   inp ──[bootstrap_switch]──┬─ top_p ─┐                        ┌──────────────┐
                             │         ├─[comparator]─ outp/n ─►│ sar_control  │─► code[9:0], valid
   inn ──[bootstrap_switch]──┼─ top_n ─┘  ▲ clk_cmp, compare    │              │◄─ clk, rst_n
                             │            │         parted ────►│              │
                             │            └─────────────────────│              │
                   [dac_array 2 x 131 units]                    └──────┬───────┘
                             │ bottom plates                           │ sample, preset, cancel_first/extra,
                   [dac_switch x 18] ◄────────── ctl_p/ctl_n ──────────┘ ctl_p[17:0], ctl_n[17:0]
                    │      │      │
                  VREF    VCM    GND
                    ▲      ▲
                    │      ├──[2 x 56-unit kick cancellation, GND to VCM]
     vref pin ──────┤      └──[vcm_buffer + 509 pF]◄─ vcm_tap ─[vcm_ladder]◄─ trim[4:0]
                    └──────────────────────────────────────────────┘

Pins
----

========= ========= ======= ==============================================================
pin       direction domain  function
========= ========= ======= ==============================================================
inp, inn  input     vdda    differential analog input, 0 to VREF each, common mode VREF/2
vref      input     vdda    reference, 1.2 V from the board
trim[4:0] input     vddd    VCM ladder code, 1 mV a step, 16 at mid-range
clk       input     vddd    conversion clock, 32 MHz
rst_n     input     vddd    asynchronous reset, active low
code[9:0] output    vddd    conversion result, offset binary, held until the next result
valid     output    vddd    high for one clock cycle when code is new
vdda      supply            analog supply, 1.62 to 1.98 V
vddd      supply            logic supply, 1.62 to 1.98 V
vssa      supply            ground
========= ========= ======= ==============================================================

Operating conditions
--------------------

=============================== ================= ==============================================
parameter                       value             note
=============================== ================= ==============================================
temperature                     -40 to 125 C
vdda, vddd                      1.62 to 1.98 V
VREF                            1.2 V             through 0.3 ohm and 1.5 nH behind 1 uF, as benched
input source impedance          100 ohm           as benched, 2 ns edges
clock                           32 MHz            from 50 ohm with 1 ns edges into a kit buffer
differential full scale         ±1.2 V
=============================== ================= ==============================================

Timing of a conversion
----------------------

A conversion takes 16 cycles of clk (500 ns). The control changes its outputs on the falling edge of clk and strobes the comparator on the rising edge.

======= ==========================================================================================
cycle   action
======= ==========================================================================================
0 to 2  the inputs are tracked on the top plates, and the sampling switches open on the falling edge in cycle 2, where compare rises and the comparator joins the top plates
3       sign decision; the higher side's plates below the MSB move to VCM, and the first cancellation capacitor joins VCM
4       decision against VREF/4
5 to 13 the remaining decisions, 9, 10 or 11 in all, depending on the input range; an input between VREF/4 and 3/4 VREF takes the extra decision against VREF/2, whose 64-unit move to VCM joins the second cancellation capacitor
        compare falls on the edge that reads the last decision, and the comparator parts from the plates before they move again
14      code and valid are put out, the plates return to the sampling state, the half units' middle nodes are preset, and both cancellation capacitors return to GND
15      valid falls, and the sampling switches close on the falling edge
======= ==========================================================================================

The input is sampled at the falling edge of cycle 2, and its code is valid at the falling edge of cycle 14, 375 ns later.

The first transition and the extra decision's move each draw about 0.66 pC from VCM whatever the input, since they move 64 units of one side from VREF and GND to VCM. A capacitor of 56 MIM units is switched from GND to VCM on the same edge and draws the same charge, so VCM moves by under 0.05 mV over each of these transitions. The quarter decision's 32-unit move is not cancelled and is taken by the decoupling.

A reset (rst_n low) clears compare at once. The comparator's parted output rises 1.4 to 3.3 ns later, and only then do the plates, preset and sample return to the sampling state. Until parted is high the search holds its state, so the comparator is never joined to plates that are moving.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 22 26 12 10 8 6

   * - parameter
     - condition
     - value
     - limit
     - run
     - corner
     - view
   * - resolution and code
     - offset binary, centre of code k at (k - 511.5) LSB
     - 10 bit, all 1024 codes in use
     -
     - logic (every code centre)
     -
     - model, ideal array
   * - conversion rate
     - 32 MHz clock, 16 cycles
     - 2 MS/s
     -
     -
     -
     -
   * - code error, six DC inputs
     - centres of codes 119, 320, 514, 639, 896 and 904, no mismatch, trim code 15 from the trim search
     - 0 LSB at each corner
     - 2 LSB
     - converter
     - tt, ss_hot, ss_cold, ff_cold
     - extracted
   * - offset of the line through the six codes
     - no mismatch
     - 0 LSB at each corner
     -
     - converter
     - all four
     - extracted
   * - offset spread
     - five mismatch seeds
     - sigma 0.59 LSB
     - reported
     - converter
     - tt
     - extracted
   * - gain error at full scale
     - 512 LSB from mid-scale, from the same line; from the transition bench's line through eight transitions (make transitions, design notes, runs before the comparator's output clamps)
     - 0 LSB at each corner; 0.16 to 0.17 LSB (tt), 0.37 LSB (ss_hot), 0.42 to 0.49 LSB (ss_cold) from the transitions
     -
     - converter
     - all four
     - extracted
   * - worst code off the line
     - five mismatch seeds
     - 0.42 to 0.62 LSB
     - 2 LSB (project)
     - converter
     - tt
     - extracted
   * - ENOB near Nyquist
     - -0.5 dBFS, 2039 cycles in 4096 samples, kT/C, comparator noise estimated from .noise, unit mismatch, VCM trimmed at 27 C
     - 9.84 bit (ss_hot), 9.84 bit (tt); 9.79 to 9.84 bit on five seeds at ss_hot
     - 9.3 bit at ss_hot
     - model
     - ss_hot, tt
     - model
   * - worst INL and DNL sigma
     - 500 arrays at 1% unit mismatch, end-point line
     - INL 0.316 LSB, DNL 0.458 LSB (code 640)
     - INL 0.45 LSB (stretch)
     - model
     - tt
     - model
   * - model against transistors
     - six DC codes, model noise off
     - 0 LSB at each corner; difference of the gains 0 LSB (project row, 0.25 LSB)
     - 1 LSB
     - converter
     - all four
     - model and extracted
   * - unit count
     - 131 a side, two half units of two units in series, 93 shorted dummies
     - 262
     -
     - switching sequence page
     -
     - extracted
   * - unit capacitance
     - cap_mim_m3_1, 3 x 3 um, from the MSB plate
     - 22.02 fF (tt), 25.66 fF (ss_hot)
     -
     - model (array_charge)
     - tt, ss_hot
     - extracted
   * - top-plate capacitance besides the units
     - array side of the comparator's switches / comparator joined after sampling
     - 3.34 fF / 151 fF (tt), 169 fF (ss_hot) a side
     - 6 fF array side (budget)
     - model (array_charge, comparator)
     - tt, ss_hot
     - extracted / schematic
   * - average switching energy
     - 1024 code centres, C the unit, VCM charge counted at VCM
     - 2.94 C VREF^2 on the ideal array; 6.03 (tt) and 5.69 (ss_hot) with the measured capacitances and the buses' coupling
     -
     - model
     - tt, ss_hot
     - model
   * - analog power while converting
     - supply and VREF, six conversions
     - 0.412 mW (tt), 0.380 mW (ss_hot), 0.273 mW (ss_cold), 0.475 mW (ff_cold)
     - 1.2 mW at tt (design sum 0.6 mW)
     - converter
     - all four
     - extracted
   * - DAC settling after the first transition
     - to 0.5 LSB, VCM buffer loaded, differential inputs of ±0.05, +0.15, +0.3, ±0.6, ±1.1 and ±1.2 V
     - 1.41 to 1.95 ns, the longest at -1.2 V
     - 12 ns at ss_hot
     - dac_settling
     - ss_hot
     - extracted
   * - comparator decision
     - 1 mV, clock edge to a valid output
     - 0.968 ns
     - 5 ns at ss_cold
     - comparator
     - ss_cold
     - schematic
   * - comparator input noise
     - estimate from .noise, latch left out
     - 0.127 to 0.162 mV rms
     - 0.47 mV (project)
     - comparator
     - all four
     - schematic
   * - comparator input switches
     - join after the sampling switches open, hold to join gap, join time constant, error left by the join
     - at least 1.04 ns, 0.74 ns, at most 0.213 ns, at most 236 uV (worst of four corners)
     - 0.5 ns, 0.1 ns, 1 ns, 586 uV (project)
     - comparator
     - all four
     - schematic
   * - comparator offset spread
     - five mismatch seeds, mean over common modes of 0.30 to 0.75 V
     - sigma 0.99 mV
     - reported
     - comparator_offset
     - tt
     - schematic
   * - VCM before trim
     - mid code 16, 40 mismatch seeds
     - sigma 1.65 mV
     - reported
     - vcm_trim
     - tt
     - schematic
   * - VCM after trim
     - 40 mismatch seeds, error against VREF/2
     - at most 0.083%
     - 0.1%
     - vcm_trim
     - tt
     - schematic
   * - VCM after a trim at 27 C, read at -40 and 125 C
     - the same 40 seeds
     - at most 0.090% (-40 C) and 0.096% (125 C)
     - 0.1% (stretch)
     - vcm_trim
     - tt at 27, -40 and 125 C
     - schematic
   * - trim step
     - beside the chosen code, 40 seeds
     - 0.98 to 1.01 mV
     -
     - vcm_trim
     - tt
     - schematic
   * - VCM buffer phase margin
     - into the DAC and the decoupling capacitor
     - 63.0 to 65.1 deg with 509 pF and both cancellation capacitors
     - 50 deg
     - vcm_buffer_loop
     - all four
     - schematic
   * - VCM start-up
     - supply ramp to VCM within 0.6 mV
     - 1.99 to 8.28 us
     - 20 us
     - vcm_startup
     - all four
     - schematic
   * - VDDA overshoot
     - die side of the bond wire, six conversions
     - 2.99 to 4.57 mV
     - 20 mV (project)
     - converter
     - all four
     - extracted
   * - VCM at the comparator's strobes
     - against its idle value, every strobe of the six conversions, worst
     - 1.070 mV (tt), 1.008 mV (ss_hot), 0.934 mV (ss_cold), 1.135 mV (ff_cold)
     - 1.2 mV (project)
     - converter
     - all four
     - extracted
   * - device stress over the local rails
     - the device_stress bench's scripted edges only: full-scale input steps, conversions ending at plates of 0.75 to 0.78 V, a reset mid-conversion. The hold edges of the control's own sequence (the first conversion after a reset, with an input at a rail) stress xpass more and are not covered by these figures
     - 61.4 mV (tt), 71.5 mV (ss_hot), 75.9 mV (ss_cold), 70.2 mV (ff_cold)
     - 100 mV (project)
     - device_stress
     - all four
     - extracted
   * - conversion control
     - sky130_fd_sc_hd, routed by the stock OpenROAD flow, 5% derate
     - 580 cells, 5560 um2 of cells on a 12435 um2 die; setup slack 0.213 ns (ss, -40 C, 1.60 V), hold slack 0.145 ns (ff, -40 C, 1.95 V); no router or antenna violation
     - no violation, no negative slack
     - flow
     - slow and fast library corners
     - routed layout
   * - area of the DAC unit array
     - drawn, both sides with dummies
     - 9335 um2
     -
     - signoff (dac_array)
     -
     - layout

The other blocks are not drawn. The plan places 509 pF of VCM decoupling (about 0.13 mm2) and 220 pF of VREF decoupling (about 0.055 mm2) of stacked MIM, which may sit over circuits, so the macro's area is not stated here. The comparator's offset and the converter's offset are not trimmed, and an offset calibration is later work. The signoff report names every row with a non-drawn block as met "on the schematic"; where the row's bench holds the DAC unit array, the array in it is the extraction.

Production trim
---------------

VCM is read against the bench's VREF/2 on each die at 27 C, and the ladder code that puts it nearest is then held on the trim pins by the chip that hosts the macro. The search starts at codes 16 and 17, estimates the code from the step between them, and then reads the neighbours of the best code until both are known. `python3 -m trim READINGS -o CODES` runs it on a test floor's readings file, a CSV with the columns die, code, vcm_v and vref_v. It writes one row a die with the chosen code, its residual in mV and the step beside it toward VREF/2. It stops with a message and writes nothing when the search needs a code that the file lacks, a number is garbled, VREF lies outside 1.188 to 1.212 V, the step lies outside 0.5 to 2 mV or the ladder falls from one code to the next.

Curves
------

The curves are drawn by scripts/plot_datasheet.py (`make plots`) from the run folders of the CI run above, and the array by scripts/plot_layout.py (`make layout-plot`).

.. figure:: dac_array.png

   The drawn DAC unit array (Magic, KLayout rendering), both sides with their ring of dummy units.

.. figure:: model_spectrum.png

   Spectrum of a -0.5 dBFS sine near Nyquist, 4096 samples, model at ss_hot, seed 1.

.. figure:: model_linearity.png

   INL and DNL sigma over 500 arrays at 1% unit mismatch, model at tt.

.. figure:: vcm_trim.png

   Buffered VCM against VREF/2 on the 40 mismatch samples at tt, schematic: at the mid code, after the trim at 27 C, and at the trimmed code read at -40 and 125 C.

.. figure:: dac_settling.png

   Top-plate difference after the first DAC transition at each of the ten inputs, extracted array with the VCM buffer loaded, ss_hot.

.. figure:: vcm_buffer_loop.png

   Loop gain of the VCM buffer into its decoupling capacitor and the DAC at the four corners, schematic.
