* Behavioural bias cell
.subckt bias_behavioural pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda vss
+ i_block=100u i_pump=40u r_ladder=750 v_hi=1.0 v_lo=0.63

* Enable from pd, active low
benable enable vss v = 0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdda,vss))/0.02))

* Reference currents out of vdda
* Each output fades within 0.1 V of vdda, as a PMOS mirror leaves saturation.
bvco vdda ibias_vco i = {i_block}*v(enable,vss)*tanh(max(v(vdda,ibias_vco),0)/0.1)
bdiv vdda ibias_div i = {i_block}*v(enable,vss)*tanh(max(v(vdda,ibias_div),0)/0.1)
bdrv vdda ibias_drv i = {i_block}*v(enable,vss)*tanh(max(v(vdda,ibias_drv),0)/0.1)
bpump vdda icp_ref i = {i_pump}*v(enable,vss)*tanh(max(v(vdda,icp_ref),0)/0.1)

* Varactor gate biases
bhi vbias_hi_source vss v = {v_hi}*v(enable,vss)
blo vbias_lo_source vss v = {v_lo}*v(enable,vss)
rhi vbias_hi_source vbias_hi 1k
rlo vbias_lo_source vbias_lo 1k

* Preset ladder at quarters of vdda
rladder_4 vdda vtap_hi {r_ladder}
rladder_3 vtap_hi vtap_mid {r_ladder}
rladder_2 vtap_mid vtap_lo {r_ladder}
rladder_1 vtap_lo vss {r_ladder}
.ends bias_behavioural
