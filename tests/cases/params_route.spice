.subckt sar_adc inp inn vssa
xsample_p inp top_p sample vdda vssa bootstrap_switch
cw_top_p top_p vssa 2f
cw_top_n vssa top_n 2.5f
cextra_p top_p vssa
+ 0.5f
cw_sample sample vssa 3f
cw_cross top_p top_n 1f
.ends sar_adc
