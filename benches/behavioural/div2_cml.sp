* Behavioural CML divide-by-2
.subckt div2_cml_behavioural inp inn outp outn ibias vddd vss
+ delay=25p edge=30p level=0.5

* Input load of the AC-coupled latch
cin_p inp vss 30f
cin_n inn vss 30f

* Slice the differential input
bsense sense 0 v = v(inp,inn)
asense [sense] [clock] slicer
.model slicer adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* Toggle on each rising edge
adivide clock half divider
.model divider d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={delay} fall_delay={delay})
aout [half] [half_a] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})

* CML levels below vddd
bout_p out_p vss v = v(vddd,vss) - {level}*(1 - v(half_a))
bout_n out_n vss v = v(vddd,vss) - {level}*v(half_a)
rout_p out_p outp 200
rout_n out_n outn 200

* Mirror diode load on ibias
ribias ibias vss 5k
.ends div2_cml_behavioural

* Fitted divider for the settling run
* The fitted oscillator already runs at the divided rate, so this stage only limits.
.subckt div2_cml_fitted inp inn outp outn ibias vddd vss
+ level=0.5

* Input load of the AC-coupled latch
cin_p inp vss 30f
cin_n inn vss 30f

* Limit to CML levels below vddd
bout_p out_p vss v = v(vddd,vss) - 0.5*{level}*(1 - tanh(v(inp,inn)/0.02))
bout_n out_n vss v = v(vddd,vss) - 0.5*{level}*(1 + tanh(v(inp,inn)/0.02))
rout_p out_p outp 200
rout_n out_n outn 200

* Mirror diode load on ibias
ribias ibias vss 5k
.ends div2_cml_fitted
