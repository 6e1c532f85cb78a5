comparator input noise from .noise and input capacitance once joined

.include "@header@"
.include "@netlist@"

.param rdac=120 ctop=2.5p step=@step@

* board supplies
vsupply supply 0 {vdd}
rsup supply feed 0.2
lsup feed vdda 1.5n
rdec vdda dec 4
cdec dec 0 100p
vdigital digital 0 {vddd}
rsup_dig digital feed_dig 0.2
lsup_dig feed_dig vddd 1.5n
rdec_dig vddd dec_dig 4
cdec_dig dec_dig 0 100p

* bias and common mode from the vcm buffer
vtap tap_source 0 0.6
rtap tap_source vcm_tap 2k
xbuffer vcm_tap vcm vbias vdda 0 vcm_buffer

* clock low through a kit buffer, so the latch stays in reset
vclock clock_source 0 0
rclock clock_source clock_pin 50
xclock clock_pin 0 0 vddd vddd clk_cmp sky130_fd_sc_hd__buf_2

* top plates behind the dac resistance
* The step sources move the plates apart by twice the step and back once
* the switches have joined.
vcommon_p common_p 0 dc @join_common@ ac 1
vcommon_n common_n 0 dc @join_common@
vstep_p dac_p common_p pwl(0 0 30n 0 31n {step} 50n {step} 51n 0)
vstep_n dac_n common_n pwl(0 0 30n 0 31n {-step} 50n {-step} 51n 0)
* The dac resistance is kept out of the noise figure, which is the comparator's own.
rdac_p dac_p top_p {rdac} noisy=0
rdac_n dac_n top_n {rdac} noisy=0
ctop_p top_p 0 {ctop}
ctop_n top_n 0 {ctop}
vmeter_p top_p pin_p 0
vmeter_n top_n pin_n 0

* sampling ends 5 ns into the run
* The series source holds compare high for the noise runs, which need the
* switches joined at the operating point.
vsample sample_source 0 pwl(0 {vddd} 3.9n {vddd} 4.9n 0)
xsample sample_source 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
cwire_sample sample 0 3f
vcompare compare_source compare_mid pwl(0 0 3.9n 0 4.9n {vddd})
vcompare_noise compare_mid 0 0
xcompare compare_source 0 0 vddd vddd compare sky130_fd_sc_hd__buf_2
cwire_compare compare 0 3f
xdut pin_p pin_n clk_cmp compare vcm vbias outp outn parted vdda 0 comparator

* logic loads
xload_p outp 0 0 vddd vddd logic_p sky130_fd_sc_hd__buf_2
xload_n outn 0 0 vddd vddd logic_n sky130_fd_sc_hd__buf_2
cwire_p outp 0 3f
cwire_n outn 0 3f
cnext_p logic_p 0 5f
cnext_n logic_n 0 5f

.control
set num_threads=1

* noise with the latch in reset
* The latch is silent in ngspice, so its noise is left out of this estimate.
* The operating point leaves the input switches unboosted, with their gates
* near vdda less a threshold, so the run sits at the lowest common mode, where
* they are furthest on. Above 0.5 V they near their threshold at ss_cold and
* ff_cold and add noise that a boosted switch does not.
op
let compare_high = v(digital)
alter vcompare_noise dc = $&compare_high
alter vcommon_p dc = @noise_common@
alter vcommon_n dc = @noise_common@
op
let joined_p = v(xdut.xjoin_p.gate) - v(pin_p)
let joined_n = v(xdut.xjoin_n.gate) - v(pin_n)
print joined_p joined_n
ac dec 10 1k 10k
let gain = vm(xdut.pre_p, xdut.pre_n)[0]
print gain
set gain_at_dc = "$&gain"
noise v(xdut.pre_p, xdut.pre_n) vcommon_p dec 20 1k 10g
let noise_mv = onoise_total / $gain_at_dc * 1e3
print noise_mv
alter vcompare_noise dc = 0
alter vcommon_p dc = @join_common@
alter vcommon_n dc = @join_common@

* input capacitance, from the charge of a differential step up and back down
* The pins also take a common-mode charge while the preamplifier's output
* common mode settles after the join, and the time points resolve the common
* charge of a step poorly, so only the difference of the two pins is used.
save pin_p pin_n vmeter_p#branch vmeter_n#branch sample xdut.xjoin_p.gate xdut.xjoin_n.gate xdut.pre_p xdut.pre_n
tran 0.1n 70n
wrdata comparator_join.txt v(pin_p) v(pin_n) i(vmeter_p) i(vmeter_n) v(sample) v(xdut.xjoin_p.gate) v(xdut.pre_p) v(xdut.pre_n)
let apart = vmeter_p#branch - vmeter_n#branch
meas tran charge_up integ apart from=29n to=45n
meas tran charge_down integ apart from=49n to=65n
meas tran low_p avg v(pin_p) from=27n to=29n
meas tran high_p avg v(pin_p) from=43n to=45n
meas tran low_n avg v(pin_n) from=27n to=29n
meas tran high_n avg v(pin_n) from=43n to=45n
meas tran gate_p avg v(xdut.xjoin_p.gate) from=27n to=29n
meas tran gate_n avg v(xdut.xjoin_n.gate) from=27n to=29n
let join_on_p = gate_p - high_p
let join_on_n = gate_n - high_n
let join_ff = (charge_up - charge_down) / (2 * (high_p - low_p - high_n + low_n)) * 1e15
print join_on_p join_on_n join_ff
.endc

.end
