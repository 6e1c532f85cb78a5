comparator decision on 1 mV behind the dac source impedance

.include ../cells/comparator.sp
.include ../cells/vcm_buffer.sp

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
vdac_p dac_p 0 pwl(0 0.2995 39.25n 0.2995 40.25n 0.3005 70.5n 0.3005 71.5n 0.2995
+ 101.75n 0.2995 102.75n 0.6005 133n 0.6005 134n 0.5995 164.25n 0.5995 165.25n 0.7805
+ 195.5n 0.7805 196.5n 0.7795) ac 1
vdac_n dac_n 0 pwl(0 0.3005 39.25n 0.3005 40.25n 0.2995 70.5n 0.2995 71.5n 0.3005
+ 101.75n 0.3005 102.75n 0.5995 133n 0.5995 134n 0.6005 164.25n 0.6005 165.25n 0.7795
+ 195.5n 0.7795 196.5n 0.7805)
* The dac resistance is kept out of the noise figure, which is the comparator's own.
rdac_p dac_p top_p {rdac} noisy=0
rdac_n dac_n top_n {rdac} noisy=0
ctop_p top_p 0 {ctop}
ctop_n top_n 0 {ctop}

* joined for the whole run, as after sampling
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

* noise from .noise with the latch in reset at the 0.30 V common mode
* The latch is silent in ngspice, so its noise is left out of this estimate.
ac dec 10 1k 10k
let preamp_gain = vm(xdut.pre_p, xdut.pre_n)[0]
set gain_at_dc = "$&preamp_gain"
noise v(xdut.pre_p, xdut.pre_n) vdac_p dec 20 1k 10g
let noise_mv = onoise_total / $gain_at_dc * 1e3
set noise_value = "$&noise_mv"

save clk_cmp outp outn supply vmeter#branch
tran 2p 240n 0 20p
linearize clk_cmp outp outn supply vmeter#branch

* decisions: edge start, sign
let edges = 20n + 31.25n * vector(7)
compose positive values 0 1 0 1 0 1 0
compose common values 0.30 0.30 0.30 0.60 0.60 0.78 0.78
let half = supply[0] / 2
let wrong = 0
let worst = 0
let n = 1
while n < 7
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
