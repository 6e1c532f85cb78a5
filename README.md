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

Every figure below comes from the schematic (hand-written SPICE with junction areas and estimated wire loads), simulated in ngspice by `signoff sim signoff/adc.toml BENCH --corner CORNER` on 2026-12-24. No block is drawn or extracted yet, and the real-number model does not exist yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| converter code error, six DC inputs | 2 LSB | 0 | 1 | 1 | 0 | converter |
| analog power while converting | 1.2 mW at tt (design sum 0.6) | 0.347 mW | 0.321 mW | 0.232 mW | 0.399 mW | converter |
| comparator decision on 1 mV | 5 ns at ss_cold | 0.664 ns | 1.010 ns | 1.018 ns | 0.432 ns | comparator |
| comparator offset change over common mode | 0.6 mV (project's own row) | 0.25 mV, worst of 5 seeds | | 0.28 mV, worst of 5 seeds | | comparator_offset |
| DAC settling to 0.5 LSB after the first transition | 12 ns at ss_hot | 0.77 ns | 1.34 ns | 1.39 ns | 0.45 ns | dac_settling |
| VCM after trim, worst of 40 seeds | 0.1 % | 0.083 % | | | | vcm_trim |
| VCM before trim (mid code), sigma of 40 seeds | reported | 1.65 mV | | | | vcm_trim |
| VCM buffer phase margin | 50 deg | 69.1 | 67.0 | 68.7 | 69.0 | vcm_buffer_loop |
| VCM start-up from a supply ramp | 20 us | 2.22 us | 3.22 us | 6.00 us | 1.57 us | vcm_startup |
| conversion control, failed checks over 1536 conversions | 0 | 0 | | | | logic (Icarus) |

The converter coded 119, 320, 514, 639, 896 and 904 exactly at tt and ff_cold; at ss_cold it gave 120, 321, 514, 639, 895 and 903, and at ss_hot 118, 320, 514, 639, 896 and 905. Figures that no row judges, from the same runs: VREF at the strobe after the half-VREF step moves by at most 0.001 LSB, the VCM kick during the code-639 conversion is 1.81 to 1.95 mV, and the lowest middle node reaches -1.08 to -1.28 V. The average switching energy of the sequence is 2.94 Cu VREF^2 (logic bench, ideal array). What is not met or not built is listed in signoff/pending, which CI prints.

## Use

The project needs these tools on the machine: `signoff` (the sign-off command, whose last line must read SIGNOFF PASS for the macro to be signed off), ngspice 45 with XSPICE and its Icarus shim for d_cosim, Icarus Verilog, Tcl, Python 3 with pytest, and the SKY130 kit under $PDK_ROOT.

Build the conversion control for co-simulation and check the generated netlists, then run the converter at the typical corner:

    make all
    signoff sim signoff/adc.toml converter --corner tt

Run the tests of the project's own measurement code and the logic bench:

    make test

`.ci/run` installs what it needs, builds everything, runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Contents

| path | contents |
|---|---|
| cells/ | one SPICE file for each block; dac_array.sp, vcm_ladder.sp and sar_adc.sp are written by the scripts in scripts/ |
| rtl/ | sar_control.sv, the conversion control, and its d_cosim wrapper |
| benches/ | ngspice decks and command benches, the measurement library, and the logic bench |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | switching sequence, design review and design notes |
| tests/ | tests of the measurement code, their cases, and planted faults |
