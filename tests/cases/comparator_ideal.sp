.param low_offset=2.1m high_offset=-1.3m swapped=0
.subckt comparator inp inn clk_cmp sample vcm vbias outp outn vdda vssa
* Known answer for the comparator benches. The offset is low_offset below a
* 0.5 V common mode and high_offset above it, a decision reaches half supply
* 1.6 ns after the clock does, and the preamplifier nodes have a gain of 2.5 and
* the kT/C noise of 1 pF each (36.4 uV at the input).
epre_p drive_p vssa inp vssa 2.5
epre_n drive_n vssa inn vssa 2.5
rpre_p drive_p pre_p 10k
rpre_n drive_n pre_n 10k
cpre_p pre_p vssa 1p
cpre_n pre_n vssa 1p
bdecide sign 0 v = (v(inp) - v(inn) - ((v(inp) + v(inn)) / 2 < 0.5 ? {low_offset} : {high_offset}) > 0) != {swapped} ? 1 : 0
aclock [clk_cmp] [clock] clock_bridge
asign [sign] [sign_digital] sign_bridge
aflop sign_digital clock zero zero decision decision_b flop
azero zero zero_source
aout [decision decision_b] [outp outn] out_bridge
.model clock_bridge adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model sign_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1.5n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model zero_source d_pulldown(load=1f)
.model out_bridge dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.ends comparator
