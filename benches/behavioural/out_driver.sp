* Behavioural CML output driver
.subckt out_driver_behavioural inp inn outp outn ibias vddd vss
+ swing=0.5 common=0.25

* Input load of the AC-coupled pair
cin_p inp vss 30f
cin_n inn vss 30f

* Limiting pair with resistive loads
bout_p out_p vss v = v(vddd,vss) - {common} + 0.5*{swing}*tanh(v(inp,inn)/0.1)
bout_n out_n vss v = v(vddd,vss) - {common} - 0.5*{swing}*tanh(v(inp,inn)/0.1)
rout_p out_p outp 50
rout_n out_n outn 50

* Mirror diode load on ibias
ribias ibias vss 5k
.ends out_driver_behavioural
