* Bias cell and preset ladder
.subckt bias pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda vss

* power-down inverter
* minimum devices, pdb only drives clamp gates
xpinv pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u
xninv pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Vgs/R core for the block currents, 10 uA a branch
* 3 uA a square puts xn1 where the Vgs shift of ss at 125 C cancels that of ff at -40 C,
* so icp_ref times rppd holds within 2 % over the corners.
xn1 bb x vss vss sg13_lv_nmos w=6u l=2u ng=2
* wide, for the least Vgs on top of x
xn2 c bb x vss sg13_lv_nmos w=10u l=1u ng=2
* 134 squares of rppd give 10 uA from Vgs of xn1
xrb1 x rb1 vss rppd w=1u l=33.4u b=0
xrb2 rb1 rb2 vss rppd w=1u l=33.4u b=0
xrb3 rb2 rb3 vss rppd w=1u l=33.4u b=0
xrb4 rb3 vss vss rppd w=1u l=33.4u b=0
* W/L of 8 leaves xn2 100 mV of Vds even at ss, -40 C and 1.14 V
xp1 c c vdda vdda sg13_lv_pmos w=8u l=1u
xp2 bb c vdda vdda sg13_lv_pmos w=8u l=1u

* loop compensation
* 0.2 pF on b cuts the core's step overshoot from 20 % to 1 % at fast
xcb vss bb vss vss sg13_lv_nmos w=4u l=4u

* output mirror, 40 uA into its diode
* xn3 is four xn2 over one quarter of the Rb string, so it copies the Rb current by voltage.
* Copying the current of xn1 in weak inversion would add 2 % of mismatch.
xn3 c2 bb x3 vss sg13_lv_nmos w=40u l=1u ng=8
xr3 x3 vss vss rppd w=1u l=33.4u b=0
* four units, so that the output gates on c2 settle within the start-up
xpd c2 c2 vdda vdda sg13_lv_pmos w=16u l=1u ng=4

* start-up
* The weak pull-up holds su high until x passes about 0.25 V at typical. The start-up only lifts b,
* so it cannot starve xn2 and leaves no second stable point.
xs1 su0 pd vdda vdda sg13_lv_pmos w=0.3u l=6u
xs2 su0 x vss vss sg13_lv_nmos w=4u l=0.5u
xs3 su0 pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xs4 vdda su0 bb vss sg13_lv_nmos w=1u l=0.5u

* power-down clamps
* small, they only hold gates
xd1 c pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xd2 c2 pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xd3 bb pd vss vss sg13_lv_nmos w=1u l=0.13u

* 100 uA outputs, ten 4u/1u units each
* Not cascoded, for headroom. With a load from 0.2 to 0.8 V the current stays within 2 %
* of its value at 0.6 V, near the Vsd of the diode xpd.
xo1 ibias_vco c2 vdda vdda sg13_lv_pmos w=40u l=1u ng=10
xo2 ibias_div c2 vdda vdda sg13_lv_pmos w=40u l=1u ng=10
xo3 ibias_drv c2 vdda vdda sg13_lv_pmos w=40u l=1u ng=10

* preset ladder, 4 x 0.75 kohm
* 400 uA leaves about 0.63 kohm at the outer taps at slow, so the 28 pF of C1 settles to 1 % of
* the tap within the preset time. The switch is wide so that its 12 ohm lowers no tap by more than 5 mV.
xl0 lt pd vdda vdda sg13_lv_pmos w=160u l=0.13u ng=32
xl1 lt vtap_hi vss rppd w=4u l=11.5u b=0
xl2 vtap_hi vtap_mid vss rppd w=4u l=11.5u b=0
xl3 vtap_mid vtap_lo vss rppd w=4u l=11.5u b=0
xl4 vtap_lo vss vss rppd w=4u l=11.5u b=0

* Bandgap core, 2 uA a branch
* A current-mode cell, so that it runs from 1.08 V with Vbe of 0.77 V at -40 C. The amplifier holds a and b
* equal. xr1 carries Vbe1 - Vbe8 and the two strings carry Vbe, so each branch carries a PTAT and a CTAT part
* whose sum times rppd is flat, and every current taken from vg follows one rppd.
* 2 um PMOS lengths for mirror accuracy and flicker noise
xm1 a vg vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xm2 b vg vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xq1 a a vss vss npn13G2 Nx=1 selft=0
xr1 b e vss rppd w=1u l=77.8u b=0
xq20 e e vss vss npn13G2 Nx=1 selft=0
xq21 e e vss vss npn13G2 Nx=1 selft=0
xq22 e e vss vss npn13G2 Nx=1 selft=0
xq23 e e vss vss npn13G2 Nx=1 selft=0
xq24 e e vss vss npn13G2 Nx=1 selft=0
xq25 e e vss vss npn13G2 Nx=1 selft=0
xq26 e e vss vss npn13G2 Nx=1 selft=0
xq27 e e vss vss npn13G2 Nx=1 selft=0

* 30 units of 4.8 kohm from each diode node
xr2a0 a r2a1 vss rppd w=1u l=18.37u b=0
xr2a1 r2a1 r2a2 vss rppd w=1u l=18.37u b=0
xr2a2 r2a2 r2a3 vss rppd w=1u l=18.37u b=0
xr2a3 r2a3 r2a4 vss rppd w=1u l=18.37u b=0
xr2a4 r2a4 r2a5 vss rppd w=1u l=18.37u b=0
xr2a5 r2a5 r2a6 vss rppd w=1u l=18.37u b=0
xr2a6 r2a6 r2a7 vss rppd w=1u l=18.37u b=0
xr2a7 r2a7 r2a8 vss rppd w=1u l=18.37u b=0
xr2a8 r2a8 r2a9 vss rppd w=1u l=18.37u b=0
xr2a9 r2a9 r2a10 vss rppd w=1u l=18.37u b=0
xr2a10 r2a10 r2a11 vss rppd w=1u l=18.37u b=0
xr2a11 r2a11 r2a12 vss rppd w=1u l=18.37u b=0
xr2a12 r2a12 r2a13 vss rppd w=1u l=18.37u b=0
xr2a13 r2a13 r2a14 vss rppd w=1u l=18.37u b=0
xr2a14 r2a14 r2a15 vss rppd w=1u l=18.37u b=0
xr2a15 r2a15 r2a16 vss rppd w=1u l=18.37u b=0
xr2a16 r2a16 r2a17 vss rppd w=1u l=18.37u b=0
xr2a17 r2a17 r2a18 vss rppd w=1u l=18.37u b=0
xr2a18 r2a18 r2a19 vss rppd w=1u l=18.37u b=0
xr2a19 r2a19 r2a20 vss rppd w=1u l=18.37u b=0
xr2a20 r2a20 r2a21 vss rppd w=1u l=18.37u b=0
xr2a21 r2a21 r2a22 vss rppd w=1u l=18.37u b=0
xr2a22 r2a22 r2a23 vss rppd w=1u l=18.37u b=0
xr2a23 r2a23 r2a24 vss rppd w=1u l=18.37u b=0
xr2a24 r2a24 r2a25 vss rppd w=1u l=18.37u b=0
xr2a25 r2a25 r2a26 vss rppd w=1u l=18.37u b=0
xr2a26 r2a26 r2a27 vss rppd w=1u l=18.37u b=0
xr2a27 r2a27 r2a28 vss rppd w=1u l=18.37u b=0
xr2a28 r2a28 r2a29 vss rppd w=1u l=18.37u b=0
xr2a29 r2a29 vss vss rppd w=1u l=18.37u b=0
xr2b0 b r2b1 vss rppd w=1u l=18.37u b=0
xr2b1 r2b1 r2b2 vss rppd w=1u l=18.37u b=0
xr2b2 r2b2 r2b3 vss rppd w=1u l=18.37u b=0
xr2b3 r2b3 r2b4 vss rppd w=1u l=18.37u b=0
xr2b4 r2b4 r2b5 vss rppd w=1u l=18.37u b=0
xr2b5 r2b5 r2b6 vss rppd w=1u l=18.37u b=0
xr2b6 r2b6 r2b7 vss rppd w=1u l=18.37u b=0
xr2b7 r2b7 r2b8 vss rppd w=1u l=18.37u b=0
xr2b8 r2b8 r2b9 vss rppd w=1u l=18.37u b=0
xr2b9 r2b9 r2b10 vss rppd w=1u l=18.37u b=0
xr2b10 r2b10 r2b11 vss rppd w=1u l=18.37u b=0
xr2b11 r2b11 r2b12 vss rppd w=1u l=18.37u b=0
xr2b12 r2b12 r2b13 vss rppd w=1u l=18.37u b=0
xr2b13 r2b13 r2b14 vss rppd w=1u l=18.37u b=0
xr2b14 r2b14 r2b15 vss rppd w=1u l=18.37u b=0
xr2b15 r2b15 r2b16 vss rppd w=1u l=18.37u b=0
xr2b16 r2b16 r2b17 vss rppd w=1u l=18.37u b=0
xr2b17 r2b17 r2b18 vss rppd w=1u l=18.37u b=0
xr2b18 r2b18 r2b19 vss rppd w=1u l=18.37u b=0
xr2b19 r2b19 r2b20 vss rppd w=1u l=18.37u b=0
xr2b20 r2b20 r2b21 vss rppd w=1u l=18.37u b=0
xr2b21 r2b21 r2b22 vss rppd w=1u l=18.37u b=0
xr2b22 r2b22 r2b23 vss rppd w=1u l=18.37u b=0
xr2b23 r2b23 r2b24 vss rppd w=1u l=18.37u b=0
xr2b24 r2b24 r2b25 vss rppd w=1u l=18.37u b=0
xr2b25 r2b25 r2b26 vss rppd w=1u l=18.37u b=0
xr2b26 r2b26 r2b27 vss rppd w=1u l=18.37u b=0
xr2b27 r2b27 r2b28 vss rppd w=1u l=18.37u b=0
xr2b28 r2b28 r2b29 vss rppd w=1u l=18.37u b=0
xr2b29 r2b29 vss vss rppd w=1u l=18.37u b=0

* Amplifier, NMOS pair into a PMOS mirror, tail from the core itself
xoa oa b ctail vss sg13_lv_nmos w=4u l=1u ng=2
xob vg a ctail vss sg13_lv_nmos w=4u l=1u ng=2
xol1 oa oa vdda vdda sg13_lv_pmos w=6u l=2u ng=3
xol2 vg oa vdda vdda sg13_lv_pmos w=6u l=2u ng=3
xct ctail nbc vss vss sg13_lv_nmos w=12u l=2u ng=6
xpbc nbc vg vdda vdda sg13_lv_pmos w=2u l=2u
xnbc nbc nbc vss vss sg13_lv_nmos w=2u l=2u
xca vss a vss vss sg13_lv_nmos w=2u l=2u

* Start-up
* su stays high until the four sense HBTs on a draw current, and the weak pull-ups and xst lift the core out
* of its zero-current point. The sense devices only watch a, so they leave no second stable point.
xiv1 gi su vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xiv2 gi su vss vss sg13_lv_nmos w=0.5u l=0.13u
xia a gi vdda vdda sg13_lv_pmos w=0.3u l=5u
xib b gi vdda vdda sg13_lv_pmos w=0.3u l=5u
xqs0 sc a vss vss npn13G2 Nx=1 selft=0
xqs1 sc a vss vss npn13G2 Nx=1 selft=0
xqs2 sc a vss vss npn13G2 Nx=1 selft=0
xqs3 sc a vss vss npn13G2 Nx=1 selft=0
xsc su vdda sc vss sg13_lv_nmos w=1u l=0.13u
* Once the core runs, the sense HBTs saturate on sc. With only their junctions on it, a tank run at ss and
* -40 C stopped on "timestep too small" at xqs0. 6 fF gives the node a time constant and delays the
* release by under 2 ns; 37 fF delayed it by 5 to 7 ns.
xcsc sc vss cap_cmim w=2u l=2u
xsu su pd vdda vdda sg13_lv_pmos w=0.3u l=3u
xsd su pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xvsw vr pd vdda vdda sg13_lv_pmos w=1u l=0.13u
xvr vr sd vss rppd w=0.5u l=340u b=0
xsdio sd sd vss vss sg13_lv_nmos w=0.5u l=1u
xpcp ncp vg vdda vdda sg13_lv_pmos w=2u l=2u
xncd ncp ncp vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xncp sd ncp vss vss sg13_lv_nmos w=2.0u l=1u ng=4
xst vg sd stm vss sg13_lv_nmos w=2.0u l=1u ng=4
xstsw stm su vss vss sg13_lv_nmos w=2u l=0.13u

* Bias for the buffers, from the core and from the Vgs/R mirror
xpb nb vg vdda vdda sg13_lv_pmos w=2u l=2u
xnb nb nb vss vss sg13_lv_nmos w=2u l=2u
xpk nk vg vdda vdda sg13_lv_pmos w=2u l=2u
xnk nk nk nkb vss sg13_lv_nmos w=2u l=2u
xnkb nkb nkb vss vss sg13_lv_nmos w=2u l=2u
xpt nt c2 vdda vdda sg13_lv_pmos w=2u l=1u
xnt nt nt vss vss sg13_lv_nmos w=2u l=1u ng=2

* Power-down clamps of the bandgap, small, they only hold gates
xcg1 vg pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xcg2 oa pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xcg3 nb pd vss vss sg13_lv_nmos w=1u l=0.13u
xcg5 nbc pd vss vss sg13_lv_nmos w=1u l=0.13u
xcg6 nk pd vss vss sg13_lv_nmos w=1u l=0.13u
xcg9 nt pd vss vss sg13_lv_nmos w=1u l=0.13u
xvc1 sd pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Pump reference, 40 uA at typical
* 21 units of the core mirror, so icp_ref is the bandgap voltage over rppd and its product with the
* filter rppd is a resistor ratio: 0.240 V at every corner and crossing.
xicp icp_ref vg vdda vdda sg13_lv_pmos w=42u l=2u ng=21

* Varactor bias reference vt
* A core current into a string to an HBT diode and a string to vss mixes Vbe with the PTAT part, so that vt
* is 0.63 V at 27 C and falls 0.45 mV/K with the varactor threshold.
xpa vt vg vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xpq d3 vg vdda vdda sg13_lv_pmos w=2u l=2u
xq3 d3 d3 vss vss npn13G2 Nx=1 selft=0
xrt0 vt rt1 vss rppd w=0.5u l=22.2u b=0
xrt1 rt1 rt2 vss rppd w=0.5u l=22.2u b=0
xrt2 rt2 rt3 vss rppd w=0.5u l=22.2u b=0
xrt3 rt3 rt4 vss rppd w=0.5u l=22.2u b=0
xrt4 rt4 rt5 vss rppd w=0.5u l=22.2u b=0
xrt5 rt5 rt6 vss rppd w=0.5u l=22.2u b=0
xrt6 rt6 rt7 vss rppd w=0.5u l=22.2u b=0
xrt7 rt7 rt8 vss rppd w=0.5u l=22.2u b=0
xrt8 rt8 rt9 vss rppd w=0.5u l=22.2u b=0
xrt9 rt9 rt10 vss rppd w=0.5u l=22.2u b=0
xrt10 rt10 rt11 vss rppd w=0.5u l=22.2u b=0
xrt11 rt11 d3 vss rppd w=0.5u l=22.2u b=0
xru0 vt ru1 vss rppd w=0.5u l=22.2u b=0
xru1 ru1 ru2 vss rppd w=0.5u l=22.2u b=0
xru2 ru2 ru3 vss rppd w=0.5u l=22.2u b=0
xru3 ru3 ru4 vss rppd w=0.5u l=22.2u b=0
xru4 ru4 ru5 vss rppd w=0.5u l=22.2u b=0
xru5 ru5 ru6 vss rppd w=0.5u l=22.2u b=0
xru6 ru6 vss vss rppd w=0.5u l=22.2u b=0

* Low segment buffer, vbias_lo = vt
* The error amplifier takes the filtered vtf, the boost amplifier the fast vt. Error amplifier into a PMOS pass device. The ten-to-nine mirror into a diode gives the gate node a low
* impedance, so the output pole of the decoupling capacitor dominates.
xtl taill nt vss vss sg13_lv_nmos w=5u l=1u ng=5
xm1l dll vbias_lo taill vss sg13_lv_nmos w=4u l=0.5u ng=2
xm2l gl vtf taill vss sg13_lv_nmos w=4u l=0.5u ng=2
xm3l dll dll vdda vdda sg13_lv_pmos w=48.0u l=0.3u ng=10
xmsl gl dll vdda vdda sg13_lv_pmos w=43.2u l=0.3u ng=9
xmdl gl gl vdda vdda sg13_lv_pmos w=4.8u l=0.3u
xpassl vbias_lo gl vdda vdda sg13_lv_pmos w=19.2u l=0.3u ng=4

* Start-up boost and pull-down of the low buffer
* A fast second amplifier drives a wide boost device while the supply rises, and a small pull-down takes
* the output back from any overshoot, so it settles within the bias start-up from below and above.
xbtl btaill nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xb1l bdl vbias_lo btaill vss sg13_lv_nmos w=2u l=0.5u
xb2l gbl vt btaill vss sg13_lv_nmos w=2u l=0.5u
xb3l bdl bdl vdda vdda sg13_lv_pmos w=2u l=1u ng=2
xbsl gbl bdl vdda vdda sg13_lv_pmos w=12u l=1u ng=12
xbdl gbl gbl vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xboostl vbias_lo gbl vbst vdda sg13_lv_pmos w=40.0u l=0.13u ng=80
xpdcl pnl bdl vdda vdda sg13_lv_pmos w=4u l=1u ng=4
xpdrl pnl nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xpswl vbias_lo pnl pll vss sg13_lv_nmos w=2u l=0.13u
xpliml pll vss vss rppd w=0.5u l=2u b=0
xc6l pnl pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Low buffer clamps, bleed and decoupling
* The MOS capacitor (about 11 pF) holds vbias_lo when vctrl moves the varactor gates.
xc1l dll pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc2l gl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc3l gbl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc4l bdl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc5l vbias_lo pd vss vss sg13_lv_nmos w=1u l=0.13u
xsinkl vbias_lo nb vss vss sg13_lv_nmos w=2u l=2u
xdecl vss vbias_lo vss vss sg13_lv_nmos w=400u l=4u ng=40

* High segment buffer, vbias_hi = vt + 0.37 V
* The feedback node sh sits at vt. A core current sunk from sh raises vbias_hi over the rf string, and the
* rfb string to vbias_lo carries no current in regulation.
xth tailh nt vss vss sg13_lv_nmos w=10u l=1u ng=10
xm1h dlh sh tailh vss sg13_lv_nmos w=1u l=0.5u ng=2
xm2h gh vtf tailh vss sg13_lv_nmos w=1u l=0.5u ng=2
xm3h dlh dlh vdda vdda sg13_lv_pmos w=96.0u l=0.3u ng=10
xmsh gh dlh vdda vdda sg13_lv_pmos w=86.4u l=0.3u ng=9
xmdh gh gh vdda vdda sg13_lv_pmos w=9.6u l=0.3u
xpassh vbias_hi gh vdda vdda sg13_lv_pmos w=38.4u l=0.3u ng=4

* Start-up boost and pull-down of the high buffer
xbth btailh nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xb1h bdh sh btailh vss sg13_lv_nmos w=1u l=0.25u
xb2h gbh vt btailh vss sg13_lv_nmos w=1u l=0.25u
xb3h bdh bdh vdda vdda sg13_lv_pmos w=2u l=1u ng=2
xbsh gbh bdh vdda vdda sg13_lv_pmos w=16u l=1u ng=16
xbdh gbh gbh vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xboosth vbias_hi gbh vbst vdda sg13_lv_pmos w=40.0u l=0.13u ng=80
xpdch pnh bdh vdda vdda sg13_lv_pmos w=4u l=1u ng=4
xpdrh pnh nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xpswh vbias_hi pnh plh vss sg13_lv_nmos w=2u l=0.13u
xplimh plh vss vss rppd w=0.5u l=2u b=0
xc6h pnh pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Boost supply, off while pd is high
xbsw vbst pd vdda vdda sg13_lv_pmos w=60u l=0.13u ng=12

* High buffer feedback strings, 17 units of 5.8 kohm each
xrf0 vbias_hi rf1 vss rppd w=0.5u l=11.1u b=0
xrf1 rf1 rf2 vss rppd w=0.5u l=11.1u b=0
xrf2 rf2 rf3 vss rppd w=0.5u l=11.1u b=0
xrf3 rf3 rf4 vss rppd w=0.5u l=11.1u b=0
xrf4 rf4 rf5 vss rppd w=0.5u l=11.1u b=0
xrf5 rf5 rf6 vss rppd w=0.5u l=11.1u b=0
xrf6 rf6 rf7 vss rppd w=0.5u l=11.1u b=0
xrf7 rf7 rf8 vss rppd w=0.5u l=11.1u b=0
xrf8 rf8 rf9 vss rppd w=0.5u l=11.1u b=0
xrf9 rf9 rf10 vss rppd w=0.5u l=11.1u b=0
xrf10 rf10 rf11 vss rppd w=0.5u l=11.1u b=0
xrf11 rf11 rf12 vss rppd w=0.5u l=11.1u b=0
xrf12 rf12 rf13 vss rppd w=0.5u l=11.1u b=0
xrf13 rf13 rf14 vss rppd w=0.5u l=11.1u b=0
xrf14 rf14 rf15 vss rppd w=0.5u l=11.1u b=0
xrf15 rf15 rf16 vss rppd w=0.5u l=11.1u b=0
xrf16 rf16 sh vss rppd w=0.5u l=11.1u b=0
xrfb0 sh rfb1 vss rppd w=0.5u l=11.1u b=0
xrfb1 rfb1 rfb2 vss rppd w=0.5u l=11.1u b=0
xrfb2 rfb2 rfb3 vss rppd w=0.5u l=11.1u b=0
xrfb3 rfb3 rfb4 vss rppd w=0.5u l=11.1u b=0
xrfb4 rfb4 rfb5 vss rppd w=0.5u l=11.1u b=0
xrfb5 rfb5 rfb6 vss rppd w=0.5u l=11.1u b=0
xrfb6 rfb6 rfb7 vss rppd w=0.5u l=11.1u b=0
xrfb7 rfb7 rfb8 vss rppd w=0.5u l=11.1u b=0
xrfb8 rfb8 rfb9 vss rppd w=0.5u l=11.1u b=0
xrfb9 rfb9 rfb10 vss rppd w=0.5u l=11.1u b=0
xrfb10 rfb10 rfb11 vss rppd w=0.5u l=11.1u b=0
xrfb11 rfb11 rfb12 vss rppd w=0.5u l=11.1u b=0
xrfb12 rfb12 rfb13 vss rppd w=0.5u l=11.1u b=0
xrfb13 rfb13 rfb14 vss rppd w=0.5u l=11.1u b=0
xrfb14 rfb14 rfb15 vss rppd w=0.5u l=11.1u b=0
xrfb15 rfb15 rfb16 vss rppd w=0.5u l=11.1u b=0
xrfb16 rfb16 vbias_lo vss rppd w=0.5u l=11.1u b=0

* High buffer clamps, sink and decoupling
* 260 um of MOS capacitor holds vbias_hi. A larger one misses the 100 ns start-up at slow.
xc1h dlh pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc2h gh pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc3h gbh pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc4h bdh pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc5h vbias_hi pd vss vss sg13_lv_nmos w=1u l=0.13u
xsinkh shm nb vss vss sg13_lv_nmos w=4u l=2u ng=2
xsinkhc sh nk shm vss sg13_lv_nmos w=4u l=2u ng=2
xdech vss vbias_hi vss vss sg13_lv_nmos w=260u l=4u ng=40

* Reference filter for the buffers' error amplifiers
* The bandgap's own noise (its mirror, xr1 and the amplifier) reached both varactor biases at 0.37 uV/sqrt(Hz)
* at 1 MHz, which the tank turns into 1.65 ps of jitter at slow. 0.65 Mohm of rhigh into 0.49 pF puts a pole
* at about 0.5 MHz, a tenth of the loop bandwidth, and the buffers' error amplifiers regulate to vtf.
xrv vt vtf vss rhigh w=0.5u l=200u b=0
* While the timer runs the filter is bypassed, so vtf follows vt through the start-up. The capacitor is
* meanwhile held on vbias_lo, which the buffer keeps at vt, so it never loads the weak vt node, and joins
* vtf when the bypass opens. Small switches, for little charge on the 0.49 pF. Half the resistor and twice the capacitor
* of a first try start 1 ns sooner at slow, because the resistor's own capacitance loads vt.
xsvn vt byp vtf vss sg13_lv_nmos w=0.5u l=0.13u
xsvp vt bypn vtf vdda sg13_lv_pmos w=0.5u l=0.13u
xcv cvt vss cap_cmim w=18u l=18u
xs1n cvt bypn vtf vss sg13_lv_nmos w=0.5u l=0.13u
xs1p cvt byp vtf vdda sg13_lv_pmos w=0.5u l=0.13u
xs2n cvt byp vbias_lo vss sg13_lv_nmos w=0.5u l=0.13u
xs2p cvt bypn vbias_lo vdda sg13_lv_pmos w=0.5u l=0.13u

* Start-up timer
* 2.5 uA from the Vgs/R mirror into 1.1 pF crosses the inverter about 200 ns after the supply or pd, after
* every output has settled within 5 %, and pd empties it. A copy of c2 rather than vg, because a load on vg
* slowed the bandgap's start.
xtmp tmr c2 vdda vdda sg13_lv_pmos w=1u l=1u
xtmc tmr vss cap_cmim w=27u l=27u
xtmr tmr pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* long first inverter, for little current while tmr crosses
xti1p byp tmr vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xti1n byp tmr vss vss sg13_lv_nmos w=0.5u l=0.5u
xti2p bypn byp vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xti2n bypn byp vss vss sg13_lv_nmos w=0.5u l=0.13u

* Self-heating and operating point
* Every HBT here runs below 8 uA at 0.7 V, 6 uW, which heats it by 0.07 K through the kit's 11 kK/W, so
* each has the kit's self-heating switch off (selft=0). With it on, Newton's first steps in decks of the
* whole loop at 125 C gave NaN at the thermal nodes and the operating point failed. The nodeset starts the
* bandgap near its solution. It is only a hint: the supply-ramp and pd runs of the bias and start-up
* benches start from zero and check the start-up circuit itself. The sense node and su are left out of it,
* because setting them stopped tank runs at fast and whole-loop runs at slow at their first step.
.nodeset v(a)=0.58 v(b)=0.58 v(e)=0.52 v(vg)=0.45

.ends bias
