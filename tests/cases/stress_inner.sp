* known answer for the device stress measurement: an inverter, and an nMOS whose
* bulk is a node of its own, so that gate to bulk counts only while its channel is off
.subckt inner a b vdda vssa
xn a g vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down
xp b g vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw a g b body sky130_fd_pr__nfet_01v8 w={2*1} l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inner
