# lilsar_vcm_trim

lilsar_vcm_trim is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on SKY130 (sky130A) for the motor-current and position channels of an industrial and automotive controller. It runs from -40 to 125 C on a 1.62 to 1.98 V supply, with VREF of 1.2 V from the board (±1.2 V differential full scale, 1 LSB = 2.344 mV) and a 32 MHz clock, 16 cycles a conversion. The conversion uses the asymmetric binary search with monotonic switching between VREF, VCM and GND, with the LSB capacitor split into two half units of two units in series. VCM is made on chip from VREF by a res_high_po ladder, trimmed on five pins in 1 mV steps, and a Miller buffer.

```
 inp ──[bootstrap_switch]──┬─ top_p ─┐                        ┌──────────────┐
                           │         ├─[comparator]─ outp/n ─►│ sar_control  │─► code[9:0], valid
 inn ──[bootstrap_switch]──┼─ top_n ─┘  ▲ clk_cmp, compare    │ (SV)         │◄─ clk, rst_n
                           │            │         parted ────►│              │
                           │            └─────────────────────│              │
                 [dac_array 2 x 131 units]                    └──────┬───────┘
                           │ bottom plates                           │ sample, preset, cancel_first/extra,
                 [dac_switch x 18] ◄────────── ctl_p/ctl_n ──────────┘ ctl_p[17:0], ctl_n[17:0]
                  │      │      │
                VREF    VCM    GND
                  ▲      ▲
                  │      ├──[2 x 56-unit kick cancellation, GND to VCM]
   vref pin ──────┤      └──[vcm_buffer + 509 pF]◄─ vcm_tap ─[vcm_ladder]◄─ trim[4:0] pins
                  └──────────────────────────────────────────────┘
```

## Results

The figures below come from the CI run of 2026-12-25 at commit 5dde937 (.ci/run in a clean clone with an empty HOME, 1124 s on 8 cores). signoff/adc.toml ended in SIGNOFF OPEN with 24 of 25 spec items and all four planted faults passed, and the one open row, device_stress, is listed in signoff/pending. signoff/dac_array.toml ended in SIGNOFF PASS. The DAC unit array is its drawn layout, extracted for capacitance by signoff, in every bench that holds it. Every other block is its schematic (hand-written SPICE with junction areas and estimated wire loads). The model is the real-number SystemVerilog model, with its parameters from block simulations at the same corner. doc/datasheet.rst states every figure with its run, corner and view.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| converter code error, six DC inputs | 2 LSB | 1 | 1 | 1 | 1 | converter |
| converter code error off its straight line, five seeds (project row) | 2 LSB | 0 to 0.61 | | | | converter |
| converter offset, sigma of five seeds (stretch) | reported | 1.18 LSB | | | | converter |
| model against the transistors, six DC codes | 1 LSB | 1 | 1 | 1 | 1 | converter (model) |
| model ENOB near Nyquist, -0.5 dBFS | 9.3 bit at ss_hot | 9.79 | 9.82 | | | model |
| model ENOB, five seeds (project row) | 9.3 bit | | 9.79 to 9.82 | | | model |
| model worst INL sigma at 1% unit mismatch (stretch) | 0.45 LSB | 0.316 | | | | model |
| analog power while converting | 1.2 mW at tt (design sum 0.6) | 0.413 mW | 0.381 mW | 0.273 mW | 0.477 mW | converter |
| VDDA overshoot (project row) | 20 mV | 3.46 mV | 2.99 mV | 2.76 mV | 4.00 mV | converter |
| DAC settling to 0.5 LSB after the first transition, extracted array | 12 ns at ss_hot | | 1.91 ns | | | dac_settling |
| comparator decision on 1 mV | 5 ns at ss_cold | | | 0.958 ns | | comparator |
| comparator input noise from .noise, latch left out (project row) | 0.47 mV | 0.177 mV | 0.184 mV | 0.162 mV | 0.161 mV | comparator |
| comparator join after the sampling switches open (project row) | at least 0.5 ns | 2.20 ns | 3.70 ns | 2.88 ns | 1.37 ns | comparator |
| comparator hold to join gap (project row) | at least 0.1 ns | 0.68 ns | 1.10 ns | 0.84 ns | 0.40 ns | comparator |
| comparator join time constant (project row) | 1 ns | 0.37 ns | 0.60 ns | 0.32 ns | 0.26 ns | comparator |
| error left by the join (project row) | 586 uV | 332 uV | 312 uV | 391 uV | 345 uV | comparator |
| comparator offset change over common mode, worst of five seeds (project row) | 0.6 mV | 0.125 mV | 0.063 mV | 0.063 mV | | comparator_offset |
| comparator offset, sigma of five seeds (stretch) | reported | 1.33 mV | | | | comparator_offset |
| VCM after trim, worst of 40 seeds | 0.1 % | 0.083 % | | | | vcm_trim |
| VCM trimmed at 27 C, read at -40 and 125 C, worst of 40 seeds (stretch) | 0.1 % | 0.090 % and 0.096 % | | | | vcm_trim |
| VCM before trim (mid code), sigma of 40 seeds | reported | 1.65 mV | | | | vcm_trim |
| VCM buffer phase margin | 50 deg | 69.0 | 67.0 | 68.7 | 69.0 | vcm_buffer_loop |
| VCM start-up from a supply ramp | 20 us | 2.23 us | 3.23 us | 6.00 us | 1.57 us | vcm_startup |
| device stress over the local supply (project row, not met) | 100 mV | 124 mV | 165 mV | 250 mV | 188 mV | device_stress |
| conversion control, failed checks around the model | 0 | 0 of 3570 conversions | | | | logic (Icarus) |
| reset test, edges with an unknown output | 0 | 0 of 153 | | | | logic (Icarus) |
| routed conversion control: violations, setup and hold slack | 0, at least 0 ns | 0, 0.227 ns (slow), 0.147 ns (fast) | | | | flow |

The device-stress row fails on the comparator's own bootstrapped input switches, which the bench judges since this run. The join gate dips below ground at turn-on, the cascode lags at turn-off, and the plates return to the sampling state while the comparator is still joined. Four changes to the switch were simulated, and each either left the stress over 100 mV or broke the join-error row (doc/design_notes.rst, comparator). The drawn array passes DRC (KLayout and Magic) and LVS. Its array-side parasitic is 3.34 fF a side, and its unit is 22.03 fF at tt as the model's extraction measures it. The converter coded 119, 320, 514, 640, 896 and 904 at tt and ff_cold, 118, 320, 514, 640, 896 and 904 at ss_hot, and 119, 320, 514, 639, 897 and 905 at ss_cold, in 239 to 257 s of ngspice a corner on the extraction, and the model coded 118, 320, 514, 640, 897 and 905 at every corner. The gain error of the converter's straight line is 0.08 to 0.70 LSB at full scale, and VCM at the start of a conversion sits 0.81 to 0.86 mV off its idle value. The average switching energy of the sequence is 2.94 Cu VREF^2 on an ideal array and 3.93 to 3.99 Cu VREF^2 with the measured capacitances (model). The model bench took 61 to 67 s a run and the flow 171 s on 2 cores. Every block's bench was also run at the five crossings of the specification's ranges before the model and the flow existed, and every row held there (doc/crossings.rst).

## Use

The project needs these tools on the machine: `signoff` (the sign-off command, whose last line must read SIGNOFF PASS for the macro to be signed off), ngspice 45 with XSPICE and its Icarus shim for d_cosim, Icarus Verilog, Magic and Netgen, Tcl, Python 3 with pytest, and the SKY130 kit under $PDK_ROOT.

Build the conversion control for co-simulation and check the generated netlists, then run the converter at the typical corner:

    make all
    signoff sim signoff/adc.toml converter --corner tt

`make all` also draws the DAC unit array into build/layout/dac_array.gds with Magic, and `make layout-plot` renders doc/dac_array.png from it with KLayout's Python module. `make crossings` runs every block's bench at the five crossings of the specification's ranges, outside CI.

Run the tests of the project's own measurement code, the trim, the model and the logic benches:

    make test

The real-number model (model/) runs in Icarus around the unchanged conversion control. Its bench extracts the parameters at one corner from short block simulations, trims VCM as the test floor does, and prints the ENOB of a sine near Nyquist, the INL and DNL sigma over 500 arrays and the switching energy:

    signoff sim signoff/adc.toml model --corner ss_hot

`make transitions` finds the converter's transitions at the search's thresholds (±128, ±256 and ±384 LSB, and next to each end) by bisection on the extracted array, and prints the gain error of the line through them, at tt or at the corner named by TRANSITION_CORNER (ss_cold, ss_hot or ff_cold). It runs 12 decks of eight conversions, three at a time, in 35 to 60 minutes, outside CI. The model bench finds the same transitions in the model, from a sweep in 0.02 LSB steps. For attribution, `signoff sim transitions/transitions.toml transitions --corner tt -D options="--ideal vcm"` writes every deck with one part made ideal and leaves the cells as they are: comparator (a behavioural comparator that decides on the top plates, with no input switch and no input capacitance), preset (the middle nodes grounded through ideal switches while preset is high) or vcm (an ideal source at the trimmed VCM in place of the buffer's output).

`make flow` hardens sar_control through the stock OpenROAD flow for sky130hd and prints its violations and its setup and hold slack at the slow and fast library corners. `make logic-bench` runs the reset test and the self-checking bench around the model.

The production trim reads a test floor's readings of the buffered VCM and VREF, one row a die and trim code, and writes the chosen code of every die with its residual and the step beside it:

    python3 -m trim readings.csv -o codes.csv

The readings file is CSV with the columns die, code, vcm_v and vref_v. Any bad input (a code that the search needs but the file lacks, a garbled number, VREF outside 1.188 to 1.212 V, a step outside 0.5 to 2 mV, a ladder that falls) stops the run with a message, and nothing is written. `make trim-drift` trims the 40 mismatch samples at 27 C and reads each at -40 and 125 C. `make plots` draws the datasheet's curves from the last `signoff run signoff/adc.toml`.

`.ci/run` installs what it needs, builds everything, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Contents

| path | contents |
|---|---|
| cells/ | one SPICE file for each block; dac_array.sp, vcm_ladder.sp and sar_adc.sp are written by the scripts in scripts/ |
| scripts/ | netlist generators, the Magic script that draws the DAC unit array, its plot, and the datasheet's curves |
| crossings/ | the configuration of the crossing runs, which CI does not run |
| transitions/ | the configuration of the transition bench, which CI does not run |
| rtl/ | sar_control.sv, the conversion control, and its d_cosim wrapper |
| model/ | the real-number model, its harness, its ideal parameter file, and the block simulations that give its parameters |
| flow/ | the OpenROAD flow configuration, constraints and script of the conversion control |
| trim/ | the production trim (Python), with its simulator and test-floor readers and its command line |
| benches/ | ngspice decks and command benches, the measurement library, and the logic bench |
| signoff/ | the configurations of the macro and the drawn array, their locked limits and the pending list |
| doc/ | datasheet and its curves, switching sequence, design review, design notes and crossing runs |
| tests/ | tests of the measurement code, their cases, and planted faults |
