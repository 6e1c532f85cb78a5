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

The figures below come from the CI run of 2026-12-26 at commit fd56c10 (.ci/run in a clean clone with an empty HOME, 3786 s on 8 cores). signoff/adc.toml ended in SIGNOFF OPEN with 27 of 33 spec items and all four planted faults passed; the six open rows belong to the two-channel macro, which is not built yet, and are listed in signoff/pending with the undrawn comparator and a settling miss at two crossings. signoff/dac_array.toml ended in SIGNOFF PASS. Only SIGNOFF PASS is signed off. The DAC unit array is its drawn layout, extracted for capacitance by signoff, in every bench that holds it; every other block is its schematic (hand-written SPICE with junction areas and estimated wire loads). The model is the real-number SystemVerilog model, with its parameters from block simulations at the same corner. doc/datasheet.rst states every figure with its run, corner and view.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| converter code error, six DC inputs | 2 LSB | 0 | 0 | 0 | 0 | converter |
| converter code error off its straight line, five seeds (project row) | 2 LSB | 0.615 | | | | converter |
| model against the transistors, six DC codes (model_error_lsb) | 1 LSB | 0 | 0 | 0 | 0 | converter (model) |
| gain of model and transistors, difference (project row) | 0.25 LSB | 0 | 0 | 0 | 0 | converter (model) |
| VCM at the comparator's strobes against idle (project row) | 1.2 mV | 1.070 mV | 1.008 mV | 0.934 mV | 1.135 mV | converter |
| model ENOB near Nyquist, -0.5 dBFS | 9.3 bit at ss_hot | 9.84 | 9.84; 9.79 to 9.84 on five seeds | | | model |
| analog power while converting | 1.2 mW at tt | 0.412 mW | 0.380 mW | 0.273 mW | 0.475 mW | converter |
| device stress over the local supply, the bench's scripted edges (project row) | 100 mV | 61.4 mV | 71.5 mV | 75.9 mV | 70.2 mV | device_stress |
| DAC settling to 0.5 LSB, first transition, worst of ten inputs from -1.2 to +1.2 V | 12 ns at ss_hot | | 1.95 ns | | | dac_settling |
| comparator decision on 1 mV | 5 ns at ss_cold | | | 0.968 ns | | comparator |
| VCM after trim, worst of 40 seeds | 0.1 % | 0.083 % | | | | vcm_trim |
| VCM buffer phase margin, 509 pF and both cancellations | 50 deg | 65.1 | 63.0 | 64.8 | 65.0 | vcm_buffer_loop |
| VCM start-up from a supply ramp | 20 us | 3.46 us | 4.38 us | 8.28 us | 1.99 us | vcm_startup |
| conversion control: failed checks, reset unknowns | 0, 0 | 0 of 3580 conversions, 0 of 154 edges | | | | logic (Icarus) |
| routed conversion control: violations, setup and hold slack | 0, at least 0 ns | 0, 0.213 ns, 0.145 ns | | | | flow |

The converter codes all six inputs exactly at the trim search's code (15 at every corner), and so does the model. Its deck steps at most 0.2 ns with the default truncation tolerance, 1192 to 1457 s of ngspice a run in CI: with looser settings the code-904 input coded 905 at ss_cold or ss_hot, since it lies near a transition there. At the search's thresholds the transistors' gain error was 0.16 to 0.17 LSB at tt and 0.37 to 0.49 LSB at ss, and the model's differed from it by 0.12 to 0.25 LSB (doc/design_notes.rst, gain at the search's thresholds). Those transition runs predate the comparator's output clamps and have not been repeated. The comparator's join and noise rows, the VDDA overshoot and the stretch rows are in the datasheet. Every block's bench was also run at the five crossings of the specification's ranges before the model and the flow existed, and the comparator and settling benches again with the clamps. Every row held there except settling at ±1.1 and ±1.2 V at ff and 125 C, where the plates drift through leakage after settling (doc/crossings.rst).

## Use

The project needs these tools on the machine: `signoff` (the sign-off command, whose last line must read SIGNOFF PASS for the macro to be signed off), ngspice 45 with XSPICE and its Icarus shim for d_cosim, Icarus Verilog, Magic and Netgen, Tcl, Python 3 with pytest and matplotlib, and the SKY130 kit under $PDK_ROOT.

Build the conversion control for co-simulation and check the generated netlists, then run the converter at the typical corner:

    make all
    signoff sim signoff/adc.toml converter --corner tt

`make all` also draws the DAC unit array into build/layout/dac_array.gds with Magic, and `make layout-plot` renders doc/dac_array.png from it with KLayout's Python module. `make crossings` runs every block's bench at the five crossings of the specification's ranges, outside CI.

Run the tests of the project's own measurement code, the trim, the model and the logic benches:

    make test

The real-number model (model/) runs in Icarus around the unchanged conversion control. Its bench extracts the parameters at one corner from short block simulations, trims VCM as the test floor does, and prints the ENOB of a sine near Nyquist, the INL and DNL sigma over 500 arrays and the switching energy:

    signoff sim signoff/adc.toml model --corner ss_hot

`make transitions` finds the converter's transitions at the search's thresholds (±128, ±256 and ±384 LSB, and next to each end) by bisection on the extracted array, and prints the gain error of the line through them, at tt or at the corner named by TRANSITION_CORNER (ss_cold, ss_hot or ff_cold). It runs 12 decks of eight conversions, three at a time, outside CI; with 1 ns or 0.5 ns steps it took 23 to 29 minutes a corner, and the 0.2 ns steps of the converter deck now take longer (not yet timed). The model bench finds the same transitions in the model, from a sweep in 0.02 LSB steps. For attribution, `signoff sim transitions/transitions.toml transitions --corner tt -D options="--ideal vcm"` writes every deck with one part made ideal and leaves the cells as they are: comparator (a behavioural comparator that decides on the top plates, with no input switch and no input capacitance), preset (the middle nodes grounded through ideal switches while preset is high) or vcm (an ideal source at the trimmed VCM in place of the buffer's output).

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
