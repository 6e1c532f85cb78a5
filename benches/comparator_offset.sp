comparator offset against top-plate common mode

.include ../cells/comparator.sp
.include ../cells/vcm_buffer.sp

.param mc_mm_switch=1
* A decision near the threshold depends on the solver tolerance, which at the
* default reltol moved the searched offset by up to 0.25 mV from one search to
* the next. The tighter tolerance holds it within about 0.03 mV.
.option reltol=1e-4
.param period=31.25n first_edge=20n rdac=120 ctop=2.5p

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

* clock through a kit buffer
vclock clock_source 0 pulse(0 {vddd} {first_edge} 1n 1n {period/2-1n} {period})
rclock clock_source clock_pin 50
xclock clock_pin 0 0 vddd vddd clk_cmp sky130_fd_sc_hd__buf_2

* top plates behind the dac resistance
vdac_p dac_p 0 dc 0.3
vdac_n dac_n 0 dc 0.3
rdac_p dac_p top_p {rdac}
rdac_n dac_n top_n {rdac}
ctop_p top_p 0 {ctop}
ctop_n top_n 0 {ctop}

* sampling ends before the first clock edge, then joined for the whole run
vcompare compare_source 0 pwl(0 0 3.9n 0 4.9n {vddd})
xcompare compare_source 0 0 vddd vddd compare sky130_fd_sc_hd__buf_2
cwire_compare compare 0 3f
xdut top_p top_n clk_cmp compare vcm vbias outp outn parted vdda 0 comparator

* logic loads
xload_p outp 0 0 vddd vddd logic_p sky130_fd_sc_hd__buf_2
xload_n outn 0 0 vddd vddd logic_n sky130_fd_sc_hd__buf_2
cwire_p outp 0 3f
cwire_n outn 0 3f
cnext_p logic_p 0 5f
cnext_n logic_n 0 5f

.control
set num_threads=1
save outp outn supply top_p top_n

* binary search of the differential input, one decision a clock cycle
* The decision is read just after the falling edge, while the set-reset latch
* holds it, and the input moves at once, as the dac does. The plates are
* checked over the last 0.5 ns before the clock edge.
compose common values 0.30 0.45 0.60 0.75
let steps = 12
let first_step = 32m
let offsets = vector(4)
let failed = 0
let edge = 0
let c = 0
while c < 4
  let cm = common[c]
  let differential = 0
  let step = first_step
  let k = 0
  while k < steps
    let vp = cm + differential / 2
    let vn = cm - differential / 2
    alter vdac_p dc = $&vp
    alter vdac_n dc = $&vn
    let decided = 20n + edge * 31.25n + 17n
    stop when time = $&decided
    if edge eq 0
      tran 5p 1.6u 0 20p
    else
      resume
    end
    let half = supply[length(supply) - 1] / 2
    let at_edge = (time ge decided - 17.5n) and (time lt decided - 17n)
    let applied = mean((top_p - top_n) * at_edge) / mean(at_edge)
    if abs(applied - differential) gt 20u + 0.02 * abs(differential)
      let failed = failed + 1
      echo "cm $&cm V: top plates off the searched input"
    end
    let high_p = outp[length(outp) - 1] gt half
    let high_n = outn[length(outn) - 1] gt half
    if high_p eq high_n
      let failed = failed + 1
      echo "cm $&cm V: outputs equal after the edge"
    end
    if high_p
      let differential = differential - step
    else
      let differential = differential + step
    end
    let step = step / 2
    let edge = edge + 1
    let k = k + 1
  end
  if abs(differential) gt 2 * first_step - step * 4
    let failed = failed + 1
    echo "cm $&cm V: offset outside the search range"
  end
  let offsets[c] = differential * 1e3
  let offset = offsets[c]
  echo "cm $&cm V: offset $&offset mV"
  let c = c + 1
end

if failed eq 0
  let offset_030_mv = offsets[0]
  let offset_045_mv = offsets[1]
  let offset_060_mv = offsets[2]
  let offset_075_mv = offsets[3]
  let offset_shift_mv = vecmax(offsets) - vecmin(offsets)
  * the offset of the sample is the mean over the four common modes
  let offset_mv = mean(offsets)
  print offset_mv offset_shift_mv offset_030_mv offset_045_mv offset_060_mv offset_075_mv
else
  echo "$&failed failed decisions or searches, no offset"
end
.endc

.end
