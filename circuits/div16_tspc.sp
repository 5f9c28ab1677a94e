* TSPC divide-by-16
.subckt div16_tspc in out vddd vss

* Stage 1, clocked by the converter at up to 4.45 GHz
* Each stage is a nine-transistor TSPC flip-flop whose output feeds its own input, so it
* toggles on every rising clock edge. Stage 1 divides with 90 ps phases in the slow corner.
* Input latch, 2 um because its two series PMOS charge node a within the clock's low phase
xstage1_input_p stage1_p stage1_q vddd vddd sg13_lv_pmos w=2u l=0.13u
xstage1_clock_p stage1_a in stage1_p vddd sg13_lv_pmos w=2u l=0.13u
xstage1_input_n stage1_a stage1_q vss vss sg13_lv_nmos w=1u l=0.13u
* Precharge, 1.5 um to restore node b within a 90 ps low phase
xstage1_precharge stage1_b in vddd vddd sg13_lv_pmos w=1.5u l=0.13u
* Evaluation, 2 um to discharge node b early in the high phase
xstage1_evaluate stage1_b stage1_a stage1_n vss sg13_lv_nmos w=2u l=0.13u
xstage1_clock_n stage1_n in vss vss sg13_lv_nmos w=2u l=0.13u
* Output pull-up, 2 um
xstage1_output_p stage1_q stage1_b vddd vddd sg13_lv_pmos w=2u l=0.13u
* Output pull-down. At 1 um the stage slips into dividing by 3 with 90 ps phases in the
* slow corner, and 1.5 um ends that.
xstage1_output_clock stage1_q in stage1_hold vss sg13_lv_nmos w=1.5u l=0.13u
xstage1_output_n stage1_hold stage1_b vss vss sg13_lv_nmos w=1.5u l=0.13u

* Stage 2, clocked at up to 2.2 GHz
* Half of stage 1's widths keeps stage 1's load light while still dividing its output,
* whose high phase is only about 40 % of the period.
xstage2_input_p stage2_p stage2_q vddd vddd sg13_lv_pmos w=1u l=0.13u
xstage2_clock_p stage2_a stage1_q stage2_p vddd sg13_lv_pmos w=1u l=0.13u
xstage2_input_n stage2_a stage2_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xstage2_precharge stage2_b stage1_q vddd vddd sg13_lv_pmos w=1u l=0.13u
xstage2_evaluate stage2_b stage2_a stage2_n vss sg13_lv_nmos w=1u l=0.13u
xstage2_clock_n stage2_n stage1_q vss vss sg13_lv_nmos w=1u l=0.13u
xstage2_output_p stage2_q stage2_b vddd vddd sg13_lv_pmos w=1u l=0.13u
xstage2_output_clock stage2_q stage1_q stage2_hold vss sg13_lv_nmos w=0.7u l=0.13u
xstage2_output_n stage2_hold stage2_b vss vss sg13_lv_nmos w=0.7u l=0.13u

* Stage 3 repeats stage 2, which has margin to spare at 1.1 GHz and below
xstage3_input_p stage3_p stage3_q vddd vddd sg13_lv_pmos w=1u l=0.13u
xstage3_clock_p stage3_a stage2_q stage3_p vddd sg13_lv_pmos w=1u l=0.13u
xstage3_input_n stage3_a stage3_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xstage3_precharge stage3_b stage2_q vddd vddd sg13_lv_pmos w=1u l=0.13u
xstage3_evaluate stage3_b stage3_a stage3_n vss sg13_lv_nmos w=1u l=0.13u
xstage3_clock_n stage3_n stage2_q vss vss sg13_lv_nmos w=1u l=0.13u
xstage3_output_p stage3_q stage3_b vddd vddd sg13_lv_pmos w=1u l=0.13u
xstage3_output_clock stage3_q stage2_q stage3_hold vss sg13_lv_nmos w=0.7u l=0.13u
xstage3_output_n stage3_hold stage3_b vss vss sg13_lv_nmos w=0.7u l=0.13u

* Stage 4, clocked at up to 556 MHz
xstage4_input_p stage4_p stage4_q vddd vddd sg13_lv_pmos w=1u l=0.13u
* Clocked input and precharge at 0.5 um, ample at 556 MHz, to lighten stage 3's output
xstage4_clock_p stage4_a stage3_q stage4_p vddd sg13_lv_pmos w=0.5u l=0.13u
xstage4_input_n stage4_a stage4_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xstage4_precharge stage4_b stage3_q vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xstage4_evaluate stage4_b stage4_a stage4_n vss sg13_lv_nmos w=1u l=0.13u
xstage4_clock_n stage4_n stage3_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xstage4_output_p stage4_q stage4_b vddd vddd sg13_lv_pmos w=1u l=0.13u
* Output pull-down, 2 um. Its falling edge into the buffer starts every rising edge of fb, and at
* 0.7 um it was the noisiest stage of the edge path at slow.
xstage4_output_clock stage4_q stage3_q stage4_hold vss sg13_lv_nmos w=2u l=0.13u
xstage4_output_n stage4_hold stage4_b vss vss sg13_lv_nmos w=2u l=0.13u

* Output buffer
* Stage 4's output is dynamic while its clock is low, so an inverter isolates it from the
* phase detector's pins and the wire to them. 2 um and 4 um keep its edges sharp into 40 fF.
xbuffer_n out stage4_q vss vss sg13_lv_nmos w=2u l=0.13u
xbuffer_p out stage4_q vddd vddd sg13_lv_pmos w=4u l=0.13u

* Estimated wiring
* Stage to stage, 10 um of 1 um metal
cwire_stage1_q stage1_q vss 2f
cwire_stage2_q stage2_q vss 2f
cwire_stage3_q stage3_q vss 2f
cwire_stage4_q stage4_q vss 2f

.ends div16_tspc
