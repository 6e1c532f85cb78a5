device stress of the sampling switches, the middle-node preset and the comparator input switches through full-scale input steps and a reset mid-conversion

.include ../cells/bootstrap_switch.sp
.include ../cells/dac_array.sp
.include ../cells/dac.sp
.include ../cells/comparator.sp
.include ../cells/vcm_ladder.sp
.include ../cells/vcm_buffer.sp
.include ../cells/sar_adc.sp

* supplies and reference through the bond wires
vsupply_a vdda_board 0 {vdd}
rbond_a vdda_board vdda_bond 0.2
lbond_a vdda_bond vdda 1.5n
vsupply_d vddd_board 0 {vddd}
rbond_d vddd_board vddd_bond 0.2
lbond_d vddd_bond vddd 1.5n
vref_source vref_board 0 {vref}
cboard_ref vref_board 0 1u
rbond_ref vref_board vref_bond 0.3
lbond_ref vref_bond vref 1.5n

* inputs from 100 ohm: -0.9 V differential at a 0.625 V common mode, -1.2 V from 300 ns,
* +1.2 V from 795 ns, -1.2 V again from 1295 ns
vinp_source inp_source 0 pwl(0 0.175 300n 0.175 302n 0 795n 0 797n {vref} 1295n {vref} 1297n 0)
rinp inp_source inp 100
vinn_source inn_source 0 pwl(0 1.075 300n 1.075 302n {vref} 795n {vref} 797n 0 1295n 0 1297n {vref})
rinn inn_source inn 100

* logic outputs with the edges of the conversion control
* Preset rises a cycle before sample, both fall at the hold edge, and the plates return
* to the sampling state with preset. Compare rises at the hold edge and falls a cycle
* before preset. The higher side drops its plates to vcm and its half units to ground,
* and the lower side raises its msb, as in a conversion.
* The first conversion is reset at the 3/4-VREF decision, with both plates near 0.77 V.
* Compare falls at once, and sample, preset and the plates return at return_time, which
* the control block sets from the parted edge of a first run up to the reset.
.param return_time=260n
vsample sample_d 0 pwl(0 0 51.25n 0 51.4n {vddd} 150n {vddd} 150.15n 0 {return_time} 0 {return_time+0.15n} {vddd}
+ 400n {vddd} 400.15n 0 781.25n 0 781.4n {vddd} 900n {vddd} 900.15n 0 1281.25n 0 1281.4n {vddd} 1400n {vddd} 1400.15n 0)
vpreset preset_d 0 pwl(0 0 20n 0 20.15n {vddd} 150n {vddd} 150.15n 0 {return_time} 0 {return_time+0.15n} {vddd}
+ 400n {vddd} 400.15n 0 750n 0 750.15n {vddd} 900n {vddd} 900.15n 0 1250n 0 1250.15n {vddd} 1400n {vddd} 1400.15n 0)
vclock clk_cmp_d 0 0
vcompare compare_d 0 pwl(0 0 150n 0 150.15n {vddd} 240n {vddd} 240.15n 0 400n 0 400.15n {vddd} 718.75n {vddd} 718.9n 0
+ 900n 0 900.15n {vddd} 1218.75n {vddd} 1218.9n 0 1400n 0 1400.15n {vddd})
vcancel cancel_d 0 0
vp_msb_ref p_msb_ref 0 pwl(0 0 212.5n 0 212.65n {vddd} {return_time} {vddd} {return_time+0.15n} 0
+ 462.5n 0 462.65n {vddd} 750n {vddd} 750.15n 0)
vp_msb_gnd p_msb_gnd 0 pwl(0 {vddd} 212.5n {vddd} 212.65n 0 {return_time} 0 {return_time+0.15n} {vddd}
+ 462.5n {vddd} 462.65n 0 750n 0 750.15n {vddd})
vp_ref p_ref 0 pwl(0 {vddd} 931.25n {vddd} 931.4n 0 1250n 0 1250.15n {vddd})
vp_gnd p_gnd 0 pwl(0 0 1025n 0 1025.15n {vddd} 1250n {vddd} 1250.15n 0)
vp_half_ref p_half_ref 0 pwl(0 {vddd} 931.25n {vddd} 931.4n 0 1250n 0 1250.15n {vddd})
vp_half_gnd p_half_gnd 0 pwl(0 0 993.75n 0 993.9n {vddd} 1250n {vddd} 1250.15n 0)
vn_msb_ref n_msb_ref 0 pwl(0 0 962.5n 0 962.65n {vddd} 1250n {vddd} 1250.15n 0)
vn_msb_gnd n_msb_gnd 0 pwl(0 {vddd} 962.5n {vddd} 962.65n 0 1250n 0 1250.15n {vddd})
vn_ref n_ref 0 pwl(0 {vddd} 181.25n {vddd} 181.4n 0 {return_time} 0 {return_time+0.15n} {vddd}
+ 431.25n {vddd} 431.4n 0 750n 0 750.15n {vddd} 1431.25n {vddd} 1431.4n 0)
vn_gnd n_gnd 0 pwl(0 0 525n 0 525.15n {vddd} 750n {vddd} 750.15n 0)
vn_half_ref n_half_ref 0 pwl(0 {vddd} 181.25n {vddd} 181.4n 0 {return_time} 0 {return_time+0.15n} {vddd}
+ 431.25n {vddd} 431.4n 0 750n 0 750.15n {vddd} 1431.25n {vddd} 1431.4n 0)
vn_half_gnd n_half_gnd 0 pwl(0 0 493.75n 0 493.9n {vddd} 750n {vddd} 750.15n 0)

* trim pins at mid code
vtrim4 trim4 0 {vddd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* converter without its logic
xadc inp inn vref trim4 trim3 trim2 trim1 trim0 sample_d preset_d compare_d clk_cmp_d cancel_d cancel_d
+ p_msb_ref p_msb_gnd p_ref p_gnd p_ref p_gnd p_ref p_gnd p_ref p_gnd p_ref p_gnd p_ref p_gnd p_half_ref p_half_gnd p_half_ref p_half_gnd
+ n_msb_ref n_msb_gnd n_ref n_gnd n_ref n_gnd n_ref n_gnd n_ref n_gnd n_ref n_gnd n_ref n_gnd n_half_ref n_half_gnd n_half_ref n_half_gnd
+ outp_d outn_d parted_d vdda vddd 0 sar_adc

* the middle nodes start preset, as after every conversion
.ic v(xadc.xdac.mid_p1)=0 v(xadc.xdac.mid_p0)=0 v(xadc.xdac.mid_n1)=0 v(xadc.xdac.mid_n0)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(vddd) v(inp) v(inn) v(parted_d) v(xadc.top_p) v(xadc.top_n) v(xadc.sample) v(xadc.preset) v(xadc.vcm)
+ v(xadc.xsample_p.sample_b) v(xadc.xsample_p.sample_d) v(xadc.xsample_p.sample_e) v(xadc.xsample_p.boot_top)
+ v(xadc.xsample_p.boot_bot) v(xadc.xsample_p.gate) v(xadc.xsample_p.pass_gate) v(xadc.xsample_p.gate_low)
+ v(xadc.xsample_n.sample_b) v(xadc.xsample_n.sample_d) v(xadc.xsample_n.sample_e) v(xadc.xsample_n.boot_top)
+ v(xadc.xsample_n.boot_bot) v(xadc.xsample_n.gate) v(xadc.xsample_n.pass_gate) v(xadc.xsample_n.gate_low)
+ v(xadc.xdac.preset_b) v(xadc.xdac.preset_gate) v(xadc.xdac.mid_p1) v(xadc.xdac.mid_p0) v(xadc.xdac.mid_n1) v(xadc.xdac.mid_n0)
+ v(xadc.xcmp.gate_p) v(xadc.xcmp.gate_n) v(xadc.xcmp.join) v(xadc.xcmp.release)
+ v(xadc.xcmp.xjoin_p.boot_top) v(xadc.xcmp.xjoin_p.boot_bot) v(xadc.xcmp.xjoin_p.gate) v(xadc.xcmp.xjoin_p.pass_gate) v(xadc.xcmp.xjoin_p.gate_low)
+ v(xadc.xcmp.xjoin_n.boot_top) v(xadc.xcmp.xjoin_n.boot_bot) v(xadc.xcmp.xjoin_n.gate) v(xadc.xcmp.xjoin_n.pass_gate) v(xadc.xcmp.xjoin_n.gate_low)

* Each result is set out of range first, because a failed meas keeps the old value, and the
* results go to /dev/null so that only the row's figure is printed.

* first run up to the reset: when the comparator reports parted
* The plates return 0.4 ns after parted rises, the clear-to-output delay of the control in
* the co-simulation, and the second run repeats the first with that return. Vectors stay
* with their run, so the result is carried over in variables.
option klu
tran 10p 256n 0 50p
let half_digital = v(vddd)[0] / 2
let parted_first = 1
meas tran parted_first when v(parted_d)=$&half_digital rise=1 from=240n > /dev/null
if parted_first gt 0.5
  set first_parted = 0
  let return_at = 260n
else
  set first_parted = 1
  let return_at = parted_first + 0.4n
end
set return_value = "$&return_at"
alterparam return_time = $return_value
reset
option klu
tran 10p 1470n 0 50p
let failures = 0
let half_digital = v(vddd)[0] / 2
let return_at = $return_value
if $first_parted eq 0
  echo "the comparator reported no part after the reset in the first run"
  let failures = failures + 1
end

* the reset: plates at the 3/4-VREF decision's common mode, parted low while joined, and
* the return only after parted in this run
let top_p = 1e9
let top_n = 1e9
let parted_joined = 1e9
let parted_reset = 1
meas tran top_p find v(xadc.top_p) at=239n > /dev/null
meas tran top_n find v(xadc.top_n) at=239n > /dev/null
meas tran parted_joined find v(parted_d) at=239n > /dev/null
meas tran parted_reset when v(parted_d)=$&half_digital rise=1 from=240n > /dev/null
if (top_p lt 0.75) or (top_p gt 0.79) or (top_n lt 0.75) or (top_n gt 0.79)
  echo "at the reset the plates are at $&top_p and $&top_n V, not at the 3/4-VREF common mode"
  let failures = failures + 1
end
if parted_joined gt half_digital
  echo "parted is high while the comparator is joined"
  let failures = failures + 1
end
if parted_reset gt return_at - 0.3n
  echo "the plates returned at $&return_at s, before parted rose at $&parted_reset s"
  let failures = failures + 1
end

* each normal conversion parts before preset returns the plates
foreach fall 718.75n 1218.75n
  let parted_at = 1
  meas tran parted_at when v(parted_d)=$&half_digital rise=1 from=$fall > /dev/null
  if parted_at gt $fall + 31.25n - 1n
    echo "the comparator did not part within a cycle of compare falling at $fall"
    let failures = failures + 1
  end
end

* end of each track phase: plates on their inputs, gates boosted, middle nodes preset,
* comparator inputs held at vcm
foreach end 149n 399n 899n 1399n
  let top_p = 1e9
  let top_n = 1e9
  let in_p = -1e9
  let in_n = -1e9
  let gate_p = 1e9
  let gate_n = 1e9
  let mid_p1 = 1e9
  let mid_p0 = 1e9
  let mid_n1 = 1e9
  let mid_n0 = 1e9
  let held_p = 1e9
  let held_n = 1e9
  let vcm_now = -1e9
  meas tran top_p find v(xadc.top_p) at=$end > /dev/null
  meas tran top_n find v(xadc.top_n) at=$end > /dev/null
  meas tran in_p find v(inp) at=$end > /dev/null
  meas tran in_n find v(inn) at=$end > /dev/null
  meas tran gate_p find v(xadc.xsample_p.gate) at=$end > /dev/null
  meas tran gate_n find v(xadc.xsample_n.gate) at=$end > /dev/null
  meas tran mid_p1 find v(xadc.xdac.mid_p1) at=$end > /dev/null
  meas tran mid_p0 find v(xadc.xdac.mid_p0) at=$end > /dev/null
  meas tran mid_n1 find v(xadc.xdac.mid_n1) at=$end > /dev/null
  meas tran mid_n0 find v(xadc.xdac.mid_n0) at=$end > /dev/null
  meas tran held_p find v(xadc.xcmp.gate_p) at=$end > /dev/null
  meas tran held_n find v(xadc.xcmp.gate_n) at=$end > /dev/null
  meas tran vcm_now find v(xadc.vcm) at=$end > /dev/null
  let miss_p = top_p - in_p
  let miss_n = top_n - in_n
  let boost_p = gate_p - in_p
  let boost_n = gate_n - in_n
  if (abs(miss_p) gt 2.34m) or (abs(miss_n) gt 2.34m)
    echo "at $end the plates are $&miss_p and $&miss_n V off their inputs"
    let failures = failures + 1
  end
  if (boost_p lt 1) or (boost_n lt 1)
    echo "at $end the gates are only $&boost_p and $&boost_n V above their inputs"
    let failures = failures + 1
  end
  if (abs(mid_p1) gt 5m) or (abs(mid_p0) gt 5m) or (abs(mid_n1) gt 5m) or (abs(mid_n0) gt 5m)
    echo "at $end the middle nodes are not preset: $&mid_p1 $&mid_p0 $&mid_n1 $&mid_n0 V"
    let failures = failures + 1
  end
  if (abs(held_p - vcm_now) gt 5m) or (abs(held_n - vcm_now) gt 5m)
    echo "at $end the comparator inputs are not held at vcm: $&held_p and $&held_n against $&vcm_now V"
    let failures = failures + 1
  end
end

* after each hold the first plate move carries the higher plate away from its input
let moved = 0
let held = 0
meas tran moved find v(xadc.top_n) at=205n > /dev/null
meas tran held find v(inn) at=205n > /dev/null
let gap_0 = moved - held
let moved = 0
let held = 0
meas tran moved find v(xadc.top_n) at=490n > /dev/null
meas tran held find v(inn) at=490n > /dev/null
let gap_1 = moved - held
let moved = 0
let held = 0
meas tran moved find v(xadc.top_p) at=990n > /dev/null
meas tran held find v(inp) at=990n > /dev/null
let gap_2 = moved - held
let moved = 0
let held = 0
meas tran moved find v(xadc.top_n) at=1465n > /dev/null
meas tran held find v(inn) at=1465n > /dev/null
let gap_3 = moved - held
if (abs(gap_0) lt 0.1) or (abs(gap_1) lt 0.1) or (abs(gap_2) lt 0.1) or (abs(gap_3) lt 0.1)
  echo "a plate stayed on its input after the hold: $&gap_0, $&gap_1, $&gap_2, $&gap_3 V"
  let failures = failures + 1
end

* the comparator inputs follow their plates through boosted gates after each hold
foreach instant 235n 490n 990n 1465n
  let top_p = 1e9
  let top_n = 1e9
  let pair_p = -1e9
  let pair_n = -1e9
  let gate_p = -1e9
  let gate_n = -1e9
  meas tran top_p find v(xadc.top_p) at=$instant > /dev/null
  meas tran top_n find v(xadc.top_n) at=$instant > /dev/null
  meas tran pair_p find v(xadc.xcmp.gate_p) at=$instant > /dev/null
  meas tran pair_n find v(xadc.xcmp.gate_n) at=$instant > /dev/null
  meas tran gate_p find v(xadc.xcmp.xjoin_p.gate) at=$instant > /dev/null
  meas tran gate_n find v(xadc.xcmp.xjoin_n.gate) at=$instant > /dev/null
  let follow_p = pair_p - top_p
  let follow_n = pair_n - top_n
  let boost_p = gate_p - top_p
  let boost_n = gate_n - top_n
  if (abs(follow_p) gt 5m) or (abs(follow_n) gt 5m)
    echo "at $instant the comparator inputs are $&follow_p and $&follow_n V off their plates"
    let failures = failures + 1
  end
  if (boost_p lt 1) or (boost_n lt 1)
    echo "at $instant the join gates are only $&boost_p and $&boost_n V above their plates"
    let failures = failures + 1
  end
end

if failures eq 0
  wrdata device_stress.txt v(vdda) v(inp) v(inn) v(parted_d) v(xadc.top_p) v(xadc.top_n) v(xadc.sample) v(xadc.preset) v(xadc.vcm)
+ v(xadc.xsample_p.sample_b) v(xadc.xsample_p.sample_d) v(xadc.xsample_p.sample_e) v(xadc.xsample_p.boot_top)
+ v(xadc.xsample_p.boot_bot) v(xadc.xsample_p.gate) v(xadc.xsample_p.pass_gate) v(xadc.xsample_p.gate_low)
+ v(xadc.xsample_n.sample_b) v(xadc.xsample_n.sample_d) v(xadc.xsample_n.sample_e) v(xadc.xsample_n.boot_top)
+ v(xadc.xsample_n.boot_bot) v(xadc.xsample_n.gate) v(xadc.xsample_n.pass_gate) v(xadc.xsample_n.gate_low)
+ v(xadc.xdac.preset_b) v(xadc.xdac.preset_gate) v(xadc.xdac.mid_p1) v(xadc.xdac.mid_p0) v(xadc.xdac.mid_n1) v(xadc.xdac.mid_n0)
+ v(xadc.xcmp.gate_p) v(xadc.xcmp.gate_n) v(xadc.xcmp.join) v(xadc.xcmp.release)
+ v(xadc.xcmp.xjoin_p.boot_top) v(xadc.xcmp.xjoin_p.boot_bot) v(xadc.xcmp.xjoin_p.gate) v(xadc.xcmp.xjoin_p.pass_gate) v(xadc.xcmp.xjoin_p.gate_low)
+ v(xadc.xcmp.xjoin_n.boot_top) v(xadc.xcmp.xjoin_n.boot_bot) v(xadc.xcmp.xjoin_n.gate) v(xadc.xcmp.xjoin_n.pass_gate) v(xadc.xcmp.xjoin_n.gate_low)
else
  echo "$&failures checks failed, so no waveform table and no figure"
end
.endc

.end
