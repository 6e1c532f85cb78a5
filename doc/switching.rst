Switching sequence
==================

The converter uses the asymmetric binary search with monotonic switching between VREF, VCM and GND, as described in the asymmetric binary search switching paper, sections 2 and 3. This page derives the sequence that sar_control applies, the code mapping, the gain error, the unit count and the switching energy. The logic bench (benches/logic/tb_sar_control.sv) runs the sequence around the real-number model with the ideal parameter file (model/ideal.params: exact binary weights, no parasitic, offset or noise, and a VCM that no kick moves). It checks the codes, the number of decisions and the single upward move stated below, and it computes the switching energy.

Array
-----

Each side holds the binary weights 64, 32, 16, 8, 4, 2 and 1 unit, and two half units. A half unit is two units in series whose middle node is preset to GND while sampling, so it presents half a unit to the top plate. A side therefore presents 128 units to its top plate and is built from 127 + 2 x 2 = 131 units. The macro holds 2 x 131 = 262 units, the count given in section 4 of the paper.

The bottom plates are numbered by weight.

===== ======= ========================
plate units   presented to the top
===== ======= ========================
8     64      64 (MSB)
7     32      32
6     16      16
5     8       8
4     4       4
3     2       2
2     1       1
1     2       0.5 (half unit)
0     2       0.5 (half unit)
===== ======= ========================

Plate i of side p is driven by ctl_p[2i+1] (to VREF) and ctl_p[2i] (to GND), and goes to VCM with both low.

With the top plate floating, a bottom-plate step dV on w presented units moves the top plate by w dV / 128, ignoring the top-plate parasitic. A step of VREF/2 (VREF to VCM or VCM to GND) on plate 7 thus moves its top plate by VREF/8, and the same step on plate i moves it by VREF / 2^(10-i) for i from 2 to 7. On a half unit it moves it by VREF/512, which is 1 LSB of the differential input (1 LSB = 2 VREF / 1024 = 2.344 mV).

Sampling and the first two decisions
------------------------------------

While sampling, plate 8 of each side is on GND and every other plate is on VREF, and the top plates follow the inputs. Let x be the differential input and abs(x) its magnitude. The side with the higher input is called the high side below and the other one the low side.

1. The first decision compares the sampled inputs and gives the sign without any switching.
2. The high side moves plates 7 to 0 from VREF to VCM. Together they present 64 units, so its top plate falls by 64 (VREF/2) / 128 = VREF/4, and the second decision compares abs(x) with VREF/4.

Above VREF/4 the low side charges plate 8 from GND to VREF, which raises its top plate by VREF/2, so the third decision compares abs(x) with 3/4 VREF. Below VREF/4 the low side discharges plate 7 from VREF to VCM, lowering its top plate by VREF/8, so the third decision compares abs(x) with VREF/8. The charge of plate 8 is the only upward move of a conversion.

The extra decision
------------------

When abs(x) lies between VREF/4 and 3/4 VREF, the comparison with 3/4 VREF leaves the low side's top plate higher. The low side then moves its plates 7 to 0 from VREF to VCM, a fall of VREF/4, and the fourth decision compares abs(x) with VREF/2. This is the extra decision cycle of the search. Every other range goes straight on to the binary steps.

Binary steps
------------

After these steps every plate from 7 down on each side is on VREF or VCM and can fall one level by VREF/2. Each following decision compares abs(x) with a threshold T. Whichever top plate is higher moves its next plate one level down (VREF to VCM, or VCM to GND), so T moves by the step of that plate toward abs(x). The plates are used in order 7, 6, ..., 2, 1, each once and on one side only, and plate 0 never moves after the first two decisions. The search never moves a top plate up after the third decision, which is the monotonic property of section 3 of the paper.

Counting steps in LSB, the thresholds and decisions are:

================== =========================== ============================ =========
range of abs(x)    thresholds after VREF/4     plates moved                 decisions
================== =========================== ============================ =========
below VREF/4       64, then 6 binary steps     7 (low side), then 6 to 1    9
VREF/4 to 3/4 VREF 384, 256, then 7 steps      8 up, 7 to 0 down, 7 to 1    11
above 3/4 VREF     384, then 7 binary steps    8 up, then 7 to 1            10
================== =========================== ============================ =========

A conversion therefore needs 9, 10 or 11 decisions, and the 11 decision cycles of the timing hold the longest path.

Code mapping
------------

The last decision is made against an odd threshold T (in LSB) with the interval [T - 1, T + 1) left, so the magnitude code is m = T - 1 + d, where d is that decision. The output is offset binary: code = 512 + m for a positive input and 511 - m for a negative one, so the centre of code k is an input of (k - 511.5) LSB.

Gain error
----------

The output is the code of the search itself, with all 1024 codes in use. No digital rescale follows, because rounding a rescaled code quantizes it a second time.

The gain of the transfer is set by the capacitance on each top plate. Let Cs be the 128 presented units of a side, Ca the parasitic that stays on the array side of the comparator's input switches (switch junctions, the bootstrap switch's drain and the top-plate routes), and Cc the comparator's input. While sampling, Cs and Ca follow the input vin, and Cc is held at VCM by the comparator's own switches. When sampling ends the comparator is joined to the top plate, and charge conservation gives

  Vtop = ((Cs + Ca) vin + Cc VCM + Cs dVb) / (Cs + Ca + Cc)

for a later bottom-plate step dVb presented by the whole side. The sampled input enters with (Cs + Ca) and every DAC step with Cs, over the same total, so Cc cancels and the search finds

  vin = (Cs / (Cs + Ca)) DAC,   code gain = 1 + Ca / Cs.

The gain error at full scale (512 LSB from mid-scale) is therefore 512 Ca / Cs LSB. With Cs = 128 x 19.8 fF = 2.53 pF and the 6 fF budget of Ca it is 1.21 LSB, or 0.93 LSB at the largest DC input (0.92 V, 392.5 LSB). At the cap-low corner Cs falls and the error rises in proportion. Without the input switches Ca would include Cc (16 to 17 fF), and the error would be 4.5 LSB at full scale. The converter bench prints the measured figure as gain_error_lsb, from a least-squares line through its six codes, with the offset of that line as offset_lsb and the worst code off it as fit_error_lsb.

Switching energy
----------------

With the top plate floating, moving the bottom plates of a side draws a charge w_i (dV_i - dV_top) through plate i from the reference that the plate now sits on, and the energy taken from VREF and VCM is the sum of that reference's voltage times its charge. Summed over the decisions of a conversion and averaged over the 1024 code centres, the logic bench gives an average switching energy of 2.94 C VREF^2, with C the unit, no parasitic, the energy drawn from VCM counted at VCM, and the return of the plates to the sampling state not included. A separate charge-balance computation of the same sequence, written apart from the logic bench, gives the same 2.94 C VREF^2.

Section 4 of the paper states 7.8 C VREF^2 for its scheme, 99.43% below the conventional scheme, with C its unit capacitor, which is also the unit here (a half unit is two units in series in both). The paper's text does not state how it counts the charge taken from VCM or whether a conversion ends with the return to sampling, and its energy plot and Table 1 are not in the text available to the project. The sequence here therefore draws 2.94 / 7.8 = 0.38 of the paper's figure under the accounting above, and the factor of 2.65 between them is not explained by the project's computations. The model bench prints the same average with the unit and parasitic capacitances measured at each corner (switching_energy_cu_vref2).
