* Behavioural TSPC divide-by-16
.subckt div16_tspc_behavioural in out vddd vss
+ delay=60p edge=40p

* Input load of the first stage
cin in vss 3f

* Slice at half the supply
bsense sense 0 v = v(in,vss)/v(vddd,vss)
asense [sense] [clock] slicer
.model slicer adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* Divide by 16 with an even duty cycle
adivide clock slow divider
.model divider d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay={delay} fall_delay={delay})
aout [slow] [slow_a] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})

* Rail-to-rail output
bout out_i vss v = v(vddd,vss)*v(slow_a)
rout out_i out 100
.ends div16_tspc_behavioural

* Fitted divider for the settling run
* The fitted oscillator already runs at the divided rate, so this stage only buffers.
.subckt div16_tspc_fitted in out vddd vss

* Input load of the first stage
cin in vss 3f

* Rail-to-rail output
bout out_i vss v = 0.5*v(vddd,vss)*(1 + tanh((v(in,vss) - 0.5*v(vddd,vss))/0.05))
rout out_i out 100
.ends div16_tspc_fitted
