* Fintank PLL top level
.subckt pll_top ref clk_p clk_n fb window_fail band0 band1 band2 cp_code0 cp_code1 cp_code2 cp_code3
+ cp_en preset0 preset1 pd vdda vddd vss

* Oscillator and tank
xcoil tankp tankn vdda coil
xvco tankp tankn vctrl band0 band1 band2 ibias_vco vbias_hi vbias_lo vdda vss vco_core

* Divider chain
xdiv2 tankp tankn div2p div2n ibias_div vddd vss div2_cml
xconvert div2p div2n div2_clk vddd vss cml2cmos
xdiv16 div2_clk fb vddd vss div16_tspc

* Phase detector, pump and filter
xpfd ref fb up upb dn dnb window_fail vddd vss pfd
xcp up upb dn dnb cp_code0 cp_code1 cp_code2 cp_code3 cp_en icp_ref vctrl vdda vss cp
xfilter vctrl preset0 preset1 vtap_lo vtap_mid vtap_hi vdda vss loop_filter

* Bias and output driver
xbias pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda vss bias
xdriver tankp tankn clk_p clk_n ibias_drv vddd vss out_driver

* Estimated wire loads
* Each is the routed length between the blocks it joins times 0.2 fF/um, a mid-level
* metal line with its fringe over substrate. Lengths follow a floorplan with the coil
* beside the core and the bias cell at the far side of the pump.
* tank to divider and driver inputs, 100 um a side
cwire_tankp tankp vss 20f
cwire_tankn tankn vss 20f
* divider to converter, 30 um a side
cwire_div2p div2p vss 6f
cwire_div2n div2n vss 6f
* converter to TSPC, 20 um
cwire_div2_clk div2_clk vss 4f
* TSPC to PFD and the controller pin, 100 um
cwire_fb fb vss 20f
* reference pin to PFD, 50 um
cwire_ref ref vss 10f
* PFD to pump, 30 um each
cwire_up up vss 6f
cwire_upb upb vss 6f
cwire_dn dn vss 6f
cwire_dnb dnb vss 6f
* window flag to the controller pin, 50 um
cwire_window_fail window_fail vss 10f
* pump and filter to the varactors, 100 um
cwire_vctrl vctrl vss 20f
* bias cell to each receiving block, 200 um
cwire_ibias_vco ibias_vco vss 40f
cwire_ibias_div ibias_div vss 40f
cwire_icp_ref icp_ref vss 40f
cwire_ibias_drv ibias_drv vss 40f
cwire_vbias_hi vbias_hi vss 40f
cwire_vbias_lo vbias_lo vss 40f
* ladder taps to the filter, 50 um each
cwire_vtap_lo vtap_lo vss 10f
cwire_vtap_mid vtap_mid vss 10f
cwire_vtap_hi vtap_hi vss 10f
.ends pll_top
