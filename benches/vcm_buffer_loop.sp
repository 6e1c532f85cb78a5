vcm buffer loop gain by tian's method, with 1x and 2x decoupling
.include ../cells/vcm_ladder.sp
.include ../cells/vcm_buffer.sp
.include ../cells/dac_array.sp
.include ../cells/dac.sp
.include ../cells/sar_adc.sp

* board supplies
vsupply supply_board 0 {vdd}
rsupply supply_board supply_wire 0.2
lsupply supply_wire vdda 1.5n
vreference reference_board 0 {vref}
creference reference_board 0 1u
rreference reference_board reference_wire 0.3
lreference reference_wire vref 1.5n

* code 16 on the trim pins, dac controls low
vtrim_high trim_high 0 {vddd}
vlow logic_low 0 0
xladder vref trim_high logic_low logic_low logic_low logic_low tap vdda 0 vcm_ladder

* top plates held by the 100 ohm input sources, the heaviest dac load on vcm
vinput input_board 0 0.6
rtop_p input_board top_p 100
rtop_n input_board top_n 100
xdac top_p top_n logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low vref vcm vdda 0 dac

* both kick cancellation capacitors switched to vcm, their heaviest load
xcancel_first logic_high vcm vdda 0 vcm_cancel
xcancel_extra logic_high vcm vdda 0 vcm_cancel
vhigh logic_high 0 {vddd}

* the buffer's own parts, with the loop opened between its output and inverting input
xbias vbias vdda 0 vcm_bias
xamp tap inn vcm vbias vdda 0 vcm_amp
xdecap vcm 0 vcm_decap
vprobe inn vcm dc 0 ac 0
iprobe 0 vcm dc 0 ac 0

* a second decoupling bank, connected for the 2x run
xdecap_extra extra 0 vcm_decap
rextra vcm extra 1e12

* whole cell, for its operating point
xbuffer tap vcm_cell vbias_cell vdda 0 vcm_buffer

.control
set num_threads=1
save vcm inn vcm_cell vprobe#branch
op
alter vprobe acmag=1
ac dec 20 1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg

alter rextra 1m
alter iprobe acmag=0
alter vprobe acmag=1
ac dec 20 1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg

* return ratio from the voltage and current injections
let voltage_ratio = -ac1.v(vcm)/ac1.v(inn)
let current_ratio = (1 + ac2.vprobe#branch)/(-ac2.vprobe#branch)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let voltage_ratio2 = -ac3.v(vcm)/ac3.v(inn)
let current_ratio2 = (1 + ac4.vprobe#branch)/(-ac4.vprobe#branch)
let loop2 = (voltage_ratio2*current_ratio2 - 1)/(voltage_ratio2 + current_ratio2 + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let loop2_db = db(loop2)
let loop2_phase = cph(loop2)*180/pi
wrdata vcm_buffer_loop.txt loop_db loop_phase

let cell_offset = abs(op1.v(vcm) - op1.v(vcm_cell))
let fu_hz = -1
let fu2_hz = -1
meas ac fu_hz when loop_db=0 fall=1
meas ac fu2_hz when loop2_db=0 fall=1
if fu_hz > 0 and fu2_hz > 0 and cell_offset < 1m
  meas ac phase_at_fu find loop_phase at=fu_hz
  meas ac phase_at_fu2 find loop2_phase at=fu2_hz
  let phase_margin_deg = 180 + phase_at_fu
  let phase_margin_2x_deg = 180 + phase_at_fu2
  let dc_gain_db = loop_db[0]
  print phase_margin_deg dc_gain_db phase_margin_2x_deg
else
  echo loop gain not measured: no unity crossing or the opened loop sits away from the whole cell
end
.endc
.end
