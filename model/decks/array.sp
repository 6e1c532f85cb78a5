dac array capacitance by plate, one ac run for each top plate and middle node

.include "@header@"
.include "@netlist@"

* nominal capacitors
* The model draws the unit mismatch itself from the unit sigma, so a kit
* draw here would count twice in a run with mismatch samples.
.param mc_mm_switch=0

* every port held by a source
vtop_p top_p 0 0
vtop_n top_n 0 0
vbot_p8 bot_p8 0 0
vbot_p7 bot_p7 0 0
vbot_p6 bot_p6 0 0
vbot_p5 bot_p5 0 0
vbot_p4 bot_p4 0 0
vbot_p3 bot_p3 0 0
vbot_p2 bot_p2 0 0
vbot_p1 bot_p1 0 0
vbot_p0 bot_p0 0 0
vbot_n8 bot_n8 0 0
vbot_n7 bot_n7 0 0
vbot_n6 bot_n6 0 0
vbot_n5 bot_n5 0 0
vbot_n4 bot_n4 0 0
vbot_n3 bot_n3 0 0
vbot_n2 bot_n2 0 0
vbot_n1 bot_n1 0 0
vbot_n0 bot_n0 0 0
vmid_p1 mid_p1 0 0
vmid_p0 mid_p0 0 0
vmid_n1 mid_n1 0 0
vmid_n0 mid_n0 0 0
vvssa vssa 0 0
xarray top_p top_n bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 mid_p1 mid_p0 mid_n1 mid_n0 vssa dac_array

.control
set num_threads=1
let omega = 2 * pi * 1meg
@control@
.endc

.end
