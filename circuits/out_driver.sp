* CML output driver
.subckt out_driver inp inn outp outn ibias vddd vss

* mirror reference, one 100 uA unit
* 0.5 um length matches the tail and keeps ibias near 0.56 V, inside the bias cell's compliance
xref ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u

* tail, 26 units for 2.6 mA
* Sized for the power budget. The tail node sits at 0.2 to 0.3 V, at the edge of saturation,
* so 100 uA gives about 2.2 mA at slow.
xtail tail ibias vss vss sg13_lv_nmos w=104u l=0.5u ng=26

* input coupling
* 180 fF against about 50 fF of gate keeps 80 % of the tank swing at the gates
xcouple_p inp gate_p cap_cmim w=11u l=11u
xcouple_n inn gate_n cap_cmim w=11u l=11u

* gate bias at 0.8 of vddd
* The divider draws 46 uA. The high common mode keeps the tail out of deep triode at slow.
xdivider_top vddd common vss rppd w=1u l=20u b=0
xdivider_bottom common vss vss rppd w=1u l=80u b=0
* 20 kohm puts the coupling corner near 35 MHz
xbias_p gate_p common vss rppd w=0.5u l=40u b=0
xbias_n gate_n common vss rppd w=0.5u l=40u b=0

* switching pair
* 28 um switches the tail with 0.3 V differential peak at the gates and keeps the input
* under 45 fF a side with the Miller part
xpair_p outn gate_p tail vss sg13_lv_nmos w=28u l=0.13u ng=7
xpair_n outp gate_n tail vss sg13_lv_nmos w=28u l=0.13u ng=7

* loads, 280 ohm
* With 150 fF the RC pole sits near 3 GHz and the output is nearly triangular, but the swing
* at 6.4 GHz is larger than a faster, smaller load gives at the same current. I x R is 0.7 V
* and tracks over the corners, since the bias cell's current follows 1/R of rppd.
xload_p vddd outp vss rppd w=4u l=4u b=0
xload_n vddd outn vss rppd w=4u l=4u b=0

* estimated wiring
* Routing from the tank and to the next stage, 20 to 30 um of 1 um metal a net at 0.15 fF/um
cwire_inp inp vss 3f
cwire_inn inn vss 3f
cwire_gate_p gate_p vss 3f
cwire_gate_n gate_n vss 3f
cwire_outp outp vss 5f
cwire_outn outn vss 5f

.ends out_driver
