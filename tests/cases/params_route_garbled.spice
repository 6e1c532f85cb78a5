.subckt sar_adc top_p vssa
cw_top_p top_p vssa 2fF
.ends
