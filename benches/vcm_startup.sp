vcm ladder and buffer power-up from 0 v, no initial conditions
.include ../cells/vcm_ladder.sp
.include ../cells/vcm_buffer.sp
.include ../cells/dac_array.sp
.include ../cells/dac.sp

* board supplies, ramped from 0 v in 10 us
vsupply supply_board 0 pwl(0 0 10u {vdd})
rsupply supply_board supply_wire 0.2
lsupply supply_wire vdda 1.5n
vdigital digital_board 0 pwl(0 0 10u {vddd})
rdigital digital_board digital_wire 0.2
ldigital digital_wire vddd 1.5n
vreference reference_source 0 pwl(0 0 10u {vref})
creference reference_source 0 1u
rreference reference_source reference_wire 0.3
lreference reference_wire vref 1.5n

* code 16 on the trim pins, dac controls low
vlow logic_low 0 0
xladder vref vddd logic_low logic_low logic_low logic_low tap vdda 0 vcm_ladder
xbuffer tap vcm vbias vdda 0 vcm_buffer
vinput input_board 0 0.6
rtop_p input_board top_p 100
rtop_n input_board top_n 100
xdac top_p top_n logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low vref vcm vdda 0 dac

* one comparator tail unit on vbias, with its current read
xmirror mirror vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmirror mirror 0 0.3

.control
set num_threads=1
save vcm vref vdda vmirror#branch
tran 50n 40u uic

meas tran vcm_final avg v(vcm) from=36u to=40u
meas tran vcm_before avg v(vcm) from=32u to=36u
meas tran vref_final avg v(vref) from=36u to=40u
meas tran bias_final avg vmirror#branch from=36u to=40u
meas tran vdd_final avg v(vdda) from=36u to=40u
let vcm_error_mv = (vcm_final - vref_final/2)*1000
let bias_ua = bias_final*1e6
let drift_mv = abs(vcm_final - vcm_before)*1000
print vcm_error_mv bias_ua

* the bias band is half to twice the 5 uA design value
if abs(vcm_error_mv) < 15.5 and bias_ua > 2.5 and bias_ua < 10 and drift_mv < 0.1
  let vcm_distance = abs(v(vcm) - vcm_final)
  let supply_level = 0.9*vdd_final
  meas tran supply_up when v(vdda)=$&supply_level rise=1
  meas tran vcm_inside when vcm_distance=0.6m cross=last
  let ready_us = (vcm_inside - supply_up)*1e6
  print ready_us
else
  echo vcm never settled near vref/2 or the bias is outside its band
end
.endc
.end
