* Bias cell, bandgap and preset ladder
.subckt bias pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda vss

* power-down inverter
* minimum devices, pdb only drives clamp gates
xpinv pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u
xninv pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Vgs/R core, 10 uA a branch
* 3 uA a square puts xn1 where the Vgs shift of ss at 125 C cancels that of ff at -40 C.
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
* 0.2 pF on bb cuts the core's step overshoot from 20 % to 1 % at fast
xcb vss bb vss vss sg13_lv_nmos w=4u l=4u

* output mirror, 40 uA into its diode
* xn3 is four xn2 over one quarter of the Rb string, so it copies the Rb current by voltage.
* Copying the current of xn1 in weak inversion would add 2 % of mismatch.
xn3 c2 bb x3 vss sg13_lv_nmos w=40u l=1u ng=8
xr3 x3 vss vss rppd w=1u l=33.4u b=0
* four units, so that the output gates on c2 settle within the start-up
xpd c2 c2 vdda vdda sg13_lv_pmos w=16u l=1u ng=4

* start-up
* The weak pull-up holds su0 high until x passes about 0.25 V at typical. The start-up only lifts bb,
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

* LDO tail bias, 1.9 uA a finger
* Taken from c2, not from the bandgap, so that the buffers are biased before the bandgap settles and
* follow vt as it rises. The buffers' balance depends on ratios only, so the source does not matter.
xpt nt c2 vdda vdda sg13_lv_pmos w=2u l=1u
xnt nt nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xcg9 nt pd vss vss sg13_lv_nmos w=1u l=0.13u

* preset ladder, 4 x 0.75 kohm
* 400 uA leaves about 0.63 kohm at the outer taps at slow, so the 28 pF of C1 settles to 1 % of
* the tap within the preset time. The switch is wide so that its 12 ohm lowers no tap by more than 5 mV.
xl0 lt pd vdda vdda sg13_lv_pmos w=160u l=0.13u ng=32
xl1 lt vtap_hi vss rppd w=4u l=11.5u b=0
xl2 vtap_hi vtap_mid vss rppd w=4u l=11.5u b=0
xl3 vtap_mid vtap_lo vss rppd w=4u l=11.5u b=0
xl4 vtap_lo vss vss rppd w=4u l=11.5u b=0

* Bandgap core, 7.6 uA a branch
* Current-mode (Banba) core. xq1 at a and eight npn13G2 at e, so the branch current is
* (Vbe + (R2/R1) dVbe) / R2, a flat voltage over the 1 um wide rppd R2.
* Units are 2u/2u PMOS at 1.9 uA, every copy on vg is a whole number of them.
* Four units leave xm1 0.3 V of Vsd at ss, -40 C and 1.08 V, which is enough.
xm1 a vg vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xm2 b vg vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xq1 a a vss vss npn13G2 Nx=1
* R1 sets the slope: 77.8 um against 30 x 18.37 um flattens icp_ref x R over -40 to 125 C
xr1 b e vss rppd w=1u l=77.8u b=0
xq2a e e vss vss npn13G2 Nx=1
xq2b e e vss vss npn13G2 Nx=1
xq2c e e vss vss npn13G2 Nx=1
xq2d e e vss vss npn13G2 Nx=1
xq2e e e vss vss npn13G2 Nx=1
xq2f e e vss vss npn13G2 Nx=1
xq2g e e vss vss npn13G2 Nx=1
xq2h e e vss vss npn13G2 Nx=1
* R2, 30 x 18.37 um a side, 151 kohm at typical
xr2a1 a r2a1 vss rppd w=1u l=18.37u b=0
xr2a2 r2a1 r2a2 vss rppd w=1u l=18.37u b=0
xr2a3 r2a2 r2a3 vss rppd w=1u l=18.37u b=0
xr2a4 r2a3 r2a4 vss rppd w=1u l=18.37u b=0
xr2a5 r2a4 r2a5 vss rppd w=1u l=18.37u b=0
xr2a6 r2a5 r2a6 vss rppd w=1u l=18.37u b=0
xr2a7 r2a6 r2a7 vss rppd w=1u l=18.37u b=0
xr2a8 r2a7 r2a8 vss rppd w=1u l=18.37u b=0
xr2a9 r2a8 r2a9 vss rppd w=1u l=18.37u b=0
xr2a10 r2a9 r2a10 vss rppd w=1u l=18.37u b=0
xr2a11 r2a10 r2a11 vss rppd w=1u l=18.37u b=0
xr2a12 r2a11 r2a12 vss rppd w=1u l=18.37u b=0
xr2a13 r2a12 r2a13 vss rppd w=1u l=18.37u b=0
xr2a14 r2a13 r2a14 vss rppd w=1u l=18.37u b=0
xr2a15 r2a14 r2a15 vss rppd w=1u l=18.37u b=0
xr2a16 r2a15 r2a16 vss rppd w=1u l=18.37u b=0
xr2a17 r2a16 r2a17 vss rppd w=1u l=18.37u b=0
xr2a18 r2a17 r2a18 vss rppd w=1u l=18.37u b=0
xr2a19 r2a18 r2a19 vss rppd w=1u l=18.37u b=0
xr2a20 r2a19 r2a20 vss rppd w=1u l=18.37u b=0
xr2a21 r2a20 r2a21 vss rppd w=1u l=18.37u b=0
xr2a22 r2a21 r2a22 vss rppd w=1u l=18.37u b=0
xr2a23 r2a22 r2a23 vss rppd w=1u l=18.37u b=0
xr2a24 r2a23 r2a24 vss rppd w=1u l=18.37u b=0
xr2a25 r2a24 r2a25 vss rppd w=1u l=18.37u b=0
xr2a26 r2a25 r2a26 vss rppd w=1u l=18.37u b=0
xr2a27 r2a26 r2a27 vss rppd w=1u l=18.37u b=0
xr2a28 r2a27 r2a28 vss rppd w=1u l=18.37u b=0
xr2a29 r2a28 r2a29 vss rppd w=1u l=18.37u b=0
xr2a30 r2a29 vss vss rppd w=1u l=18.37u b=0
xr2b1 b r2b1 vss rppd w=1u l=18.37u b=0
xr2b2 r2b1 r2b2 vss rppd w=1u l=18.37u b=0
xr2b3 r2b2 r2b3 vss rppd w=1u l=18.37u b=0
xr2b4 r2b3 r2b4 vss rppd w=1u l=18.37u b=0
xr2b5 r2b4 r2b5 vss rppd w=1u l=18.37u b=0
xr2b6 r2b5 r2b6 vss rppd w=1u l=18.37u b=0
xr2b7 r2b6 r2b7 vss rppd w=1u l=18.37u b=0
xr2b8 r2b7 r2b8 vss rppd w=1u l=18.37u b=0
xr2b9 r2b8 r2b9 vss rppd w=1u l=18.37u b=0
xr2b10 r2b9 r2b10 vss rppd w=1u l=18.37u b=0
xr2b11 r2b10 r2b11 vss rppd w=1u l=18.37u b=0
xr2b12 r2b11 r2b12 vss rppd w=1u l=18.37u b=0
xr2b13 r2b12 r2b13 vss rppd w=1u l=18.37u b=0
xr2b14 r2b13 r2b14 vss rppd w=1u l=18.37u b=0
xr2b15 r2b14 r2b15 vss rppd w=1u l=18.37u b=0
xr2b16 r2b15 r2b16 vss rppd w=1u l=18.37u b=0
xr2b17 r2b16 r2b17 vss rppd w=1u l=18.37u b=0
xr2b18 r2b17 r2b18 vss rppd w=1u l=18.37u b=0
xr2b19 r2b18 r2b19 vss rppd w=1u l=18.37u b=0
xr2b20 r2b19 r2b20 vss rppd w=1u l=18.37u b=0
xr2b21 r2b20 r2b21 vss rppd w=1u l=18.37u b=0
xr2b22 r2b21 r2b22 vss rppd w=1u l=18.37u b=0
xr2b23 r2b22 r2b23 vss rppd w=1u l=18.37u b=0
xr2b24 r2b23 r2b24 vss rppd w=1u l=18.37u b=0
xr2b25 r2b24 r2b25 vss rppd w=1u l=18.37u b=0
xr2b26 r2b25 r2b26 vss rppd w=1u l=18.37u b=0
xr2b27 r2b26 r2b27 vss rppd w=1u l=18.37u b=0
xr2b28 r2b27 r2b28 vss rppd w=1u l=18.37u b=0
xr2b29 r2b28 r2b29 vss rppd w=1u l=18.37u b=0
xr2b30 r2b29 vss vss rppd w=1u l=18.37u b=0

* core amplifier
* The loads are the same 2u/2u units at the same current as xm1, so oa sits at vg and the
* amplifier adds no offset that the 7.6 x gain of the core would multiply.
xoa oa b ctail vss sg13_lv_nmos w=4u l=1u ng=2
xob vg a ctail vss sg13_lv_nmos w=4u l=1u ng=2
xol1 oa oa vdda vdda sg13_lv_pmos w=6u l=2u ng=3
xol2 vg oa vdda vdda sg13_lv_pmos w=6u l=2u ng=3
xct ctail nbc vss vss sg13_lv_nmos w=12u l=2u ng=6
xpbc nbc vg vdda vdda sg13_lv_pmos w=2u l=2u
xnbc nbc nbc vss vss sg13_lv_nmos w=2u l=2u

* node a slowed to match b
* Without it a leads b while the current rises, the amplifier keeps pulling vg down and the
* current overshoots by 50 % or more. 0.05 pF is enough, more leaves a slow tail.
xca vss a vss vss sg13_lv_nmos w=2u l=2u

* bandgap start-up
* xqs copies the diode current of xq1, so su stays high until the diodes conduct; a state with
* current only in R2 cannot release it. The cascode xsc keeps the xqs collectors off su for speed.
xqs1 sc a vss vss npn13G2 Nx=1
xqs2 sc a vss vss npn13G2 Nx=1
xqs3 sc a vss vss npn13G2 Nx=1
xqs4 sc a vss vss npn13G2 Nx=1
xsc su vdda sc vss sg13_lv_nmos w=1u l=0.13u
xsu su pd vdda vdda sg13_lv_pmos w=0.3u l=3u
xsd su pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* While su is high, xst pulls vg with 4 x (I(xvr) - 4 I(xpcp)), which fades out as the core
* current passes about half its final value, so the pull never overshoots the core. xvr sets
* that threshold with the supply and sheet spread only. It draws 4 uA during the start and
* 6 uA into xncp once the core runs.
xvsw vr pd vdda vdda sg13_lv_pmos w=1u l=0.13u
xvr vr sd vss rppd w=0.5u l=340u b=0
xsdio sd sd vss vss sg13_lv_nmos w=0.5u l=1u
xpcp ncp vg vdda vdda sg13_lv_pmos w=2u l=2u
xncd ncp ncp vss vss sg13_lv_nmos w=0.5u l=1u
xncp sd ncp vss vss sg13_lv_nmos w=2u l=1u ng=4
xst vg sd stm vss sg13_lv_nmos w=2u l=1u ng=4
xstsw stm su vss vss sg13_lv_nmos w=2u l=0.13u
* While su is high, a and b each get about 1 uA, which carries them through the range where
* only R2 conducts. Without it the core takes 100 ns to start at ss and -40 C.
xiv1 gi su vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xiv2 gi su vss vss sg13_lv_nmos w=0.5u l=0.13u
xia a gi vdda vdda sg13_lv_pmos w=0.3u l=5u
xib b gi vdda vdda sg13_lv_pmos w=0.3u l=5u

* bandgap power-down clamps
xcg1 vg pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xcg2 oa pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xcg5 nbc pd vss vss sg13_lv_nmos w=1u l=0.13u
xvc1 sd pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* 40 uA pump reference, 21 units
* 21 units of 1.9 uA against the 151 kohm of R2 give icp_ref x R = 0.24 V with the filter's rppd
xicp icp_ref vg vdda vdda sg13_lv_pmos w=42u l=2u ng=21

* sink bias for the vbias_hi string
* Low-voltage cascode: nk stands one Vgs above nb, so xsinkh works at the Vds of its diode xnb.
xpb nb vg vdda vdda sg13_lv_pmos w=2u l=2u
xnb nb nb vss vss sg13_lv_nmos w=2u l=2u
xpk nk vg vdda vdda sg13_lv_pmos w=2u l=2u
xnk nk nk nkb vss sg13_lv_nmos w=2u l=2u
xnkb nkb nkb vss vss sg13_lv_nmos w=2u l=2u
xcg3 nb pd vss vss sg13_lv_nmos w=1u l=0.13u
xcg6 nk pd vss vss sg13_lv_nmos w=1u l=0.13u

* Reference for both buffers, vt = vbias_lo
* vt = Ru / (Rt + Ru) x (7.6 uA x Rt + Vbe3): 0.63 V at 27 C falling 0.45 mV/K.
* Every resistor is a multiple of one 0.5 um rppd unit, so vt depends on R ratios, Vbe and the
* flat core current times R only.
xpa vt vg vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xpq d3 vg vdda vdda sg13_lv_pmos w=2u l=2u
xq3 d3 d3 vss vss npn13G2 Nx=1
* Rt, 12 units
xrt1 vt rt1 vss rppd w=0.5u l=22.2u b=0
xrt2 rt1 rt2 vss rppd w=0.5u l=22.2u b=0
xrt3 rt2 rt3 vss rppd w=0.5u l=22.2u b=0
xrt4 rt3 rt4 vss rppd w=0.5u l=22.2u b=0
xrt5 rt4 rt5 vss rppd w=0.5u l=22.2u b=0
xrt6 rt5 rt6 vss rppd w=0.5u l=22.2u b=0
xrt7 rt6 rt7 vss rppd w=0.5u l=22.2u b=0
xrt8 rt7 rt8 vss rppd w=0.5u l=22.2u b=0
xrt9 rt8 rt9 vss rppd w=0.5u l=22.2u b=0
xrt10 rt9 rt10 vss rppd w=0.5u l=22.2u b=0
xrt11 rt10 rt11 vss rppd w=0.5u l=22.2u b=0
xrt12 rt11 d3 vss rppd w=0.5u l=22.2u b=0
* Ru, 7 units
xru1 vt ru1 vss rppd w=0.5u l=22.2u b=0
xru2 ru1 ru2 vss rppd w=0.5u l=22.2u b=0
xru3 ru2 ru3 vss rppd w=0.5u l=22.2u b=0
xru4 ru3 ru4 vss rppd w=0.5u l=22.2u b=0
xru5 ru4 ru5 vss rppd w=0.5u l=22.2u b=0
xru6 ru5 ru6 vss rppd w=0.5u l=22.2u b=0
xru7 ru6 vss vss rppd w=0.5u l=22.2u b=0

* Buffers
* Error amplifier: pair into a 10-unit diode on one side and 9 mirrored units plus a 1-unit diode
* on the other, a gain of about 10 at g that holds at every corner. The pass device is 4 copies
* of the 1-unit diode, so at balance it carries exactly the sink current and the pair has no
* systematic offset. The gain of 10 is what the pass device needs for a push below 0.03 V/V at
* 50 mV of dropout (slow, -40 C, 1.08 V), and its low impedance at g keeps that pole above the
* output's, so the decoupling capacitor sets the bandwidth.
* The booster (xb1-xboost) adds a large pull-up only when the output is 40 mV or more below
* target, the pull-down (xpdc-xplim) a few hundred uA only when it is 20 mV or more above,
* so neither conducts at balance.

* booster supply switch
* In series with both boosters to cut their leakage in power-down, which at ff and 125 C
* would otherwise add 1.2 uA.
xbsw vbst pd vdda vdda sg13_lv_pmos w=60u l=0.13u ng=12

* vbias_lo buffer
xtl taill nt vss vss sg13_lv_nmos w=5u l=1u ng=5
xm1l dll vbias_lo taill vss sg13_lv_nmos w=4u l=0.5u ng=2
xm2l gl vt taill vss sg13_lv_nmos w=4u l=0.5u ng=2
xm3l dll dll vdda vdda sg13_lv_pmos w=48u l=0.3u ng=10
xmsl gl dll vdda vdda sg13_lv_pmos w=43.2u l=0.3u ng=9
xmdl gl gl vdda vdda sg13_lv_pmos w=4.8u l=0.3u
* 1.9 uA in a W/L of 64, deep in weak inversion
xpassl vbias_lo gl vdda vdda sg13_lv_pmos w=19.2u l=0.3u ng=4
xsinkl vbias_lo nb vss vss sg13_lv_nmos w=2u l=2u
* booster, off until the output is 6 x weaker on its side of the pair
xbtl btaill nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xb1l bdl vbias_lo btaill vss sg13_lv_nmos w=2u l=0.5u
xb2l gbl vt btaill vss sg13_lv_nmos w=2u l=0.5u
xb3l bdl bdl vdda vdda sg13_lv_pmos w=2u l=1u ng=2
xbsl gbl bdl vdda vdda sg13_lv_pmos w=12u l=1u ng=12
xbdl gbl gbl vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xboostl vbias_lo gbl vbst vdda sg13_lv_pmos w=40u l=0.13u ng=80
* pull-down comparator and switch
xpdcl pnl bdl vdda vdda sg13_lv_pmos w=4u l=1u ng=4
xpdrl pnl nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xpswl vbias_lo pnl pll vss sg13_lv_nmos w=2u l=0.13u
xpliml pll vss vss rppd w=0.5u l=2u b=0
* decoupling, 1400 um2, 15.4 pF at 0.59 V at ss and 125 C, the least of the corners
xdecl vss vbias_lo vss vss sg13_lv_nmos w=350u l=4u ng=40
* clamps
xc1l dll pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc2l gl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc3l gbl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc4l bdl pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc5l vbias_lo pd vss vss sg13_lv_nmos w=1u l=0.13u
xc6l pnl pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* vbias_hi buffer
* vbias_hi = vt + 3.8 uA x Rf: sh is held at vt, and the 3.8 uA sink pulls the flat 0.37 V over Rf.
* Rfb to vbias_lo halves the source impedance at sh, so sh follows the output within a few ns
* during start-up. The current in Rfb is only the two buffers' offset over Rfb.
* Twice the tail of vbias_lo and a pass device of twice the width keep the loop gain that the
* halved feedback factor would lose.
xth tailh nt vss vss sg13_lv_nmos w=10u l=1u ng=10
* small, to keep the capacitance at sh low
xm1h dlh sh tailh vss sg13_lv_nmos w=2u l=0.25u ng=2
xm2h gh vt tailh vss sg13_lv_nmos w=2u l=0.25u ng=2
xm3h dlh dlh vdda vdda sg13_lv_pmos w=96u l=0.3u ng=10
xmsh gh dlh vdda vdda sg13_lv_pmos w=86.4u l=0.3u ng=9
xmdh gh gh vdda vdda sg13_lv_pmos w=9.6u l=0.3u
xpassh vbias_hi gh vdda vdda sg13_lv_pmos w=38.4u l=0.3u ng=4
* Rf, 17 units of 0.5 um rppd
xrf1 vbias_hi rf1 vss rppd w=0.5u l=11.1u b=0
xrf2 rf1 rf2 vss rppd w=0.5u l=11.1u b=0
xrf3 rf2 rf3 vss rppd w=0.5u l=11.1u b=0
xrf4 rf3 rf4 vss rppd w=0.5u l=11.1u b=0
xrf5 rf4 rf5 vss rppd w=0.5u l=11.1u b=0
xrf6 rf5 rf6 vss rppd w=0.5u l=11.1u b=0
xrf7 rf6 rf7 vss rppd w=0.5u l=11.1u b=0
xrf8 rf7 rf8 vss rppd w=0.5u l=11.1u b=0
xrf9 rf8 rf9 vss rppd w=0.5u l=11.1u b=0
xrf10 rf9 rf10 vss rppd w=0.5u l=11.1u b=0
xrf11 rf10 rf11 vss rppd w=0.5u l=11.1u b=0
xrf12 rf11 rf12 vss rppd w=0.5u l=11.1u b=0
xrf13 rf12 rf13 vss rppd w=0.5u l=11.1u b=0
xrf14 rf13 rf14 vss rppd w=0.5u l=11.1u b=0
xrf15 rf14 rf15 vss rppd w=0.5u l=11.1u b=0
xrf16 rf15 rf16 vss rppd w=0.5u l=11.1u b=0
xrf17 rf16 sh vss rppd w=0.5u l=11.1u b=0
* Rfb, 17 units
xrfb1 sh rfb1 vss rppd w=0.5u l=11.1u b=0
xrfb2 rfb1 rfb2 vss rppd w=0.5u l=11.1u b=0
xrfb3 rfb2 rfb3 vss rppd w=0.5u l=11.1u b=0
xrfb4 rfb3 rfb4 vss rppd w=0.5u l=11.1u b=0
xrfb5 rfb4 rfb5 vss rppd w=0.5u l=11.1u b=0
xrfb6 rfb5 rfb6 vss rppd w=0.5u l=11.1u b=0
xrfb7 rfb6 rfb7 vss rppd w=0.5u l=11.1u b=0
xrfb8 rfb7 rfb8 vss rppd w=0.5u l=11.1u b=0
xrfb9 rfb8 rfb9 vss rppd w=0.5u l=11.1u b=0
xrfb10 rfb9 rfb10 vss rppd w=0.5u l=11.1u b=0
xrfb11 rfb10 rfb11 vss rppd w=0.5u l=11.1u b=0
xrfb12 rfb11 rfb12 vss rppd w=0.5u l=11.1u b=0
xrfb13 rfb12 rfb13 vss rppd w=0.5u l=11.1u b=0
xrfb14 rfb13 rfb14 vss rppd w=0.5u l=11.1u b=0
xrfb15 rfb14 rfb15 vss rppd w=0.5u l=11.1u b=0
xrfb16 rfb15 rfb16 vss rppd w=0.5u l=11.1u b=0
xrfb17 rfb16 vbias_lo vss rppd w=0.5u l=11.1u b=0
xsinkh shm nb vss vss sg13_lv_nmos w=4u l=2u ng=2
xsinkhc sh nk shm vss sg13_lv_nmos w=4u l=2u ng=2
* booster, off until sh is 8 x weaker on its side of the pair
xbth btailh nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xb1h bdh sh btailh vss sg13_lv_nmos w=1u l=0.25u
xb2h gbh vt btailh vss sg13_lv_nmos w=1u l=0.25u
xb3h bdh bdh vdda vdda sg13_lv_pmos w=2u l=1u ng=2
xbsh gbh bdh vdda vdda sg13_lv_pmos w=16u l=1u ng=16
xbdh gbh gbh vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xboosth vbias_hi gbh vbst vdda sg13_lv_pmos w=40u l=0.13u ng=80
* pull-down comparator and switch
xpdch pnh bdh vdda vdda sg13_lv_pmos w=4u l=1u ng=4
xpdrh pnh nt vss vss sg13_lv_nmos w=2u l=1u ng=2
xpswh vbias_hi pnh plh vss sg13_lv_nmos w=2u l=0.13u
xplimh plh vss vss rppd w=0.5u l=2u b=0
* decoupling, 1060 um2, 12.5 pF at 0.96 V at ss and 125 C, the least of the corners
* Its gate leakage, up to 0.9 uA at ff and 125 C, is a load the pass device supplies.
xdech vss vbias_hi vss vss sg13_lv_nmos w=265u l=4u ng=40
* clamps
xc1h dlh pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc2h gh pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc3h gbh pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc4h bdh pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc5h vbias_hi pd vss vss sg13_lv_nmos w=1u l=0.13u
xc6h pnh pd vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends bias
