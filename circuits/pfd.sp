* Tri-state PFD with phase window
.subckt pfd ref fb up upb dn dnb window_fail vddd vss

* Clock buffers
* Each flip-flop takes its clock through two inverters of one size, so that both precharged stages
* see the same sharp edge whatever drives the pins. fb comes from the divider's 2/4 um inverter into
* 30 fF of wire and the controller's input, ref from the reference pin's driver. Straight from the
* pins, the 8 um stacks turned fb's slower edge into a start delay that moved with supply and
* temperature, and their mismatch on that edge set most of the lock point's spread. The 2/4 um first
* stage keeps each pin's load at 6 um of gate, and the 6/12 um second stage drives the stack and the
* precharge and arming gates.
xrefin1n ref_i ref vss vss sg13_lv_nmos w=2u l=0.13u
xrefin1p ref_i ref vddd vddd sg13_lv_pmos w=4u l=0.13u
xrefin2n ref_c ref_i vss vss sg13_lv_nmos w=6u l=0.13u
xrefin2p ref_c ref_i vddd vddd sg13_lv_pmos w=12u l=0.13u
xfbin1n fb_i fb vss vss sg13_lv_nmos w=2u l=0.13u
xfbin1p fb_i fb vddd vddd sg13_lv_pmos w=4u l=0.13u
xfbin2n fb_c fb_i vss vss sg13_lv_nmos w=6u l=0.13u
xfbin2p fb_c fb_i vddd vddd sg13_lv_pmos w=12u l=0.13u

* Detector flip-flops, rising edge with D tied high and an asynchronous reset
* A precharged stage clocked by the buffered input, so an edge passes one NMOS stack and one
* inverter (150 ps at slow, against 290 ps through the kit's dfrbp). The 8 um stack and the 4/8 um
* inverter set the two flip-flops' clock-to-Q mismatch, which moves the lock point one for one.
* armed is charged while the clock is low and cleared by reset, so an edge that comes during
* reset, or a clock still high after it, raises nothing until the next rising edge.
xuparm1 up_arm_s reset vddd vddd sg13_lv_pmos w=1u l=0.13u
xuparm2 up_armed ref_c up_arm_s vddd sg13_lv_pmos w=1u l=0.13u
xupclear up_armed reset vss vss sg13_lv_nmos w=1u l=0.13u
xupprecharge up_eval ref_c vddd vddd sg13_lv_pmos w=1u l=0.13u
xupeval1 up_eval up_armed up_eval_s vss sg13_lv_nmos w=8u l=0.13u
xupeval2 up_eval_s ref_c vss vss sg13_lv_nmos w=8u l=0.13u
xupresetp up_eval reset_n vddd vddd sg13_lv_pmos w=2u l=0.13u
xupqn qup up_eval vss vss sg13_lv_nmos w=4u l=0.13u
xupqp qup up_eval vddd vddd sg13_lv_pmos w=8u l=0.13u
xdnarm1 dn_arm_s reset vddd vddd sg13_lv_pmos w=1u l=0.13u
xdnarm2 dn_armed fb_c dn_arm_s vddd sg13_lv_pmos w=1u l=0.13u
xdnclear dn_armed reset vss vss sg13_lv_nmos w=1u l=0.13u
xdnprecharge dn_eval fb_c vddd vddd sg13_lv_pmos w=1u l=0.13u
xdneval1 dn_eval dn_armed dn_eval_s vss sg13_lv_nmos w=8u l=0.13u
xdneval2 dn_eval_s fb_c vss vss sg13_lv_nmos w=8u l=0.13u
xdnresetp dn_eval reset_n vddd vddd sg13_lv_pmos w=2u l=0.13u
xdnqn qdn dn_eval vss vss sg13_lv_nmos w=4u l=0.13u
xdnqp qdn dn_eval vddd vddd sg13_lv_pmos w=8u l=0.13u

* Reset path
* The buffer holds both pulses on together for 215 ps at tt and 310 ps at slow, long enough that
* the pump has no dead zone. It is no longer, since the pump's current mismatch moves the lock
* point by this time times the mismatch.
xrstnand reset_raw qup qdn vddd vss sg13g2_nand2_1
xrstdly reset_n reset_raw vddd vss sg13g2_buf_1
xrstinv reset reset_n vddd vss sg13g2_inv_2

* End both pulses on the common reset
* Both pulses end on reset_late through matched gates, well before either flip-flop's own
* reset-to-Q edge, whose mismatch (several ps) would otherwise set the end of each pulse.
* The buffer drives the 6 um pull-ups that make the gates' end edge fast. The stacks set how fast
* each pulse starts into the dump gate's load. dn's 4.5 um against up's 4 um makes up for the share
* of dn_q's load that the pass gate puts on dn_n, and centres the static phase error over the
* corners and the vctrl range (4 um on both reads -10 to +8 ps, 5 um on dn +4 to +19 ps).
xrstbuf reset_late reset_n vddd vss sg13g2_buf_4
xupgaten1 up_n qup up_gs vss sg13_lv_nmos w=4u l=0.13u
xupgaten2 up_gs reset_late vss vss sg13_lv_nmos w=4u l=0.13u
xupgatep1 up_n qup vddd vddd sg13_lv_pmos w=1u l=0.13u
xupgatep2 up_n reset_late vddd vddd sg13_lv_pmos w=6u l=0.13u
xdngaten1 dn_n qdn dn_gs vss sg13_lv_nmos w=4.5u l=0.13u
xdngaten2 dn_gs reset_late vss vss sg13_lv_nmos w=4.5u l=0.13u
xdngatep1 dn_n qdn vddd vddd sg13_lv_pmos w=1u l=0.13u
xdngatep2 dn_n reset_late vddd vddd sg13_lv_pmos w=6u l=0.13u

* Load dn_n with the NMOS gate that the dump NOR hangs on up_n. The NOR's 12 um PMOS has no twin
* here, since the pass gate already puts part of dn_q's load on dn_n.
xdnloadn vss dn_n vss vss sg13_lv_nmos w=4u l=0.13u

* Restore polarity, inverter on one side and always-on pass gate on the other
xupinvn up_p up_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xupinvp up_p up_n vddd vddd sg13_lv_pmos w=3u l=0.13u
xdnpassn dn_n vddd dn_q vss sg13_lv_nmos w=1.5u l=0.13u
xdnpassp dn_n vss dn_q vddd sg13_lv_pmos w=3u l=0.13u
xdninvn dn_p dn_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xdninvp dn_p dn_n vddd vddd sg13_lv_pmos w=3u l=0.13u

* Drive the main switches
* The 15/4.4 um ratio centres the static phase error between the ends of the vctrl range at
* every corner. It shortens upb's low time and lengthens dn's high time, against the dn branch's
* larger loss of charge at its edges. The drivers doubled with the pump's switches, because with
* the first cut's 7.5/2.2 um the slower edges spread the error between the ends to 12 ps at tt.
xupmainn upb up_p vss vss sg13_lv_nmos w=4.4u l=0.13u
xupmainp upb up_p vddd vddd sg13_lv_pmos w=15u l=0.13u
xdnmainn dn dn_q vss vss sg13_lv_nmos w=4.4u l=0.13u
xdnmainp dn dn_q vddd vddd sg13_lv_pmos w=15u l=0.13u

* Drive the dump switches, make before break
* up = NOR(up_n, upb) turns its dump switch off only once the main switch is on, and back on as
* soon as the pulse ends, so the pump's PMOS source never sees both switches off. dnb = NAND(dn_p, dn)
* does the same for the NMOS sink.
xupdumpp1 up_ds up_n vddd vddd sg13_lv_pmos w=12u l=0.13u
xupdumpp2 up upb up_ds vddd sg13_lv_pmos w=12u l=0.13u
xupdumpn1 up up_n vss vss sg13_lv_nmos w=4u l=0.13u
xupdumpn2 up upb vss vss sg13_lv_nmos w=4u l=0.13u
xdndumpn1 dnb dn_p dn_ds vss sg13_lv_nmos w=6u l=0.13u
xdndumpn2 dn_ds dn vss vss sg13_lv_nmos w=6u l=0.13u
xdndumpp1 dnb dn_p vddd vddd sg13_lv_pmos w=8u l=0.13u
xdndumpp2 dnb dn vddd vddd sg13_lv_pmos w=8u l=0.13u

* Window clock from ref
* The window is an rppd into an NMOS gate capacitor, less the flip-flop's setup time. The gate oxide
* spreads by about 5 % against the rppd's 10 %, unlike a cmim, which moves with the rppd. The squarer's
* later threshold at ss cancels the longer setup time, so the flip-flops take fb and ref straight.
xwrefinv ref_w1 ref vddd vss sg13g2_inv_2
xwrefres ref_w1 ref_w2 vss rppd w=0.5u l=8.56u b=0
xwrefcap vss ref_w2 vss vss sg13_lv_nmos w=2u l=1.25u
* Long enough that the threshold on the slow RC edge has about 5 mV of mismatch sigma
xwrefsqn ref_late ref_w2 vss vss sg13_lv_nmos w=1.5u l=0.35u
xwrefsqp ref_late ref_w2 vddd vddd sg13_lv_pmos w=3u l=0.35u

* Window clock from fb
xwfbinv fb_w1 fb vddd vss sg13g2_inv_2
xwfbres fb_w1 fb_w2 vss rppd w=0.5u l=8.56u b=0
xwfbcap vss fb_w2 vss vss sg13_lv_nmos w=2u l=1.25u
xwfbsqn fb_late fb_w2 vss vss sg13_lv_nmos w=1.5u l=0.35u
xwfbsqp fb_late fb_w2 vddd vddd sg13_lv_pmos w=3u l=0.35u

* Window flip-flops
xlagff fb_seen ref_late fb vddd vddd vss sg13g2_dfrbpq_1
xleadff ref_seen fb_late ref vddd vddd vss sg13g2_dfrbpq_1

* Window flag
xwinnand window_raw fb_seen ref_seen vddd vss sg13g2_nand2_1
xwinbuf window_fail window_raw vddd vss sg13g2_buf_2

.ends pfd
