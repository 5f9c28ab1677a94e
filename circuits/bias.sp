* bias stub
.subckt bias pd ibias_vco ibias_div icp_ref ibias_drv vtap_lo vtap_mid vtap_hi vdda vss
.ends bias
