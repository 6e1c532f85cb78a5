comparator decision on 1 mV behind the dac source impedance, and the join of its input switches

.include ../cells/comparator.sp
.include ../cells/vcm_buffer.sp
.include ../cells/bootstrap_switch.sp

.param period=31.25n first_edge=20n rdac=120 ctop=2.5p

* board supplies
vsupply supply 0 {vdd}
vmeter supply supply_cmp 0
rsup_cmp supply_cmp feed_cmp 0.2
lsup_cmp feed_cmp vdda 1.5n
rdec_cmp vdda dec_cmp 4
cdec_cmp dec_cmp 0 100p
rsup_buf supply feed_buf 0.2
lsup_buf feed_buf vdda_buf 1.5n
rdec_buf vdda_buf dec_buf 4
cdec_buf dec_buf 0 100p
rsup_join supply feed_join 0.2
lsup_join feed_join vdda_join 1.5n
rdec_join vdda_join dec_join 4
cdec_join dec_join 0 100p
vdigital digital 0 {vddd}
rsup_dig digital feed_dig 0.2
lsup_dig feed_dig vddd 1.5n
rdec_dig vddd dec_dig 4
cdec_dig dec_dig 0 100p

* comparator bias from the vcm buffer
vtap tap_source 0 0.6
rtap tap_source vcm_tap 2k
xbuffer vcm_tap vcm vbias vdda_buf 0 vcm_buffer

* clock through a kit buffer
vclock clock_source 0 pulse(0 {vddd} {first_edge} 1n 1n {period/2-1n} {period})
rclock clock_source clock_pin 50
xclock clock_pin 0 0 vddd vddd clk_cmp sky130_fd_sc_hd__buf_2

* top plates behind the dac resistance
* Each decision sees the opposite sign before it, and the common mode steps
* from 0.30 to 0.60 and 0.78 V two decisions apart, 12 ns before the edge.
* The last decision follows 300 mV of the other sign at 0.60 V, as the
* second decision of a conversion can.
vdac_p dac_p 0 pwl(0 0.2995 39.25n 0.2995 40.25n 0.3005 70.5n 0.3005 71.5n 0.2995
+ 101.75n 0.2995 102.75n 0.6005 133n 0.6005 134n 0.5995 164.25n 0.5995 165.25n 0.7805
+ 195.5n 0.7805 196.5n 0.7795 226.75n 0.7795 227.75n 0.75 258n 0.75 259n 0.4495) ac 1
vdac_n dac_n 0 pwl(0 0.3005 39.25n 0.3005 40.25n 0.2995 70.5n 0.2995 71.5n 0.3005
+ 101.75n 0.3005 102.75n 0.5995 133n 0.5995 134n 0.6005 164.25n 0.6005 165.25n 0.7795
+ 195.5n 0.7795 196.5n 0.7805 226.75n 0.7805 227.75n 0.45 258n 0.45 259n 0.4505)
* The dac resistance is kept out of the noise figure, which is the comparator's own.
rdac_p dac_p top_p {rdac} noisy=0
rdac_n dac_n top_n {rdac} noisy=0
ctop_p top_p 0 {ctop}
ctop_n top_n 0 {ctop}

* sampling ends 15.6 ns before the first clock edge
* The series source holds compare high for the noise run, which needs the
* switches joined at the operating point.
vcompare_dut compare_dut_source compare_dut_mid pwl(0 0 3.9n 0 4.9n {vddd})
vcompare_noise compare_dut_mid 0 0
xcompare_dut compare_dut_source 0 0 vddd vddd compare_dut sky130_fd_sc_hd__buf_2
cwire_compare_dut compare_dut 0 3f
xdut top_p top_n clk_cmp compare_dut vcm vbias outp outn parted vdda 0 comparator

* logic loads
xload_p outp 0 0 vddd vddd logic_p sky130_fd_sc_hd__buf_2
xload_n outn 0 0 vddd vddd logic_n sky130_fd_sc_hd__buf_2
cwire_p outp 0 3f
cwire_n outn 0 3f
cnext_p logic_p 0 5f
cnext_n logic_n 0 5f

* sampling copy
* Four conversions of 100 ns: tracking for 40 ns from 10 ns on, then the join,
* a bottom-plate step that balances the sampled input 10 ns after sampling ends
* and a common step of 0.3 V 10 ns later, on this copy and on a reference pair
* of arrays without a comparator. The latch stays in reset, as before the
* first decision.
vsample sample_source 0 pwl(0 0 10n 0 11n {vddd} 50n {vddd} 51n 0 110n 0 111n {vddd}
+ 150n {vddd} 151n 0 210n 0 211n {vddd} 250n {vddd} 251n 0 310n 0 311n {vddd}
+ 350n {vddd} 351n 0 410n 0 411n {vddd})
xsample sample_source 0 0 vddd vddd sample_join sky130_fd_sc_hd__buf_2
cwire_sample sample_join 0 6f
* compare rises where sample falls and falls a cycle before sample rises, as from the control
vcompare compare_source 0 pwl(0 0 10n 0 50n 0 51n {vddd} 80n {vddd} 81n 0 150n 0 151n {vddd}
+ 180n {vddd} 181n 0 250n 0 251n {vddd} 280n {vddd} 281n 0 350n 0 351n {vddd} 380n {vddd} 381n 0)
xcompare compare_source 0 0 vddd vddd compare_join sky130_fd_sc_hd__buf_2
cwire_compare compare_join 0 3f
* inputs of +1.2, -1.2, +0.3 and -0.6 V, changed while tracking
vin_p in_source_p 0 pwl(0 1.2 120n 1.2 122n 0 220n 0 222n 0.6 320n 0.6 322n 0.45)
vin_n in_source_n 0 pwl(0 0 120n 0 122n 1.2 220n 1.2 222n 0.3 320n 0.3 322n 1.05)
rin_p in_source_p in_p 100
rin_n in_source_n in_n 100
rin_ref_p in_source_p in_ref_p 100
rin_ref_n in_source_n in_ref_n 100
xswitch_p in_p join_p sample_join vdda_join 0 bootstrap_switch
xswitch_n in_n join_n sample_join vdda_join 0 bootstrap_switch
xswitch_ref_p in_ref_p ref_p sample_join vdda_join 0 bootstrap_switch
xswitch_ref_n in_ref_n ref_n sample_join vdda_join 0 bootstrap_switch
vbottom_p bottom_source_p 0 pwl(0 0 60n 0 60.5n -0.6 70n -0.6 70.5n -0.3 105n -0.3 106n 0
+ 160n 0 160.5n 0.6 170n 0.6 170.5n 0.9 205n 0.9 206n 0 260n 0 260.5n -0.15 270n -0.15 270.5n 0.15
+ 305n 0.15 306n 0 360n 0 360.5n 0.3 370n 0.3 370.5n 0.6 405n 0.6 406n 0)
vbottom_n bottom_source_n 0 pwl(0 0 60n 0 60.5n 0.6 70n 0.6 70.5n 0.9 105n 0.9 106n 0
+ 160n 0 160.5n -0.6 170n -0.6 170.5n -0.3 205n -0.3 206n 0 260n 0 260.5n 0.15 270n 0.15 270.5n 0.45
+ 305n 0.45 306n 0 360n 0 360.5n -0.3 370n -0.3 370.5n 0 405n 0 406n 0)
rbottom_p bottom_source_p bottom_p {rdac}
rbottom_n bottom_source_n bottom_n {rdac}
rbottom_ref_p bottom_source_p bottom_ref_p {rdac}
rbottom_ref_n bottom_source_n bottom_ref_n {rdac}
cjoin_p join_p bottom_p {ctop}
cjoin_n join_n bottom_n {ctop}
cref_p ref_p bottom_ref_p {ctop}
cref_n ref_n bottom_ref_n {ctop}
vprobe_p join_p probe_p 0
vprobe_n join_n probe_n 0
xjoin probe_p probe_n 0 compare_join vcm vbias outp_join outn_join parted_join vdda_join 0 comparator
cout_p outp_join 0 5f
cout_n outn_join 0 5f

.control
set num_threads=1

* noise from .noise with the latch in reset at the 0.30 V common mode
* The latch is silent in ngspice, so its noise is left out of this estimate.
op
let compare_high = v(digital)
alter vcompare_noise dc = $&compare_high
ac dec 10 1k 10k
let preamp_gain = vm(xdut.pre_p, xdut.pre_n)[0]
set gain_at_dc = "$&preamp_gain"
noise v(xdut.pre_p, xdut.pre_n) vdac_p dec 20 1k 10g
let noise_mv = onoise_total / $gain_at_dc * 1e3
set noise_value = "$&noise_mv"
alter vcompare_noise dc = 0

save clk_cmp outp outn supply vmeter#branch digital vcm sample_join compare_join in_p in_n join_p join_n
+ ref_p ref_n xswitch_p.gate xswitch_n.gate xjoin.gate_p xjoin.gate_n xjoin.xjoin_p.gate
+ xjoin.xjoin_n.gate xjoin.hold vprobe_p#branch vprobe_n#branch
tran 2p 420n 0 20p

* join: compare rising, switches opened and closed, hold released, and the part when compare falls
let differential = vector(4)
let differential[0] = 1.2
let differential[1] = -1.2
let differential[2] = 0.3
let differential[3] = -0.6
let half_digital = digital[0] / 2
let low_p = (v(join_p) + v(xjoin.gate_p) - abs(v(join_p) - v(xjoin.gate_p))) / 2
let low_n = (v(join_n) + v(xjoin.gate_n) - abs(v(join_n) - v(xjoin.gate_n))) / 2
let conducting = ((v(xjoin.xjoin_p.gate) - low_p) gt 0.25) or ((v(xjoin.xjoin_n.gate) - low_n) gt 0.25)
let hold_low_p = (v(xjoin.gate_p) + v(vcm) - abs(v(xjoin.gate_p) - v(vcm))) / 2
let hold_low_n = (v(xjoin.gate_n) + v(vcm) - abs(v(xjoin.gate_n) - v(vcm))) / 2
let holding = ((v(xjoin.hold) - hold_low_p) gt 0.25) or ((v(xjoin.hold) - hold_low_n) gt 0.25)
let source_low_p = (v(in_p) + v(join_p) - abs(v(in_p) - v(join_p))) / 2
let source_low_n = (v(in_n) + v(join_n) - abs(v(in_n) - v(join_n))) / 2
let sampling_p = v(xswitch_p.gate) gt source_low_p + 0.25
let sampling_n = v(xswitch_n.gate) gt source_low_n + 0.25
let follow_p = abs(v(xjoin.gate_p) - v(join_p))
let follow_n = abs(v(xjoin.gate_n) - v(join_n))
let charge_p = integ(vprobe_p#branch)
let charge_n = integ(vprobe_n#branch)
let join_failed = 0
let delay_worst = 0
let margin_worst = 1
let gap_worst = 1
let error_worst = 0
let tau_worst = 0
let cap_worst = 0
let k = 0
while k < 4
  let start = 100n * k + 48n
  let window = (time ge start) and (time lt start + 60n)
  let fall = vecmin(time + 1 * (1 - (window and (v(compare_join) gt half_digital))))
  let after = window and (time ge fall)
  let opened_p = vecmin(time + 1 * (1 - (after and (1 - sampling_p))))
  let opened_n = vecmin(time + 1 * (1 - (after and (1 - sampling_n))))
  let opened = opened_p
  if opened_n gt opened_p
    let opened = opened_n
  end
  let joined = vecmin(time + 1 * (1 - (after and conducting)))
  let released = vecmin(time + 1 * (1 - (after and (1 - holding))))
  let rise_window = (time ge start + 30n) and (time lt start + 42n)
  let rise = vecmin(time + 1 * (1 - (rise_window and (v(compare_join) lt half_digital))))
  let after_rise = rise_window and (time ge rise)
  let parted = vecmin(time + 1 * (1 - (after_rise and (1 - conducting))))
  let held = vecmin(time + 1 * (1 - (after_rise and holding)))
  if (fall gt 0.5) or (rise gt 0.5) or (opened gt 0.5) or (joined gt 0.5) or (released gt 0.5) or (parted gt 0.5) or (held gt 0.5)
    let join_failed = join_failed + 1
    echo "conversion $&k: an edge of the sampling or the join is missing"
  else
    let delay = joined - fall
    let margin = joined - opened
    let gap_fall = joined - released
    let gap_rise = held - parted
    echo "conversion $&k: joined $&delay s after compare rose, $&margin s after the sampling switches opened"
    echo "conversion $&k: hold released $&gap_fall s before the join, back $&gap_rise s after it"
    if delay gt delay_worst
      let delay_worst = delay
    end
    if margin lt margin_worst
      let margin_worst = margin
    end
    if gap_fall lt gap_worst
      let gap_worst = gap_fall
    end
    if gap_rise lt gap_worst
      let gap_worst = gap_rise
    end

    * settling of each side into the pair, after the join and after the common step
    let side = 0
    while side < 2
      if side eq 0
        let follow = follow_p
      else
        let follow = follow_n
      end
      let first = vecmax(follow * (time ge joined) * (time lt joined + 40p))
      let step_window = (time ge start + 22n) and (time lt start + 26n)
      let peak = vecmax(follow * step_window)
      let peak_time = vecmin(time + 1 * (1 - (step_window and (follow ge peak))))
      let ends = vector(2)
      let ends[0] = joined
      let ends[1] = peak_time
      let sizes = vector(2)
      let sizes[0] = first
      let sizes[1] = peak
      let e = 0
      while e < 2
        if sizes[e] gt 50m
          * crossings interpolated between time points, which lie up to 20 ps apart
          let level_half = 0.5 * sizes[e]
          let level_tenth = 0.1 * sizes[e]
          let from_time = ends[e]
          let to_time = ends[e] + 20n
          let half_way = 1
          let tenth = 1
          meas tran half_way when follow=$&level_half fall=1 from=$&from_time to=$&to_time > /dev/null
          if half_way lt 0.5
            meas tran tenth when follow=$&level_tenth fall=1 from=$&half_way to=$&to_time > /dev/null
          end
          if tenth gt 0.5
            let join_failed = join_failed + 1
            echo "conversion $&k, side $&side: the pair input did not settle"
          else
            let tau = (tenth - half_way) / ln(5)
            echo "conversion $&k, side $&side, settling $&e: time constant $&tau s"
            if tau gt tau_worst
              let tau_worst = tau
            end
          end
        end
        let e = e + 1
      end
      let side = side + 1
    end

    * error left at the balance, referred to the sampled input
    * The reference arrays give the bottom-plate step that reached the plates,
    * and the step itself gives the attenuation of this copy.
    let before = (time ge joined - 0.3n) and (time lt joined - 0.1n)
    let settled = (time ge start + 11n) and (time lt start + 12n)
    let read = (time ge start + 20n) and (time lt start + 21n)
    let sampled = mean((v(join_p) - v(join_n)) * before) / mean(before)
    let joined_level = mean((v(join_p) - v(join_n)) * settled) / mean(settled)
    let settled_ref = mean((v(ref_p) - v(ref_n)) * settled) / mean(settled)
    let balanced = mean((v(join_p) - v(join_n)) * read) / mean(read)
    let balanced_ref = mean((v(ref_p) - v(ref_n)) * read) / mean(read)
    let lag = vecmax((follow_p + follow_n) * read)
    let expected = differential[k]
    let step_ref = balanced_ref - settled_ref
    if (abs(sampled - expected) gt 30m) or (abs(balanced_ref) gt 30m) or (lag gt 1m) or (abs(step_ref) lt 0.1)
      let join_failed = join_failed + 1
      echo "conversion $&k: sampled $&sampled V against $&expected V, reference left at $&balanced_ref V, pair $&lag V off the plates"
    else
      let attenuation = (balanced - joined_level) / step_ref
      let error = balanced / attenuation - (sampled + step_ref)
      echo "conversion $&k: $&expected V input, attenuation $&attenuation, the join leaves $&error V"
      if abs(error) gt error_worst
        let error_worst = abs(error)
      end
    end

    * array-side capacitance from the charge taken while tracking
    if k gt 0
      let track_start = (time ge start - 33n) and (time lt start - 32.9n)
      let track_end = (time ge start - 10n) and (time lt start - 9.9n)
      let side = 0
      while side < 2
        if side eq 0
          let swing = mean(v(join_p) * track_end) / mean(track_end) - mean(v(join_p) * track_start) / mean(track_start)
          let charge = mean(charge_p * track_end) / mean(track_end) - mean(charge_p * track_start) / mean(track_start)
        else
          let swing = mean(v(join_n) * track_end) / mean(track_end) - mean(v(join_n) * track_start) / mean(track_start)
          let charge = mean(charge_n * track_end) / mean(track_end) - mean(charge_n * track_start) / mean(track_start)
        end
        if abs(swing) gt 0.5
          let cap = charge / swing
          if cap gt cap_worst
            let cap_worst = cap
          end
        end
        let side = side + 1
      end
    end
  end
  let k = k + 1
end
if (tau_worst eq 0) or (cap_worst le 0)
  let join_failed = join_failed + 1
  echo "no settling or no tracking charge was measured"
end
if join_failed eq 0
  let join_delay_ns = delay_worst * 1e9
  let join_margin_ns = margin_worst * 1e9
  let hold_gap_ns = gap_worst * 1e9
  let join_tau_ns = tau_worst * 1e9
  let join_error_uv = error_worst * 1e6
  let array_cap_ff = cap_worst * 1e15
  print join_delay_ns join_margin_ns hold_gap_ns join_tau_ns join_error_uv array_cap_ff
else
  echo "$&join_failed failed checks of the join, no join figures"
end

linearize clk_cmp outp outn supply vmeter#branch

* decisions: edge start, sign
let edges = 20n + 31.25n * vector(9)
compose positive values 0 1 0 1 0 1 0 1 0
compose common values 0.30 0.30 0.30 0.60 0.60 0.78 0.78 0.60 0.45
let half = supply[0] / 2
let wrong = 0
let worst = 0
let n = 1
while n < 9
  let start = edges[n] - 2n
  let stop = edges[n] + 14n
  let window = (time ge start) and (time le stop)
  let clock_high = window and (v(clk_cmp) gt half)
  let clock_time = vecmin(time + 1 * (1 - clock_high))
  if positive[n] gt 0
    let right = v(outp)
    let other = v(outn)
  else
    let right = v(outn)
    let other = v(outp)
  end
  let right_high = window and (time ge clock_time) and (right gt half)
  let right_time = vecmin(time + 1 * (1 - right_high))
  let at_stop = (time ge stop) and (time lt stop + 10p)
  let right_level = vecmax(right * at_stop)
  let other_level = vecmax(other * at_stop)
  let delay = right_time - clock_time
  let sign = 2 * positive[n] - 1
  let cm = common[n]
  if clock_time gt 0.5
    let wrong = wrong + 1
    echo "edge $&n: no clock edge"
  else
    if right_time gt 0.5
      let wrong = wrong + 1
      echo "cm $&cm V, sign $&sign: no decision"
    else
      if (right_level lt half) or (other_level gt half)
        let wrong = wrong + 1
        echo "cm $&cm V, sign $&sign: wrong at the falling edge"
      else
        echo "cm $&cm V, sign $&sign: decided in $&delay s"
        if delay gt worst
          let worst = delay
        end
      end
    end
  end
  let n = n + 1
end

* supply power over six whole cycles
let cycles = (time ge edges[1]) and (time lt edges[1] + 6 * 31.25n)
let current = mean(vmeter#branch * cycles) / mean(cycles)
let power_mw = current * supply[0] * 1e3

if wrong eq 0
  let decision_ns = worst * 1e9
  print decision_ns
else
  echo "$&wrong wrong or missing decisions, no decision time"
end
let noise_mv = $noise_value
print power_mw noise_mv
.endc

.end
