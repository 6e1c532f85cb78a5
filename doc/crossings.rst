Crossing runs
=============

Each block's shortest bench is run once, outside CI, at the crossings of the specification's ranges, where the process, supply, temperature and passives corners that the signoff configuration pairs one way are paired the other way. The configuration crossings/crossings.toml holds these five corners and the project's rows without their corner limits, and `make crossings` runs it with `signoff run crossings/crossings.toml --only spec`.

============ ======= ====== ====== ========
corner       process supply temp   passives
============ ======= ====== ====== ========
ss_cold_low  ss      1.62 V -40 C  low
ff_hot_high  ff      1.62 V 125 C  high
ff_hot_low   ff      1.62 V 125 C  low
ss_hot_low   ss      1.62 V 125 C  low
ff_cold_high ff      1.98 V -40 C  high
============ ======= ====== ====== ========

Results
-------

The run below was made on 2026-12-25 by `make crossings` (1267 s on 8 cores). The DAC unit array is its capacitance extraction, and every other block is its schematic. Mismatch rows draw five seeds (comparator) or 40 seeds (VCM trim) at each corner, and the range over the seeds is given. Every row was met at every crossing.

========================== ======= ============ ============ ============ ============ ============
row                        limit   ss_cold_low  ff_hot_high  ff_hot_low   ss_hot_low   ff_cold_high
========================== ======= ============ ============ ============ ============ ============
comparator decision (ns)   5       0.954        0.672        0.670        0.914        0.414
comparator offset shift    0.6     0 to 0.06    0.06 to 0.28 0.03 to 0.25 0 to 0.06    0 to 0.13
(mV)
join margin (ns)           >= 0.5  3.02         2.76         2.84         3.80         1.31
hold gap (ns)              >= 0.1  0.84         0.80         0.80         1.12         0.40
join time constant (ns)    1       0.34         0.47         0.51         0.65         0.24
join error (uV)            586     431          175          202          322          304
comparator noise (mV rms)  0.47    0.162        0.209        0.202        0.181        0.163
VCM buffer phase margin    >= 50   66.5         68.4         67.7         65.4         69.8
(deg)
VCM start-up (us)          20      4.21         2.29         2.06         2.15         3.54
DAC settling (ns)          12      1.57         1.15         0.97         1.56         0.58
device stress (mV)         100     60.3         88.3         69.5         57.4         49.6
VCM after trim (%)         0.1     0.085        0.074        0.076        0.082        0.083
converter code error (LSB) 2       1            1            1            1            1
VDDA overshoot (mV)        20      3.07         2.96         3.28         3.33         3.61
========================== ======= ============ ============ ============ ============ ============

The spread of the comparator's offset over the five seeds (a stretch row) is 1.18 to 1.65 mV rms over the five crossings, the largest at ss_cold_low.

Earlier failures
----------------

The first crossing runs, on the comparator before its input switches, found the offset change of the comparator at ff, 125 C and 1.62 V at 2 to 4 mV over common mode, because the preamplifier output sat at 0.42 V and left the input pair out of saturation. The comparator was redesigned (design notes, comparator), and the row now holds there with at most 0.28 mV. The VCM buffer had missed its offset at the same crossing and was mended before (design notes, VCM buffer).
