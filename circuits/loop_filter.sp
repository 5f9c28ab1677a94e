* loop_filter stub
.subckt loop_filter vctrl preset0 preset1 vtap_lo vtap_mid vtap_hi vdda vss
.ends loop_filter
