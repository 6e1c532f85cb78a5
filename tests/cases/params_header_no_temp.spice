* no temperature
.param vdd=1.62
.param vref=1.2
