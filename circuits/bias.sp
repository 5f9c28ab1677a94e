* Bias cell and preset ladder
.subckt bias pd ibias_vco ibias_div icp_ref ibias_drv vbias_hi vbias_lo vtap_lo vtap_mid vtap_hi vdda vss

* power-down inverter
xpinv pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u
xninv pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Vgs/R core for the block currents, 10 uA a branch
* 3 uA a square puts xn1 where the Vgs shift of ss at 125 C cancels that of ff at -40 C. The current
* falls by a quarter from -40 to 125 C, which the core's degenerated tail needs to hold its drift.
xn1 bb x vss vss sg13_lv_nmos w=6u l=2u ng=2
* wide, for the least Vgs on top of x
xn2 c bb x vss sg13_lv_nmos w=10u l=1u ng=2
* 134 squares of rppd give 10 uA from Vgs of xn1
xrb x vss vss rppd w=1u l=133.6u b=0
* W/L of 8 leaves xn2 100 mV of Vds even at ss, -40 C and 1.14 V
xp1 c c vdda vdda sg13_lv_pmos w=8u l=1u
xp2 bb c vdda vdda sg13_lv_pmos w=8u l=1u
* 0.2 pF on bb cuts the core's step overshoot from 20 % to 1 % at fast
xcb bb vss cap_cmim w=11.5u l=11.5u

* Output mirror, 40 uA into its diode
* xn3 is four xn2 over a quarter of the Rb string, so it copies the Rb current by voltage.
xn3 c2 bb x3 vss sg13_lv_nmos w=40u l=1u ng=8
xr3 x3 vss vss rppd w=1u l=33.4u b=0
* The diode runs at a quarter of the old current density, so c2 sits higher and xn3 keeps its Vds
* at ss and 1.08 V. In triode there it made the core's current, and the tank, follow the supply.
xpd c2 c2 vdda vdda sg13_lv_pmos w=32u l=1u ng=8

* 100 uA outputs, twenty 4u/1u units each
xo1 ibias_vco c2 vdda vdda sg13_lv_pmos w=80u l=1u ng=20
xo2 ibias_div c2 vdda vdda sg13_lv_pmos w=80u l=1u ng=20
xo3 ibias_drv c2 vdda vdda sg13_lv_pmos w=80u l=1u ng=20

* Vgs/R start-up and clamps
* The bandgap's latch lifts bb until the bandgap conducts. Fed from pdb, so it is dead while pd is high,
* and then it holds bb at zero, since pd resets the latch.
xs4 pdb qb bb vss sg13_lv_nmos w=1u l=0.5u
xd2 c2 pdb vdda vdda sg13_lv_pmos w=1u l=0.13u

* Preset ladder, 4 x 0.75 kohm
* 400 uA leaves about 0.63 kohm at the outer taps at slow, so the 28 pF of C1 settles to 1 % of
* the tap within the preset time. The switch is wide so that its 12 ohm lowers no tap by more than 5 mV.
xl0 lt pd vdda vdda sg13_lv_pmos w=160u l=0.13u ng=32
xl1 lt vtap_hi vss rppd w=4u l=11.5u b=0
xl2 vtap_hi vtap_mid vss rppd w=4u l=11.5u b=0
xl3 vtap_mid vtap_lo vss rppd w=4u l=11.5u b=0
xl4 vtap_lo vss vss rppd w=4u l=11.5u b=0

* Bandgap core, 7.6 uA a branch
* A current-mode cell, so that it runs from 1.08 V with Vbe of 0.77 V at -40 C. The amplifier holds a and b
* equal. xr1 carries Vbe1 - Vbe8 and the two 143 kohm strings carry Vbe, so each branch carries a PTAT
* and a CTAT part whose sum times rppd is flat, and every current taken from vg follows one rppd.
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
xr2a a vss vss rppd w=1u l=551.1u b=0
xr2b b vss vss rppd w=1u l=551.1u b=0
xca a vss cap_cmim w=6u l=6u

* Bandgap amplifier, NMOS pair into a PMOS mirror
* Its tail is a copy of the bandgap's own current through nb, so it wakes as the start-up pulls vg down.
* xob is 2.5 % wider, an offset of about 2 mV that pulls vg down wherever a equals b. Below about 0.55 V
* at -40 C the HBTs are off and both strings alone hold a = b at any current, and after supply ramps
* slower than 0.2 us the core stayed there at 10 to 45 % of its current.
xoa oa b ctail vss sg13_lv_nmos w=4u l=1u ng=2
xob vg a ctail vss sg13_lv_nmos w=4.1u l=1u ng=2
xol1 oa oa vdda vdda sg13_lv_pmos w=6u l=2u ng=3
xol2 vg oa vdda vdda sg13_lv_pmos w=6u l=2u ng=3
xct ctail nb vss vss sg13_lv_nmos w=6u l=1u ng=3
xcg1 vg pdb vdda vdda sg13_lv_pmos w=1u l=0.13u

* Bandgap start-up latch
* q is set once two units of the core current beat the 1.1 Mohm pull-down, about a sixth of the
* running current, and held by xlk until pd resets it. While q is low, xinj pulls vg down and xs4 lifts
* the Vgs/R core. Once set, no start-up device carries current: the sense PMOS has no Vds and xinj
* and xs4 have no Vgs. xinj's source is pd, so it is off while pd holds vg at vdda.
xsen q vg vdda vdda sg13_lv_pmos w=4u l=2u ng=2
xlp1 qb q vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xln1 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xlk q qb vdda vdda sg13_lv_pmos w=0.3u l=1u
xlpd q vss vss rhigh w=0.5u l=400u b=0
xlr q pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* holds q low while the supply ramps
xlc q vss cap_cmim w=2u l=2u
xinj vg qb pd vss sg13_lv_nmos w=0.5u l=2u
* Low-current guard
* The latch also holds where the bandgap runs at a small part of its current: with a below about 0.4 V
* the HBTs are off, both strings alone hold a = b, and the amplifier's NMOS pair has no current. Decks
* that start from DC found that point, with a at 0.06 to 0.13 V. dz is high while a is that low, and
* xtk then pulls vg down until the amplifier takes over. dz falls as a passes 0.21 to 0.41 V over the
* corners, below a's 0.56 V at 125 C. xtk has an eighth of xinj's W/L, so the start-up keeps its time,
* and its source is pd, like xinj's. 1 to 2.5 uA in xdzp in operation.
xdzp dz vss vdda vdda sg13_lv_pmos w=0.5u l=10u
xdzn dz a vss vss sg13_lv_nmos w=1u l=1u
xtk vg dz pd vss sg13_lv_nmos w=0.3u l=10u

* Pump reference, 40 uA at typical
* 21 units of the core mirror, so icp_ref is the bandgap voltage over rppd and its product with the
* filter rppd is a resistor ratio: 0.24 V at every corner and crossing.
xicp icp_ref vg vdda vdda sg13_lv_pmos w=42u l=2u ng=21

* Varactor reference vt
* Four units of core current into a string to an HBT diode and a string to vss mix Vbe with the PTAT
* part, so that vt is 0.63 V at 27 C and falls 0.45 mV/K with the varactor threshold.
xpa vt vg vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xpq d3 vg vdda vdda sg13_lv_pmos w=2u l=2u
xq3 d3 d3 vss vss npn13G2 Nx=1 selft=0
xrt vt d3 vss rppd w=0.5u l=266.4u b=0
xru vt vss vss rppd w=0.5u l=155.4u b=0

* Low buffer, lob = vt
* Error amplifier into a PMOS pass device, Miller compensated with a nulling resistor, with a 9.5 uA copy of the bandgap
* current as its load. The mirror is wide so that its Vsd matches the pass device's Vsg and the
* systematic offset stays within 3 mV. Small input pairs, since their gates on vt couple the
* amplifiers' start-up swings into it.
xml1 dl lob taill vss sg13_lv_nmos w=4u l=1u ng=2
xml2 gl vt taill vss sg13_lv_nmos w=4u l=1u ng=2
xmlp1 dl dl vdda vdda sg13_lv_pmos w=16u l=1u ng=4
xmlp2 gl dl vdda vdda sg13_lv_pmos w=16u l=1u ng=4
xmlt taill nb vss vss sg13_lv_nmos w=10u l=1u ng=5
xpassl lob gl vdda vdda sg13_lv_pmos w=20u l=0.3u ng=4
xccl lobz gl cap_cmim w=10u l=10u
xrzl lob lobz vss rppd w=0.5u l=30u b=0
xsinkl lob nb vss vss sg13_lv_nmos w=5u l=1u ng=5
xcgl gl pdb vdda vdda sg13_lv_pmos w=1u l=0.13u

* High buffer, ho = vt + 0.375 V
* The feedback node sh sits at vt, and a 19 uA copy of the bandgap current sunk from sh lifts ho over
* xrtop, so the offset is a resistor ratio. The pass device works near triode at 1.08 V, where the
* loop gain holds ho.
xmh1 dh sh tailh vss sg13_lv_nmos w=4u l=1u ng=2
xmh2 gh vt tailh vss sg13_lv_nmos w=4u l=1u ng=2
xmhp1 dh dh vdda vdda sg13_lv_pmos w=16u l=1u ng=4
xmhp2 gh dh vdda vdda sg13_lv_pmos w=16u l=1u ng=4
xmht tailh nb vss vss sg13_lv_nmos w=10u l=1u ng=5
xpass ho gh vdda vdda sg13_lv_pmos w=20u l=0.3u ng=4
* 15 kohm in series with the Miller capacitor puts its zero under the output pole: 62 to 86 degrees
* of phase margin at the corners, against 21 to 47 without it
xcc hoz gh cap_cmim w=10u l=10u
xrzh ho hoz vss rppd w=0.5u l=30u b=0
xrtop ho sh vss rppd w=0.5u l=32.9u b=0
xsink sh nb vss vss sg13_lv_nmos w=10u l=1u ng=5
xcgh gh pdb vdda vdda sg13_lv_pmos w=1u l=0.13u

* NMOS bias nb, four units of core current
xpb nb vg vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xnb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2

* Varactor bias filters
* 2.4 Mohm of rhigh into 10 pF puts the corner near 6.5 kHz, so the buffers', the mirrors' and the
* string's noise reach the gates only far below the loop bandwidth, where the loop removes it. The gates
* draw no current, so the filters carry none and the pins sit at ho and lob. The capacitor holds the
* slow share of a vctrl step, which the filter gives back over about 37 us at slow with the gates' 3 pF.
xrfl lob vbias_lo vss rhigh w=0.5u l=900u b=0
xcfl vbias_lo vss cap_cmim w=82u l=82u
xrfh ho vbias_hi vss rhigh w=0.5u l=900u b=0
xcfh vbias_hi vss cap_cmim w=82u l=82u

* Start-up bypass
* While the timer runs, PMOS switches with their wells on the buffer side join each pin to its buffer,
* and pull-downs gated by the falling timer node load both buffers, so an overshoot of vt comes back
* within the start-up. The pull-downs fade as tmr falls, so the buffers have settled to their unloaded
* values when the switches open.
xsl lob bypn vbias_lo lob sg13_lv_pmos w=24u l=0.13u ng=6
xsh ho bypn vbias_hi ho sg13_lv_pmos w=8u l=0.13u ng=2
xpdl lob tmr vss vss sg13_lv_nmos w=2u l=1u
xpdh ho tmr vss vss sg13_lv_nmos w=2u l=1u

* Start-up timer
* 2.8 uA from nb discharges 1.1 pF, which pd or the supply ramp leaves at vdda, past the inverter about
* 250 ns later at typical, after every output has settled within 5 %.
xtms tmr nb vss vss sg13_lv_nmos w=1.5u l=1u
xtmc vdda tmr cap_cmim w=27u l=27u
xtmr tmr pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
* long, for little current while tmr crosses
xti1p bypn tmr vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xti1n bypn tmr vss vss sg13_lv_nmos w=0.5u l=0.5u

* Self-heating and operating point
* Every HBT here runs below 8 uA at 0.7 V, 6 uW, which heats it by 0.07 K through the kit's 11 kK/W, so
* each has the kit's self-heating switch off (selft=0). With it on, Newton's first steps in decks of the
* whole loop at 125 C gave NaN at the thermal nodes. The nodeset starts the bandgap near its solution.
* It is only a hint, and xtk leaves no low-current point: the supply-ramp and pd runs
* of the bias and start-up benches start from zero and check the start-up circuit itself.
.nodeset v(a)=0.69 v(b)=0.69 v(e)=0.64 v(vg)=0.65

.ends bias
