stress measurement case
.include stress_inner.sp

.subckt outer in out vdda vssa
xblock in out vdda vssa
+ inner
xcap in vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ no MOS device here
.ends outer

xtop in out supply 0 outer
vsupply supply 0 1.8

.control
xignored in out supply 0 outer
.endc
.end
