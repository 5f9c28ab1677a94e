* LC oscillator core
.subckt vco_core outp outn vctrl band0 band1 band2 ibias vbias_hi vbias_lo vdda vss

* Cross-coupled pair
* 80 um in 10 um fingers gives about 19 mS at 2.6 mA in the slow corner, for a loop gain of 2 in band 0.
* Few wide fingers keep the RF model's bulk loss low.
Xpair_p outp outn source_p vss sg13_lv_nmos w=80u l=0.13u ng=8 rfmode=1
Xpair_n outn outp source_n vss sg13_lv_nmos w=80u l=0.13u ng=8 rfmode=1

* Source coupling capacitor
* 1.35 pF is 12 ohm at 6.4 GHz, well under 1/gm, and opens at DC so the pair cannot latch.
Xcouple source_p source_n cap_cmim w=30u l=30u

* Tail mirror
* L = 0.5 um (about four times minimum) for flicker noise.
* 2 um fingers keep the tails out of triode with 0.35 V across them in the slow corner.
Xdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2
Xtail_p source_p ibias tail_p vss sg13_lv_nmos w=208u l=0.5u ng=104
Xtail_n source_n ibias tail_n vss sg13_lv_nmos w=208u l=0.5u ng=104

* Tail degeneration
* 28 ohm under each tail (26 to 31 ohm over corners) holds it at 2.4 to 2.8 mA over every corner and temperature.
* The bias cell's current falls by a quarter from -40 to 125 C and the tank moves by about -2 MHz per uA
* of it, so a plain 26:1 mirror drifted 60 MHz at fixed band and vctrl. The degenerated tail gains on
* its diode as mobility falls, which cancels most of that.
Xdegenerate_p tail_p vss vss rppd w=30u l=3u b=0
Xdegenerate_n tail_n vss vss rppd w=30u l=3u b=0

* Bank switch drive
* A set band bit turns its switch off, so code 0 has every capacitor in.
Xinvert0_p bank_on0 band0 vdda vdda sg13_lv_pmos w=1u l=0.13u
Xinvert0_n bank_on0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xinvert1_p bank_on1 band1 vdda vdda sg13_lv_pmos w=1u l=0.13u
Xinvert1_n bank_on1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xinvert2_p bank_on2 band2 vdda vdda sg13_lv_pmos w=1u l=0.13u
Xinvert2_n bank_on2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Bank bit 0
* Unit of 51 fF a side (5.8 um square) steps the tank by 18 fF differential, about 115 MHz at 6.4 GHz.
* 32 um of switch a unit keeps the switched-in Q above 20 in the slow corner.
* The 40 kohm pull-ups lift the switch nodes to vdda while off, which lowers their junction capacitance.
* They are repeated with the units because their own capacitance would otherwise spoil the binary weights.
Xunit0_p outp bank0_p cap_cmim w=5.8u l=5.8u
Xunit0_n outn bank0_n cap_cmim w=5.8u l=5.8u
Xswitch0 bank0_p bank_on0 bank0_n vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
Xpull0_p bank0_p band0 vss rppd w=0.5u l=78u b=0
Xpull0_n bank0_n band0 vss rppd w=0.5u l=78u b=0

* Bank bit 1
Xunit1a_p outp bank1_p cap_cmim w=5.8u l=5.8u
Xunit1b_p outp bank1_p cap_cmim w=5.8u l=5.8u
Xunit1a_n outn bank1_n cap_cmim w=5.8u l=5.8u
Xunit1b_n outn bank1_n cap_cmim w=5.8u l=5.8u
Xswitch1 bank1_p bank_on1 bank1_n vss sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1
Xpull1a_p bank1_p band1 vss rppd w=0.5u l=78u b=0
Xpull1b_p bank1_p band1 vss rppd w=0.5u l=78u b=0
Xpull1a_n bank1_n band1 vss rppd w=0.5u l=78u b=0
Xpull1b_n bank1_n band1 vss rppd w=0.5u l=78u b=0

* Bank bit 2
Xunit2a_p outp bank2_p cap_cmim w=5.8u l=5.8u
Xunit2b_p outp bank2_p cap_cmim w=5.8u l=5.8u
Xunit2c_p outp bank2_p cap_cmim w=5.8u l=5.8u
Xunit2d_p outp bank2_p cap_cmim w=5.8u l=5.8u
Xunit2a_n outn bank2_n cap_cmim w=5.8u l=5.8u
Xunit2b_n outn bank2_n cap_cmim w=5.8u l=5.8u
Xunit2c_n outn bank2_n cap_cmim w=5.8u l=5.8u
Xunit2d_n outn bank2_n cap_cmim w=5.8u l=5.8u
Xswitch2 bank2_p bank_on2 bank2_n vss sg13_lv_nmos w=128u l=0.13u ng=64 rfmode=1
Xpull2a_p bank2_p band2 vss rppd w=0.5u l=78u b=0
Xpull2b_p bank2_p band2 vss rppd w=0.5u l=78u b=0
Xpull2c_p bank2_p band2 vss rppd w=0.5u l=78u b=0
Xpull2d_p bank2_p band2 vss rppd w=0.5u l=78u b=0
Xpull2a_n bank2_n band2 vss rppd w=0.5u l=78u b=0
Xpull2b_n bank2_n band2 vss rppd w=0.5u l=78u b=0
Xpull2c_n bank2_n band2 vss rppd w=0.5u l=78u b=0
Xpull2d_n bank2_n band2 vss rppd w=0.5u l=78u b=0

* Varactors
* Two offset segments flatten the tuning slope. The low one (gate at vbias_lo) tunes the lower half of the
* control range and the high one (gate at vbias_hi) the upper half. Both biases come from the bias cell's
* bandgap, so the core does not push with vdda. vbias_hi stays near 1.0 V to leave its buffer headroom at
* 1.08 V, which puts the high segment's knee about 0.2 V lower than a gate on vdda did, so the high segment
* is the larger one and has the larger coupler.
* L = 0.35 um in 10 to 18 um fingers has the best Q that the RF model allows for this tuning range.
* 40 um and 90 um give 320 to 560 MHz of tuning over the bands, with at least 140 MHz above the middle tap
* at slow. The couplers are 0.94 pF (25 um square) and 0.60 pF (20 um square).
* The 2 kohm gate feeds let the gates settle within a few ns. The feeds add about 10 % to the tank loss.
Xcouple_low_p outp var_low_p cap_cmim w=25u l=25u
Xcouple_low_n outn var_low_n cap_cmim w=25u l=25u
Xfeed_low_p var_low_p vbias_lo vss rppd w=0.5u l=3.7u b=0
Xfeed_low_n var_low_n vbias_lo vss rppd w=0.5u l=3.7u b=0
Xvaractor_low_p vctrl var_low_p vctrl vss sg13_lv_nmos w=40u l=0.35u ng=4 rfmode=1
Xvaractor_low_n vctrl var_low_n vctrl vss sg13_lv_nmos w=40u l=0.35u ng=4 rfmode=1
Xcouple_high_p outp var_high_p cap_cmim w=20u l=20u
Xcouple_high_n outn var_high_n cap_cmim w=20u l=20u
Xfeed_high_p var_high_p vbias_hi vss rppd w=0.5u l=3.7u b=0
Xfeed_high_n var_high_n vbias_hi vss rppd w=0.5u l=3.7u b=0
Xvaractor_high_p vctrl var_high_p vctrl vss sg13_lv_nmos w=90u l=0.35u ng=5 rfmode=1
Xvaractor_high_n vctrl var_high_n vctrl vss sg13_lv_nmos w=90u l=0.35u ng=5 rfmode=1

* Fixed tank capacitor
* 95 fF (7.9 um square) puts the top of band 7 near 7.3 GHz at typical.
Xfixed outp outn cap_cmim w=7.9u l=7.9u

.ends vco_core
