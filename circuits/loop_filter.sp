* Series-RC loop filter with preset
.subckt loop_filter vctrl preset0 preset1 vtap_lo vtap_mid vtap_hi vdda vss

* Zero resistor, 6 kohm
* Half the first cut's 12 kohm with twice its C1 keeps the zero at 0.95 MHz and moves the pole
* of R with C2, the pump and the core's 0.66 to 0.89 pF on vctrl to about 22 MHz, for phase margin.
* The heads add about 70 ohm, so the body is a little under half the old length. It measures 6.00,
* 6.72 and 5.36 kohm at tt, slow and fast.
xr vctrl zero vss rppd w=1u l=23.08u b=0

* C1, 28 pF
* Four equal plates, because one MIM device may not exceed 5625 um2
xc1a zero vss cap_cmim w=68.26u l=68.26u
xc1b zero vss cap_cmim w=68.26u l=68.26u
xc1c zero vss cap_cmim w=68.26u l=68.26u
xc1d zero vss cap_cmim w=68.26u l=68.26u

* Ripple capacitor C2, 0.2 pF
xc2 vctrl vss cap_cmim w=11.49u l=11.49u

* Decode preset[1:0]
xdeclo sel_lo preset1 preset0 vdda vss sg13g2_nor2b_1
xdeclon sel_lo_n sel_lo vdda vss sg13g2_inv_1
xdecmid sel_mid preset0 preset1 vdda vss sg13g2_nor2b_1
xdecmidn sel_mid_n sel_mid vdda vss sg13g2_inv_1
xdechin sel_hi_n preset0 preset1 vdda vss sg13g2_nand2_1
xdechi sel_hi sel_hi_n vdda vss sg13g2_inv_1
xdecanyn hold_n preset0 preset1 vdda vss sg13g2_nor2_1
xdecany hold hold_n vdda vss sg13g2_inv_1

* Tie C1 to the selected tap
* 24/48 um gates measure 60 ohm at the low tap and 0.34 kohm at the middle tap at slow. The high
* tap's PMOS has its well on the tap, because with the well at vdda its threshold leaves it under
* 0.15 V of overdrive at slow (0.36 kohm, against 0.25 kohm with the well tied).
* Split the high tap's PMOS into 8 um fingers: the kit's model gives a 48 um single finger a small
* share of the current of narrower fingers, which held the preset to 193 ns at ss, 1.14 V and -40 C.
* 16 um in two fingers leaks less at 125 C than 48 um in one.
xlon vtap_lo sel_lo zero vss sg13_lv_nmos w=24u l=0.13u
xlop vtap_lo sel_lo_n zero vdda sg13_lv_pmos w=48u l=0.13u
xmidn vtap_mid sel_mid zero vss sg13_lv_nmos w=24u l=0.13u
xmidp vtap_mid sel_mid_n zero vdda sg13_lv_pmos w=48u l=0.13u
xhin vtap_hi sel_hi zero vss sg13_lv_nmos w=24u l=0.13u
xhip vtap_hi sel_hi_n zero vtap_hi sg13_lv_pmos w=16u l=0.13u ng=2

* Tie vctrl to C1 while preset
* Small, because its capacitance and leakage land on vctrl; C2 charges through it in a few ns.
xholdn zero hold vctrl vss sg13_lv_nmos w=1u l=0.13u
xholdp zero hold_n vctrl vdda sg13_lv_pmos w=2u l=0.13u

.ends loop_filter
