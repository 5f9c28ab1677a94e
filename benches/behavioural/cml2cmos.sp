* Behavioural CML to CMOS converter
.subckt cml2cmos_behavioural inp inn out vddd vss
+ delay=20p edge=30p

* Input load
cin_p inp vss 5f
cin_n inn vss 5f

* Slice the differential input
bsense sense 0 v = v(inp,inn)
asense [sense] [level] slicer
.model slicer adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
abuffer level level_late output_delay
.model output_delay d_buffer(rise_delay={delay} fall_delay={delay})
aout [level_late] [level_a] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})

* Rail-to-rail output
bout out_i vss v = v(vddd,vss)*v(level_a)
rout out_i out 100
.ends cml2cmos_behavioural

* Fitted converter for the settling run
.subckt cml2cmos_fitted inp inn out vddd vss

* Input load
cin_p inp vss 5f
cin_n inn vss 5f

* Rail-to-rail output
bout out_i vss v = 0.5*v(vddd,vss)*(1 + tanh(v(inp,inn)/0.02))
rout out_i out 100
.ends cml2cmos_fitted
