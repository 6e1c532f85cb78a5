.param low_offset=2.1m high_offset=-1.3m swapped=0 join_delay=3n
.subckt comparator inp inn clk_cmp compare vcm vbias outp outn parted vdda vssa
* Known answer for the comparator benches. The offset is low_offset below a
* 0.5 V common mode and high_offset above it, a decision reaches half supply
* 1.6 ns after the clock does, and the preamplifier nodes have a gain of 2.5 and
* the kT/C noise of 1 pF each (36.4 uV at the input). The inputs join the pair
* join_delay after compare rises and part 0.2 ns after it falls, through 2 kohm
* into 100 fF, with 2 fF on the array side; the hold lets go 0.1 ns after
* compare rises and comes back 1 ns after it falls, and parted follows the hold.
epre_p drive_p vssa gate_p vssa 2.5
epre_n drive_n vssa gate_n vssa 2.5
rpre_p drive_p pre_p 10k
rpre_n drive_n pre_n 10k
cpre_p pre_p vssa 1p
cpre_n pre_n vssa 1p
bdecide sign 0 v = (v(gate_p) - v(gate_n) - ((v(gate_p) + v(gate_n)) / 2 < 0.5 ? {low_offset} : {high_offset}) > 0) != {swapped} ? 1 : 0
aclock [clk_cmp] [clock] clock_bridge
asign [sign] [sign_digital] sign_bridge
aflop sign_digital clock zero zero decision decision_b flop
azero zero zero_source
aout [decision decision_b] [outp outn] out_bridge

* join and hold
acompare [compare] [compare_digital] clock_bridge
ajoin compare_digital join_digital join_timing
ahold compare_digital hold_digital hold_timing
acontrol [join_digital hold_digital] [join hold] control_bridge
aparted [hold_digital] [parted] out_bridge
xjoin_p gate_p inp join vssa ideal_join
xjoin_n gate_n inn join vssa ideal_join
bhold_p gate_p vcm i = (v(gate_p) - v(vcm)) * (v(hold) > 1.25 ? 0.5m : 1p)
bhold_n gate_n vcm i = (v(gate_n) - v(vcm)) * (v(hold) > 1.25 ? 0.5m : 1p)
carray_p inp vssa 2f
carray_n inn vssa 2f
cgate_p gate_p vssa 100f
cgate_n gate_n vssa 100f

.model clock_bridge adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model sign_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1.5n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model zero_source d_pulldown(load=1f)
.model out_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.model join_timing d_buffer(rise_delay={join_delay} fall_delay=0.2n)
.model hold_timing d_inverter(rise_delay=1n fall_delay=0.1n)
.model control_bridge dac_bridge(out_low=0 out_high=2.5 t_rise=10p t_fall=10p)
.ends comparator

.subckt ideal_join pair plate control vssa
egate gate vssa control vssa 1
bjoin pair plate i = (v(pair) - v(plate)) * (v(gate) > 1.25 ? 0.5m : 1p)
.ends ideal_join
