* Behavioural loop filter
.subckt loop_filter_behavioural vctrl preset0 preset1 vtap_lo vtap_mid vtap_hi vdda vss
+ r_zero=6k c_zero=28p c_ripple=0.2p g_preset=4m

* Series RC and ripple capacitor
rzero vctrl zero {r_zero}
czero zero vss {c_zero}
cripple vctrl vss {c_ripple}

* Decode the preset tap
bbit0 bit0 vss v = 0.5*(1 + tanh((v(preset0,vss) - 0.5*v(vdda,vss))/0.02))
bbit1 bit1 vss v = 0.5*(1 + tanh((v(preset1,vss) - 0.5*v(vdda,vss))/0.02))
bsel_lo sel_lo vss v = v(bit0,vss)*(1 - v(bit1,vss))
bsel_mid sel_mid vss v = (1 - v(bit0,vss))*v(bit1,vss)
bsel_hi sel_hi vss v = v(bit0,vss)*v(bit1,vss)

* Preset gates from each tap to vctrl and the zero node
blo_v vtap_lo vctrl i = {g_preset}*v(sel_lo,vss)*v(vtap_lo,vctrl)
bmid_v vtap_mid vctrl i = {g_preset}*v(sel_mid,vss)*v(vtap_mid,vctrl)
bhi_v vtap_hi vctrl i = {g_preset}*v(sel_hi,vss)*v(vtap_hi,vctrl)
blo_z vtap_lo zero i = {g_preset}*v(sel_lo,vss)*v(vtap_lo,zero)
bmid_z vtap_mid zero i = {g_preset}*v(sel_mid,vss)*v(vtap_mid,zero)
bhi_z vtap_hi zero i = {g_preset}*v(sel_hi,vss)*v(vtap_hi,zero)
.ends loop_filter_behavioural
