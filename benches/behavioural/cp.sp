* Behavioural charge pump
.subckt cp_behavioural up upb dn dnb cp_code0 cp_code1 cp_code2 cp_code3 cp_en icp_ref vctrl vdda vss
+ i_base=160u i_step=20u

* Decode the current from the CMOS controls
bcurrent current vss v = ({i_base} + {i_step}*(u(v(cp_code0,vss)-0.5*v(vdda,vss))
+ + 2*u(v(cp_code1,vss)-0.5*v(vdda,vss)) + 4*u(v(cp_code2,vss)-0.5*v(vdda,vss))
+ + 8*u(v(cp_code3,vss)-0.5*v(vdda,vss)))) * u(v(cp_en,vss)-0.5*v(vdda,vss))

* Smooth switch drive from the PFD edges
* The source keys on upb and the sink on dn, as the transistor pump's switches do, because the
* PFD's up trails upb by 30 to 40 ps.
bup_on up_on vss v = 0.5*(1 - tanh((v(upb,vss) - 0.5*v(vdda,vss))/0.03))
bdn_on dn_on vss v = 0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdda,vss))/0.03))

* Switched source and sink
* Each current fades out within 0.1 V of its rail, so a runaway loop saturates like a real pump.
bsource vdda vctrl i = v(current,vss)*v(up_on,vss)*tanh(max(v(vdda,vctrl),0)/0.1)
bsink vctrl vss i = v(current,vss)*v(dn_on,vss)*tanh(max(v(vctrl,vss),0)/0.1)

* Switch load on vctrl, 61 fF at 1 MHz on the transistor pump at tt
cvctrl vctrl vss 0.06p

* Input loads, as the transistor pump's switch gates at half the supply
cup up vss 11f
cupb upb vss 11f
cdn dn vss 8f
cdnb dnb vss 8f
ricp_ref icp_ref vss 11k
.ends cp_behavioural
