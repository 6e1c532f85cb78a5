comparator input switch charge kept at the join, against plate voltage

.include "@header@"
.include "@netlist@"

.param level=0.6

* supply and vcm
vsupply vdda 0 {vdd}
vcommon vcm 0 {vref/2}

* release and join as in the comparator, the join 2 ns after the release
voff off 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
von on 0 pwl(0 0 12n 0 12.2n {vdd})

* plate held at a level, the pair side its joined capacitance to vcm, with a bleed for the operating point
vplate plate_source 0 {level}
vmeter_plate plate_source plate 0
xswitch pair plate on off vdda 0 comparator_input_switch
vmeter_pair pair pair_load 0
cpair pair_load vcm @pair@f
rbleed pair_load vcm 1g

.control
set num_threads=1
@runs@
.endc

.end
