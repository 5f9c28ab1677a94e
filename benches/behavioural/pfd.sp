* Behavioural tri-state PFD
.subckt pfd_behavioural ref fb up upb dn dnb window_fail vddd vss
+ clock_delay=60p reset_delay=80p window=250p edge=40p

* Input load
cin_ref ref vss 3f
cin_fb fb vss 3f

* Slice the inputs at half the supply
bsense_ref sense_ref 0 v = v(ref,vss)/v(vddd,vss)
bsense_fb sense_fb 0 v = v(fb,vss)/v(vddd,vss)
asense [sense_ref sense_fb] [ref_d fb_d] slicer
.model slicer adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* Up and down flip-flops
ahigh high tie_high
.model tie_high d_pullup(load=1f)
aup high ref_d NULL reset up_d upb_d phase_flop
adn high fb_d NULL reset dn_d dnb_d phase_flop
.model phase_flop d_dff(clk_delay={clock_delay} reset_delay={clock_delay} ic=0)

* Reset both once both are set
* The AND delay sets the reset pulse, which keeps the pump out of its dead zone.
areset [up_d dn_d] reset reset_gate
.model reset_gate d_and(rise_delay={reset_delay} fall_delay=20p)

* Phase window, each input sampled on the other one delayed
aref_late ref_d ref_late window_delay
afb_late fb_d fb_late window_delay
.model window_delay d_buffer(rise_delay={window} fall_delay={window})
afb_seen fb_d ref_late NULL NULL fb_seen NULL window_flop
aref_seen ref_d fb_late NULL NULL ref_seen NULL window_flop
.model window_flop d_dff(clk_delay={clock_delay} ic=1)
afail [fb_seen ref_seen] fail_d fail_gate
.model fail_gate d_nand(rise_delay=20p fall_delay=20p)

* Outputs at CMOS levels
aout [up_d upb_d dn_d dnb_d fail_d] [up_a upb_a dn_a dnb_a fail_a] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
bup up_i vss v = v(vddd,vss)*v(up_a)
bupb upb_i vss v = v(vddd,vss)*v(upb_a)
bdn dn_i vss v = v(vddd,vss)*v(dn_a)
bdnb dnb_i vss v = v(vddd,vss)*v(dnb_a)
bfail fail_i vss v = v(vddd,vss)*v(fail_a)
rup up_i up 100
rupb upb_i upb 100
rdn dn_i dn 100
rdnb dnb_i dnb 100
rfail fail_i window_fail 100
.ends pfd_behavioural
