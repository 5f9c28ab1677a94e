* Behavioural oscillator core
.subckt vco_core_behavioural outp outn vctrl band0 band1 band2 ibias vbias_hi vbias_lo vdda vss
+ f_low=5.985e9 f_step=125e6 kvco=470e6 v_reach=0.45 swing=0.6 kick_end=50p

* Decode the band from the CMOS bits
bcode code vss v = u(v(band0,vss)-0.5*v(vdda,vss)) + 2*u(v(band1,vss)-0.5*v(vdda,vss))
+ + 4*u(v(band2,vss)-0.5*v(vdda,vss))

* Tuning curve in rad/ns, linear about the middle of the supply
* The slope is kvco at the middle tap and rolls off beyond v_reach, like a varactor at its ends.
bomega omega vss v = 2*pi*1e-9*({f_low} + {f_step}*v(code,vss)
+ + {kvco}*{v_reach}*tanh((v(vctrl,vss)-0.5*v(vdda,vss))/{v_reach}))

* Quadrature oscillator with amplitude control
* x and y integrate on 1 pF, so 1 mA moves them by 1 V/ns. A 50 ps kick starts x at about 1.
bx vss x i = 1e-3*(-v(omega,vss)*v(y,vss) + 2*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss))
+ + 20e-3*u({kick_end}-time)
by vss y i = 1e-3*(v(omega,vss)*v(x,vss) + 2*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss))
cx x vss 1p
cy y vss 1p
rx x vss 1g
ry y vss 1g

* Tank outputs about vdda
btank_p tank_p vss v = v(vdda,vss) + 0.5*{swing}*v(x,vss)
btank_n tank_n vss v = v(vdda,vss) - 0.5*{swing}*v(x,vss)
rout_p tank_p outp 1
rout_n tank_n outn 1

* Varactor and switch load on vctrl
cvctrl vctrl vss 0.3p

* Mirror diode load on ibias, and the varactor gates' feeds on their biases
ribias ibias vss 5k
cbias_hi vbias_hi vss 1.2p
cbias_lo vbias_lo vss 1.5p
.ends vco_core_behavioural

* Fitted oscillator for the settling run
* It runs at the fitted frequency divided by 32, so the settling run never resolves the
* 6.4 GHz tank. The fitted dividers pass this phase on unchanged. The tuning curve is the
* quadratic through three transistor points of the chosen band, and the band bits are ignored.
.subckt vco_core_fitted outp outn vctrl band0 band1 band2 ibias vbias_hi vbias_lo vdda vss
+ f_center=6.4e9 v_center=0.6 slope=470e6 curve=0 c_vctrl=0.3p divide=32 swing=0.6 kick_end=1n

* Divided frequency in rad/ns
bomega omega vss v = 2*pi*1e-9*({f_center} + {slope}*(v(vctrl,vss)-{v_center})
+ + {curve}*(v(vctrl,vss)-{v_center})^2)/{divide}

* Quadrature oscillator with amplitude control
* The kick is spread over 1 ns so that it starts x near 1 at the slower rate.
bx vss x i = 1e-3*(-v(omega,vss)*v(y,vss) + 0.2*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss))
+ + 1e-3*u({kick_end}-time)
by vss y i = 1e-3*(v(omega,vss)*v(x,vss) + 0.2*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss))
cx x vss 1p
cy y vss 1p
rx x vss 1g
ry y vss 1g

* Outputs about vdda
btank_p tank_p vss v = v(vdda,vss) + 0.5*{swing}*v(x,vss)
btank_n tank_n vss v = v(vdda,vss) - 0.5*{swing}*v(x,vss)
rout_p tank_p outp 1
rout_n tank_n outn 1

* Varactor load on vctrl, as measured on the transistor core
cvctrl vctrl vss {c_vctrl}

* Mirror diode load on ibias, and the varactor gates' feeds on their biases
ribias ibias vss 5k
cbias_hi vbias_hi vss 1.2p
cbias_lo vbias_lo vss 1.5p
.ends vco_core_fitted
