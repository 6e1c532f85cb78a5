comparator offset against top-plate common mode

.include "@header@"
.include "@netlist@"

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
* holds it, and the input moves at once, as the dac does. The first common
* mode is searched over 64 mV each way, and each later one over 2 mV about
* the offset before it, widened again if the search ends at its edge. Both
* end on a step of 31 uV. The offsets stay within 0.08 mV of the full
* search of the offset bench, since a decision near the threshold depends on
* the steps before it. The time step is held to 100 ps, which gave the same
* offsets as 20 ps in a third of the time, where 300 ps moved them by up to
* 0.06 mV. Mismatch is drawn only where the header asks for it, so a run
* without samples gives the offset of the circuit alone.
compose common values @commons@
let offsets = vector(@count@)
let failed = 0
let edge = 0
let centre = 0
let c = 0
while c < @count@
  let cm = common[c]
  let wide = c eq 0
  let searching = 1
  while searching
    if wide
      let start = 0
      let first_step = 32m
      let steps = 11
    else
      let start = centre
      let first_step = 1m
      let steps = 6
    end
    let differential = start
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
        tran 5p 1.6u 0 100p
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
    let searching = 0
    if abs(differential - start) gt 2 * first_step - step * 4
      if wide
        let failed = failed + 1
        echo "cm $&cm V: offset outside the search range"
      else
        echo "cm $&cm V: search ended at the edge of its window, searching again"
        let wide = 1
        let searching = 1
      end
    end
  end
  let offsets[c] = differential * 1e3
  let offset = offsets[c]
  echo "cm $&cm V: offset $&offset mV"
  let centre = differential
  let c = c + 1
end

if failed eq 0
@print@
else
  echo "$&failed failed decisions or searches, no offset"
end
.endc

.end
