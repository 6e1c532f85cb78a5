* ss_hot
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.option seed=1
.temp 125
.param vdd=1.62
.param vddd=1.62
.param vref=1.2
