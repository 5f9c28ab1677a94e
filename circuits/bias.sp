* Bias cell and preset ladder
.subckt bias pd ibias_vco ibias_div icp_ref ibias_drv vtap_lo vtap_mid vtap_hi vdda vss

* power-down inverter
* minimum devices, pdb only drives clamp gates
xpinv pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u
xninv pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Vgs/R core, 10 uA a branch
* 3 uA a square puts xn1 where the Vgs shift of ss at 125 C cancels that of ff at -40 C,
* so icp_ref times rppd holds within 2 % over the corners.
xn1 b x vss vss sg13_lv_nmos w=6u l=2u ng=2
* wide, for the least Vgs on top of x
xn2 c b x vss sg13_lv_nmos w=10u l=1u ng=2
* 134 squares of rppd give 10 uA from Vgs of xn1
xrb1 x rb1 vss rppd w=1u l=33.4u b=0
xrb2 rb1 rb2 vss rppd w=1u l=33.4u b=0
xrb3 rb2 rb3 vss rppd w=1u l=33.4u b=0
xrb4 rb3 vss vss rppd w=1u l=33.4u b=0
* W/L of 8 leaves xn2 100 mV of Vds even at ss, -40 C and 1.14 V
xp1 c c vdda vdda sg13_lv_pmos w=8u l=1u
xp2 b c vdda vdda sg13_lv_pmos w=8u l=1u

* loop compensation
* 0.2 pF on b cuts the core's step overshoot from 20 % to 1 % at fast
xcb vss b vss vss sg13_lv_nmos w=4u l=4u

* output mirror, 40 uA into its diode
* xn3 is four xn2 over one quarter of the Rb string, so it copies the Rb current by voltage.
* Copying the current of xn1 in weak inversion would add 2 % of mismatch.
xn3 c2 b x3 vss sg13_lv_nmos w=40u l=1u ng=8
xr3 x3 vss vss rppd w=1u l=33.4u b=0
* four units, so that the output gates on c2 settle within the start-up
xpd c2 c2 vdda vdda sg13_lv_pmos w=16u l=1u ng=4

* start-up
* The weak pull-up holds su high until x passes about 0.25 V at typical. The start-up only lifts b,
* so it cannot starve xn2 and leaves no second stable point.
xs1 su pd vdda vdda sg13_lv_pmos w=0.3u l=6u
xs2 su x vss vss sg13_lv_nmos w=4u l=0.5u
xs3 su pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xs4 vdda su b vss sg13_lv_nmos w=1u l=0.5u

* power-down clamps
* small, they only hold gates
xd1 c pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xd2 c2 pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xd3 b pd vss vss sg13_lv_nmos w=1u l=0.13u

* 100 uA outputs, ten 4u/1u units each
* Not cascoded, for headroom. With a load from 0.2 to 0.8 V the current stays within 2 %
* of its value at 0.6 V, near the Vsd of the diode xpd.
xo1 ibias_vco c2 vdda vdda sg13_lv_pmos w=40u l=1u ng=10
xo2 ibias_div c2 vdda vdda sg13_lv_pmos w=40u l=1u ng=10
xo3 ibias_drv c2 vdda vdda sg13_lv_pmos w=40u l=1u ng=10

* 40 uA pump reference, four units
* Twice the first cut's, as the pump doubled, so that it times the 6 kohm filter rppd still reads 0.24 V
xo4 icp_ref c2 vdda vdda sg13_lv_pmos w=16u l=1u ng=4

* preset ladder, 4 x 0.75 kohm
* 400 uA leaves about 0.63 kohm at the outer taps at slow, so the 28 pF of C1 settles to 1 % of
* the tap within the preset time. The switch is wide so that its 12 ohm lowers no tap by more than 5 mV.
xl0 lt pd vdda vdda sg13_lv_pmos w=160u l=0.13u ng=32
xl1 lt vtap_hi vss rppd w=4u l=11.5u b=0
xl2 vtap_hi vtap_mid vss rppd w=4u l=11.5u b=0
xl3 vtap_mid vtap_lo vss rppd w=4u l=11.5u b=0
xl4 vtap_lo vss vss rppd w=4u l=11.5u b=0

.ends bias
