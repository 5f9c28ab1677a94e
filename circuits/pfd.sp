* Tri-state PFD with phase window
.subckt pfd ref fb up upb dn dnb window_fail vddd vss

* Detector flip-flops
xupff qup qup_n ref vddd reset_n vddd vss sg13g2_dfrbp_1
xdnff qdn qdn_n fb vddd reset_n vddd vss sg13g2_dfrbp_1

* Reset path
* The delay cell (126 ps at tt, 179 ps at slow) covers the flip-flop's minimum RESET_B pulse
* of 112 ps at tt and 170 ps at slow.
xrstnand reset_raw qup qdn vddd vss sg13g2_nand2_1
xrstdly reset_n reset_raw vddd vss sg13g2_dlygate4sd1_1

* Split up into true and complement
* The always-on pass gate matches the inverter's delay, so upb switches with up.
* Both are small to keep the load on the flip-flop output low.
xupinvn up_a qup vss vss sg13_lv_nmos w=0.5u l=0.13u
xupinvp up_a qup vddd vddd sg13_lv_pmos w=0.8u l=0.13u
xuppassn qup vddd up_b vss sg13_lv_nmos w=0.5u l=0.13u
xuppassp qup vss up_b vddd sg13_lv_pmos w=0.8u l=0.13u

* Drive up and upb
* Each drives one pump switch gate and its wire, about 20 fF.
xupdrvn up up_a vss vss sg13_lv_nmos w=1u l=0.13u
xupdrvp up up_a vddd vddd sg13_lv_pmos w=1.6u l=0.13u
xupbdrvn upb up_b vss vss sg13_lv_nmos w=1u l=0.13u
xupbdrvp upb up_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u

* Split dn into true and complement
xdninvn dn_a qdn vss vss sg13_lv_nmos w=0.5u l=0.13u
xdninvp dn_a qdn vddd vddd sg13_lv_pmos w=0.8u l=0.13u
xdnpassn qdn vddd dn_b vss sg13_lv_nmos w=0.5u l=0.13u
xdnpassp qdn vss dn_b vddd sg13_lv_pmos w=0.8u l=0.13u

* Drive dn and dnb
xdndrvn dn dn_a vss vss sg13_lv_nmos w=1u l=0.13u
xdndrvp dn dn_a vddd vddd sg13_lv_pmos w=1.6u l=0.13u
xdnbdrvn dnb dn_b vss vss sg13_lv_nmos w=1u l=0.13u
xdnbdrvp dnb dn_b vddd vddd sg13_lv_pmos w=1.6u l=0.13u

* Window clock from ref
* The rppd-cmim delay spreads less from fast to slow than kit cells do. Its excess over the data
* chain below sets the window, which stays near 250 ps at every corner because the spreads cancel.
xwrefinv ref_w1 ref vddd vss sg13g2_inv_1
xwrefres ref_w1 ref_w2 vss rppd w=0.5u l=19.23u b=0
xwrefcap ref_w2 vss cap_cmim w=4.5u l=4.5u
* Long enough that the threshold on the slow RC edge has about 5 mV of mismatch sigma
xwrefsqn ref_late ref_w2 vss vss sg13_lv_nmos w=1.5u l=0.35u
xwrefsqp ref_late ref_w2 vddd vddd sg13_lv_pmos w=3u l=0.35u

* Window clock from fb
xwfbinv fb_w1 fb vddd vss sg13g2_inv_1
xwfbres fb_w1 fb_w2 vss rppd w=0.5u l=19.23u b=0
xwfbcap fb_w2 vss cap_cmim w=4.5u l=4.5u
xwfbsqn fb_late fb_w2 vss vss sg13_lv_nmos w=1.5u l=0.35u
xwfbsqp fb_late fb_w2 vddd vddd sg13_lv_pmos w=3u l=0.35u

* Window data chains
xwfbdly1 fb_d1 fb vddd vss sg13g2_dlygate4sd2_1
xwfbdly2 fb_data fb_d1 vddd vss sg13g2_dlygate4sd1_1
xwrefdly1 ref_d1 ref vddd vss sg13g2_dlygate4sd2_1
xwrefdly2 ref_data ref_d1 vddd vss sg13g2_dlygate4sd1_1

* Window flip-flops
xlagff fb_seen ref_late fb_data vddd vddd vss sg13g2_dfrbpq_1
xleadff ref_seen fb_late ref_data vddd vddd vss sg13g2_dfrbpq_1

* Window flag
xwinnand window_raw fb_seen ref_seen vddd vss sg13g2_nand2_1
xwinbuf window_fail window_raw vddd vss sg13g2_buf_2

.ends pfd
