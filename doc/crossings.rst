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

The run below was made on 2026-12-25 by `make crossings` (1267 s on 8 cores), before the comparator's output clamps and the settling bench's ten inputs. Its comparator and settling rows are superseded by the runs of 2026-12-26 further down. The DAC unit array is its capacitance extraction, and every other block is its schematic. Mismatch rows draw five seeds (comparator) or 40 seeds (VCM trim) at each corner, and the range over the seeds is given. Every row was met at every crossing.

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

Comparator and settling at the crossings, 2026-12-26
----------------------------------------------------

The comparator, comparator_offset and dac_settling benches were run again at the five crossings on the circuits of commit fd56c10 (the comparator with its output clamps and the pair's n-well on vdda, the settling bench at ten inputs from -1.2 to +1.2 V), by `signoff sim crossings/crossings.toml BENCH --corner CORNER` one bench and corner at a time. The other rows were not run again.

========================== ======= ============ ============ ============ ============ ============
row                        limit   ss_cold_low  ff_hot_high  ff_hot_low   ss_hot_low   ff_cold_high
========================== ======= ============ ============ ============ ============ ============
comparator decision (ns)   5       0.960        0.710        0.704        0.930        0.412
comparator offset shift    0.6     0.06 to 0.09 0 to 0.22    0 to 0.31    0.03 to 0.16 0 to 0.06
(mV)
join margin (ns)           >= 0.5  2.34         2.34         2.44         3.26         0.955
hold gap (ns)              >= 0.1  1.74         1.42         1.42         1.98         0.74
join time constant (ns)    1       0.17         0.17         0.18         0.23         0.08
join error (uV)            586     262          146          158          197          98
comparator noise (mV rms)  0.47    0.130        0.204        0.196        0.160        0.129
DAC settling (ns)          12      1.57         852.8        909.1        11.24        0.67
========================== ======= ============ ============ ============ ============ ============

DAC settling is missed at ff and 125 C (ff_hot_high and ff_hot_low) at ±1.1 and ±1.2 V, and is met at every other input there in 0.96 to 1.59 ns. The plates settle within 2 ns there too, and then drift toward each other by 2.8 to 3.9 mV/us of difference through leakage, so the value that the bench takes as settled, 1.1 to 1.5 us after the move, lies 1.1 to 2.5 LSB from the value at 12 ns. The case is listed in signoff/pending and in the design notes (open cases). At ss_hot_low the ±1.2 V inputs settle in 11.0 and 11.2 ns, where the kick left at the equalizer's release and 0.9 mV/us of the same drift add up to 0.46 LSB at 12 ns.

Earlier failures
----------------

The first crossing runs, on the comparator before its input switches, found the offset change of the comparator at ff, 125 C and 1.62 V at 2 to 4 mV over common mode, because the preamplifier output sat at 0.42 V and left the input pair out of saturation. The comparator was redesigned (design notes, comparator), and the row now holds there with at most 0.28 mV. The VCM buffer had missed its offset at the same crossing and was mended before (design notes, VCM buffer).
