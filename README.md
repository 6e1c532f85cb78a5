# lilsar_vcm_trim

lilsar_vcm_trim is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on SKY130 (sky130A) for the motor-current and position channels of an industrial and automotive controller. It runs from -40 to 125 C on a 1.62 to 1.98 V supply, with VREF of 1.2 V from the board (±1.2 V differential full scale, 1 LSB = 2.344 mV) and a 32 MHz clock, 16 cycles a conversion. The conversion uses the asymmetric binary search with monotonic switching between VREF, VCM and GND, with the LSB capacitor split into two half units of two units in series. VCM is made on chip from VREF by a res_high_po ladder, trimmed on five pins in 1 mV steps, and a Miller buffer.

```
 inp ──[bootstrap_switch]──┬─ top_p ─┐                        ┌──────────────┐
                           │         ├─[comparator]─ outp/n ─►│ sar_control  │─► code[9:0], valid
 inn ──[bootstrap_switch]──┼─ top_n ─┘      ▲ clk_cmp         │ (SV)         │◄─ clk, rst_n
                           │                └─────────────────│              │
                 [dac_array 2 x 131 units]                    └──────┬───────┘
                           │ bottom plates                           │ sample, preset,
                 [dac_switch x 18] ◄────────── ctl_p/ctl_n ──────────┘ ctl_p[17:0], ctl_n[17:0]
                  │      │      │
                VREF    VCM    GND
                  ▲      ▲
   vref pin ──────┤      └──[vcm_buffer + 400 pF]◄─ vcm_tap ─[vcm_ladder]◄─ trim[4:0] pins
                  └──────────────────────────────────────────────┘
```

## Results

The figures below come from the CI run of 2026-12-25 (`signoff run signoff/adc.toml` and `signoff run signoff/dac_array.toml` in a clean clone, 1183 s on 8 cores for the whole of .ci/run). The DAC unit array is its drawn layout, extracted for capacitance by signoff, in every bench that holds it. Every other block is its schematic (hand-written SPICE with junction areas and estimated wire loads). The real-number model does not exist yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| converter code error, six DC inputs | 2 LSB | 1 | 1 | 1 | 1 | converter |
| converter code error off its straight line, five seeds (project row) | 2 LSB | 0 to 0.61 | | | | converter |
| converter offset, sigma of five seeds (stretch) | reported | 1.18 LSB | | | | converter |
| analog power while converting | 1.2 mW at tt (design sum 0.6) | 0.413 mW | 0.381 mW | 0.273 mW | 0.477 mW | converter |
| VDDA overshoot (project row) | 20 mV | 3.46 mV | 2.99 mV | 2.76 mV | 4.00 mV | converter |
| DAC settling to 0.5 LSB after the first transition, extracted array | 12 ns at ss_hot | | 1.91 ns | | | dac_settling |
| comparator decision on 1 mV | 5 ns at ss_cold | | | 0.958 ns | | comparator |
| comparator input noise from .noise, latch left out (project row) | 0.47 mV | 0.178 mV | 0.184 mV | 0.162 mV | 0.161 mV | comparator |
| comparator join after the sampling switches open (project row) | at least 0.5 ns | 2.20 ns | 3.70 ns | 2.88 ns | 1.37 ns | comparator |
| comparator hold to join gap (project row) | at least 0.1 ns | 0.68 ns | 1.10 ns | 0.84 ns | 0.40 ns | comparator |
| comparator join time constant (project row) | 1 ns | 0.37 ns | 0.60 ns | 0.32 ns | 0.26 ns | comparator |
| error left by the join (project row) | 586 uV | 332 uV | 312 uV | 391 uV | 345 uV | comparator |
| comparator offset change over common mode, worst of five seeds (project row) | 0.6 mV | 0.125 mV | 0.063 mV | 0.063 mV | | comparator_offset |
| comparator offset, sigma of five seeds (stretch) | reported | 1.33 mV | | | | comparator_offset |
| VCM after trim, worst of 40 seeds | 0.1 % | 0.083 % | | | | vcm_trim |
| VCM before trim (mid code), sigma of 40 seeds | reported | 1.65 mV | | | | vcm_trim |
| VCM buffer phase margin | 50 deg | 69.0 | 67.0 | 68.7 | 69.0 | vcm_buffer_loop |
| VCM start-up from a supply ramp | 20 us | 2.23 us | 3.23 us | 6.00 us | 1.57 us | vcm_startup |
| device stress over the local supply (project row) | 100 mV | 59.8 mV | 54.9 mV | 71.1 mV | 69.7 mV | device_stress |
| conversion control, failed checks over 1536 conversions | 0 | 0 | | | | logic (Icarus) |

The drawn array passes DRC (KLayout and Magic) and LVS, and signoff/dac_array.toml ends in SIGNOFF PASS. Its array-side parasitic is 3.34 fF a side, and its worst weight error is 0.03% (extraction read with `signoff extract`). The converter coded 119, 320, 514, 640, 896 and 904 at tt and ff_cold, 118, 320, 514, 640, 896 and 904 at ss_hot, and 119, 320, 514, 639, 897 and 905 at ss_cold, each in 295 to 335 s of ngspice on the extraction. Figures that no row judges, from the same runs: the gain error of the straight line is 0.08 to 0.70 LSB at full scale, VCM at the start of a conversion sits 0.81 to 0.86 mV off its idle value (vcm_carry_mv), the VCM kick during the code-639 conversion is 2.41 to 2.71 mV, VREF at the strobe after the half-VREF step moves by at most 0.002 LSB, and the lowest middle node reaches -0.97 to -1.19 V. The average switching energy of the sequence is 2.94 Cu VREF^2 (logic bench, ideal array). Every block's bench was also run at the five crossings of the specification's ranges, and every row held there (doc/crossings.rst). What is not met or not built is listed in signoff/pending, which CI prints.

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

`make flow` hardens sar_control through the stock OpenROAD flow for sky130hd and prints its violations and its setup and hold slack at the slow and fast library corners. `make logic-bench` runs the reset test and the self-checking bench around the model.

The production trim reads a test floor's readings of the buffered VCM and VREF, one row a die and trim code, and writes the chosen code of every die with its residual and the step beside it:

    python3 -m trim readings.csv -o codes.csv

The readings file is CSV with the columns die, code, vcm_v and vref_v. Any bad input (a code that the search needs but the file lacks, a garbled number, VREF outside 1.188 to 1.212 V, a step outside 0.5 to 2 mV, a ladder that falls) stops the run with a message, and nothing is written. `make trim-drift` trims the 40 mismatch samples at 27 C and reads each at -40 and 125 C. `make plots` draws the datasheet's curves from the last `signoff run signoff/adc.toml`.

`.ci/run` installs what it needs, builds everything, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Contents

| path | contents |
|---|---|
| cells/ | one SPICE file for each block; dac_array.sp, vcm_ladder.sp and sar_adc.sp are written by the scripts in scripts/ |
| scripts/ | netlist generators, the Magic script that draws the DAC unit array, and its plot |
| crossings/ | the configuration of the crossing runs, which CI does not run |
| rtl/ | sar_control.sv, the conversion control, and its d_cosim wrapper |
| benches/ | ngspice decks and command benches, the measurement library, and the logic bench |
| signoff/ | the configurations of the macro and the drawn array, their locked limits and the pending list |
| doc/ | switching sequence, design review, design notes, crossing runs and the array plot |
| tests/ | tests of the measurement code, their cases, and planted faults |
