comparator offset against top-plate common mode

.include ../cells/comparator.sp

.param mc_mm_switch=1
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

* bias reference as the vcm buffer makes it
ibias vbias 0 5u
xbias vbias vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* joined for the whole run, as after sampling
vcm_hold vcm 0 0.6
xdut top_p top_n clk_cmp 0 vcm vbias outp outn vdda 0 comparator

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
* holds it, and the input moves at once, as the dac does.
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
    let applied = top_p[length(top_p) - 1] - top_n[length(top_n) - 1]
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
  print offset_shift_mv offset_030_mv offset_045_mv offset_060_mv offset_075_mv
else
  echo "$&failed failed decisions or searches, no offset"
end
.endc

.end
