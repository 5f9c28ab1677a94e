* Charge pump with replica servo
.subckt cp up upb dn dnb cp_code0 cp_code1 cp_code2 cp_code3 cp_en icp_ref vctrl vdda vss

* Invert the code bits
xc0invn code0_n cp_code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc0invp code0_n cp_code0 vdda vdda sg13_lv_pmos w=0.8u l=0.13u
xc1invn code1_n cp_code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1invp code1_n cp_code1 vdda vdda sg13_lv_pmos w=0.8u l=0.13u
xc2invn code2_n cp_code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2invp code2_n cp_code2 vdda vdda sg13_lv_pmos w=0.8u l=0.13u
xc3invn code3_n cp_code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc3invp code3_n cp_code3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u

* Enable the base branches
xeninvn en_n cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xeninvp en_n cp_en vdda vdda sg13_lv_pmos w=0.8u l=0.13u

* Enable each code group of the output branches
* en_k = cp_en and cp_code_k, as a NAND and an inverter
xen0n1 en0_n cp_en en0_s vss sg13_lv_nmos w=0.5u l=0.13u
xen0n2 en0_s cp_code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xen0p1 en0_n cp_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xen0p2 en0_n cp_code0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xen0in en0 en0_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xen0ip en0 en0_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u
xen1n1 en1_n cp_en en1_s vss sg13_lv_nmos w=0.5u l=0.13u
xen1n2 en1_s cp_code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xen1p1 en1_n cp_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xen1p2 en1_n cp_code1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xen1in en1 en1_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xen1ip en1 en1_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u
xen2n1 en2_n cp_en en2_s vss sg13_lv_nmos w=0.5u l=0.13u
xen2n2 en2_s cp_code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xen2p1 en2_n cp_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xen2p2 en2_n cp_code2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xen2in en2 en2_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xen2ip en2 en2_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u
xen3n1 en3_n cp_en en3_s vss sg13_lv_nmos w=0.5u l=0.13u
xen3n2 en3_s cp_code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xen3p1 en3_n cp_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xen3p2 en3_n cp_code3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xen3in en3 en3_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xen3ip en3 en3_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u

* Reference diode, 40 uA in
* Four NMOS units, so each unit mirrors 10 uA. The reference doubled with the pump, so that
* icp_ref times the filter's 6 kohm still reads 0.24 V in the bias cell's check.
xrefdio icp_ref icp_ref vss vss sg13_lv_nmos w=16u l=4u ng=4
xrefcap icp_ref vss cap_cmim w=10u l=10u

* PMOS bias, one unit each way
xpbn pbias icp_ref vss vss sg13_lv_nmos w=4u l=4u
xpbp pbias pbias vdda vdda sg13_lv_pmos w=6u l=1u
xpbcap pbias vdda cap_cmim w=10u l=10u

* Gate the output up source
* Only the output branches follow cp_en. Bias, replica, servo and buffer stay on, so idle keeps
* the branches' drain nodes at vctrl while the pump is off and the servo is settled when it turns on.
* Off groups have their gate pulled to vdda.
xgpbn pbias cp_en gpb vss sg13_lv_nmos w=0.5u l=0.13u
xgpbp pbias en_n gpb vdda sg13_lv_pmos w=0.5u l=0.13u
xgpboff gpb cp_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xgp0n pbias en0 gp0 vss sg13_lv_nmos w=0.5u l=0.13u
xgp0p pbias en0_n gp0 vdda sg13_lv_pmos w=0.5u l=0.13u
xgp0off gp0 en0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xgp1n pbias en1 gp1 vss sg13_lv_nmos w=0.5u l=0.13u
xgp1p pbias en1_n gp1 vdda sg13_lv_pmos w=0.5u l=0.13u
xgp1off gp1 en1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xgp2n pbias en2 gp2 vss sg13_lv_nmos w=0.5u l=0.13u
xgp2p pbias en2_n gp2 vdda sg13_lv_pmos w=0.5u l=0.13u
xgp2off gp2 en2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xgp3n pbias en3 gp3 vss sg13_lv_nmos w=0.5u l=0.13u
xgp3p pbias en3_n gp3 vdda sg13_lv_pmos w=0.5u l=0.13u
xgp3off gp3 en3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* Gate the output down sink
xgnbn servo cp_en gnb vss sg13_lv_nmos w=0.5u l=0.13u
xgnbp servo en_n gnb vdda sg13_lv_pmos w=0.5u l=0.13u
xgnboff gnb en_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn0n servo en0 gn0 vss sg13_lv_nmos w=0.5u l=0.13u
xgn0p servo en0_n gn0 vdda sg13_lv_pmos w=0.5u l=0.13u
xgn0off gn0 en0_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn1n servo en1 gn1 vss sg13_lv_nmos w=0.5u l=0.13u
xgn1p servo en1_n gn1 vdda sg13_lv_pmos w=0.5u l=0.13u
xgn1off gn1 en1_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn2n servo en2 gn2 vss sg13_lv_nmos w=0.5u l=0.13u
xgn2p servo en2_n gn2 vdda sg13_lv_pmos w=0.5u l=0.13u
xgn2off gn2 en2_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn3n servo en3 gn3 vss sg13_lv_nmos w=0.5u l=0.13u
xgn3p servo en3_n gn3 vdda sg13_lv_pmos w=0.5u l=0.13u
xgn3off gn3 en3_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* Select the replica's code groups
xrp0n pbias cp_code0 rp0 vss sg13_lv_nmos w=0.5u l=0.13u
xrp0p pbias code0_n rp0 vdda sg13_lv_pmos w=0.5u l=0.13u
xrp0off rp0 cp_code0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xrn0n servo cp_code0 rn0 vss sg13_lv_nmos w=0.5u l=0.13u
xrn0p servo code0_n rn0 vdda sg13_lv_pmos w=0.5u l=0.13u
xrn0off rn0 code0_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xrp1n pbias cp_code1 rp1 vss sg13_lv_nmos w=0.5u l=0.13u
xrp1p pbias code1_n rp1 vdda sg13_lv_pmos w=0.5u l=0.13u
xrp1off rp1 cp_code1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xrn1n servo cp_code1 rn1 vss sg13_lv_nmos w=0.5u l=0.13u
xrn1p servo code1_n rn1 vdda sg13_lv_pmos w=0.5u l=0.13u
xrn1off rn1 code1_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xrp2n pbias cp_code2 rp2 vss sg13_lv_nmos w=0.5u l=0.13u
xrp2p pbias code2_n rp2 vdda sg13_lv_pmos w=0.5u l=0.13u
xrp2off rp2 cp_code2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xrn2n servo cp_code2 rn2 vss sg13_lv_nmos w=0.5u l=0.13u
xrn2p servo code2_n rn2 vdda sg13_lv_pmos w=0.5u l=0.13u
xrn2off rn2 code2_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xrp3n pbias cp_code3 rp3 vss sg13_lv_nmos w=0.5u l=0.13u
xrp3p pbias code3_n rp3 vdda sg13_lv_pmos w=0.5u l=0.13u
xrp3off rp3 cp_code3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xrn3n servo cp_code3 rn3 vss sg13_lv_nmos w=0.5u l=0.13u
xrn3p servo code3_n rn3 vdda sg13_lv_pmos w=0.5u l=0.13u
xrn3off rn3 code3_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* Up source, 160 uA base and 20 uA per code step
* Unit 6/1 um at 10 uA still gives 92 % of its current with 0.17 V across it at the top of vctrl at
* slow. Doubling the pump doubled the unit count, not the unit, so the headroom is unchanged.
xupbase up_src gpb vdda vdda sg13_lv_pmos w=96u l=1u ng=16
xup0 up_src gp0 vdda vdda sg13_lv_pmos w=12u l=1u ng=2
xup1 up_src gp1 vdda vdda sg13_lv_pmos w=24u l=1u ng=4
xup2 up_src gp2 vdda vdda sg13_lv_pmos w=48u l=1u ng=8
xup3 up_src gp3 vdda vdda sg13_lv_pmos w=96u l=1u ng=16

* Down sink, servoed
* Unit 4/4 um at 10 uA, long for matching and output resistance, as many units as the up source
xdnbase dn_src gnb vss vss sg13_lv_nmos w=64u l=4u ng=16
xdn0 dn_src gn0 vss vss sg13_lv_nmos w=8u l=4u ng=2
xdn1 dn_src gn1 vss vss sg13_lv_nmos w=16u l=4u ng=4
xdn2 dn_src gn2 vss vss sg13_lv_nmos w=32u l=4u ng=8
xdn3 dn_src gn3 vss vss sg13_lv_nmos w=64u l=4u ng=16

* Steer up current
* Twice the first cut's width for twice the current, so the drop and the up source's 0.17 V at the
* top of vctrl at slow stay as they were. The PFD's drivers doubled with them.
xupsw up_src upb vctrl vdda sg13_lv_pmos w=10u l=0.13u
xupdump up_src up idle vdda sg13_lv_pmos w=10u l=0.13u

* Steer down current
* 6 um, so that the sink keeps 0.2 V at the bottom of vctrl at slow with twice the current, where
* its mismatch with the replica would otherwise pass 2 %
xdnsw dn_src dn vctrl vss sg13_lv_nmos w=6u l=0.13u
xdndump dn_src dnb idle vss sg13_lv_nmos w=6u l=0.13u

* Replica of the up source and its path
xrupbase rep_src pbias vdda vdda sg13_lv_pmos w=96u l=1u ng=16
xrup0 rep_src rp0 vdda vdda sg13_lv_pmos w=12u l=1u ng=2
xrup1 rep_src rp1 vdda vdda sg13_lv_pmos w=24u l=1u ng=4
xrup2 rep_src rp2 vdda vdda sg13_lv_pmos w=48u l=1u ng=8
xrup3 rep_src rp3 vdda vdda sg13_lv_pmos w=96u l=1u ng=16
xrupsw rep_src vss rep vdda sg13_lv_pmos w=10u l=0.13u

* Replica of the down sink and its path
xrdnsw rep vdda rep_snk vss sg13_lv_nmos w=6u l=0.13u
xrdnbase rep_snk servo vss vss sg13_lv_nmos w=64u l=4u ng=16
xrdn0 rep_snk rn0 vss vss sg13_lv_nmos w=8u l=4u ng=2
xrdn1 rep_snk rn1 vss vss sg13_lv_nmos w=16u l=4u ng=4
xrdn2 rep_snk rn2 vss vss sg13_lv_nmos w=32u l=4u ng=8
xrdn3 rep_snk rn3 vss vss sg13_lv_nmos w=64u l=4u ng=16

* Servo amplifier, NMOS half
* Mirrored to the output, so the output swing does not depend on the input common mode.
* Complementary halves keep the gain over vctrl from 0.3 V to vdd - 0.3 V. The pairs are large
* because their offset, times the sources' output conductance near the ends of the range, is most
* of the up/down mismatch.
xsvtn sv_tn icp_ref vss vss sg13_lv_nmos w=4u l=4u
xsvin1 sv_a rep sv_tn vss sg13_lv_nmos w=8u l=1u
xsvin2 sv_b vctrl sv_tn vss sg13_lv_nmos w=8u l=1u
xsvda sv_a sv_a vdda vdda sg13_lv_pmos w=16u l=2u
xsvdb sv_b sv_b vdda vdda sg13_lv_pmos w=16u l=2u
xsvoa servo sv_a vdda vdda sg13_lv_pmos w=16u l=2u
xsvmb sv_c sv_b vdda vdda sg13_lv_pmos w=16u l=2u
xsvdc sv_c sv_c vss vss sg13_lv_nmos w=8u l=2u
xsvoc servo sv_c vss vss sg13_lv_nmos w=8u l=2u

* Servo amplifier, PMOS half
* The pair sits in its own well, tied to the tail, to lower its threshold.
xsvtp sv_tp pbias vdda vdda sg13_lv_pmos w=6u l=1u
xsvip1 sv_d rep sv_tp sv_tp sg13_lv_pmos w=16u l=1u
xsvip2 sv_e vctrl sv_tp sv_tp sg13_lv_pmos w=16u l=1u
xsvdd sv_d sv_d vss vss sg13_lv_nmos w=8u l=2u
xsvde sv_e sv_e vss vss sg13_lv_nmos w=8u l=2u
xsvod servo sv_d vss vss sg13_lv_nmos w=8u l=2u
xsvme sv_f sv_e vss vss sg13_lv_nmos w=8u l=2u
xsvdf sv_f sv_f vdda vdda sg13_lv_pmos w=16u l=2u
xsvof servo sv_f vdda vdda sg13_lv_pmos w=16u l=2u

* Servo compensation
* Miller capacitor around the replica sink, with a 5 kohm zero resistor for phase margin against
* the 3 pF of sink gates on servo
xsvcomp servo servo_zero cap_cmim w=25.8u l=25.8u
xsvzero servo_zero rep vss rppd w=0.5u l=10u b=0

* Idle-branch buffer, input stage, NMOS half
* Built as the servo amplifier, with idle on the non-inverting side. Its PMOS mirrors feed the
* output PMOS gate and its NMOS mirrors the output NMOS gate, with the class-AB pair between them.
xbftn bf_tn icp_ref vss vss sg13_lv_nmos w=4u l=4u
xbfin1 bf_a idle bf_tn vss sg13_lv_nmos w=4u l=1u
xbfin2 bf_b vctrl bf_tn vss sg13_lv_nmos w=4u l=1u
xbfda bf_a bf_a vdda vdda sg13_lv_pmos w=16u l=2u
xbfdb bf_b bf_b vdda vdda sg13_lv_pmos w=16u l=2u
xbfoa bf_p bf_a vdda vdda sg13_lv_pmos w=16u l=2u
xbfmb bf_c bf_b vdda vdda sg13_lv_pmos w=16u l=2u
xbfdc bf_c bf_c vss vss sg13_lv_nmos w=4u l=2u
xbfoc bf_n bf_c vss vss sg13_lv_nmos w=4u l=2u

* Idle-branch buffer, input stage, PMOS half
xbftp bf_tp pbias vdda vdda sg13_lv_pmos w=6u l=1u
xbfip1 bf_d idle bf_tp bf_tp sg13_lv_pmos w=8u l=1u
xbfip2 bf_e vctrl bf_tp bf_tp sg13_lv_pmos w=8u l=1u
xbfdd bf_d bf_d vss vss sg13_lv_nmos w=4u l=2u
xbfde bf_e bf_e vss vss sg13_lv_nmos w=4u l=2u
xbfod bf_n bf_d vss vss sg13_lv_nmos w=4u l=2u
xbfme bf_g bf_e vss vss sg13_lv_nmos w=4u l=2u
* Cascode at two NMOS drops, so xbfme copies bf_e at its diode's Vds. Without it the copy runs
* 13 % high and idle sits 5 mV below vctrl.
xbfmc bf_f ab_n bf_g vss sg13_lv_nmos w=4u l=0.5u
xbfdf bf_f bf_f vdda vdda sg13_lv_pmos w=16u l=2u
xbfof bf_p bf_f vdda vdda sg13_lv_pmos w=16u l=2u

* Idle-branch buffer, class-AB control
* The floating pair carries the input stage's 10 uA from bf_p to bf_n. Each of its gates sits two
* diode drops from a rail, which holds the output pair near 45 uA at the middle of the range.
xbfabp bf_n ab_p bf_p bf_p sg13_lv_pmos w=4u l=0.5u
xbfabn bf_p ab_n bf_n vss sg13_lv_nmos w=2u l=0.5u
xbfsrc ab_n pbias vdda vdda sg13_lv_pmos w=6u l=1u
xbfsn1 ab_n ab_n ab_nx vss sg13_lv_nmos w=4u l=0.5u
xbfsn2 ab_nx ab_nx vss vss sg13_lv_nmos w=6u l=0.5u
xbfsnk ab_p icp_ref vss vss sg13_lv_nmos w=4u l=4u
xbfsp1 ab_p ab_p ab_px ab_px sg13_lv_pmos w=8u l=0.5u
xbfsp2 ab_px ab_px vdda vdda sg13_lv_pmos w=14u l=0.5u

* Idle-branch buffer, output stage
* During acquisition at code 15 the dumped branches differ by up to 460 uA. Either side carries
* 500 uA at both ends of the control range at slow with idle within 10 mV of vctrl.
xbfout idle bf_p vdda vdda sg13_lv_pmos w=56u l=0.5u ng=8
xbfsink idle bf_n vss vss sg13_lv_nmos w=24u l=0.5u ng=4

* Idle-branch buffer, compensation
* The 4 kohm in series with each Miller capacitor moves its zero into the left half-plane.
xbfcompp bf_p bf_zerop cap_cmim w=18.26u l=18.26u
xbfzerop bf_zerop idle vss rppd w=0.5u l=7.7u b=0
xbfcompn bf_n bf_zeron cap_cmim w=18.26u l=18.26u
xbfzeron bf_zeron idle vss rppd w=0.5u l=7.7u b=0

* Hold idle through a pulse
* 3 pF takes the charge that a 300 ps pulse of 460 uA dumps into idle, which the buffer is too
* slow to follow. Without it idle moves 0.4 V away from vctrl, and the up source's drain carries
* that step into the filter when its switch turns.
xbfhold idle vss cap_cmim w=44.7u l=44.7u

.ends cp
