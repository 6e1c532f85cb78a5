* small array with the ports of dac_array
.subckt dac_array top_p top_n bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 mid_p1 mid_p0 mid_n1 mid_n0 vssa
X0 top_p bot_p8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 bot_p8 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 top_p bot_p8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 bot_p8 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 top_p bot_p8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 bot_p8 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 top_p bot_p8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X7 bot_p8 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X8 top_p bot_p7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X9 bot_p7 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X10 top_p bot_p7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X11 bot_p7 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X12 top_p bot_p6 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X13 bot_p6 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X14 top_p bot_p6 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X15 bot_p6 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X16 top_p bot_p5 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X17 bot_p5 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X18 top_p bot_p4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X19 bot_p4 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X20 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X21 bot_p2 top_p sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X22 top_p mid_p1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X23 mid_p1 bot_p1 sky130_fd_pr__cap_mim_m3_1 w=3
+ l=3
X24 top_p mid_p0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X25 mid_p0 bot_p0 sky130_fd_pr__cap_mim_m3_1 w=3
+ l=3
X26 top_n bot_n8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X27 bot_n8 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X28 top_n bot_n8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X29 bot_n8 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X30 top_n bot_n8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X31 bot_n8 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X32 top_n bot_n8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X33 bot_n8 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X34 top_n bot_n7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X35 bot_n7 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X36 top_n bot_n7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X37 bot_n7 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X38 top_n bot_n6 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X39 bot_n6 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X40 top_n bot_n6 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X41 bot_n5 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X42 top_n bot_n5 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X43 bot_n4 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X44 top_n bot_n4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X45 bot_n3 top_n sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X46 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X47 top_n mid_n1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X48 mid_n1 bot_n1 sky130_fd_pr__cap_mim_m3_1 w=3
+ l=3
X49 top_n mid_n0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X50 mid_n0 bot_n0 sky130_fd_pr__cap_mim_m3_1 w=3
+ l=3
X51 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 top_p vssa 3.3e-15
.ends dac_array
